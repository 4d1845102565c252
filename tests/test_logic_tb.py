"""Tests of the logic testbench driver."""

import pytest

from scripts import logic_tb

GOOD_LOG = """pd asserted at 23.000 us from power-up
trial 0: pd glitch of 3.917 us at 2740.272 us, 269 cycles after pd, ready phase
ready phase: 9 glitches, 12 pulses
failures = 0
unknown_outputs = 3
tb/settle_ctrl_tb.sv:279: $finish called at 91270000000 (1ps)
"""


def test_counts_are_read():
    print(logic_tb.figures(GOOD_LOG))
    assert logic_tb.figures(GOOD_LOG) == {"failures": 0, "unknown_outputs": 3}


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("failures = 0\n", ""),
    GOOD_LOG.replace("unknown_outputs = 3\n", ""),
    GOOD_LOG + "failures = 0\n",
    GOOD_LOG.replace("failures = 0", "failures = x"),
    GOOD_LOG.replace("unknown_outputs = 3", "unknown_outputs = -1"),
    "",
])
def test_missing_or_garbled_counts_fail(log):
    with pytest.raises(logic_tb.BenchError):
        logic_tb.figures(log)


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_tb.main([]) == 2


def test_missing_cell_models_fail(tmp_path):
    with pytest.raises(logic_tb.BenchError):
        logic_tb.cell_models(tmp_path)


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    assert logic_tb.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_tb.main(["--netlist", str(tmp_path / "absent.v")]) == 1
    assert "absent.v: missing" in capsys.readouterr().err
