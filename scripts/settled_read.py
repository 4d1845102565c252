#!/usr/bin/env python3
"""Late reads of a settling output from a shorter transient."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from scripts import run_decks


class ReadError(Exception):
    pass


def load(path):
    """Time and value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise ReadError(f"{path}: unreadable ({problem})") from None
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise ReadError(f"{path}: expected two columns of time and value, found shape {table.shape}")
    time, value = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) <= 0):
        raise ReadError(f"{path}: times not rising or values not finite")
    return time, value


def window_averages(time, value, ends, period):
    """Average of the piecewise-linear record over each window [end - period, end]."""
    ends = np.asarray(ends, dtype=float)
    if ends.min() - period < time[0] - 1e-15 or ends.max() > time[-1] + 1e-15:
        raise ReadError(f"windows from {ends.min() - period:.4g} s to {ends.max():.4g} s "
                        f"leave the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])

    def integral(at):
        # Add the part of the segment up to each point, with the value interpolated
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        step = at - time[index]
        slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
        return area[index] + step * (value[index] + slope * step / 2)

    return (integral(ends) - integral(ends - period)) / period


def decay_averages(ends, period, tau, origin):
    """Average of exp(-(t - origin) / tau) over each window [end - period, end]."""
    ends = np.asarray(ends, dtype=float)
    return np.exp(-(ends - origin) / tau) * math.expm1(period / tau) * tau / period


SEARCH = (10e-6, 5e-3)


class Settling:
    """Fit of level + amplitude * exp(-(t - origin) / tau) to window averages."""

    def __init__(self, ends, averages, period):
        self.ends = np.asarray(ends, dtype=float)
        self.averages = np.asarray(averages, dtype=float)
        self.period = period
        self.origin = self.ends[-1]
        if len(self.ends) < 4:
            raise ReadError(f"{len(self.ends)} windows are too few for a fit of three parameters")
        low, high = SEARCH

        # Search tau on a log grid, then refine around the best point
        grid = np.geomspace(low, high, 200)
        errors = [self._solve(tau)[2] for tau in grid]
        best = int(np.argmin(errors))
        left, right = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        for _ in range(60):
            one, two = left + (right - left) * 0.382, left + (right - left) * 0.618
            if self._solve(one)[2] < self._solve(two)[2]:
                right = two
            else:
                left = one
        self.tau = (left + right) / 2
        self.level, self.amplitude, _ = self._solve(self.tau)
        self.at_edge = best in (0, len(grid) - 1)
        model = self.level + self.amplitude * decay_averages(self.ends, self.period, self.tau, self.origin)
        self.residual = float(np.max(np.abs(self.averages - model)))

    def _solve(self, tau):
        basis = np.column_stack([np.ones_like(self.ends), decay_averages(self.ends, self.period, tau, self.origin)])
        coefficients, *_ = np.linalg.lstsq(basis, self.averages, rcond=None)
        error = float(np.sum((basis @ coefficients - self.averages) ** 2))
        return coefficients[0], coefficients[1], error

    def predict(self, start, stop):
        """Average of the fitted settling over [start, stop]."""
        return float(self.level + self.amplitude * decay_averages([stop], stop - start, self.tau, self.origin)[0])


def settled_read(time, value, fit_from, window, period, spread, tau_range):
    """The record's average over window, read from the settling before the record's end.

    The settling from fit_from to the end is fitted once whole and once from its
    middle on. The read is withheld (ReadError) when the two fits predict the window
    more than spread apart, when a fit misses one of its windows by more than a fifth
    of spread, when the fit finds no time constant, or when it moves the read by more
    than spread with a time constant outside tau_range.
    """
    start, stop = window
    last = math.floor((time[-1] + 1e-12) / period) * period
    if stop <= last:
        raise ReadError(f"record reaches the window at {stop:.4g} s, so read it directly")
    ends = np.arange(fit_from + period, last + period / 2, period)
    if len(ends) < 8:
        raise ReadError(f"record ends at {time[-1]:.4g} s, too early for a fit from {fit_from:.4g} s")

    averages = window_averages(time, value, ends, period)
    whole = Settling(ends, averages, period)
    later = Settling(ends[len(ends) // 2:], averages[len(ends) // 2:], period)
    read_whole, read_later = whole.predict(start, stop), later.predict(start, stop)
    found = {"value": read_whole, "tau": whole.tau, "spread": abs(read_whole - read_later),
             "residual": max(whole.residual, later.residual), "step": read_whole - averages[-1]}

    # Withhold a read that the fits do not support
    if whole.at_edge:
        raise ReadError(f"no time constant between {SEARCH[0]:.3g} and {SEARCH[1]:.3g} s fits")
    if abs(found["step"]) > spread and not tau_range[0] <= whole.tau <= tau_range[1]:
        raise ReadError(f"time constant {whole.tau:.3g} s outside {tau_range[0]:.3g} to {tau_range[1]:.3g} s "
                        f"for a step of {found['step']:.3g}")
    if found["residual"] > spread / 5:
        raise ReadError(f"fit misses a window by {found['residual']:.3g}, more than {spread / 5:.3g}")
    if found["spread"] > spread:
        raise ReadError(f"whole and late fits differ by {found['spread']:.3g}, more than {spread:.3g}")
    return found


def direct_read(time, value, window, settled_over, settled):
    """The record's average over window, withheld (ReadError) unless it moved by at most
    settled against the same window settled_over earlier."""
    start, stop = window
    if stop > time[-1] + 1e-15:
        raise ReadError(f"record ends at {time[-1]:.4g} s, before the window's end at {stop:.4g} s")
    late, early = window_averages(time, value, [stop, stop - settled_over], stop - start)
    if abs(late - early) > settled:
        raise ReadError(f"output still moving, {late - early:.3g} over the last {settled_over:.3g} s")
    return float(late)


TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


def lengthened(text, stop, home):
    """The deck with each transient run to stop, and its includes beside it given their full paths."""
    if not TRAN.search(text):
        raise ReadError("no tran line in the deck")
    text = TRAN.sub(lambda match: f"{match.group(1)}{stop:.6g}{match.group(3)}", text)
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = run_decks.INCLUDE.match(line)
        if match and (Path(home) / match.group(2)).is_file():
            lines[index] = f'{match.group(1)}"{(Path(home) / match.group(2)).resolve()}"'
    return "\n".join(lines) + "\n"


def spice_number(text):
    """A number in SPICE notation (1.02m, 10u)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.strip().lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scales[suffix]
    return float(lowered)


def read(deck, names, folder, header, netlist, settings):
    """Run the deck and read each of its records early; when any early read is withheld,
    run the deck again to the window and read every record there."""
    figures = run_decks.run(deck, folder, header, netlist, rerun_strict=True)
    records = [Path(folder) / f"{name}.txt" for name in names]
    loaded = [load(record) for record in records]
    if all(time[-1] >= settings["window"][1] for time, _ in loaded):
        return figures, {name: {"value": direct_read(time, value, settings["window"], settings["settled_over"],
                                                     settings["settled"])} for name, (time, value) in zip(names, loaded)}
    found = {}
    try:
        for name, (time, value) in zip(names, loaded):
            found[name] = settled_read(time, value, settings["fit_from"], settings["window"], settings["period"],
                                       settings["spread"], settings["tau_range"])
            print(f"settled_read: {name} from a fit up to {time[-1] * 1e3:.3g} ms, "
                  f"tau {found[name]['tau'] * 1e6:.1f} us", flush=True)
        return figures, found
    except ReadError as problem:
        print(f"settled_read: early read of {name} withheld ({problem}); run again to the window's end", flush=True)

    # Keep the early records, then run the whole length
    for record in records:
        if record.is_file():
            record.rename(record.with_name(f"{record.stem}_early.txt"))
    decks = Path(folder) / "decks"
    decks.mkdir(exist_ok=True)
    full = decks / f"{Path(deck).stem}_full.sp"
    full.write_text(lengthened(Path(deck).read_text(), settings["window"][1], Path(deck).parent))
    figures = run_decks.run(full, folder, header, netlist, rerun_strict=True)
    found = {}
    for name, record in zip(names, records):
        time, value = load(record)
        found[name] = {"value": direct_read(time, value, settings["window"], settings["settled_over"],
                                            settings["settled"])}
    return figures, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a deck that writes a settling record, and read it early.")
    parser.add_argument("deck", help="the deck, which writes NAME.txt with wrdata for each record")
    parser.add_argument("names", nargs="+", metavar="NAME", help="a record's vector, printed as a figure")
    parser.add_argument("--fit-from", required=True, help="start of the fit (0.2m)")
    parser.add_argument("--window", nargs=2, required=True, metavar=("START", "STOP"), help="window to read (1.01m 1.02m)")
    parser.add_argument("--period", default="10u", help="clock period, the length of each fitted window")
    parser.add_argument("--spread", type=float, required=True,
                        help="largest difference of the whole and late fits' reads, in the record's unit")
    parser.add_argument("--tau-range", nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="time constants that the settling may have (150u 350u)")
    parser.add_argument("--settled", type=float, required=True,
                        help="largest change of a direct read against the window settled_over earlier")
    parser.add_argument("--settled-over", default="100u")
    parser.add_argument("--difference", metavar="FIGURE", help="print FIGURE as the first record's read minus the second's")
    args = parser.parse_args(argv)
    if args.difference and len(args.names) != 2:
        parser.error("--difference needs exactly two records")
    try:
        folder, header, netlist = run_decks.environment()
    except KeyError as missing:
        print(f"settled_read: {missing} is not set", file=sys.stderr)
        return 2
    try:
        settings = {
            "fit_from": spice_number(args.fit_from),
            "window": tuple(spice_number(text) for text in args.window),
            "period": spice_number(args.period),
            "spread": args.spread,
            "tau_range": tuple(spice_number(text) for text in args.tau_range),
            "settled": args.settled,
            "settled_over": spice_number(args.settled_over),
        }
    except ValueError as problem:
        print(f"settled_read: {problem}", file=sys.stderr)
        return 2
    try:
        figures, found = read(args.deck, args.names, folder, header, netlist, settings)
    except (run_decks.DeckError, ReadError) as problem:
        print(f"settled_read: {', '.join(args.names)} withheld: {problem}", file=sys.stderr)
        return 1
    for line in figures:
        print(line)
    for name in args.names:
        if "tau" in found[name]:
            print(f"{name}_tau_us = {found[name]['tau'] * 1e6:.4g}")
            print(f"{name}_spread = {found[name]['spread']:.4g}")
        print(f"{name} = {found[name]['value']:.10g}")
    if args.difference:
        first, second = (found[name]["value"] for name in args.names)
        print(f"{args.difference} = {first - second:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
