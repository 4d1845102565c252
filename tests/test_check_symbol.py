"""Tests of the symbol's pin check."""

from pathlib import Path

import pytest

from scripts import check_symbol

CASES = Path(__file__).parent / "cases" / "symbol_small"


def run(spice):
    return check_symbol.main(["check_symbol.py", str(CASES / "example.spice"), str(CASES / spice)])


def test_matching_pins_pass(capsys):
    assert run("with_ready.spice") == 0
    assert "11 pins match" in capsys.readouterr().out


def test_continuation_lines_are_joined():
    assert check_symbol.subckt_pins(CASES / "with_ready.spice", "lockin")[-3:] == ["outp", "outn", "ready"]


def test_missing_pin_is_named(capsys):
    assert run("without_ready.spice") == 1
    assert "pin ready of the symbol is missing" in capsys.readouterr().err


def test_swapped_pins_fail(capsys):
    assert run("swapped.spice") == 1
    assert "order differs" in capsys.readouterr().err


def test_missing_files_fail(capsys):
    assert run("absent.spice") == 1
    assert "missing" in capsys.readouterr().err
    with pytest.raises(check_symbol.SymbolError):
        check_symbol.instance_pins(CASES / "absent.spice", "lockin")


def test_no_instance_fails():
    with pytest.raises(check_symbol.SymbolError):
        check_symbol.instance_pins(CASES / "with_ready.spice", "lockin")
