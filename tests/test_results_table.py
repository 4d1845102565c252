"""Tests of the results table's generator."""

import shutil
from pathlib import Path

import pytest

from scripts import results_table

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "results_small"


@pytest.fixture
def specs():
    return results_table.load_specs(CASES / "config.toml", ROOT)


def row_line(text, title):
    lines = [line for line in text.splitlines() if line.startswith(f"| {title}")]
    assert len(lines) == 1, title
    return lines[0]


def test_rows_and_corners_come_from_both_files(specs):
    rows, corners = specs
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert rows["gain_typ"]["min"] == 37 and rows["clk_start_match"]["max"] == 0.05


def test_known_values_give_known_cells(specs):
    rows, corners = specs
    sources = {"extracted": results_table.read_values(CASES / "values.csv")}
    text = results_table.table(rows, corners, sources, {"extracted": "commit 3179c30, `.ci/run`"})
    print(text)
    gain = row_line(text, "conversion gain, 2 mV, high range, V/V")
    assert "| 34 to 46 | tt / ss_cold / ff_hot | pending | 40.15 / **40.39** / 39.85† | pending |" in gain
    bandwidth = row_line(text, "low-range bandwidth, Hz")
    assert "| 43.13 / **41.72** / 43.2 |" in bandwidth
    assert "†" not in bandwidth
    assert "| tt, 3 samples | pending | **16.51** to 17.59 |" in row_line(text, "bandwidth ratio, mismatch samples")
    offset = row_line(text, "input offset")
    assert "| tt 27 C / tt 70 C, 3 samples |" in offset
    assert "**-0.5034** to 0.494 / -0.4919 to 0.483†" in offset
    assert "| at least 60 | tt / ss_cold / ff_hot | pending | 91.5 / 92.7 / **90.36**† |" in row_line(
        text, "preamplifier phase margin")
    assert "| **2.364**† |" in row_line(text, "input noise, low range")
    assert "| none | pending |" in row_line(text, "model against transistors")
    assert "| tt | pending | **0.99999** |" in row_line(text, "filter DC gain")
    assert "| extracted | commit 3179c30, `.ci/run` |" in text
    assert "| model | pending, no run yet |" in text


def test_the_model_row_stands_in_the_model_column_alone(specs, tmp_path):
    rows, corners = specs
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().rstrip("\n") + "\n"
                      "model_gain,tt,0.33,%,schematic\nmodel_gain,ss_cold,0.3681,%,schematic\n"
                      "model_gain,ff_hot,-0.3286,%,schematic\n")
    figures = results_table.read_values(values)
    sources = {"extracted": figures, "model": figures}
    text = results_table.table(rows, corners, sources, {})
    assert "| none | 0.33 / **0.3681** / -0.3286 |" in row_line(text, "model against transistors")
    gain = row_line(text, "conversion gain, 2 mV, high range, V/V")
    assert gain.endswith("| 40.15 / **40.39** / 39.85† | none |")


@pytest.mark.parametrize("values", [[40.15, 40.39, 39.85], [39.85, 40.39, 40.15], [40.39, 39.85, 40.15]])
def test_worst_of_a_window_in_any_order(values, specs):
    spec = specs[0]["gain"]
    assert values[results_table.worst(values, spec)] == 40.39


@pytest.mark.parametrize("row, values, expected", [
    ("noise", [2.29, 2.50], 2.50),
    ("noise", [2.50, 2.29], 2.50),
    ("preamp_phase_margin", [91.5, 90.36], 90.36),
    ("preamp_phase_margin", [90.36, 91.5], 90.36),
    ("demod_antiphase", [-40.15, -34.5], -34.5),
    ("demod_antiphase", [-34.5, -40.15], -34.5),
    ("gain", [47.0, 33.5], 47.0),
    ("gain", [33.5, 47.0], 47.0),
])
def test_worst_of_one_sided_and_failing_figures(row, values, expected, specs):
    assert values[results_table.worst(values, specs[0][row])] == expected


def test_bold_follows_the_worst_in_both_orders(specs, tmp_path):
    rows, corners = specs
    for first, second in [("43.0", "41.0"), ("41.0", "43.0")]:
        csv = tmp_path / "values.csv"
        csv.write_text(f"row,where,value,unit,netlist\nbw_low,tt,{first},Hz,configured\n"
                       f"bw_low,ss_cold,{second},Hz,configured\n")
        text = results_table.table(rows, corners, {"extracted": results_table.read_values(csv)}, {})
        line = row_line(text, "low-range bandwidth")
        assert "**41**" in line and "**43**" not in line


@pytest.mark.parametrize("name", ["absent.csv", "missing_column.csv", "garbled_value.csv", "header_only.csv"])
def test_a_missing_or_garbled_file_fails(name):
    with pytest.raises(results_table.TableError):
        results_table.read_values(CASES / name)


def test_a_short_line_fails(tmp_path):
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\nbw_low,tt,43.1\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(csv)


def test_a_wrong_unit_fails(specs):
    sources = {"extracted": results_table.read_values(CASES / "wrong_unit.csv")}
    with pytest.raises(results_table.TableError):
        results_table.table(*specs, sources, {})


def test_an_extracted_figure_cannot_be_labelled_schematic(specs):
    sources = {"schematic": results_table.read_values(CASES / "extracted_only.csv")}
    with pytest.raises(results_table.TableError):
        results_table.table(*specs, sources, {})


def test_the_block_replaces_only_the_text_between_the_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    shutil.copy(CASES / "sheet.md", sheet)
    results_table.write_block(sheet, results_table.block("| new |", "scripts/results_table.py"))
    text = sheet.read_text()
    assert "old table" not in text and "| new |" in text
    assert text.startswith("# Datasheet\n\nText before.\n\n<!-- results table: begin -->\nThis table is generated")
    assert text.endswith("<!-- results table: end -->\n\nText after.\n")


def test_a_file_without_markers_fails(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# Datasheet\n")
    with pytest.raises(results_table.TableError):
        results_table.write_block(sheet, "text")


def test_main_writes_each_file_and_fails_on_a_missing_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    sheet = tmp_path / "sheet.md"
    shutil.copy(CASES / "sheet.md", sheet)
    config = str(CASES / "config.toml")
    folder = tmp_path / "run" / "spec"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", folder / "values.csv")
    assert results_table.main(["results_table.py", "--config", config,
                               "--source", "extracted", str(tmp_path / "run"), "commit 3179c30, `.ci/run`",
                               str(sheet)]) == 0
    assert "40.15 / **40.39** / 39.85" in sheet.read_text()
    assert results_table.main(["results_table.py", "--config", config,
                               "--source", "model", str(tmp_path / "absent"), "make model-records",
                               str(sheet)]) == 1
    assert "has no values.csv" in capsys.readouterr().err
