"""Tests of the block runs' readers and measurements."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from model import blocks

CASES = Path(__file__).parent / "cases" / "model_small"


def test_figures_take_the_last_value_of_each_name():
    found = blocks.figures(["gain = 40.1", "p = 0.5", "gain = 40.2"])
    assert found == {"gain": 40.2, "p": 0.5}
    with pytest.raises(blocks.BlockError):
        blocks.figures(["gain = many"])


def test_need_refuses_missing_or_void_figures():
    assert blocks.need({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]
    with pytest.raises(blocks.BlockError, match="b missing"):
        blocks.need({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(blocks.BlockError, match="a missing"):
        blocks.need({"a": float("nan")}, ["a"], "deck")


def test_columns_of_a_wrdata_file():
    t, (p, hold_a, hold_b, clk) = blocks.read_columns(CASES / "nrz_wave.txt", 4)
    print(f"{t.size} rows from {t[0]:.3e} to {t[-1]:.3e} s")
    assert t.size > 100
    assert clk.max() > 1.0


def test_garbled_wrdata_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_columns(tmp_path / "none.txt", 1)
    text = (CASES / "filter_dc_low.txt").read_text().splitlines()
    (tmp_path / "short_row.txt").write_text("\n".join(text[:20] + ["1.0"] + text[20:]))
    with pytest.raises(blocks.BlockError, match="expected 2 columns"):
        blocks.read_columns(tmp_path / "short_row.txt", 1)
    (tmp_path / "words.txt").write_text("\n".join(text[:20] + ["x y"]))
    with pytest.raises(blocks.BlockError, match="not a row of numbers"):
        blocks.read_columns(tmp_path / "words.txt", 1)
    (tmp_path / "few.txt").write_text("\n".join(text[:5]))
    with pytest.raises(blocks.BlockError, match="too few"):
        blocks.read_columns(tmp_path / "few.txt", 1)


def synthetic_switching(share, pedestal_low, pedestal_high):
    # clk rises at 10 us and falls at 15 us; each switch closes 10 ns after its edge, and the
    # output is still at its low level when B closes
    t = np.arange(0.0, 20e-6, 1e-9)
    rise, fall, close = 10e-6, 15e-6, 15e-6 + 10e-9
    p = np.where((t >= rise) & (t < close), -0.04, 0.04)
    held_b = 0.04 + pedestal_high
    shared = held_b + share * (-0.04 - held_b)
    p = np.where((t >= close) & (t < close + 20e-9), shared, p)
    hold_b = np.where(t < rise, p, np.where(t < close, held_b, p))
    hold_a = np.where((t >= rise + 10e-9) & (t < fall), p, -0.04 + pedestal_low)
    return t, p, hold_a, hold_b, fall


@pytest.mark.parametrize("pedestals", [(-5e-3, -4e-3), (-4e-3, -5e-3)])
def test_switching_recovers_share_and_pedestals(pedestals):
    t, p, hold_a, hold_b, fall = synthetic_switching(0.5, *pedestals)
    found = blocks.switching(t, p, hold_a, hold_b, fall, 10e-9)
    print(found)
    assert found["pedestal_a_mv"] == pytest.approx(1e3 * pedestals[0], abs=1e-6)
    assert found["pedestal_b_mv"] == pytest.approx(1e3 * pedestals[1], abs=1e-6)
    assert found["pedestal_slope"] == pytest.approx((pedestals[1] - pedestals[0]) / 0.08, rel=1e-6)
    assert found["share"] == pytest.approx(0.5, rel=1e-6)


def test_switching_of_the_tt_run():
    t, (p, hold_a, hold_b, _) = blocks.read_columns(CASES / "nrz_wave.txt", 4)
    found = blocks.switching(t, p, hold_a, hold_b, 95.0025e-6, 9.21e-9)
    print(found)
    assert 0.4 < found["share"] < 0.7
    assert found["pedestal_a_mv"] < 0 and found["pedestal_b_mv"] < 0


def test_switching_without_reconnection_fails():
    t, p, hold_a, hold_b, fall = synthetic_switching(0.5, -5e-3, -4e-3)
    with pytest.raises(blocks.BlockError, match="never meets"):
        blocks.switching(t, p, hold_a, np.full_like(hold_b, 0.1), fall, 10e-9)


def test_environment_must_come_from_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(blocks.BlockError, match="not set"):
        blocks.environment()


def test_garbled_netlist_voids_the_block_runs(tmp_path):
    # A netlist that ngspice cannot read must stop the block runs with an error
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt preamp a b\nq1 a b\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.gain_blocks(tmp_path, header, netlist)
