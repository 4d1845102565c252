"""NRZ track-and-hold."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter

PERIOD = 10e-6


@dataclass(frozen=True)
class TrackHold:
    """Timing and charge sharing of the two hold paths on the preamplifier output.

    Levels are taken from vmid. share is the hold node's move on reconnection over the
    difference between the preamplifier output and the held level, Co / (Co + Ch).
    The pedestal is the hold node's step as its switch opens, pedestal + pedestal_slope
    times the level.
    """

    tau: float
    tau_in: float = 0.0
    share: float = 1.0
    open_delay: float = 0.0
    close_delay: float = 0.0
    hp_corner: float = 0.0
    pedestal: float = 0.0
    pedestal_slope: float = 0.0
    period: float = PERIOD


def share_charge(hold, output, share):
    """Level of the hold node and the preamplifier output right after reconnection."""
    return hold + share * (output - hold)


def tracking_loss(tau, period, share):
    """Small-tau loss of the mean hold-level difference from the dip after reconnection.

    Each path dips by share times the step and recovers with tau, once a period.
    """
    return 2.0 * share * tau / period * (1.0 - math.exp(-period / (2.0 * tau)))


def ideal_factor(delay, period=PERIOD):
    """NRZ factor of an ideal track-and-hold against the tone's delay after clk.

    It falls linearly to half at a quarter period and changes sign where the tone edge
    passes a sampling edge.
    """
    phase = (delay / period) % 1.0
    if phase < 0.5:
        return 1.0 - 2.0 * phase
    return -(1.0 - 2.0 * (phase - 0.5))


def tone(t, amplitude, delay, period=PERIOD):
    """Square tone of peak-to-peak amplitude, high while clk is high when delay is 0."""
    phase = ((np.asarray(t) - delay) / period) % 1.0
    return np.where(phase < 0.5, amplitude / 2.0, -amplitude / 2.0)


def high_passed_tone(t, amplitude, delay, corner_hz, period=PERIOD):
    """The tone through a first-order high-pass, in its periodic steady state."""
    square = tone(t, amplitude, delay, period)
    if corner_hz <= 0.0:
        return square
    tau = 1.0 / (2.0 * math.pi * corner_hz)

    # subtract the low-passed square, which swings by tanh(T / 4 tau) of the half amplitude
    swing = math.tanh(period / (4.0 * tau))
    since_edge = (((np.asarray(t) - delay) / period) % 0.5) * period
    decay = (1.0 + swing) * np.exp(-since_edge / tau)
    low_passed = np.where(square > 0, 1.0 - decay, -1.0 + decay) * amplitude / 2.0
    return square - low_passed


def first_order(signal, tau, step, start):
    """Exact first-order response of a sampled input that holds each sample for one step."""
    if len(signal) == 0:
        return np.asarray(signal, dtype=float), start
    if tau <= 0.0:
        return np.asarray(signal, dtype=float), float(signal[-1])
    pole = math.exp(-step / tau)
    output, state = lfilter([1.0 - pole], [1.0, -pole], signal, zi=[pole * start])
    return output, float(output[-1])


def switch_events(th, periods, step):
    """Sample indices of the switch events, in time order: (index, path, closing).

    An opening sorts before a closing at the same index, so that two paths are never
    connected at once.
    """
    events = []
    for k in range(periods + 1):
        start = k * th.period
        events += [
            (start + th.close_delay, "a", True),
            (start + th.period / 2 + th.open_delay, "a", False),
            (start + th.period / 2 + th.close_delay, "b", True),
            (start + th.period + th.open_delay, "b", False),
        ]
    total = int(round(periods * th.period / step))
    found = [(int(round(time / step)), path, closing) for time, path, closing in events]
    found = [event for event in found if 0 < event[0] < total]
    return sorted(found, key=lambda event: (event[0], event[2], event[1]))


def waveforms(th, gain, amplitude, delay=0.0, periods=3, step=1e-9):
    """Preamplifier output and both hold nodes over the last of several periods.

    The tone passes the high-pass corner, the source RC (tau_in) and the inverting
    gain, and the preamplifier output follows with tau. Path A tracks while clk is
    high and path B while it is low. Levels are relative to vmid.
    """
    samples = int(round(th.period / step))
    t = np.arange(periods * samples) * step
    target = -gain * high_passed_tone(t, amplitude, delay, th.hp_corner, th.period)
    target, _ = first_order(target, th.tau_in, step, target[0])

    # start from the settled hold levels
    output = np.empty_like(t)
    holds = {"a": -gain * amplitude / 2.0, "b": gain * amplitude / 2.0}
    tracks = {"a": np.empty_like(t), "b": np.empty_like(t)}
    connected = None
    level = target[0]
    begin = 0
    for index, path, closing in switch_events(th, periods, step) + [(t.size, None, None)]:
        output[begin:index], end_level = first_order(target[begin:index], th.tau, step, level)
        for name in holds:
            tracks[name][begin:index] = output[begin:index] if name == connected else holds[name]
        level = end_level
        begin = index
        if path is None:
            break
        if closing:
            level = share_charge(holds[path], level, th.share)
            connected = path
        else:
            holds[path] = level + th.pedestal + th.pedestal_slope * level
            connected = None

    last = slice((periods - 1) * samples, periods * samples)
    return t[last] - t[last][0], output[last], tracks["a"][last], tracks["b"][last]


def nrz_factor(th, delay=0.0, gain=40.0, amplitude=1e-3):
    """Mean hold-level difference (B less A) over the preamplifier's output swing."""
    _, _, hold_a, hold_b = waveforms(th, gain, amplitude, delay)
    return float(np.mean(hold_b - hold_a) / (gain * amplitude))
