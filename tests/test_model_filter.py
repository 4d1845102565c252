"""Tests of the gm-C filter model."""

import math

import numpy as np
import pytest

from model import buffer, gmc_filter


def test_corner_of_the_low_range_target():
    # Check gm 5 nS on 20 pF against its corner, both ways
    corner = gmc_filter.corner_hz(5e-9, 20e-12)
    print(f"corner {corner:.3f} Hz")
    assert corner == pytest.approx(39.789, rel=1e-4)
    assert gmc_filter.transconductance(corner, 20e-12) == pytest.approx(5e-9, rel=1e-12)


def test_small_step_is_first_order():
    # Step a 0.1 mV level into a 40 Hz filter, far inside the pair's linear range
    corner = 40.0
    t = np.linspace(0.0, 0.03, 601)
    hold = np.full(100, 1e-4)
    output = gmc_filter.step_response(t, hold, corner, 0.065)
    expected = 1e-4 * (1.0 - np.exp(-2 * math.pi * corner * t))
    print(f"largest error {np.max(np.abs(output - expected)) / 1e-4:.2e} of the step")
    assert np.max(np.abs(output - expected)) < 2e-3 * 1e-4


def test_large_step_slews_at_the_pair_current():
    # Step 1 V in: the output starts at I_out,max / C = 2 pi fc 2 n UT
    corner, two_n_ut = 40.0, 0.065
    t = np.linspace(0.0, 1e-3, 101)
    output = gmc_filter.step_response(t, np.full(10, 1.0), corner, two_n_ut)
    slope = (output[10] - output[0]) / (t[10] - t[0])
    print(f"slope {slope:.4f} V/s against {gmc_filter.slew_rate(corner, two_n_ut):.4f}")
    assert slope == pytest.approx(2 * math.pi * corner * two_n_ut, rel=1e-3)
    assert gmc_filter.slew_rate(750.0, 0.065) / gmc_filter.slew_rate(40.0, 0.065) == pytest.approx(18.75)


def test_output_current_sign_and_limit():
    assert gmc_filter.output_current(0.5, 2e-9, 0.065) == pytest.approx(2e-9, rel=1e-6)
    assert gmc_filter.output_current(-0.5, 2e-9, 0.065) == pytest.approx(-2e-9, rel=1e-6)
    assert gmc_filter.output_current(0.001, 2e-9, 0.065) == pytest.approx(2e-9 * 0.001 / 0.065, rel=1e-3)


@pytest.mark.parametrize("high_share", [0.1, 0.9])
def test_pair_compresses_short_excursions(high_share):
    # A two-level waveform settles where share tanh(a) equals (1 - share) tanh(b), not at its mean
    two_n_ut = 0.065
    samples = 1000
    high = int(high_share * samples)
    hold = np.r_[np.full(high, 0.1), np.zeros(samples - high)]
    level = gmc_filter.settled_output(hold, two_n_ut)
    balance = high_share * math.tanh((0.1 - level) / two_n_ut) - (1 - high_share) * math.tanh(level / two_n_ut)
    print(f"share {high_share}: settled {level * 1e3:.3f} mV, mean {hold.mean() * 1e3:.3f} mV")
    assert balance == pytest.approx(0.0, abs=1e-9)
    median = float(np.median(hold))
    assert min(median, hold.mean()) < level < max(median, hold.mean())


def test_symmetric_waveform_settles_at_its_mean():
    hold = np.r_[np.full(500, 0.05), np.full(500, -0.03)]
    assert gmc_filter.settled_output(hold, 0.065) == pytest.approx(0.01, abs=1e-9)
    assert gmc_filter.settled_output(np.full(5, 0.02), 0.065) == pytest.approx(0.02)


def test_fit_recovers_the_pair():
    v = np.linspace(-0.3, 0.3, 121)
    current = gmc_filter.output_current(v - 2e-3, 6.3e-9, 0.067)
    i_max, two_n_ut, offset = gmc_filter.fit_pair(v, current)
    print(f"i_max {i_max:.4e}, 2 n UT {two_n_ut:.4f}, offset {offset:.4e}")
    assert i_max == pytest.approx(6.3e-9, rel=1e-4)
    assert two_n_ut == pytest.approx(0.067, rel=1e-4)
    assert offset == pytest.approx(2e-3, abs=1e-6)


def test_fit_refuses_a_garbled_sweep():
    v = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(ValueError):
        gmc_filter.fit_pair(v, np.zeros_like(v))
    broken = gmc_filter.output_current(v, 1e-9, 0.065)
    broken[40] = np.nan
    with pytest.raises(ValueError):
        gmc_filter.fit_pair(v, broken)
    with pytest.raises(ValueError):
        gmc_filter.fit_pair(v[:4], broken[:4])


def test_settling_time_of_an_exponential():
    tau = 1e-3
    t = np.linspace(0.0, 0.02, 20001)
    output = 1.0 - np.exp(-t / tau)
    output[-1] = 1.0
    print(f"settled in {gmc_filter.settling_time(t, output) * 1e3:.3f} ms")
    assert gmc_filter.settling_time(t, output) == pytest.approx(math.log(100) * tau, rel=2e-3)
    with pytest.raises(ValueError):
        gmc_filter.settling_time(t, np.r_[np.zeros(t.size - 100), np.ones(100)])


def test_buffer_gain_and_offset():
    assert buffer.output(0.1, 0.9977, 2e-3) == pytest.approx(0.09977 + 2e-3)
