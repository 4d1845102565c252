"""Output noise of the chain from its noise densities."""

import math

import numpy as np
from scipy.signal import welch

from scripts import noise_fold

CLOCK_HZ = noise_fold.CLOCK_HZ
LOWEST_HZ = noise_fold.LOWEST_HZ


def output_density(f, densities, clock_hz=CLOCK_HZ):
    """One-sided density of outp - outn (V^2/Hz) at the frequencies f.

    densities holds (frequency, value) pairs as the noise bench writes them: hold-node
    noise while tracking, filter transfer, filter-node noise and buffer-output noise,
    the last three in V/rtHz or V/V. The parts are those of the noise row's estimate:
    the folded hold-node noise through the filter, the filter's own noise and the
    buffer's added floor on each path, and the baseband that reaches the difference
    across the half-period delay. The buffer floor is counted up to the filter's noise
    bandwidth, as in the row, and nothing is counted below the row's lowest frequency.
    """
    requested = np.asarray(f, dtype=float)
    f = np.maximum(requested, LOWEST_HZ)
    hold_f, hold = densities["hold"]
    filter_f, filter_gain = densities["filter_ac"]
    node_f, node = densities["filter_node"]
    out_f, out = densities["buffer_out"]
    hold_density = hold**2

    folded = noise_fold.folded_density(hold_f, hold_density, clock_hz)
    bandwidth = noise_fold.noise_bandwidth(filter_f, filter_gain)
    gain = np.interp(f, filter_f, filter_gain, right=0.0)
    node_density = noise_fold.density_at(node_f, node**2, f)
    added = np.maximum(out**2 - noise_fold.density_at(node_f, node**2, out_f), 0.0)
    buffer_density = np.where(f <= bandwidth, noise_fold.density_at(out_f, added, f), 0.0)
    delay = np.abs(1.0 - np.exp(-1j * np.pi * f / clock_hz)) ** 2
    baseband = gain**2 * delay * noise_fold.density_at(hold_f, hold_density, f)

    density = 2.0 * (gain**2 * folded + node_density + buffer_density) + baseband
    return np.where(requested >= LOWEST_HZ, density, 0.0)


def shaped_record(density, length_s, sample_hz, seed):
    """A Gaussian record whose one-sided density follows density(f), from a seeded generator."""
    count = int(round(length_s * sample_hz))
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count)
    f = np.fft.rfftfreq(count, 1.0 / sample_hz)
    spectrum = np.fft.rfft(white) * np.sqrt(density(f) * sample_hz / 2.0)
    t = np.arange(count) / sample_hz
    return t, np.fft.irfft(spectrum, n=count)


def spectrum(record, sample_hz, segment=8192):
    """Welch estimate of a record's one-sided density."""
    return welch(record, fs=sample_hz, nperseg=min(segment, len(record)), detrend="constant")


def band_rms(f, density, low, high):
    """rms of a density between two frequencies."""
    inside = (f >= low) & (f <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {low:g} and {high:g} Hz")
    return math.sqrt(float(np.trapezoid(density[inside], f[inside])))
