"""Tests of the extracted-netlist merge."""

import pathlib

import pytest

from scripts import merge_extracted

CASE = pathlib.Path(__file__).parent / "cases" / "merge_small" / "cell.spice"


def merged_case():
    lines = merge_extracted.logical_lines(CASE.read_text())
    return merge_extracted.merge(lines)


def devices(lines):
    return {line.split()[0]: line for line in lines if line[:1] in "xX"}


def test_parallel_units_sum_either_way_round():
    lines, dropped, units, count = merged_case()
    x0 = devices(lines)["X0"].split()
    print(x0)
    assert x0[1:6] == ["vdd", "g", "y", "vdd", "sg13_lv_pmos"]
    params = dict(field.split("=") for field in x0[6:])
    assert merge_extracted.number(params["w"]) == pytest.approx(2e-6)
    assert params["ng"] == "2"
    assert merge_extracted.number(params["ad"]) == pytest.approx(0.68e-12)
    assert merge_extracted.number(params["ps"]) == pytest.approx(5.36e-6)
    assert "X2" not in devices(lines)


def test_other_lengths_and_elements_stay_apart():
    lines, dropped, units, count = merged_case()
    found = devices(lines)
    assert "l=4u" in found["X3"]
    assert "l=0.13u" in found["X4"] and "ng=1" in found["X4"]
    assert "cap_cmim" in found["X5"]
    assert "C0 y vss 1.5f" in lines
    assert (units, count) == (4, 3)


def test_tied_off_dummy_is_dropped():
    lines, dropped, units, count = merged_case()
    assert dropped == 1
    assert "X1" not in devices(lines)


@pytest.mark.parametrize("line", [
    "X9 y g vdd vdd sg13_lv_pmos w=1u l=8u m=2",
    "X9 y g vdd vdd sg13_lv_pmos w=1u l=8u mult=2",
    "X9 y g vdd vdd sg13_lv_pmos w=1u l=8u 7",
])
def test_an_unhandled_unit_fails(line):
    with pytest.raises(ValueError):
        merge_extracted.merge([line])


def test_a_file_with_no_subcircuit_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    monkeypatch.setattr("sys.argv", ["merge_extracted", str(empty), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        merge_extracted.main()
    assert not (tmp_path / "out.spice").exists()
