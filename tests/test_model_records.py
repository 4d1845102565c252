"""Tests of the long records and the model bench's own measurements."""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import bench, blocks, conversion, offset, records

CASES = Path(__file__).parent / "cases" / "model_small"


def test_conversion_gain_is_the_product_of_the_blocks():
    assert conversion.conversion_gain(42.0, 0.95, 0.999, 0.998, 1.004) == pytest.approx(42 * 0.95 * 0.999 * 0.998 * 1.004)


@pytest.mark.parametrize("model, transistor, expected", [(42.0, 40.0, 5.0), (40.0, 42.0, -4.7619)])
def test_error_sign_follows_the_model(model, transistor, expected):
    assert bench.error_pct(model, transistor) == pytest.approx(expected, rel=1e-4)


def test_error_against_a_zero_gain_fails():
    with pytest.raises(ValueError):
        bench.error_pct(40.0, 0.0)


def gain_record(level, amplitude, tau, stop):
    time = np.arange(0, stop, 50e-9)
    return np.column_stack([time, level + amplitude * np.exp(-time / tau)])


def test_unsettled_transistor_run_gives_no_gain(tmp_path, monkeypatch):
    # A slow run fails the early read, then moves by more than 0.5 % over the last 100 us
    runs = []

    def slow(deck, *args, **kwargs):
        runs.append(Path(deck).read_text())
        stop = 0.91e-3 if len(runs) == 1 else 1.53e-3
        np.savetxt(tmp_path / "gain.txt", gain_record(40.0, -40.0, 1e-3, stop))
        return []
    monkeypatch.setattr(bench.run_decks, "run", slow)
    with pytest.raises(blocks.BlockError, match="no gain"):
        bench.transistor_gain(tmp_path, Path("h"), Path("n"))
    assert len(runs) == 2 and "tran 10n 0.00152" in runs[1]


def test_transistor_gain_is_read_at_1_52_ms(tmp_path, monkeypatch):
    def settling(*args, **kwargs):
        np.savetxt(tmp_path / "gain.txt", gain_record(40.2, -30.0, 220e-6, 0.91e-3))
        return []
    monkeypatch.setattr(bench.run_decks, "run", settling)
    expected = 40.2 - 30.0 * 220e-6 / 10e-6 * (np.exp(-1.51e-3 / 220e-6) - np.exp(-1.52e-3 / 220e-6))
    assert bench.transistor_gain(tmp_path, Path("h"), Path("n")) == pytest.approx(expected, abs=1e-4)


def test_offset_from_the_row():
    mean, three_sigma = offset.from_row(-0.503, 0.494)
    assert mean == pytest.approx(-4.5e-6)
    assert three_sigma == pytest.approx(498.5e-6)
    with pytest.raises(ValueError):
        offset.from_row(0.494, -0.503)
    assert offset.systematic_output(1e-3, 3e-3, 0.0, 0.0) == pytest.approx(2e-3)
    assert offset.systematic_output(3e-3, 1e-3, 0.0, 0.0) == pytest.approx(-2e-3)


def test_window_edges_of_a_known_curve():
    # A curve that leaves 37 to 43 at -70 on the lead side and +450 on the lag side
    delays = np.arange(-500.0, 1001.0, 10.0)
    gains = np.where(delays < 0, 40 + 3 * delays / 70, 40 - 3 * delays / 450)
    start, end = records.window(delays, gains)
    print(f"window {start:.2f} to {end:.2f} ns")
    assert start == pytest.approx(-70.0, abs=0.01)
    assert end == pytest.approx(450.0, abs=0.01)

    # mirror it: the edges swap sides
    start, end = records.window(-delays[::-1], gains[::-1])
    assert start == pytest.approx(-450.0, abs=0.01)
    assert end == pytest.approx(70.0, abs=0.01)


def test_window_needs_zero_inside_and_both_edges():
    delays = np.arange(-100.0, 101.0, 10.0)
    with pytest.raises(records.RecordError):
        records.window(delays, np.full(delays.size, 30.0))
    with pytest.raises(records.RecordError):
        records.window(delays, np.full(delays.size, 40.0))


def test_load_refuses_missing_or_garbled_parameters(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.load(tmp_path / "blocks.json")
    (tmp_path / "blocks.json").write_text("{ not json")
    with pytest.raises(records.RecordError, match="not JSON"):
        records.load(tmp_path / "blocks.json")
    (tmp_path / "blocks.json").write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(records.RecordError, match="no preamp_gain"):
        records.load(tmp_path)
    (tmp_path / "second").mkdir()
    shutil.copy(CASES / "blocks.json", tmp_path / "second" / "blocks.json")
    with pytest.raises(records.RecordError, match="found 2"):
        records.load(tmp_path)


def test_step_record_of_the_case(tmp_path, capsys):
    # Run the low-range step on the tt block parameters
    params = records.load(CASES)
    records.step(params, tmp_path)
    lines = (tmp_path / "step_low.csv").read_text().splitlines()
    assert lines[0] == "t_s,vdiff_v"
    data = np.loadtxt(tmp_path / "step_low.csv", delimiter=",", skiprows=1)
    final = data[-1, 1]
    print(f"final {final * 1e3:.3f} mV")
    assert data[0, 1] == pytest.approx(0.0, abs=1e-9)
    assert final / 2e-3 == pytest.approx(records.model_gain(params), rel=0.02)

    # The 5 mV tone slews, so it takes longer to settle than the 2 mV one
    out = capsys.readouterr().out
    settle = {line.split()[0]: float(line.split()[2]) for line in out.splitlines() if line.startswith("step_settle")}
    print(settle)
    assert settle["step_settle_5mv_ms"] > settle["step_settle_2mv_ms"] > 15.0


def test_phase_points_of_the_model():
    # The model's own track-and-hold at the tt parameters: a lead costs more than a lag
    params = records.load(CASES)
    th = records.track_and_hold(params)
    early = conversion.gain_against_delay(th, params, -100e-9)
    late = conversion.gain_against_delay(th, params, 100e-9)
    quarter = conversion.gain_against_delay(th, params, 2.5e-6)
    print(f"early {early:.2f}, late {late:.2f}, quarter {quarter:.2f}")
    assert early < late
    assert 0.45 < quarter / late < 0.65
