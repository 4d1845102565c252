#!/usr/bin/env python3
"""Settle controller sequence from a d_cosim run."""

import argparse
import bisect
import math
import os
import sys
from pathlib import Path

DATA = "ctrl_cosim.txt"
SHOWN = ["prst", "fol", "hrst", "rcen", "bias_range", "ready"]
PARTNERS = {"prstb": "prst", "folb": "fol", "hrstb": "hrst", "rcenb": "rcen"}
SIGNALS = SHOWN + list(PARTNERS)


class SequenceError(Exception):
    pass


def read_data(text):
    """Columns of an ngspice wrdata file written with one time scale and the vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise SequenceError("too few lines")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SequenceError(f"line {number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SequenceError(f"line {number}: unreadable value") from None
        if not all(math.isfinite(value) for value in values):
            raise SequenceError(f"line {number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None:
        raise SequenceError("no time column")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise SequenceError("time runs backwards")
    for name in ["vdd", *SIGNALS]:
        if f"v({name})" not in columns:
            raise SequenceError(f"no column v({name})")
    return columns


def level_at(time, values, at):
    """A waveform's value at one time, interpolated between its points."""
    index = bisect.bisect_left(time, at)
    if index >= len(time):
        raise SequenceError("the run ends before the check starts")
    if index == 0 or time[index] == at:
        return values[index]
    share = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def crossings(time, values, threshold, start):
    """A waveform's level at start and the times and directions of its threshold crossings after it."""
    level = level_at(time, values, start) >= threshold
    found, previous = [], level
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        after = values[index] >= threshold
        if after != previous:
            span = values[index] - values[index - 1]
            share = min(max((threshold - values[index - 1]) / span, 0.0), 1.0) if span else 1.0
            when = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((max(when, start), "rise" if after else "fall"))
            previous = after
    return level, found


def expected(release, first_edge, period):
    """Levels after pd is asserted and the changes that must follow its release, in seconds."""
    cycles = (release - first_edge) / period
    if abs(cycles - round(cycles)) < 1e-6:
        raise SequenceError("pd is released on a rising clock edge, so the release edge is a race")
    release_edge = first_edge + (math.floor(cycles) + 2) * period
    follow_end = release_edge + 4 * period
    recentre_end = release_edge + 12 * period
    hold_end = release_edge + 256 * period
    levels = {"prst": True, "fol": True, "hrst": True, "rcen": False, "bias_range": True, "ready": False}
    changes = {
        "prst": [(release_edge, "fall")],
        "fol": [(follow_end, "fall")],
        "hrst": [(follow_end, "fall")],
        "rcen": [(follow_end, "rise"), (recentre_end, "fall")],
        "bias_range": [(hold_end, "fall")],
        "ready": [(hold_end, "rise")],
    }
    for partner, name in PARTNERS.items():
        levels[partner] = not levels[name]
        changes[partner] = [(when, "fall" if way == "rise" else "rise") for when, way in changes[name]]
    return levels, changes


def errors(name, level, found, want_level, want, tolerance):
    """Mismatches of one output's start level and changes against what is expected."""
    problems = []
    if level != want_level:
        problems.append(f"{name} starts {'high' if level else 'low'}")
    for index in range(max(len(found), len(want))):
        if index >= len(found):
            problems.append(f"{name} does not {want[index][1]} at {want[index][0] * 1e6:.4f} us")
        elif index >= len(want):
            problems.append(f"{name} makes an extra {found[index][1]} at {found[index][0] * 1e6:.4f} us")
        elif found[index][1] != want[index][1] or abs(found[index][0] - want[index][0]) > tolerance:
            problems.append(f"{name} {found[index][1]}s at {found[index][0] * 1e6:.4f} us, "
                            f"expected to {want[index][1]} at {want[index][0] * 1e6:.4f} us")
    return problems


def judge(columns, release, first_edge, period, start, tolerance):
    """The change times of the shown outputs and every mismatch of the sequence."""
    time = columns["time"]
    threshold = 0.5 * sum(columns["v(vdd)"]) / len(columns["v(vdd)"])
    want_levels, want_changes = expected(release, first_edge, period)
    times, problems = [], []
    for name in SIGNALS:
        level, found = crossings(time, columns[f"v({name})"], threshold, start)
        problems += errors(name, level, found, want_levels[name], want_changes[name], tolerance)
        if name in SHOWN:
            counts = {"rise": 0, "fall": 0}
            for when, way in found:
                counts[way] += 1
                suffix = "" if counts[way] == 1 else str(counts[way])
                times.append((f"{name}_{way}{suffix}_us", when * 1e6))
    return times, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the settle controller's sequence in a d_cosim run.")
    parser.add_argument("--release-us", type=float, required=True, help="time at which pd is released")
    parser.add_argument("--first-edge-us", type=float, required=True, help="first rising edge of clk")
    parser.add_argument("--period-us", type=float, required=True, help="clock period")
    parser.add_argument("--start-us", type=float, default=2.0, help="start of the check, after pd is asserted")
    parser.add_argument("--tolerance-ns", type=float, default=20.0, help="allowed delay of each change")
    parser.add_argument("--data", help="wrdata file, by default ctrl_cosim.txt in SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if args.data:
            path = Path(args.data)
        elif "SIGNOFF_DIR" in os.environ:
            path = Path(os.environ["SIGNOFF_DIR"]) / DATA
        else:
            raise SequenceError("SIGNOFF_DIR is not set")
        if not path.is_file():
            raise SequenceError(f"{path}: missing")
        columns = read_data(path.read_text())
        times, problems = judge(columns, args.release_us * 1e-6, args.first_edge_us * 1e-6, args.period_us * 1e-6,
                                args.start_us * 1e-6, args.tolerance_ns * 1e-9)
    except SequenceError as problem:
        print(f"ctrl_sequence: {problem}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"ctrl_sequence: {problem}")
    for name, value in times:
        print(f"{name} = {value:.4f}")
    print(f"sequence_errors = {len(problems)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
