"""Tests of the offset insertion for the wake run."""

import pytest

from scripts import wake_offset

NETLIST = """* cells
.subckt mixer vdd vss p clk
XMI1 a p vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt preamp vdd vss in out fb vmid
XMI1 foldl inp tail vss sg13_lv_nmos w=8u l=1u ng=1 m=1
XMI2 foldr inn tail vss sg13_lv_nmos w=8u l=1u ng=1 m=1
XCIN inn in cap_cmim w=8e-6 l=8e-6 m=45
XCF inn fb cap_cmim w=8u l=8u m=1
.ends
"""


def test_offset_source_joins_the_gate_in_its_own_cell():
    lines = wake_offset.with_offset(NETLIST, "preamp", "XMI1", 0.01).splitlines()
    print("\n".join(lines))
    assert lines[2] == "XMI1 a p vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1"
    assert lines[5] == "XMI1 foldl inp_offset tail vss sg13_lv_nmos w=8u l=1u ng=1 m=1"
    assert lines[6] == "vxmi1_offset inp_offset inp dc 0.01"
    assert lines[7] == "XMI2 foldr inn tail vss sg13_lv_nmos w=8u l=1u ng=1 m=1"


def test_capacitor_ratio_is_the_area_ratio():
    assert wake_offset.capacitor_ratio(NETLIST, "preamp", "XCIN", "XCF") == pytest.approx(45)
    assert wake_offset.capacitor_ratio(NETLIST, "preamp", "XCF", "XCIN") == pytest.approx(1 / 45)


@pytest.mark.parametrize("netlist, cell, device", [
    (NETLIST, "absent", "XMI1"),
    (NETLIST, "preamp", "XMI9"),
    (NETLIST.replace("XMI2 foldr", "XMI1 foldr"), "preamp", "XMI1"),
    (NETLIST.replace("XMI1 foldl inp tail vss", "XMI1 foldl w=8u"), "preamp", "XMI1"),
    (NETLIST.replace(".ends\n", ""), "preamp", "XMI1"),
    (NETLIST.replace("XMI2 foldr inn", "XMI2 inp_offset inn"), "preamp", "XMI1"),
])
def test_missing_or_garbled_device_fails(netlist, cell, device):
    with pytest.raises(wake_offset.cosim_deck.DeckError):
        wake_offset.with_offset(netlist, cell, device, 0.01)


@pytest.mark.parametrize("netlist", [
    NETLIST.replace(" m=45", " m=0"),
    NETLIST.replace(" l=8u m=1", " m=1"),
    NETLIST.replace("w=8e-6", "w=eight"),
])
def test_garbled_capacitor_fails(netlist):
    with pytest.raises(wake_offset.cosim_deck.DeckError):
        wake_offset.capacitor_ratio(netlist, "preamp", "XCIN", "XCF")


def test_figures_give_the_error_per_unit_offset():
    reference = {"preamp_out_err_follow_mv": 1.0, "preamp_out_err_mv": 2.0, "preamp_inp_err_mv": -1.0}
    shifted = {"preamp_out_err_follow_mv": 11.0, "preamp_out_err_mv": 12.5, "preamp_inp_err_mv": 4.0, "gain": 40.2}
    lines = wake_offset.figures(reference, shifted, 10.0, 45.0)
    print("\n".join(lines))
    assert lines == [
        "offset_mv = 10",
        "cin_over_cf = 45",
        "amplified_err_mv = 450",
        "preamp_out_err_follow_ref_mv = 1",
        "preamp_out_err_follow_mv = 11",
        "offset_gain_follow = 1",
        "preamp_out_err_ref_mv = 2",
        "preamp_out_err_mv = 12.5",
        "offset_gain = 1.05",
        "preamp_inp_err_ref_mv = -1",
        "preamp_inp_err_mv = 4",
        "offset_gain_inp = 0.5",
        "gain = 40.2",
    ]


def test_missing_figure_fails():
    with pytest.raises(wake_offset.cosim_deck.DeckError):
        wake_offset.figures({"preamp_out_err_follow_mv": 1.0, "preamp_out_err_mv": 2.0},
                            {"preamp_out_err_follow_mv": 1.0, "preamp_out_err_mv": 3.0}, 10.0, 45.0)


def test_measurement_goes_before_the_end(tmp_path):
    extra = tmp_path / "extra.spice"
    lines = wake_offset.appended("deck\n.control\n.endc\n.end\n", extra).splitlines()
    assert lines == ["deck", ".control", ".endc", f'.include "{extra.resolve()}"', ".end"]
    lines = wake_offset.appended("deck\nr1 a 0 1k\n", extra).splitlines()
    assert lines[-1] == f'.include "{extra.resolve()}"'


def test_zero_offset_and_missing_files_fail(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    measure = ["--measure", "benches/follow_end.spice"]
    assert wake_offset.main([str(tmp_path / "absent.sp"), *measure]) == 1
    assert "missing" in capsys.readouterr().err
    assert wake_offset.main(["benches/wake.sp", "--measure", str(tmp_path / "absent.spice")]) == 1
    assert "missing" in capsys.readouterr().err
    assert wake_offset.main(["benches/wake.sp", *measure, "--offset-mv", "0"]) == 1
    assert "zero" in capsys.readouterr().err


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wake_offset.main(["benches/wake.sp", "--measure", "benches/follow_end.spice"]) == 2
