"""Block runs of the model at one corner."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import conversion, gmc_filter, preamp
from scripts import noise_fold, run_decks

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
GAIN_DECKS = [DECKS / "preamp.sp", DECKS / "nrz.sp", DECKS / "filter.sp"]
NOISE_DECKS = [ROOT / "benches" / name for name in ("noise_held.sp", "noise_hold.sp", "noise_preamp.sp", "noise_filter.sp")]

TONE_PP = 2e-3
STEP_PP = 2e-3
STEP_AT = 2e-6
PERIOD = 10e-6
NOISE_FILES = {"hold": "noise_hold.txt", "filter_ac": "filter_ac.txt", "filter_node": "filter_noise.txt", "buffer_out": "buffer_noise.txt"}


class BlockError(Exception):
    pass


def environment():
    """Run folder, header and netlist that signoff gives a command bench."""
    try:
        return tuple(Path(name) for name in run_decks.environment())
    except KeyError as missing:
        raise BlockError(f"{missing.args[0]} is not set; run this through signoff") from None


def figures(lines):
    """The last value of each 'name = number' line, as floats."""
    found = {}
    for line in lines:
        name, _, value = line.partition("=")
        try:
            found[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise BlockError(f"unreadable figure line {line!r}") from None
    return found


def need(found, names, deck):
    """The named figures, or an error naming the first one missing or not finite."""
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise BlockError(f"{deck}: figure {name} missing or not finite")
    return [found[name] for name in names]


def read_columns(path, pairs):
    """Time and value columns of an ngspice wrdata file of several vectors (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BlockError(f"{path.name}:{number}: not a row of numbers") from None
        if len(values) != 2 * pairs:
            raise BlockError(f"{path.name}:{number}: expected {2 * pairs} columns, found {len(values)}")
        rows.append(values)
    if len(rows) < 10:
        raise BlockError(f"{path.name}: too few rows ({len(rows)})")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise BlockError(f"{path.name}: values must be finite and the sweep must rise")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(pairs)]


def level_at(t, v, time):
    return float(np.interp(time, t, v))


def switching(t, p, hold_a, hold_b, fall, close_delay):
    """Charge sharing and pedestals around the clk edge at fall and the rising edge before it.

    Switch A opens at fall and switch B closes close_delay later. share is B's move on
    reconnection over its difference from the preamplifier output. Each pedestal is a
    hold node's step as its switch opens, taken against the preamplifier output just
    before the edge.
    """
    closing = fall + close_delay
    held = level_at(t, hold_b, closing - 1e-9)
    output = level_at(t, p, closing - 1e-9)
    after = (t > closing) & (t < closing + 100e-9)
    merged = after & (np.abs(hold_b - p) < 1e-3)
    if not merged.any():
        raise BlockError("nrz: hold node B never meets the preamplifier output after reconnection")
    shared = float(hold_b[np.argmax(merged)])
    if abs(held - output) < 1e-3:
        raise BlockError("nrz: no step across switch B at reconnection")
    share = (held - shared) / (held - output)

    rise = fall - PERIOD / 2
    level_a = level_at(t, p, fall - 2e-9)
    level_b = level_at(t, p, rise - 2e-9)
    pedestal_a = level_at(t, hold_a, closing - 1e-9) - level_a
    pedestal_b = level_at(t, hold_b, rise + close_delay - 1e-9) - level_b
    middle = (level_a + level_b) / 2
    slope = (pedestal_b - pedestal_a) / (level_b - level_a)
    return {
        "share": share,
        "dip_mv": 1e3 * (held - shared),
        "pedestal_a_mv": 1e3 * pedestal_a,
        "pedestal_b_mv": 1e3 * pedestal_b,
        "pedestal_mv": 1e3 * (pedestal_a - slope * (level_a - middle)),
        "pedestal_slope": slope,
    }


def last_period(t, values, end, samples=10000):
    """Values on a uniform grid over the period that ends at end."""
    grid = np.linspace(end - PERIOD, end, samples, endpoint=False)
    return [np.interp(grid, t, v) for v in values]


def run_all(decks, folder, header, netlist):
    """The figures of the decks, run in turn in the folder."""
    found = {}
    for deck in decks:
        try:
            found.update(figures(run_decks.run(deck, folder, header, netlist)))
        except run_decks.DeckError as problem:
            raise BlockError(str(problem)) from None
    return found


