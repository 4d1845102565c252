"""Conversion gain of the chain from its block parameters."""

from model import gmc_filter, track_hold


def conversion_gain(preamp_gain, nrz_factor, filter_gain, buffer_gain, compression=1.0):
    """Differential DC output over the tone's peak-to-peak amplitude.

    compression is the filter pair's large-signal factor on the hold waveform (settled
    difference over mean difference), 1 for a linear filter.
    """
    return preamp_gain * nrz_factor * compression * filter_gain * buffer_gain


def compression(hold_a, hold_b, two_n_ut):
    """Settled output difference of the two filters over the mean hold-level difference."""
    settled = gmc_filter.settled_output(hold_b, two_n_ut) - gmc_filter.settled_output(hold_a, two_n_ut)
    mean = float(hold_b.mean() - hold_a.mean())
    if mean == 0.0:
        raise ValueError("the hold levels do not differ")
    return settled / mean


def gain_against_delay(th, params, delay, amplitude=2e-3):
    """Model conversion gain with the tone delay after clk, from the block parameters."""
    gain = params["preamp_gain"]
    _, _, hold_a, hold_b = track_hold.waveforms(th, gain, amplitude, delay)
    two_n_ut = 1e-3 * params["two_n_ut_high_mv"]
    settled = gmc_filter.settled_output(hold_b, two_n_ut) - gmc_filter.settled_output(hold_a, two_n_ut)
    return settled / amplitude * params["filter_gain_high"] * params["buffer_gain_high"]
