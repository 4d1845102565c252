"""Tests of the late read from a shorter transient."""

import math
import pathlib

import numpy as np
import pytest

from scripts import settled_read

CASES = pathlib.Path(__file__).parent / "cases" / "settled_small"
PERIOD = 10e-6
WINDOW = (1.01e-3, 1.02e-3)
TAU_RANGE = (100e-6, 350e-6)
SPREAD = 0.005


def record(level, amplitude, tau, stop, ripple=0.05):
    """A settling exponential with a square clock ripple that averages to zero over each period."""
    time = np.sort(np.concatenate([np.arange(0, stop, 50e-9), np.arange(0, stop, 5e-6) + 1e-9]))
    square = np.where(np.mod(time, PERIOD) < PERIOD / 2, ripple, -ripple)
    return time, level + amplitude * np.exp(-time / tau) + square


def window_exact(level, amplitude, tau):
    start, stop = WINDOW
    return level + amplitude * tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))


def test_window_average_of_a_ramp():
    time = np.linspace(0, 1e-3, 1001)
    found = settled_read.window_averages(time, 2 * time / 1e-3, [0.5e-3, 1e-3], 0.25e-3)
    print(found)
    assert found == pytest.approx([0.75, 1.75], rel=1e-9)


@pytest.mark.parametrize("level, amplitude, tau", [(-0.12, 0.3, 200e-6), (0.5, -1.0, 150e-6), (0.02, 0.05, 260e-6)])
def test_known_exponential_is_read_at_the_window(level, amplitude, tau):
    time, value = record(level, amplitude, tau, 0.41e-3)
    found = settled_read.settled_read(time, value, 0.25e-3, WINDOW, PERIOD, SPREAD, TAU_RANGE)
    print(level, amplitude, tau, found)
    assert found["tau"] == pytest.approx(tau, rel=1e-3)
    assert found["value"] == pytest.approx(window_exact(level, amplitude, tau), abs=1e-6)


def test_read_follows_the_time_constant():
    # The same early record with twice the time constant leaves a larger remainder
    time, value = record(0.0, 1.0, 100e-6, 0.46e-3, ripple=0.0)
    fast = settled_read.settled_read(time, value, 0.2e-3, WINDOW, PERIOD, SPREAD, TAU_RANGE)["value"]
    time, value = record(0.0, 1.0, 200e-6, 0.46e-3, ripple=0.0)
    slow = settled_read.settled_read(time, value, 0.2e-3, WINDOW, PERIOD, SPREAD, TAU_RANGE)["value"]
    print(fast, slow)
    assert fast == pytest.approx(window_exact(0.0, 1.0, 100e-6), abs=1e-8)
    assert slow == pytest.approx(window_exact(0.0, 1.0, 200e-6), abs=1e-7)
    assert slow > 100 * fast


def test_record_past_the_window_is_read_directly():
    time, value = record(0.25, -0.5, 200e-6, 1.03e-3)
    with pytest.raises(settled_read.ReadError, match="directly"):
        settled_read.settled_read(time, value, 0.2e-3, WINDOW, PERIOD, SPREAD, TAU_RANGE)
    found = settled_read.direct_read(time, value, WINDOW, 100e-6, 0.05)
    assert found == pytest.approx(window_exact(0.25, -0.5, 200e-6), abs=1e-9)


def test_direct_read_of_a_moving_output_is_withheld():
    time, value = record(0.25, -20.0, 200e-6, 1.03e-3)
    with pytest.raises(settled_read.ReadError, match="moving"):
        settled_read.direct_read(time, value, WINDOW, 100e-6, 0.05)
    with pytest.raises(settled_read.ReadError, match="before the window"):
        settled_read.direct_read(time[time < 0.9e-3], value[time < 0.9e-3], WINDOW, 100e-6, 0.05)


def test_second_slow_settling_is_withheld():
    # A start offset decaying with the preamplifier's high-pass time constant
    time, value = record(0.0, 0.5, 200e-6, 0.41e-3)
    value = value - 0.5 * np.exp(-time / 1.5e-3)
    with pytest.raises(settled_read.ReadError, match="differ|misses|outside"):
        settled_read.settled_read(time, value, 0.25e-3, WINDOW, PERIOD, SPREAD, TAU_RANGE)


