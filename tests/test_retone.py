"""Tests of the tone change of a lockin deck."""

import pytest

from scripts import retone

DECK = """wake: a small wake deck
.param tone_pp=2m t_ramp=10u t_rel=210u
btone tone_src 0 v = 0.6 + {tone_pp} * v(unit)
.control
let gain = d_end / 2e-3
let preamp_out_err_mv = 1000 * out_avg
let other = d_end / 4e-3
.endc
.end
"""


def test_tone_and_its_divisor_change_together():
    text = retone.retoned(DECK, "5m")
    print(text)
    lines = text.splitlines()
    assert lines[1] == ".param tone_pp=5m t_ramp=10u t_rel=210u"
    assert lines[2] == "btone tone_src 0 v = 0.6 + {tone_pp} * v(unit)"
    assert lines[4] == "let gain = d_end / 0.005"
    assert lines[5] == "let preamp_out_err_mv = 1000 * out_avg"
    assert lines[6] == "let other = d_end / 4e-3"


def test_divisor_written_as_a_spice_number_is_found():
    text = retone.retoned(DECK.replace("/ 2e-3", "/ 2m"), "1m")
    assert "let gain = d_end / 0.001" in text


@pytest.mark.parametrize("deck", [
    DECK.replace(".param tone_pp=2m ", ".param "),
    DECK.replace("/ 2e-3", "/ tone"),
    DECK + ".param tone_pp=3m\n",
])
def test_deck_without_one_tone_and_its_divisor_fails(deck):
    with pytest.raises(retone.cosim_deck.DeckError):
        retone.retoned(deck, "5m")


def test_garbled_tone_fails():
    with pytest.raises(retone.cosim_deck.DeckError):
        retone.retoned(DECK, "five")


def test_missing_deck_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    assert retone.main([str(tmp_path / "absent.sp"), "5m"]) == 1
    assert "missing" in capsys.readouterr().err


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert retone.main(["benches/wake.sp", "5m"]) == 2
