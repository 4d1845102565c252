"""Tests of the NRZ track-and-hold model."""

import numpy as np
import pytest

from model import track_hold

PERIOD = track_hold.PERIOD
IDEAL = track_hold.TrackHold(tau=1e-13)


def test_ideal_gain_halves_at_a_quarter_period():
    # Delay the tone by T/4 into an ideal track-and-hold
    factor = track_hold.nrz_factor(IDEAL, PERIOD / 4)
    print(f"quarter period late: {factor:.5f}")
    assert factor == pytest.approx(0.5, abs=1e-3)
    assert track_hold.ideal_factor(PERIOD / 4) == pytest.approx(0.5)


@pytest.mark.parametrize("delay", [0.0, 1e-6, 2.5e-6, 4e-6, -1e-6, -2.5e-6, 6e-6])
def test_ideal_model_follows_the_sawtooth(delay):
    # Late tones lose gain linearly; a lead flips the held level, so the sign turns
    factor = track_hold.nrz_factor(IDEAL, delay)
    print(f"delay {delay * 1e9:.0f} ns: {factor:.4f} against {track_hold.ideal_factor(delay):.4f}")
    assert factor == pytest.approx(track_hold.ideal_factor(delay), abs=2e-3)


def test_lead_and_lag_are_not_mirror_images():
    assert track_hold.ideal_factor(-1e-6) == pytest.approx(-0.2)
    assert track_hold.ideal_factor(1e-6) == pytest.approx(0.8)


def test_charge_sharing_with_equal_capacitances():
    # Equal hold and output capacitance: the hold node dips by half the step, tau/T = 0.05
    th = track_hold.TrackHold(tau=0.05 * PERIOD, share=0.5)
    factor = track_hold.nrz_factor(th)
    print(f"factor {factor:.5f}, small-tau estimate {1 - track_hold.tracking_loss(th.tau, PERIOD, 0.5):.5f}")
    assert factor == pytest.approx(0.95, abs=1e-3)

    # Check the dip on path B right after its switch closes at the falling clk edge
    t, _, _, hold_b = track_hold.waveforms(th, gain=40.0, amplitude=1e-3)
    before = hold_b[np.searchsorted(t, PERIOD / 2) - 2]
    after = hold_b[np.searchsorted(t, PERIOD / 2) + 1]
    print(f"hold B before {before * 1e3:.3f} mV, after {after * 1e3:.3f} mV")
    assert before == pytest.approx(0.02, rel=1e-3)
    assert after == pytest.approx(0.0, abs=0.02 * 0.05)


@pytest.mark.parametrize("share, expected", [(0.5, 0.95), (0.25, 0.975)])
def test_loss_scales_with_the_share(share, expected):
    th = track_hold.TrackHold(tau=0.05 * PERIOD, share=share)
    assert track_hold.nrz_factor(th) == pytest.approx(expected, abs=1e-3)


def test_share_charge():
    assert track_hold.share_charge(0.1, -0.1, 0.5) == pytest.approx(0.0)
    assert track_hold.share_charge(0.1, -0.1, 0.25) == pytest.approx(0.05)
    assert track_hold.share_charge(0.1, -0.1, 1.0) == pytest.approx(-0.1)


def test_antiphase_tone_gives_a_negative_factor():
    assert track_hold.nrz_factor(IDEAL, PERIOD / 2 + 1e-9) == pytest.approx(-1.0, abs=2e-3)


def test_sampling_delay_moves_the_cliff_to_the_late_side():
    # With a 20 ns clock-to-sample delay an ideal path samples a tone 10 ns late after its
    # edge, while one 30 ns late arrives as the other switch closes and loses nothing
    th = track_hold.TrackHold(tau=1e-13, open_delay=20e-9, close_delay=30e-9)
    late = track_hold.nrz_factor(th, 10e-9)
    later = track_hold.nrz_factor(th, 30e-9)
    print(f"10 ns late: {late:.4f}, 30 ns late: {later:.4f}")
    assert late == pytest.approx(0.0, abs=0.02)
    assert later == pytest.approx(1.0, abs=0.002)


def test_slow_preamplifier_tolerates_a_short_lead():
    # The output has barely moved when a tone 30 ns early is sampled
    th = track_hold.TrackHold(tau=300e-9, tau_in=45e-9, share=0.5)
    early = track_hold.nrz_factor(th, -30e-9)
    print(f"30 ns early: {early:.4f}")
    assert 0.85 < early < track_hold.nrz_factor(th)


def test_pedestal_common_to_both_paths_leaves_the_difference():
    plain = track_hold.TrackHold(tau=0.03 * PERIOD, share=0.5)
    stepped = track_hold.TrackHold(tau=0.03 * PERIOD, share=0.5, pedestal=-5e-3)
    assert track_hold.nrz_factor(stepped) == pytest.approx(track_hold.nrz_factor(plain), abs=1e-6)
    sloped = track_hold.TrackHold(tau=0.03 * PERIOD, share=0.5, pedestal_slope=0.01)
    assert track_hold.nrz_factor(sloped) > track_hold.nrz_factor(plain)


def test_high_pass_square_keeps_its_mean():
    t = np.arange(10000) * 1e-9
    wave = track_hold.high_passed_tone(t, 2e-3, 0.0, 300.0)
    print(f"mean {wave.mean():.3e}, first {wave[0]:.6e}, last of half {wave[4999]:.6e}")
    assert abs(wave.mean()) < 1e-9
    assert wave[0] > 1e-3 > wave[4999] > 0.98e-3
