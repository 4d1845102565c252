"""First-order gm-C filter with a subthreshold input pair."""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, curve_fit


def corner_hz(gm, capacitance):
    """-3 dB corner of the filter in unity feedback."""
    return gm / (2.0 * math.pi * capacitance)


def transconductance(corner, capacitance):
    """gm that puts the corner at the given frequency."""
    return 2.0 * math.pi * corner * capacitance


def output_current(v_in, i_max, two_n_ut):
    """Output current of the pair, I_out,max tanh(v_in / 2 n UT)."""
    return i_max * np.tanh(np.asarray(v_in) / two_n_ut)


def slew_rate(corner, two_n_ut):
    """Largest output slope, I_out,max / C, which is 2 n UT times the corner's angular frequency."""
    return 2.0 * math.pi * corner * two_n_ut


def fit_pair(v_in, current):
    """I_out,max, 2 n UT and the input offset of a swept open-loop filter."""
    v_in = np.asarray(v_in, dtype=float)
    current = np.asarray(current, dtype=float)
    if v_in.size < 8 or not np.all(np.isfinite(current)):
        raise ValueError("open-loop sweep: too few or non-finite points")
    span = (current.max() - current.min()) / 2.0
    if span <= 0.0:
        raise ValueError("open-loop sweep: the output current does not move")

    # fit in units of the current's half span, so that the fit's tolerances apply
    model = lambda v, i_max, two_n_ut, offset: output_current(v - offset, i_max, two_n_ut)
    (i_max, two_n_ut, offset), _ = curve_fit(model, v_in, current / span, p0=(1.0, 0.065, 0.0),
                                             bounds=([0.0, 0.01, -0.1], [10.0, 0.5, 0.1]))
    return float(i_max * span), float(two_n_ut), float(offset)


def settled_output(hold, two_n_ut):
    """Output level at which the pair's current averages to zero over a periodic hold waveform.

    A hold waveform with short large excursions settles nearer its median than its mean,
    because the pair compresses the excursions.
    """
    hold = np.asarray(hold, dtype=float)
    if np.ptp(hold) < 1e-12:
        return float(hold.mean())
    balance = lambda level: float(np.mean(np.tanh((hold - level) / two_n_ut)))
    return brentq(balance, float(hold.min()), float(hold.max()))


def drive(hold, two_n_ut, levels):
    """Mean tanh drive of a periodic hold waveform at each output level, for slow outputs."""
    hold = np.asarray(hold, dtype=float)
    return np.array([np.mean(np.tanh((hold - level) / two_n_ut)) for level in levels])


def step_response(t, hold, corner, two_n_ut, start=0.0):
    """Output of the filter after its input waveform switches on at t = 0, from start.

    The output moves slowly against the clock period, so the pair's current is averaged
    over one period of the hold waveform: dy/dt = (I_out,max / C) mean tanh((h - y) / 2 n UT).
    """
    hold = np.asarray(hold, dtype=float)
    reach = max(abs(hold.max() - start), abs(hold.min() - start), abs(hold.max() - hold.min())) + 5 * two_n_ut
    levels = np.linspace(min(start, hold.min()) - reach, max(start, hold.max()) + reach, 801)
    table = drive(hold, two_n_ut, levels)
    rate = slew_rate(corner, two_n_ut)
    slope = lambda _, level: rate * np.interp(level, levels, table)
    solution = solve_ivp(slope, (0.0, float(t[-1])), [start], t_eval=t, method="LSODA", rtol=1e-8, atol=1e-10)
    if not solution.success:
        raise RuntimeError(f"filter step: {solution.message}")
    return solution.y[0]


def settling_time(t, output, share=0.01):
    """First time after which the output stays within share of its final value.

    The output must stay there over at least the last tenth of the record, or it is
    taken as unsettled.
    """
    t = np.asarray(t, dtype=float)
    output = np.asarray(output, dtype=float)
    final = output[-1]
    outside = np.abs(output - final) > share * abs(final)
    if not outside.any():
        return 0.0
    settled = float(t[np.nonzero(outside)[0][-1] + 1])
    if settled > t[0] + 0.9 * (t[-1] - t[0]):
        raise ValueError("the output has not settled within the record")
    return settled
