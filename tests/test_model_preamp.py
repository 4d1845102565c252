"""Tests of the preamplifier model and its step fit."""

import numpy as np
import pytest

from model import preamp


def test_closed_loop_gain_and_corners():
    assert preamp.closed_loop_gain(45.0, 1.0, 1000.0) == pytest.approx(45.0 / 1.001)
    assert preamp.high_pass_corner(1e-12, 100e-15) == pytest.approx(1.5915, rel=1e-4)
    assert preamp.time_constant(250e-15, 1 / 44, 30e-6) == pytest.approx(0.3667e-6, rel=1e-3)
    assert preamp.half_period_droop(300.0, 10e-6) == pytest.approx(9.38e-3, rel=1e-3)


def synthetic_step(tau, tau_in, step=-0.084, t_step=2e-6):
    t = np.r_[np.linspace(1.5e-6, 2e-6, 30, endpoint=False), t_step + np.geomspace(1e-10, 4e-6, 400)]
    return t, 0.6 + preamp.step_response(t - t_step, step, tau, tau_in)


@pytest.mark.parametrize("tau, tau_in", [(330e-9, 45e-9), (45e-9, 330e-9)])
def test_fit_returns_the_slower_pole_as_the_loop(tau, tau_in):
    # The two poles enter the step alike, so the loop's is taken as the slower of the two
    t, v = synthetic_step(tau, tau_in)
    step, loop, source = preamp.fit_step(t, v, 2e-6)
    print(f"step {step * 1e3:.3f} mV, loop {loop * 1e9:.1f} ns, source {source * 1e9:.1f} ns")
    assert step == pytest.approx(-0.084, rel=1e-3)
    assert loop == pytest.approx(330e-9, rel=1e-2)
    assert source == pytest.approx(45e-9, rel=3e-2)


def test_step_response_starts_flat_and_settles():
    t = np.array([-1e-6, 0.0, 5e-6])
    response = preamp.step_response(t, 1.0, 300e-9, 40e-9)
    assert response[0] == pytest.approx(0.0)
    assert response[1] == pytest.approx(0.0)
    assert response[2] == pytest.approx(1.0, rel=1e-6)
    assert preamp.step_response(300e-9, 1.0, 300e-9, 300e-9) == pytest.approx(1 - 2 * np.exp(-1), rel=1e-6)


def test_fit_refuses_a_record_without_a_step():
    t, v = synthetic_step(330e-9, 45e-9, step=0.0)
    with pytest.raises(ValueError):
        preamp.fit_step(t, v, 2e-6)
    with pytest.raises(ValueError):
        preamp.fit_step(t[:20], v[:20], 2e-6)
