#!/usr/bin/env python3
"""Curves of the datasheet."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
MAX_BYTES = 60_000
TYPICAL_LIMITS = (37.0, 43.0)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class CurveError(Exception):
    pass


# data readers

def read_columns(path, names):
    """Numeric columns of a CSV file with a header, as arrays, in the order asked."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = [name.strip() for name in next(reader, [])]
        missing = [name for name in names if name not in header]
        if missing:
            raise CurveError(f"{path}: no column {', '.join(missing)} in the header {header}")
        indices = [header.index(name) for name in names]
        rows = []
        for number, record in enumerate(reader, start=2):
            if not record:
                continue
            try:
                rows.append([float(record[index]) for index in indices])
            except (ValueError, IndexError):
                raise CurveError(f"{path}:{number}: {record} is not a line of numbers") from None
    return checked(np.array(rows, dtype=float).reshape(-1, len(names)), path)


def read_wrdata(path):
    """Scale and first vector of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()[:2]])
        except ValueError:
            raise CurveError(f"{path}:{number}: {line.strip()!r} is not a line of numbers") from None
        if len(rows[-1]) != 2:
            raise CurveError(f"{path}:{number}: two columns expected")
    return checked(np.array(rows, dtype=float).reshape(-1, 2), path)


def read_named_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = lines[0].split() if lines else []
    missing = [name for name in names if name not in header]
    if missing:
        raise CurveError(f"{path}: no column {', '.join(missing)} in the header {header}")
    indices = [header.index(name) for name in names]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            rows.append([float(words[index]) for index in indices])
        except (ValueError, IndexError):
            raise CurveError(f"{path}:{number}: {line.strip()!r} is not a line of numbers") from None
    return checked(np.array(rows, dtype=float).reshape(-1, len(names)), path)


def checked(table, path):
    if len(table) < 2:
        raise CurveError(f"{path} holds fewer than two points")
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path} holds a value that is not finite")
    return [table[:, index] for index in range(table.shape[1])]


def read_figures(log):
    """The figures that a deck printed as name = number, from its run.log."""
    log = Path(log)
    if not log.is_file():
        raise CurveError(f"{log} is missing")
    text = log.read_text(errors="replace")
    withheld = [line.strip() for line in text.splitlines() if "withheld" in line]
    if withheld:
        raise CurveError(f"{log}: {withheld[0]}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def amplitude_points(folder):
    """Tone amplitude in mV pp and gain, one point from each run folder of the amplitude bench."""
    logs = sorted(Path(folder).glob("*/run.log"))
    points = []
    for log in logs:
        figures = read_figures(log)
        if "tone_mv" not in figures or "gain" not in figures:
            raise CurveError(f"{log} has no tone_mv or no gain")
        points.append((figures["tone_mv"], figures["gain"]))
    if len(points) < 2:
        raise CurveError(f"{folder} holds fewer than two runs")
    if len({amplitude for amplitude, _ in points}) != len(points):
        raise CurveError(f"{folder} holds two runs at one amplitude")
    return [np.array(column) for column in zip(*sorted(points))]


def delay_points(figures):
    """Tone delay after clk in ns and gain, from gain_early_<ns>ns and gain_late_<ns>ns figures."""
    points = []
    for name, value in figures.items():
        match = re.fullmatch(r"gain_(early|late)_(\d+)ns", name)
        if match:
            delay = int(match.group(2))
            points.append((-delay if match.group(1) == "early" else delay, value))
    if len(points) < 2:
        raise CurveError(f"fewer than two tone delays among {sorted(figures)}")
    return [np.array(column) for column in zip(*sorted(points))]


def run_text(folder, given):
    """The commit and command behind a run: its run.txt, else the one given."""
    stamp = Path(folder) / "run.txt"
    if stamp.is_file() and stamp.read_text().strip():
        return stamp.read_text().strip()
    if given:
        return given
    raise CurveError(f"{stamp} is missing and no run was given for {folder}")


# plots

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True, squeeze=False)
    return fig, [row[0] for row in axes]


def save(fig, path, caption):
    import matplotlib.pyplot as plt
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        Path(path).unlink()
        raise CurveError(f"{path} came out at {size} bytes, over {MAX_BYTES}")
    print(f"plot_curves: wrote {path} ({size} bytes): {caption}")


def limit_lines(axis):
    low, high = TYPICAL_LIMITS
    axis.axhline(low, color="0.5", linestyle="--", linewidth=0.8, label=f"limits at tt and 2 mV, {low:g} to {high:g}")
    axis.axhline(high, color="0.5", linestyle="--", linewidth=0.8)


def plot_response(runs, model, out, given):
    folder = runs / "lpf_response"
    run = folder / "spec" / "lpf_response" / "tt"
    caption = f"extracted filter, bias bank and buffer at tt; {run_text(folder, given.get('lpf_response'))}"
    figures = read_figures(run / "run.log")
    fig, (axis,) = figure()
    for name, colour in (("high", "C0"), ("low", "C1")):
        frequency, magnitude = read_wrdata(run / f"lpf_response_{name}.txt")
        if f"bw_{name}_hz" not in figures:
            raise CurveError(f"{run / 'run.log'} has no bw_{name}_hz")
        corner = figures[f"bw_{name}_hz"]
        axis.semilogx(frequency, 20 * np.log10(magnitude), color=colour,
                      label=f"{name} range, -3 dB at {corner:.4g} Hz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("filter gain (dB)")
    axis.set_ylim(-40, 3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    save(fig, out / "lpf_response.png", caption)


def plot_amplitude(runs, model, out, given):
    folder = runs / "amplitude"
    caption = f"extracted filter, bias bank and buffers with schematic preamplifier and mixer, at tt; {run_text(folder, given.get('amplitude'))}"
    amplitude, gain = amplitude_points(folder / "spec" / "amplitude")
    fig, (axis,) = figure()
    axis.plot(amplitude, gain, "o-", color="C0", label="conversion gain, high range")
    limit_lines(axis)
    axis.set_xlabel("tone amplitude (mV peak-to-peak)")
    axis.set_ylabel("conversion gain (V/V)")
    axis.set_ylim(35, 45)
    axis.grid(True, linewidth=0.3)
    axis.legend()
    save(fig, out / "gain_amplitude.png", caption)


def plot_phase(runs, model, out, given):
    folder = runs / "phase"
    model_delay, model_gain = read_columns(model / "phase.csv", ["delay_ns", "gain"])
    delay, gain = delay_points(read_figures(folder / "spec" / "phase" / "tt" / "run.log"))
    caption = (f"model: {run_text(model, given.get('model'))}; "
               f"extracted core at tt: {run_text(folder, given.get('phase'))}")
    fig, (axis,) = figure()
    axis.plot(model_delay, model_gain, color="C0", label="model")
    axis.plot(delay, gain, "o", color="C1", label="extracted core")
    limit_lines(axis)

    # show the span of the transistor points, where the model is compared
    span = delay.max() - delay.min()
    low, high = delay.min() - 0.2 * span, delay.max() + 0.2 * span
    inside = (model_delay >= low) & (model_delay <= high)
    shown = np.concatenate([model_gain[inside], gain, TYPICAL_LIMITS])
    axis.set_xlim(low, high)
    axis.set_ylim(shown.min() - 2, shown.max() + 2)
    axis.set_xlabel("tone delay after clk (ns), negative when the tone leads")
    axis.set_ylabel("conversion gain (V/V)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    save(fig, out / "gain_delay.png", caption)


def plot_step(runs, model, out, given):
    time, vdiff = read_columns(model / "step_low.csv", ["t_s", "vdiff_v"])
    caption = f"model, low range; {run_text(model, given.get('model'))}"
    fig, (axis,) = figure()
    axis.plot(time * 1e3, vdiff * 1e3, color="C0")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("outp - outn (mV)")
    axis.grid(True, linewidth=0.3)
    save(fig, out / "step_low.png", caption)


def plot_noise_spectrum(runs, model, out, given):
    frequency, density = read_columns(model / "noise_spectrum.csv", ["f_hz", "psd_v2_per_hz"])
    if np.any(density < 0) or np.any(frequency < 0):
        raise CurveError(f"{model / 'noise_spectrum.csv'} holds a negative density or frequency")

    # drop the DC bin, which a log axis cannot show
    shown = frequency > 0
    if np.count_nonzero(shown) < 2:
        raise CurveError(f"{model / 'noise_spectrum.csv'} holds fewer than two points above DC")
    frequency, density = frequency[shown], density[shown]
    caption = f"model, low range; {run_text(model, given.get('model'))}"
    fig, (axis,) = figure()
    axis.loglog(frequency, np.sqrt(density) * 1e6, color="C0")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise of outp - outn (uV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    save(fig, out / "noise_spectrum.png", caption)


def plot_noise_record(runs, model, out, given):
    time, vdiff = read_columns(model / "noise_record.csv", ["t_s", "vdiff_v"])
    caption = f"model, low range; {run_text(model, given.get('model'))}"
    fig, (axis,) = figure()
    axis.plot(time, vdiff * 1e6, color="C0", linewidth=0.5)
    axis.set_xlabel("time (s)")
    axis.set_ylabel("outp - outn (uV)")
    axis.grid(True, linewidth=0.3)
    save(fig, out / "noise_record.png", caption)


def plot_wake(runs, model, out, given):
    folder = runs / "wake"
    wave = folder / "spec" / "chain_low_range" / "tt" / "chain_low_range.txt"
    time, vdiff, ready = read_named_wrdata(wave, ["time", "vdiff", "v(ready)"])
    caption = f"wake, range low, 2 mV, extracted core at tt; {run_text(folder, given.get('wake'))}"
    fig, (upper, lower) = figure(rows=2)
    upper.plot(time * 1e3, vdiff * 1e3, color="C0")
    upper.set_ylabel("outp - outn (mV)")
    upper.grid(True, linewidth=0.3)
    lower.plot(time * 1e3, ready, color="C1")
    lower.set_ylabel("ready (V)")
    lower.set_xlabel("time (ms)")
    lower.grid(True, linewidth=0.3)
    save(fig, out / "wake.png", caption)


CURVES = {
    "lpf_response": plot_response,
    "amplitude": plot_amplitude,
    "phase": plot_phase,
    "step": plot_step,
    "noise_spectrum": plot_noise_spectrum,
    "noise_record": plot_noise_record,
    "wake": plot_wake,
}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/curves", help="folder of the curve runs")
    parser.add_argument("--model", default="build/model", help="folder of the model's records")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--only", nargs="+", choices=sorted(CURVES), help="these curves alone")
    parser.add_argument("--run", action="append", default=[], metavar="SOURCE=TEXT",
                        help="commit and command of a source that has no run.txt (model, phase, ...)")
    args = parser.parse_args(argv[1:])

    given = {}
    for item in args.run:
        source, separator, text = item.partition("=")
        if not separator or not text:
            parser.error(f"--run {item}: SOURCE=TEXT expected")
        given[source] = text
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # plot each curve, and name every one that could not be drawn
    failures = []
    for name in args.only or CURVES:
        try:
            CURVES[name](Path(args.runs), Path(args.model), out, given)
        except CurveError as error:
            failures.append(name)
            print(f"plot_curves: FAIL: {name}: {error}", file=sys.stderr)
    if failures:
        print(f"plot_curves: {len(failures)} curves not drawn: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
