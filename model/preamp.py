"""Capacitive-feedback preamplifier."""

import math

import numpy as np
from scipy.optimize import curve_fit


def closed_loop_gain(cin, cf, loop_gain):
    """Mid-band gain, Cin/Cf lowered by the finite loop gain."""
    return cin / cf / (1.0 + 1.0 / loop_gain)


def time_constant(load_capacitance, feedback_factor, transconductance):
    """Closed-loop time constant of a one-pole OTA with its output load."""
    return load_capacitance / (feedback_factor * transconductance)


def high_pass_corner(conductance, cf):
    """Corner set by the pseudo-resistor across Cf."""
    return conductance / (2.0 * math.pi * cf)


def half_period_droop(corner_hz, period):
    """Share of a step lost through the high-pass corner over half a clock period."""
    return 1.0 - math.exp(-math.pi * corner_hz * period)


def step_response(t, step, tau, tau_in):
    """Output of the loop (tau) after an input step through the source RC (tau_in), from t = 0."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    if math.isclose(tau, tau_in, rel_tol=1e-6):
        shape = 1.0 - (1.0 + t / tau) * np.exp(-t / tau)
    else:
        shape = 1.0 - (tau * np.exp(-t / tau) - tau_in * np.exp(-t / tau_in)) / (tau - tau_in)
    return step * shape


def fit_step(t, v, t_step):
    """Step size, loop time constant and input time constant of a recorded step.

    The record must start before t_step and last several loop time constants after it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = t < t_step
    after = t >= t_step
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 10:
        raise ValueError("step record: too few points before or after the step")
    start = float(np.mean(v[before]))
    moved = v[after] - start
    final = float(np.mean(moved[-max(3, moved.size // 20):]))
    if final == 0.0:
        raise ValueError("step record: the output did not move")
    rise = np.abs(moved) >= 0.632 * abs(final)
    guess = float(t[after][np.argmax(rise)] - t_step) if rise.any() else 1e-7
    model = lambda time, step, tau, tau_in: step_response(time - t_step, step, tau, tau_in)
    (step, tau, tau_in), _ = curve_fit(model, t[after], moved, p0=(final, guess, guess / 8),
                                       bounds=([-np.inf, 1e-10, 1e-11], [np.inf, 1e-5, 1e-6]))
    if tau < tau_in:
        tau, tau_in = tau_in, tau
    return float(step), float(tau), float(tau_in)
