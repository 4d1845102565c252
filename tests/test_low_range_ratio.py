"""Tests of the gain ratio from the drift after ready."""

import math

import numpy as np
import pytest

from scripts import low_range_ratio

VDD = 1.2
PERIOD = 10e-6
SWITCH = 2.605e-3
TAU = 3.7e-3


def waveform(ratio, step=0.0, ripple=2e-3, stop=3.9e-3, before=0.08):
    """wrdata text of a chain run: ready rises at SWITCH, then the output moves to ratio times its level."""
    time = np.arange(0, stop, 100e-9)
    settled = before * ratio + (before + step - before * ratio) * np.exp(-np.clip(time - SWITCH, 0, None) / TAU)
    vdiff = np.where(time < SWITCH, before, settled) + ripple * np.sin(2 * math.pi * time / PERIOD)
    ready = np.clip((time - SWITCH) / 1e-9 + 0.5, 0, 1) * VDD
    rows = ["time vdiff v(ready) v(vdd)"]
    rows += [f"{t:.12e} {v:.12e} {r:.6e} {VDD:.6e}" for t, v, r in zip(time, vdiff, ready)]
    return "\n".join(rows) + "\n"


def analyse(text, tau=TAU):
    return low_range_ratio.analyse(low_range_ratio.read_data(text), tau, 2e-3, PERIOD, 50e-6, 15e-6)


@pytest.mark.parametrize("ratio", [0.97, 1.0, 1.012])
def test_known_ratio_is_found(ratio):
    result, withheld = analyse(waveform(ratio))
    print(result)
    assert withheld is None
    assert result["low_high_gain_ratio"] == pytest.approx(ratio, abs=1e-5)
    assert result["gain"] == pytest.approx(40.0, rel=1e-4)
    assert result["ready_delay_ms"] == pytest.approx((SWITCH - 15e-6) * 1e3, abs=1e-5)
    assert result["switch_step_mv"] == pytest.approx(0.0, abs=1e-3)


def test_step_at_the_switch_does_not_move_the_ratio():
    result, _ = analyse(waveform(1.01, step=0.5e-3))
    assert result["low_high_gain_ratio"] == pytest.approx(1.01, abs=1e-5)
    assert result["switch_step_mv"] == pytest.approx(0.5, abs=1e-3)


def test_wrong_time_constant_shows_in_the_fit():
    good, _ = analyse(waveform(1.02))
    bad, _ = analyse(waveform(1.02), tau=TAU / 2)
    assert bad["fit_rms_uv"] > 10 * good["fit_rms_uv"]


def test_moving_output_withholds_gain_and_ratio():
    text = waveform(1.0)
    rows = text.splitlines()
    moved = [rows[0]]
    for row in rows[1:]:
        words = row.split()
        t = float(words[0])
        words[1] = f"{float(words[1]) + 0.08 * t / 1e-3:.12e}"
        moved.append(" ".join(words))
    result, withheld = analyse("\n".join(moved) + "\n")
    assert "withheld" in withheld
    assert "gain" not in result and "low_high_gain_ratio" not in result


def test_run_too_short_after_the_switch_fails():
    with pytest.raises(low_range_ratio.cosim_deck.DeckError):
        analyse(waveform(1.0, stop=SWITCH + 70e-6))


def test_ready_that_never_rises_fails():
    text = waveform(1.0, stop=SWITCH - 1e-6)
    with pytest.raises(low_range_ratio.cosim_deck.DeckError, match="never"):
        analyse(text)


@pytest.mark.parametrize("text", [
    "",
    "time vdiff v(ready)\n0 0 0\n1 0 0\n",
    "time vdiff v(ready) v(vdd)\n0 0 0 1.2\n1e-6 x 0 1.2\n",
    "time vdiff v(ready) v(vdd)\n0 0 0 1.2\n1e-6 0 0\n",
    "time vdiff v(ready) v(vdd)\n1e-6 0 0 1.2\n0 0 0 1.2\n",
    "time vdiff v(ready) v(vdd)\n0 nan 0 1.2\n1e-6 0 0 1.2\n",
])
def test_garbled_data_fails(text):
    with pytest.raises(low_range_ratio.cosim_deck.DeckError):
        low_range_ratio.read_data(text)


def test_block_without_bandwidth_fails():
    with pytest.raises(low_range_ratio.cosim_deck.DeckError):
        low_range_ratio.block_tau(["bw_high_hz = 731"])
    with pytest.raises(low_range_ratio.cosim_deck.DeckError):
        low_range_ratio.block_tau(["bw_low_hz = 0"])
    tau, _ = low_range_ratio.block_tau(["bw_low_hz = 43.0"])
    assert tau == pytest.approx(1 / (2 * math.pi * 43.0))


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert low_range_ratio.main(["benches/chain_low_range.sp"]) == 2
