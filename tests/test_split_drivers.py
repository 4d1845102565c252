"""Tests of the output-driver split."""

from pathlib import Path

import pytest

from scripts import split_drivers

CASE = Path(__file__).resolve().parent / "cases" / "split_small"
NETLIST = (CASE / "netlist.v").read_text()


def split(netlist_text, tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text(netlist_text)
    code = split_drivers.main(["--module", "tiny", str(netlist), str(CASE / "cells.lib"), str(CASE / "cells.spice"),
                               str(tmp_path / "logic.v"), str(tmp_path / "drivers.spice")])
    return code


def test_known_answer(tmp_path):
    assert split(NETLIST, tmp_path) == 0
    assert (tmp_path / "logic.v").read_text() == (CASE / "expected_logic.v").read_text()
    assert (tmp_path / "drivers.spice").read_text() == (CASE / "expected_drivers.spice").read_text()


def test_drivers_in_port_order_with_their_feeds():
    netlist = split_drivers.parse_netlist(NETLIST, "tiny")
    liberty = split_drivers.parse_liberty((CASE / "cells.lib").read_text())
    spice = split_drivers.parse_spice((CASE / "cells.spice").read_text())
    found = split_drivers.split(netlist, liberty, spice, "tiny")
    print([(port, cell.name, feeds) for port, cell, feeds in found])
    assert [(port, cell.name, feeds) for port, cell, feeds in found] == [
        ("q", "out_q", {"A": "q_a"}),
        ("qb", "out_qb", {"A": "qb_a"}),
        ("y", "out_y", {"A": "y_a", "B": "y_b"}),
    ]


def test_liberty_knows_which_cells_store_state():
    liberty = split_drivers.parse_liberty((CASE / "cells.lib").read_text())
    assert liberty["dff_1"]["stores"] and not liberty["or2_1"]["stores"]
    assert liberty["or2_1"]["pins"] == {"A": "input", "B": "input", "X": "output"}


@pytest.mark.parametrize("change", [
    # a flop drives an output directly
    ("buf_1 out_q (.A(\\st[0] ),\n    .X(q));", "dff_1 out_q (.CLK(clk),\n    .D(a),\n    .Q(q));"),
    # an output has no driver
    ("buf_1 out_qb (.A(n1),\n    .X(qb));", ""),
    # an output net also feeds the logic
    ("inv_1 u1 (.A(\\st[0] ),", "inv_1 u1 (.A(q),"),
    # a driver fed straight from an input port
    ("buf_1 out_qb (.A(n1),", "buf_1 out_qb (.A(a),"),
    # a cell that the SPICE netlist lacks
    ("buf_1 out_qb (.A(n1),\n    .X(qb));", "tiehi out_qb (.L_HI(qb));"),
    # a cell that the Liberty lacks
    ("tiehi u2", "tielo u2"),
    # positional connections
    ("inv_1 u1 (.A(\\st[0] ),\n    .Y(n1));", "inv_1 u1 (\\st[0] , n1);"),
    # a missing semicolon
    (" .X(y));", " .X(y))"),
    # an unbalanced connection
    (".B(n3),", ".B(n3,"),
    # the module is missing
    ("module tiny", "module other"),
])
def test_garbled_or_unsplittable_netlist_fails(tmp_path, change, capsys):
    old, new = change
    assert old in NETLIST
    assert split(NETLIST.replace(old, new), tmp_path) == 1
    print(capsys.readouterr().err)
    assert not (tmp_path / "logic.v").exists()


def test_missing_input_fails(tmp_path):
    code = split_drivers.main(["--module", "tiny", str(tmp_path / "absent.v"), str(CASE / "cells.lib"),
                               str(CASE / "cells.spice"), str(tmp_path / "logic.v"), str(tmp_path / "drivers.spice")])
    assert code == 1


def test_empty_liberty_fails():
    with pytest.raises(split_drivers.SplitError):
        split_drivers.parse_liberty("library (none) { }\n")