def test_time_constant_outside_its_range_is_withheld_for_a_large_step():
    time, value = record(0.1, 0.5, 600e-6, 0.41e-3)
    with pytest.raises(settled_read.ReadError, match="outside"):
        settled_read.settled_read(time, value, 0.25e-3, WINDOW, PERIOD, SPREAD, TAU_RANGE)

    # A step within the spread needs no time constant in range
    time, value = record(0.1, 0.002, 600e-6, 0.41e-3)
    found = settled_read.settled_read(time, value, 0.25e-3, WINDOW, PERIOD, SPREAD, TAU_RANGE)
    assert abs(found["step"]) < SPREAD
    assert found["value"] == pytest.approx(window_exact(0.1, 0.002, 600e-6), abs=1e-6)


def test_ramp_is_withheld():
    time, value = record(0.0, 0.0, 200e-6, 0.41e-3)
    with pytest.raises(settled_read.ReadError):
        settled_read.settled_read(time, value + 50 * time, 0.25e-3, WINDOW, PERIOD, SPREAD, TAU_RANGE)


def test_short_record_is_withheld():
    time, value = record(0.0, 0.5, 200e-6, 0.25e-3)
    with pytest.raises(settled_read.ReadError, match="too early"):
        settled_read.settled_read(time, value, 0.2e-3, WINDOW, PERIOD, SPREAD, TAU_RANGE)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(settled_read.ReadError, match="missing"):
        settled_read.load(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0\n 1e-6 x\n")
    with pytest.raises(settled_read.ReadError):
        settled_read.load(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" 0.0 1.0\n 2e-6 1.1\n 1e-6 1.2\n")
    with pytest.raises(settled_read.ReadError, match="rising"):
        settled_read.load(backwards)
    one_column = tmp_path / "one_column.txt"
    one_column.write_text("0.0\n1e-6\n")
    with pytest.raises(settled_read.ReadError):
        settled_read.load(one_column)


def test_offset_run_is_read_as_at_1_02_ms():
    # An offset run to 0.4 ms (tt, 27 C, mismatch sample 7); the same sample read -0.22433 mV at 1.02 ms
    time, value = settled_read.load(CASES / "input_mv.txt")
    found = settled_read.settled_read(time, value, 0.25e-3, WINDOW, PERIOD, 0.005, (150e-6, 350e-6))
    print(found)
    assert time[-1] == pytest.approx(0.4e-3)
    assert found["value"] == pytest.approx(-0.22433, abs=0.002)
    assert found["step"] < -0.03


@pytest.mark.parametrize("text, number", [("1.02m", 1.02e-3), ("10u", 1e-5), ("2", 2.0), ("1meg", 1e6)])
def test_spice_numbers(text, number):
    assert settled_read.spice_number(text) == pytest.approx(number)


def signoff_environment(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "n.spice"))


