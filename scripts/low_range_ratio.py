#!/usr/bin/env python3
"""Low-to-high conversion-gain ratio from the drift after ready."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from scripts import cosim_deck, run_decks

DATA = "chain_low_range.txt"
COLUMNS = ["time", "vdiff", "v(ready)", "v(vdd)"]


def read_data(text):
    """Columns of an ngspice wrdata file written with one time scale and the vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise cosim_deck.DeckError("too few lines in the data")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise cosim_deck.DeckError(f"no column {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise cosim_deck.DeckError(f"line {number}: {len(words)} values for {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise cosim_deck.DeckError(f"line {number}: unreadable value") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise cosim_deck.DeckError("a value is not finite")
    columns = {name: table[:, names.index(name)] for name in COLUMNS}
    if np.any(np.diff(columns["time"]) < 0):
        raise cosim_deck.DeckError("time runs backwards")
    return columns


def average(time, values, start, stop):
    """The mean of a piecewise-linear waveform from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise cosim_deck.DeckError(f"no data for the window {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)) / (stop - start))


def rise_time(time, values, threshold):
    """The time of a waveform's first rise through threshold, which must start below it."""
    if values[0] >= threshold:
        raise cosim_deck.DeckError("ready starts high")
    above = np.nonzero(values >= threshold)[0]
    if not len(above):
        raise cosim_deck.DeckError("ready never rises")
    index = above[0]
    share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def fit_asymptote(starts, levels, tau, period):
    """Least-squares A and B of A + B exp(-t / tau) over windows of one period that start at starts."""
    shapes = np.array([tau / period * (math.exp(-start / tau) - math.exp(-(start + period) / tau)) for start in starts])
    levels = np.asarray(levels)
    spread = shapes - shapes.mean()
    if len(starts) < 3 or float(np.sum(spread ** 2)) == 0.0:
        raise cosim_deck.DeckError("too few windows after the switch for the fit")
    slope = float(np.sum(spread * (levels - levels.mean())) / np.sum(spread ** 2))
    level = float(levels.mean() - slope * shapes.mean())
    residual = levels - level - slope * shapes
    return level, slope, float(np.sqrt(np.mean(residual ** 2)))


def analyse(columns, tau, tone, period, skip, release):
    """Figures of the run: the switch, the gain before it and the ratio from the drift after it.

    After ready the filters leave the high range, so the output moves from its
    high-range level V0 towards the low-range level with the low range's time
    constant. The asymptote A of that exponential, fitted with the time constant
    from the filter's own low-range bandwidth, gives the ratio A / V0. The fit leaves
    the step at the switch free, so that charge from the tail switch does not count.
    """
    time, vdiff = columns["time"], columns["vdiff"]
    threshold = 0.5 * float(np.mean(columns["v(vdd)"]))
    switch = rise_time(time, columns["v(ready)"], threshold)
    before = average(time, vdiff, switch - period, switch)
    earlier = average(time, vdiff, switch - 100e-6 - period, switch - 100e-6)
    result = {"ready_delay_ms": (switch - release) * 1e3, "low_tau_ms": tau * 1e3}
    if abs(before - earlier) >= 0.005 * abs(before):
        return result, "output still moving before the switch, gain and ratio withheld"

    # Fit the windows after the switch
    starts, levels = [], []
    start = skip
    while switch + start + period <= time[-1]:
        starts.append(start)
        levels.append(average(time, vdiff, switch + start, switch + start + period))
        start += period
    level, slope, spread = fit_asymptote(starts, levels, tau, period)
    result.update({
        "gain": before / tone,
        "drift_mv": (levels[-1] - before) * 1e3,
        "switch_step_mv": (level + slope - before) * 1e3,
        "fit_rms_uv": spread * 1e6,
        "low_high_gain_ratio": level / before,
    })
    return result, None


def block_tau(figures):
    """The low-range time constant from the filter block's bw_low_hz."""
    found = cosim_deck.values(figures)
    if "bw_low_hz" not in found:
        raise cosim_deck.DeckError("the filter block printed no bw_low_hz")
    if not found["bw_low_hz"] > 0:
        raise cosim_deck.DeckError(f"bw_low_hz is {found['bw_low_hz']}")
    return 1 / (2 * math.pi * found["bw_low_hz"]), found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Low-to-high conversion-gain ratio from the drift after ready.")
    parser.add_argument("deck", help="the lockin deck that runs past ready on the low range")
    parser.add_argument("--block", default="benches/lpf_ac.sp", help="the filter block's deck")
    parser.add_argument("--period-us", type=float, default=10.0, help="clock period, the averaging window")
    parser.add_argument("--skip-us", type=float, default=50.0, help="time after the switch left out of the fit")
    parser.add_argument("--release-us", type=float, default=15.0, help="time at which pd is released")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = run_decks.environment()
    except KeyError as missing:
        print(f"low_range_ratio: {missing} is not set", file=sys.stderr)
        return 2
    deck = Path(args.deck)
    try:
        if not deck.is_file():
            raise cosim_deck.DeckError(f"{deck}: missing")
        text = deck.read_text()
        tone = cosim_deck.spice_number(cosim_deck.param_line(text, "tone_pp")[1])

        # Take the time constant from the filter block at this corner
        tau, block = block_tau(run_decks.run(Path(args.block), folder, header, netlist))
        print(f"low_range_ratio: filter block bw_low_hz = {block['bw_low_hz']:.6g}", file=sys.stderr, flush=True)

        # Run the chain past ready and read its drift
        cosim_deck.run(text, deck.stem, deck.parent, folder, header, netlist)
        data = Path(folder) / DATA
        if not data.is_file():
            raise cosim_deck.DeckError(f"{DATA}: missing")
        result, withheld = analyse(read_data(data.read_text()), tau, tone, args.period_us * 1e-6,
                                   args.skip_us * 1e-6, args.release_us * 1e-6)
    except (cosim_deck.DeckError, OSError) as problem:
        print(f"low_range_ratio: {problem}", file=sys.stderr)
        return 1
    print(f"bw_low_hz = {block['bw_low_hz']:.6g}")
    if "range_gain_ratio" in block:
        print(f"range_gain_ratio = {block['range_gain_ratio']:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if withheld:
        print(f"low_range_ratio: {withheld}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