def gain_blocks(folder, header, netlist):
    """Preamplifier, track-and-hold, filter and buffer parameters from their decks."""
    found = run_all(GAIN_DECKS, folder, header, netlist)

    # read the preamplifier's gain, corners and step
    gain, gain_100k, hp, upper = need(found, ["preamp_gain", "preamp_gain_100k", "preamp_hp_hz", "preamp_upper_hz"], "preamp")
    t, (p, _) = read_columns(Path(folder) / "preamp_step.txt", 2)
    step, tau, tau_in = preamp.fit_step(t, p, STEP_AT + 5e-9)
    params = {
        "preamp_gain": gain,
        "preamp_gain_100k": gain_100k,
        "preamp_hp_hz": hp,
        "preamp_upper_hz": upper,
        "preamp_step_gain": abs(step) / STEP_PP,
        "preamp_tau_ns": 1e9 * tau,
        "preamp_tau_in_ns": 1e9 * tau_in,
    }

    # measure the track-and-hold
    hold_diff, open_delay, close_delay, fall = need(found, ["hold_diff", "open_delay_ns", "close_delay_ns", "t_clk_fall"], "nrz")
    t, (p, hold_a, hold_b, _) = read_columns(Path(folder) / "nrz_wave.txt", 4)
    params.update({
        "nrz_factor": hold_diff / (gain * TONE_PP),
        "hold_diff_mv": 1e3 * hold_diff,
        "open_delay_ns": open_delay,
        "close_delay_ns": close_delay,
    })
    params.update(switching(t, p, hold_a, hold_b, fall, 1e-9 * close_delay))

    # fit the filters and buffers on both ranges
    for band in ("high", "low"):
        names = [f"filter_fc_{band}_hz", f"filter_gain_{band}", f"buffer_gain_{band}", f"filter_offset_{band}_mv", f"buffer_offset_{band}_mv"]
        params.update(zip(names, need(found, names, "filter")))
        sweep, (current,) = read_columns(Path(folder) / f"filter_dc_{band}.txt", 1)
        try:
            i_max, two_n_ut, offset = gmc_filter.fit_pair(sweep, current)
        except (ValueError, RuntimeError) as problem:
            raise BlockError(f"filter_dc_{band}: {problem}") from None
        gm = i_max / two_n_ut
        params.update({
            f"i_max_{band}_na": 1e9 * i_max,
            f"two_n_ut_{band}_mv": 1e3 * two_n_ut,
            f"gm_{band}_ns": 1e9 * gm,
            f"filter_c_{band}_pf": 1e12 * gm / (2 * math.pi * params[f"filter_fc_{band}_hz"]),
            f"slew_{band}_mv_per_ms": gmc_filter.slew_rate(params[f"filter_fc_{band}_hz"], two_n_ut),
        })

    # apply the filters' tanh to the measured hold waveforms of the last period
    hold_a, hold_b = last_period(t, [hold_a, hold_b], float(t[-1]))
    params["compression"] = conversion.compression(hold_a, hold_b, 1e-3 * params["two_n_ut_high_mv"])
    return params


def noise_blocks(folder, header, netlist):
    """Noise densities of the noise bench's decks and the noise row's estimate."""
    found = run_all(NOISE_DECKS, folder, header, netlist)
    try:
        estimate = noise_fold.input_uv(folder)
        densities = {key: noise_fold.read_wrdata(Path(folder) / name) for key, name in NOISE_FILES.items()}
    except noise_fold.MeasurementError as problem:
        raise BlockError(f"noise: {problem}") from None
    params = {f"noise_{name}": value for name, value in estimate.items()}
    params["preamp_noise_nv"] = need(found, ["preamp_noise_nv"], "noise_preamp")[0]
    params["densities"] = {key: {"f_hz": f.tolist(), "value": v.tolist()} for key, (f, v) in densities.items()}
    return params


def corner():
    """The corner signoff names, with its supply and temperature."""
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
    }


def run(folder, header, netlist, noise=True):
    """Every block run at the corner, as one dictionary of parameters."""
    params = corner()
    params.update(gain_blocks(folder, header, netlist))
    if noise:
        params.update(noise_blocks(folder, header, netlist))
    return params


def report(params, out=sys.stdout):
    """Print the scalar parameters as figures."""
    for name, value in params.items():
        if isinstance(value, float) and name not in ("vdd", "temp"):
            print(f"{name} = {value:.6g}", file=out)


def main(argv):
    noise = "--no-noise" not in argv[1:]
    try:
        folder, header, netlist = environment()
        print(f"blocks: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}", flush=True)
        params = run(folder, header, netlist, noise)
    except BlockError as problem:
        print(f"blocks: error: {problem}", file=sys.stderr)
        return 1
    (folder / "blocks.json").write_text(json.dumps(params, indent=1))
    report(params)
    print(f"blocks: parameters in {folder / 'blocks.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
