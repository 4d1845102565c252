"""Tests of the deck driver's checks."""

import pytest

from scripts import run_decks

GOOD_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 201
filter_ugf_hz       =  7.283400e+02
filter_pm_deg = 8.9825000000e+01
"""


def test_figures_are_the_numeric_name_value_lines():
    print(run_decks.figures(GOOD_LOG))
    assert run_decks.figures(GOOD_LOG) == ["filter_ugf_hz = 7.283400e+02", "filter_pm_deg = 8.9825000000e+01"]
    assert run_decks.figures("gain = nan\nphase = x1\n") == ["gain = nan"]


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 0.00027",
    "Error: no such vector as tdb.",
    " meas ac filter_phase find tph when tdb=0 fall=last failed!",
    "Error: The operating point could not be simulated successfully.",
])
def test_a_void_result_is_found(line):
    assert run_decks.failures(GOOD_LOG + line + "\n") == [line.strip()]


def test_a_clean_log_has_no_failure():
    assert run_decks.failures(GOOD_LOG) == []


def test_header_and_netlist_follow_the_title():
    text = run_decks.wrapped("my deck\nr1 a 0 1k\n.end\n", "/h.spice", "/n.spice")
    assert text.splitlines()[:3] == ["my deck", '.include "/h.spice"', '.include "/n.spice"']
    with pytest.raises(run_decks.DeckError):
        run_decks.wrapped(".include x\n.end\n", "/h.spice", "/n.spice")


def test_missing_deck_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    assert run_decks.main(["run_decks.py", str(tmp_path / "absent.sp")]) == 1
    assert "missing" in capsys.readouterr().err


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_decks.main(["run_decks.py", "deck.sp"]) == 2
