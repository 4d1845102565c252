"""Tests of the lockin deck helper."""

import pytest

from scripts import cosim_deck


@pytest.mark.parametrize("text, value", [
    ("2m", 2e-3), ("8e-6", 8e-6), ("1.5meg", 1.5e6), ("10k", 1e4), ("45", 45.0), ("-3u", -3e-6), ("100fF", 1e-13),
])
def test_spice_numbers_take_their_suffix(text, value):
    assert cosim_deck.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "m2", "2x3", "{tone}"])
def test_garbled_number_fails(text):
    with pytest.raises(cosim_deck.DeckError):
        cosim_deck.spice_number(text)


def test_param_line_finds_the_one_setting():
    text = "title\n.param vdd_level=1 tone_pp=2m t_rel=20u\nv1 a 0 {tone_pp}\n"
    assert cosim_deck.param_line(text, "tone_pp") == (1, "2m")
    assert cosim_deck.param_line(text, "t_rel") == (1, "20u")


@pytest.mark.parametrize("text", [
    "title\nv1 a 0 {tone_pp}\n",
    "title\n.param tone_pp=2m\n.param tone_pp=5m\n",
])
def test_missing_or_repeated_param_fails(text):
    with pytest.raises(cosim_deck.DeckError):
        cosim_deck.param_line(text, "tone_pp")


def test_includes_are_written_out_and_root_replaced(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "design" / "top.spice").write_text(".include core.spice\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    (tmp_path / "design" / "core.spice").write_text("r1 a 0 1k\n")
    text = cosim_deck.inlined(".include ../design/top.spice\nv1 a 0 1\n", tmp_path / "benches", "/project")
    print(text)
    assert "r1 a 0 1k" in text
    assert 'sim_args=["/project/x.vvp"]' in text
    assert ".include" not in text
    assert text.splitlines()[-1] == "v1 a 0 1"


def test_missing_include_fails(tmp_path):
    with pytest.raises(cosim_deck.DeckError, match="missing"):
        cosim_deck.inlined(".include absent.spice\n", tmp_path, "/project")


def test_include_loop_fails(tmp_path):
    (tmp_path / "self.spice").write_text(".include self.spice\n")
    with pytest.raises(cosim_deck.DeckError, match="deeper"):
        cosim_deck.inlined(".include self.spice\n", tmp_path, "/project")


def test_values_read_the_figures():
    assert cosim_deck.values(["gain = 4.02e+01", "preamp_out_err_mv = -1.5"]) == {"gain": 40.2, "preamp_out_err_mv": -1.5}


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(cosim_deck.DeckError, match="title"):
        cosim_deck.run(".include x.spice\n", "bad", tmp_path, tmp_path, "/h.spice", "/n.spice")


def signoff_environment(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "n.spice"))


def test_command_fails_on_a_missing_deck(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    assert cosim_deck.main(["--rerun-strict", str(tmp_path / "absent.sp")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_without_its_environment_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    (tmp_path / "chain.sp").write_text("chain\n.end\n")
    assert cosim_deck.main([str(tmp_path / "chain.sp")]) == 2


def test_command_passes_the_rerun_and_prints_the_figures(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    deck = tmp_path / "chain.sp"
    deck.write_text("chain\nv1 a 0 1\n.end\n")
    calls = []

    def run(deck, folder, header, netlist, minutes, rerun_strict):
        calls.append(rerun_strict)
        return ["gain = 40.4", "gain_antiphase = -40.4"]

    monkeypatch.setattr(cosim_deck.run_decks, "run", run)
    assert cosim_deck.main(["--rerun-strict", str(deck)]) == 0
    assert calls == [True]
    assert capsys.readouterr().out.splitlines() == ["gain = 40.4", "gain_antiphase = -40.4"]


def test_command_fails_when_the_run_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    deck = tmp_path / "chain.sp"
    deck.write_text("chain\nv1 a 0 1\n.end\n")

    def run(*args):
        raise cosim_deck.run_decks.DeckError("chain: ngspice exit 1; Timestep too small")

    monkeypatch.setattr(cosim_deck.run_decks, "run", run)
    assert cosim_deck.main([str(deck)]) == 1
    captured = capsys.readouterr()
    assert "Timestep too small" in captured.err and "gain" not in captured.out
