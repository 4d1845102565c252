#!/usr/bin/env python3
"""Input-referred low-range noise of the lock-in, folded through the NRZ track-and-hold.

ngspice has no periodic noise analysis, so this is an estimate from .noise. Each hold
node tracks the preamplifier for a share D_track of the clock period and holds for
D_hold. Near DC its one-sided density is estimated as

    S_node(f) = S_h(f) + 2 * sum_{m>=1} [D_hold^2 + D_track^2 sinc^2(m D_track)] S_h(m fs)

where S_h is the hold-node density while tracking. The first term is the unfolded
baseband, counted whole because track and hold see the same slow noise. The sum is the
held samples' aliasing (D_hold^2) and the tracking window's (the gate's Fourier
coefficients). Cross terms between the folded parts are neglected.

The baseband is sampled onto both hold nodes alike, half a period apart, so it reaches
the differential output only as |1 - exp(-j pi f / fs)|^2 S_h(f). Common-mode leakage
through mismatch between the two paths is not included. The folded part of each path
passes through its filter, and the filter's own noise at its output node is added;
both are integrated from 0.1 Hz (a ten-second record) upwards, since the filter limits
them itself. The buffer's added density (buffer output less filter node) is white far
beyond the filter, so it is integrated over the filter's equivalent noise bandwidth
only. The two paths' folded, filter and buffer parts add as uncorrelated, and the
differential rms is referred to the input through the nominal conversion gain of 40.
"""

import math
import sys
from pathlib import Path

import numpy as np

CLOCK_HZ = 100e3
TRACK_SHARE = 0.5
CONVERSION_GAIN = 40.0
LOWEST_HZ = 0.1


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Frequency and value columns of an ngspice wrdata file of one real vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) not in (2, 3):
            raise MeasurementError(f"{path}:{number}: expected 2 or 3 columns, found {len(values)}")
        rows.append((values[0], values[-1]))
    if len(rows) < 3:
        raise MeasurementError(f"{path}: too few rows ({len(rows)})")
    data = np.array(rows)
    frequency, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies must be positive, finite and rising")
    if np.any(value < 0):
        raise MeasurementError(f"{path}: negative magnitude")
    return frequency, value


def density_at(frequency, density, points):
    """Log-log interpolation of a density; zero beyond the last point, flat below the first."""
    points = np.atleast_1d(points).astype(float)
    floor = np.finfo(float).tiny
    result = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, floor))))
    result[points > frequency[-1]] = 0.0
    return result


def folded_density(frequency, density, clock_hz=CLOCK_HZ, track_share=TRACK_SHARE):
    """The constant folded term of S_node, in V^2/Hz, from the tracking density S_h."""
    hold_share = 1.0 - track_share
    harmonics = np.arange(1, int(frequency[-1] // clock_hz) + 1)
    if harmonics.size == 0:
        raise MeasurementError("the hold-node spectrum stops below the clock frequency")
    weights = hold_share**2 + track_share**2 * np.sinc(harmonics * track_share) ** 2
    return 2.0 * float(np.sum(weights * density_at(frequency, density, harmonics * clock_hz)))


def integrate(frequency, density, low=LOWEST_HZ, high=math.inf):
    """Trapezoidal integral of a density between low and high, on the given points."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {low:g} and {high:g} Hz")
    return float(np.trapezoid(density[inside], frequency[inside]))


def noise_bandwidth(filter_f, filter_gain):
    """Equivalent noise bandwidth of the filter, normalised to its gain at the lowest point."""
    return float(np.trapezoid((filter_gain / filter_gain[0]) ** 2, filter_f))


def differential_variance(hold, filter_ac, filter_node, buffer_out, clock_hz=CLOCK_HZ):
    """Variance of outp - outn, and its parts, from (frequency, density) pairs."""
    hold_f, hold_density = hold
    filter_f, filter_gain = filter_ac
    node_f, node_density = filter_node
    out_f, out_density = buffer_out
    folded = folded_density(hold_f, hold_density)
    baseband = density_at(hold_f, hold_density, filter_f)
    bandwidth = noise_bandwidth(filter_f, filter_gain)
    added = np.maximum(out_density - density_at(node_f, node_density, out_f), 0.0)
    delay = np.abs(1.0 - np.exp(-1j * np.pi * filter_f / clock_hz)) ** 2
    parts = {
        "folded": 2.0 * integrate(filter_f, filter_gain**2 * folded),
        "filter": 2.0 * integrate(node_f, node_density),
        "buffer": 2.0 * integrate(out_f, added, high=bandwidth),
        "baseband": integrate(filter_f, filter_gain**2 * delay * baseband),
    }
    return sum(parts.values()), parts, folded, bandwidth


def input_uv(folder):
    """Figures of the noise bench from the files its deck wrote in folder."""
    folder = Path(folder)
    hold = read_wrdata(folder / "noise_hold.txt")
    filter_ac = read_wrdata(folder / "filter_ac.txt")
    node = read_wrdata(folder / "filter_noise.txt")
    out = read_wrdata(folder / "buffer_noise.txt")
    squared = lambda pair: (pair[0], pair[1] ** 2)
    variance, parts, folded, bandwidth = differential_variance(squared(hold), filter_ac, squared(node), squared(out))
    differential = math.sqrt(variance)
    return {
        "hold_rms_uv": 1e6 * math.sqrt(integrate(hold[0], hold[1] ** 2)),
        "folded_density_uv": 1e6 * math.sqrt(folded),
        "noise_bandwidth_hz": bandwidth,
        **{f"{name}_uv": 1e6 * math.sqrt(part) for name, part in parts.items()},
        "output_uv": 1e6 * differential,
        "input_uv": 1e6 * differential / CONVERSION_GAIN,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: noise_fold.py RUN_FOLDER", file=sys.stderr)
        return 2
    print(f"noise_fold: reading {argv[1]}")
    try:
        figures = input_uv(argv[1])
    except MeasurementError as error:
        print(f"noise_fold: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("noise_fold: input_uv is an estimate from .noise with sampling fold-over")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
