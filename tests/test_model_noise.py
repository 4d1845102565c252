"""Tests of the output noise model and its seeded record."""

import math

import numpy as np
import pytest

from model import noise

SAMPLE_HZ = 4000.0


def test_record_spectrum_follows_a_white_density():
    # Shape a 10 s record to 1e-12 V^2/Hz and read its spectrum back
    level = 1e-12
    t, record = noise.shaped_record(lambda f: np.full_like(f, level), 10.0, SAMPLE_HZ, seed=1)
    f, psd = noise.spectrum(record, SAMPLE_HZ)
    inside = (f > 10) & (f < 1900)
    print(f"variance {np.var(record):.4e} against {level * SAMPLE_HZ / 2:.4e}, psd {np.mean(psd[inside]):.4e}")
    assert t.size == 40000
    assert np.mean(psd[inside]) == pytest.approx(level, rel=0.03)
    assert np.var(record) == pytest.approx(level * SAMPLE_HZ / 2, rel=0.03)


def test_record_spectrum_follows_a_low_pass_density():
    # A first-order 40 Hz shape: below and above the corner the spectrum keeps the density's ratio
    density = lambda f: 1e-12 / (1 + (f / 40.0) ** 2)
    _, record = noise.shaped_record(density, 10.0, SAMPLE_HZ, seed=2)
    f, psd = noise.spectrum(record, SAMPLE_HZ)
    for low, high in ((5, 20), (100, 400)):
        inside = (f >= low) & (f < high)
        ratio = np.mean(psd[inside]) / np.mean(density(f[inside]))
        print(f"{low} to {high} Hz: spectrum over density {ratio:.3f}")
        assert ratio == pytest.approx(1.0, rel=0.15)
    expected = math.sqrt(1e-12 * 40.0 * math.atan(SAMPLE_HZ / 2 / 40.0))
    assert np.std(record) == pytest.approx(expected, rel=0.1)


def test_record_repeats_with_its_seed():
    density = lambda f: np.full_like(f, 1e-12)
    _, first = noise.shaped_record(density, 1.0, SAMPLE_HZ, seed=7)
    _, again = noise.shaped_record(density, 1.0, SAMPLE_HZ, seed=7)
    _, other = noise.shaped_record(density, 1.0, SAMPLE_HZ, seed=8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def flat(level, top=1e9, points=2001):
    f = np.logspace(-2, math.log10(top), points)
    return f, np.full_like(f, level)


def known_densities():
    # hold node 1e-7 V/rtHz to 1 GHz, a brick-wall 100 Hz filter, filter node 1e-6 V/rtHz,
    # buffer output 2e-6 V/rtHz
    filter_f = np.linspace(0.01, 1000, 100001)
    return {
        "hold": flat(1e-7),
        "filter_ac": (filter_f, np.where(filter_f <= 100, 1.0, 0.0)),
        "filter_node": (filter_f, np.full_like(filter_f, 1e-6)),
        "buffer_out": (filter_f, np.full_like(filter_f, 2e-6)),
    }


def test_output_density_of_a_known_case():
    densities = known_densities()
    folded = 2 * (0.25 + 0.25 * 0.0) * 1e-14 * 1e4
    folded += 2 * 0.25 * 1e-14 * sum(np.sinc(m / 2) ** 2 for m in range(1, 10001))
    f = np.array([0.05, 50.0, 500.0])
    density = noise.output_density(f, densities)
    baseband = 1e-14 * abs(1 - np.exp(-1j * np.pi * 50.0 / 1e5)) ** 2
    expected_50 = 2 * (folded + 1e-12 + 3e-12) + baseband
    print(f"density at 50 Hz {density[1]:.5e} against {expected_50:.5e}")
    assert density[0] == 0.0
    assert density[1] == pytest.approx(expected_50, rel=1e-3)
    assert density[2] == pytest.approx(2 * 1e-12, rel=1e-3)


def test_band_rms():
    f = np.linspace(0, 100, 1001)
    assert noise.band_rms(f, np.full_like(f, 4e-12), 0, 100) == pytest.approx(2e-5)
    with pytest.raises(ValueError):
        noise.band_rms(f, np.full_like(f, 4e-12), 200, 300)
