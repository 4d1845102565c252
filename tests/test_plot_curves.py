"""Tests of the curves' data readers and plots."""

from pathlib import Path

import numpy as np
import pytest

from scripts import plot_curves

CASES = Path(__file__).parent / "cases" / "curves_small"
RUNS = CASES / "runs"
MODEL = CASES / "model"


def test_csv_columns_come_back_in_the_order_asked():
    time, ready, vdiff = plot_curves.read_columns(RUNS / "wake/spec/wake/tt/wake.csv", ["t_s", "ready_v", "vdiff_v"])
    assert len(time) == 61 and time[-1] == pytest.approx(3e-3)
    assert ready[0] == 0 and ready[-1] == 1.2
    assert vdiff[-1] == pytest.approx(0.08, rel=1e-3)


@pytest.mark.parametrize("name", ["absent.csv", "missing_column.csv", "garbled.csv", "one_point.csv", "nan.csv"])
def test_a_missing_or_garbled_csv_fails(name):
    with pytest.raises(plot_curves.CurveError):
        plot_curves.read_columns(CASES / "bad" / name, ["t_s", "vdiff_v"])


def test_named_wrdata_columns_come_back_in_the_order_asked():
    ready, time = plot_curves.read_named_wrdata(RUNS / "wake/spec/chain_low_range/tt/chain_low_range.txt", ["v(ready)", "time"])
    assert len(time) == 61 and time[-1] == pytest.approx(3e-3)
    assert ready[0] == 0 and ready[-1] == 1.2


@pytest.mark.parametrize("name", ["absent.txt", "wake_no_ready.txt", "wake_garbled.txt"])
def test_a_missing_or_garbled_wrdata_fails(name):
    with pytest.raises(plot_curves.CurveError):
        plot_curves.read_named_wrdata(CASES / "bad" / name, ["time", "vdiff", "v(ready)"])


def test_wrdata_gives_scale_and_vector():
    frequency, magnitude = plot_curves.read_wrdata(RUNS / "lpf_response/spec/lpf_response/tt/lpf_response_low.txt")
    assert frequency[0] == pytest.approx(0.1) and magnitude[0] == pytest.approx(0.999, rel=1e-4)


@pytest.mark.parametrize("name", ["absent.txt", "garbled_wrdata.txt"])
def test_a_missing_or_garbled_wrdata_fails(name):
    with pytest.raises(plot_curves.CurveError):
        plot_curves.read_wrdata(CASES / "bad" / name)


def test_figures_are_the_plain_name_value_lines():
    figures = plot_curves.read_figures(RUNS / "amplitude/spec/amplitude/tt_tone_pp_2m/run.log")
    assert figures == {"tone_mv": 2.0, "gain": pytest.approx(40.15)}


def test_amplitudes_in_millivolts_in_order():
    amplitude, gain = plot_curves.amplitude_points(RUNS / "amplitude/spec/amplitude")
    assert list(amplitude) == [0.5, 1.0, 2.0, 3.0, 5.0]
    assert list(gain) == pytest.approx([39.99, 40.02, 40.15, 40.32, 40.64])


@pytest.mark.parametrize("folder", ["amplitude_one", "amplitude_withheld", "absent"])
def test_too_few_or_withheld_amplitudes_fail(folder):
    with pytest.raises(plot_curves.CurveError):
        plot_curves.amplitude_points(CASES / "bad" / folder)


def test_early_delays_are_negative():
    delay, gain = plot_curves.delay_points(plot_curves.read_figures(RUNS / "phase/spec/phase/tt/run.log"))
    assert list(delay) == [-100, -50, 100, 450, 2500]
    assert gain[0] == pytest.approx(34.20781) and gain[-1] == pytest.approx(22.00295)


def test_a_withheld_figure_fails():
    with pytest.raises(plot_curves.CurveError, match="withheld"):
        plot_curves.read_figures(CASES / "bad" / "withheld.log")


def test_too_few_delays_fail():
    with pytest.raises(plot_curves.CurveError):
        plot_curves.delay_points({"gain_early_100ns": 34.2, "gain": 40.0})


def test_run_text_comes_from_the_stamp_or_the_argument(tmp_path):
    assert plot_curves.run_text(RUNS / "phase", None) == "commit 8522175, make phase"
    assert plot_curves.run_text(tmp_path, "make model-records") == "make model-records"
    with pytest.raises(plot_curves.CurveError):
        plot_curves.run_text(tmp_path, None)


def test_every_curve_is_drawn_small(tmp_path):
    assert plot_curves.main(["plot_curves.py", "--runs", str(RUNS), "--model", str(MODEL), "--out", str(tmp_path),
                             "--run", "model=commit 1234567, make model-records"]) == 0
    images = sorted(path.name for path in tmp_path.iterdir())
    assert images == sorted(["lpf_response.png", "gain_amplitude.png", "gain_delay.png", "step_low.png",
                             "noise_spectrum.png", "noise_record.png", "wake.png"])
    for image in tmp_path.iterdir():
        assert image.stat().st_size < plot_curves.MAX_BYTES
        assert image.read_bytes()[16:24] == (600).to_bytes(4, "big") + (400).to_bytes(4, "big")


def test_missing_data_fails_and_draws_nothing(tmp_path, capsys):
    assert plot_curves.main(["plot_curves.py", "--runs", str(RUNS), "--model", str(tmp_path / "absent"),
                             "--out", str(tmp_path), "--run", "model=make model-records",
                             "--only", "step", "phase", "wake"]) == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["wake.png"]
    error = capsys.readouterr().err
    assert "FAIL: step" in error and "FAIL: phase" in error and "2 curves not drawn" in error


def test_a_negative_noise_density_fails(tmp_path, capsys):
    assert plot_curves.main(["plot_curves.py", "--model", str(CASES / "bad" / "negative_noise"), "--out", str(tmp_path),
                             "--run", "model=make model-records", "--only", "noise_spectrum"]) == 1
    assert "negative density" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