def test_main_fails_without_its_record(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet\nr1 a 0 1k\n.end\n")
    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(settled_read.run_decks, "run", lambda *args, **kwargs: ["other = 1"])
    code = settled_read.main([str(deck), "input_mv", "--fit-from", "0.2m", "--window", "1.01m", "1.02m",
                              "--spread", "0.005", "--tau-range", "150u", "350u", "--settled", "0.05"])
    captured = capsys.readouterr()
    assert code == 1
    assert "withheld" in captured.err and "missing" in captured.err
    assert "input_mv =" not in captured.out


def test_lengthened_deck_runs_to_the_window():
    text = "offset\n.include lockin_tb.spice\n.control\noptran 0 0 0 10u 1m 0\ntran 10n 0.4m 0 200n\n.endc\n.end\n"
    found = settled_read.lengthened(text, 1.02e-3, pathlib.Path("benches"))
    print(found)
    assert "tran 10n 0.00102 0 200n" in found
    assert "optran 0 0 0 10u 1m 0" in found
    assert f'.include "{pathlib.Path("benches/lockin_tb.spice").resolve()}"' in found
    twice = settled_read.lengthened(text.replace(".endc", "tran 10n 0.3m 0 200n\n.endc"), 1.02e-3, pathlib.Path("benches"))
    assert twice.count("tran 10n 0.00102 0 200n") == 2
    with pytest.raises(settled_read.ReadError, match="no tran"):
        settled_read.lengthened(text.replace("tran 10n", "* tran 10n"), 1.02e-3, pathlib.Path("benches"))


SETTINGS = {"fit_from": 0.25e-3, "window": WINDOW, "period": PERIOD, "spread": SPREAD,
            "tau_range": (150e-6, 350e-6), "settled": 0.05, "settled_over": 100e-6}


def fake_runs(records, folder):
    """A stand-in for run_decks.run that writes the next record as wrdata would."""
    decks = []

    def run(deck, *args, **kwargs):
        time, value = records[len(decks)]
        decks.append(pathlib.Path(deck).read_text())
        np.savetxt(folder / "input_mv.txt", np.column_stack([time, value]))
        return [f"run = {len(decks)}"]
    return run, decks


def test_withheld_early_read_runs_the_deck_to_the_window(tmp_path, monkeypatch):
    deck = tmp_path / "offset.sp"
    deck.write_text("offset\n.control\ntran 10n 0.4m 0 200n\nwrdata input_mv.txt input_mv\n.endc\n.end\n")
    slow = record(0.0, 0.5, 600e-6, 0.41e-3)
    whole = record(0.03, 0.5, 600e-6, 1.03e-3)
    run, decks = fake_runs([slow, whole], tmp_path)
    monkeypatch.setattr(settled_read.run_decks, "run", run)
    figures, found = settled_read.read(deck, ["input_mv"], tmp_path, "h", "n", SETTINGS)
    found = found["input_mv"]
    print(figures, found)
    assert len(decks) == 2 and "tran 10n 0.00102 0 200n" in decks[1]
    assert found["value"] == pytest.approx(window_exact(0.03, 0.5, 600e-6), abs=1e-9)
    assert (tmp_path / "input_mv_early.txt").is_file()


def test_trusted_early_read_runs_the_deck_once(tmp_path, monkeypatch):
    deck = tmp_path / "offset.sp"
    deck.write_text("offset\n.control\ntran 10n 0.4m 0 200n\n.endc\n.end\n")
    run, decks = fake_runs([record(-0.1, 0.2, 220e-6, 0.41e-3)], tmp_path)
    monkeypatch.setattr(settled_read.run_decks, "run", run)
    figures, found = settled_read.read(deck, ["input_mv"], tmp_path, "h", "n", SETTINGS)
    found = found["input_mv"]
    assert len(decks) == 1
    assert found["value"] == pytest.approx(window_exact(-0.1, 0.2, 220e-6), abs=1e-6)


def test_main_prints_the_difference_of_two_records(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "clk_start.sp"
    deck.write_text("clk_start\n.control\ntran 10n 0.4m 0 200n\ntran 10n 0.4m 0 200n\n.endc\n.end\n")
    signoff_environment(tmp_path, monkeypatch)

    def run(*args, **kwargs):
        for name, level in (("high_mv", 0.03), ("low_mv", 0.01)):
            time, value = record(level, 0.2, 220e-6, 0.41e-3)
            np.savetxt(tmp_path / f"{name}.txt", np.column_stack([time, value]))
        return []
    monkeypatch.setattr(settled_read.run_decks, "run", run)
    options = ["--fit-from", "0.25m", "--window", "1.01m", "1.02m", "--spread", "0.005",
               "--tau-range", "150u", "350u", "--settled", "0.05", "--difference", "start_diff_mv"]
    assert settled_read.main([str(deck), "high_mv", "low_mv", *options]) == 0
    out = capsys.readouterr().out
    print(out)
    difference = float(out.split("start_diff_mv = ")[1].split()[0])
    assert difference == pytest.approx(0.02, abs=1e-6)
    with pytest.raises(SystemExit):
        settled_read.main([str(deck), "high_mv", *options])
