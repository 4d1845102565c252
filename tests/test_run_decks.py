"""Tests of the deck driver's checks."""

import pathlib
import shutil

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


HELD_STATE = """* Intermediate Transient Solution
* Circuit: stability_preamp_held
* Recorded at simulation time: 0.005
.ic v(vdd) = 1.08
.ic v(xpre.inn) = 0.541275
.ic v(p) = -2.5e-05
"""


def test_held_state_becomes_nodesets():
    assert run_decks.nodesets(HELD_STATE).splitlines() == [
        ".nodeset v(vdd)=1.08",
        ".nodeset v(xpre.inn)=0.541275",
        ".nodeset v(p)=-2.5e-05",
    ]


@pytest.mark.parametrize("text", [
    "* Intermediate Transient Solution\n",
    HELD_STATE + ".ic v(p) = nan1\n",
    HELD_STATE + "v(p) 0.5\n",
])
def test_empty_or_garbled_held_state_fails(text):
    with pytest.raises(run_decks.DeckError):
        run_decks.nodesets(text)


def test_hold_writes_a_nodeset_beside_each_held_state(tmp_path):
    (tmp_path / "loop_held.ic").write_text(HELD_STATE)
    run_decks.hold(tmp_path)
    assert (tmp_path / "loop_held.nodeset").read_text().startswith(".nodeset v(vdd)=1.08\n")


def test_include_beside_the_deck_gets_its_full_path(tmp_path):
    (tmp_path / "loop.spice").write_text("r1 a 0 1k\n")
    deck = "my deck\n.include loop.spice\n.include held.nodeset\n.end\n"
    lines = run_decks.wrapped(deck, "/h.spice", "/n.spice", tmp_path).splitlines()
    assert lines[3] == f'.include "{(tmp_path / "loop.spice").resolve()}"'
    assert lines[4] == ".include held.nodeset"


def test_deck_after_a_failed_held_state_fails(tmp_path):
    # a deck whose nodeset file was never written must not pass
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "after.sp"
    deck.write_text("after\nr1 a 0 1k\nv1 a 0 1\n.include absent_held.nodeset\n.control\nop\nprint v(a)\n.endc\n.end\n")
    (tmp_path / "h.spice").write_text("* empty header\n")
    (tmp_path / "n.spice").write_text("* empty netlist\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    with pytest.raises(run_decks.DeckError):
        run_decks.run(deck, run_folder, tmp_path / "h.spice", tmp_path / "n.spice")


RELAXED_DECK = """offset: a long transient
.control
option reltol=1e-3
optran 0 0 0 1u 1m 0
tran 10n 1m 0 200n
print input_mv
.endc
"""
COLLAPSED_LOG = """Note: Transient op started
doAnalyses: TRAN:  Timestep too small; time = 0.000985011, timestep = 2.5e-19: trouble with node "iref"
tran simulation(s) aborted
Error: incomplete or empty netlist
"""


def test_a_deck_that_asks_for_optran_may_use_it():
    assert run_decks.failures("Note: Transient op started\n", optran=True) == []
    assert run_decks.failures("Note: Transient op started\n") == ["Note: Transient op started"]


def test_step_collapse_is_told_from_other_failures():
    assert run_decks.step_collapsed(run_decks.failures(COLLAPSED_LOG, optran=True))
    assert not run_decks.step_collapsed(["Error: no such vector as tdb.", "tran simulation(s) aborted"])
    assert not run_decks.step_collapsed([])


def test_collapse_after_the_failed_measures_it_left_is_found():
    bad = ["meas tran d_end avg vdiff from=1.51m to=1.52m failed!",
           "Error: Transient op failed, timestep too small",
           "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"iref\""]
    assert run_decks.step_collapsed(bad)
    assert not run_decks.step_collapsed(["meas tran d_end avg vdiff from=1.51m to=1.52m failed!"])


def test_strict_deck_drops_only_the_relaxed_tolerance():
    strict = run_decks.strict(RELAXED_DECK)
    assert "reltol" not in strict
    assert strict.replace("* relaxed tolerance removed for the rerun\n", "option reltol=1e-3\n") == RELAXED_DECK


def test_strict_deck_drops_the_relaxed_truncation_error_too():
    deck = RELAXED_DECK.replace("option reltol=1e-3\n", "option reltol=1e-3\noption trtol=20\n")
    strict = run_decks.strict(deck)
    assert "reltol" not in strict and "trtol" not in strict
    assert strict.count("* relaxed tolerance removed for the rerun") == 2
    assert "tran 10n 1m 0 200n" in strict


def fake_ngspice(logs):
    """A stand-in for simulate that writes each given log in turn."""
    decks = []

    def simulate(text, name, folder, minutes):
        decks.append(text)
        log = logs[len(decks) - 1]
        (pathlib.Path(folder) / (name + ".log")).write_text(log)
        return (1 if "aborted" in log else 0), log
    return simulate, decks


def test_collapsed_run_is_rerun_at_the_configured_tolerance(tmp_path, monkeypatch):
    deck = tmp_path / "offset.sp"
    deck.write_text(RELAXED_DECK)
    simulate, decks = fake_ngspice([COLLAPSED_LOG, "Note: Transient op started\ninput_mv = 0.146\n"])
    monkeypatch.setattr(run_decks, "simulate", simulate)
    assert run_decks.run(deck, tmp_path, "/h.spice", "/n.spice", rerun_strict=True) == ["input_mv = 0.146"]
    assert "reltol" in decks[0] and "reltol" not in decks[1]
    assert (tmp_path / "offset_relaxed.log").read_text() == COLLAPSED_LOG


@pytest.mark.parametrize("rerun_strict, second", [(False, None), (True, COLLAPSED_LOG)])
def test_collapse_fails_without_the_rerun_or_when_the_rerun_collapses(tmp_path, monkeypatch, rerun_strict, second):
    deck = tmp_path / "offset.sp"
    deck.write_text(RELAXED_DECK)
    simulate, decks = fake_ngspice([COLLAPSED_LOG, second])
    monkeypatch.setattr(run_decks, "simulate", simulate)
    with pytest.raises(run_decks.DeckError):
        run_decks.run(deck, tmp_path, "/h.spice", "/n.spice", rerun_strict=rerun_strict)
    assert len(decks) == (2 if rerun_strict else 1)


def test_other_failures_are_not_rerun(tmp_path, monkeypatch):
    deck = tmp_path / "offset.sp"
    deck.write_text(RELAXED_DECK)
    simulate, decks = fake_ngspice(["Error: no such vector as input_mv.\n"])
    monkeypatch.setattr(run_decks, "simulate", simulate)
    with pytest.raises(run_decks.DeckError):
        run_decks.run(deck, tmp_path, "/h.spice", "/n.spice", rerun_strict=True)
    assert len(decks) == 1
