"""Tests of the noise fold-over estimate."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from scripts import noise_fold

CASES = Path(__file__).parent / "cases"


def white(level, top_hz, points=4001):
    frequency = np.logspace(0, math.log10(top_hz), points)
    return frequency, np.full_like(frequency, level)


def write_columns(path, frequency, value):
    path.write_text("".join(f" {f:.9e}  {v:.9e}\n" for f, v in zip(frequency, value)))


def test_white_noise_folds_into_held_variance_over_half_the_clock():
    # Print the case
    level, top = 1e-14, 1e9
    frequency, density = white(level, top)
    folded = noise_fold.folded_density(frequency, density)
    harmonics = int(top // noise_fold.CLOCK_HZ)
    held = 2 * 0.25 * level * harmonics
    tracked = 2 * 0.25 * level * sum(np.sinc(m / 2) ** 2 for m in range(1, harmonics + 1))
    print(f"folded {folded:.4e}, held {held:.4e}, tracked {tracked:.4e}")

    # Compare with the closed form: 2 D^2 sigma^2 / fs plus the window's share
    assert folded == pytest.approx(held + tracked, rel=1e-3)
    assert folded == pytest.approx(2 * 0.25 * level * top / noise_fold.CLOCK_HZ, rel=1e-3)
    assert tracked == pytest.approx(0.25 * level, rel=2e-3)


def test_track_share_enters_as_the_hold_share_squared():
    frequency, density = white(1e-14, 1e9)
    half = noise_fold.folded_density(frequency, density, track_share=0.5)
    quarter_hold = noise_fold.folded_density(frequency, density, track_share=0.75)
    assert half / quarter_hold == pytest.approx(4.0, rel=2e-3)


def test_band_limited_noise_does_not_fold():
    frequency, density = white(1e-14, 50e3)
    with pytest.raises(noise_fold.MeasurementError):
        noise_fold.folded_density(frequency, density)
    frequency, density = white(1e-14, 150e3)
    assert noise_fold.folded_density(frequency, density) == pytest.approx(2 * (0.25 + 0.25 * (2 / math.pi) ** 2) * 1e-14, rel=1e-6)


FILES = ("noise_hold.txt", "filter_ac.txt", "filter_noise.txt", "buffer_noise.txt")


def write_known_case(folder, hold_level):
    # Write a white hold node, a 100 Hz brick-wall filter, a flat filter node and a buffer adding 4e-24
    hold_f, hold = white(hold_level, 1e9)
    write_columns(folder / "noise_hold.txt", hold_f, np.sqrt(hold))
    write_known_case_filter(folder)


def write_known_case_filter(folder):
    filter_f = np.linspace(0.01, 1000, 200001)
    write_columns(folder / "filter_ac.txt", filter_f, np.where(filter_f <= 100, 1.0, 0.0))
    write_columns(folder / "filter_noise.txt", filter_f, np.full_like(filter_f, 1e-12))
    write_columns(folder / "buffer_noise.txt", filter_f, np.full_like(filter_f, math.sqrt(5e-24)))


def expected_input_uv(hold_level):
    folded = 0.5 * hold_level * 1e9 / 1e5 + 0.25 * hold_level
    per_path = folded * (100 - 0.1) + 1e-24 * (1000 - 0.1) + 4e-24 * (100 - 0.1)
    baseband = hold_level * (math.pi / 1e5) ** 2 * (100**3 - 0.1**3) / 3
    return 1e6 * math.sqrt(2 * per_path + baseband) / 40


def test_input_uv_of_a_known_case(tmp_path):
    write_known_case(tmp_path, 1e-14)
    figures = noise_fold.input_uv(tmp_path)
    print(f"input_uv {figures['input_uv']:.5f}, expected {expected_input_uv(1e-14):.5f}")
    assert figures["noise_bandwidth_hz"] == pytest.approx(100, rel=1e-3)
    assert figures["input_uv"] == pytest.approx(expected_input_uv(1e-14), rel=5e-3)
    assert figures["buffer_uv"] == pytest.approx(1e6 * math.sqrt(2 * 4e-24 * 99.9), rel=5e-3)
    assert figures["filter_uv"] == pytest.approx(1e6 * math.sqrt(2 * 1e-24 * 999.9), rel=5e-3)
    assert figures["baseband_uv"] == pytest.approx(1e6 * math.sqrt(1e-14 * (math.pi / 1e5) ** 2 * 1e6 / 3), rel=5e-3)


def test_common_baseband_cancels_but_folded_noise_does_not(tmp_path):
    # Give the hold node a strong baseband below the clock and nothing above it
    frequency = np.logspace(0, 9, 4001)
    density = np.where(frequency < 50e3, 1e-10, 1e-30)
    write_columns(tmp_path / "noise_hold.txt", frequency, np.sqrt(density))
    write_known_case_filter(tmp_path)
    figures = noise_fold.input_uv(tmp_path)
    print(f"baseband {figures['baseband_uv']:.4f} uV, folded {figures['folded_uv']:.4g} uV")
    assert figures["baseband_uv"] < 0.1 * 1e6 * math.sqrt(1e-10 * 100)
    assert figures["folded_uv"] < 1e-3


def test_doubled_hold_density_doubles_its_variance(tmp_path):
    write_known_case(tmp_path, 2e-14)
    assert noise_fold.input_uv(tmp_path)["input_uv"] == pytest.approx(expected_input_uv(2e-14), rel=5e-3)


def test_buffer_noise_below_the_filter_node_adds_nothing(tmp_path):
    write_known_case(tmp_path, 1e-14)
    filter_f = np.linspace(0.01, 1000, 200001)
    write_columns(tmp_path / "buffer_noise.txt", filter_f, np.full_like(filter_f, 0.5e-12))
    assert noise_fold.input_uv(tmp_path)["buffer_uv"] == 0


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, name):
    for file in FILES:
        shutil.copy(CASES / "noise_small" / file, tmp_path / file)
    (tmp_path / name).unlink()
    with pytest.raises(noise_fold.MeasurementError, match="missing"):
        noise_fold.input_uv(tmp_path)


@pytest.mark.parametrize("text", ["", "1 2\n", "1 2\n2 x\n3 4\n", "1 2\n2 3\n1.5 4\n", "1 2 3 4\n2 3 4 5\n3 4 5 6\n", "1 -2\n2 3\n3 4\n"])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "spectrum.txt").write_text(text)
    with pytest.raises(noise_fold.MeasurementError):
        noise_fold.read_wrdata(tmp_path / "spectrum.txt")


def test_command_line_prints_figures_and_fails_on_error(tmp_path, capsys):
    assert noise_fold.main(["noise_fold.py", str(CASES / "noise_small")]) == 0
    printed = capsys.readouterr().out
    assert "input_uv = " in printed and "estimate" in printed
    assert noise_fold.main(["noise_fold.py", str(tmp_path)]) == 1
    assert noise_fold.main(["noise_fold.py"]) == 2
