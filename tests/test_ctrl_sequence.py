"""Tests of the controller sequence check."""

import pytest

from scripts import ctrl_sequence

VDD = 1.2
NAMES = ["prst", "prstb", "fol", "folb", "hrst", "hrstb", "rcen", "rcenb", "bias_range", "ready"]
ARGS = ["--release-us", "20", "--first-edge-us", "5", "--period-us", "10"]

# Release edge at 35 us, 4 ns of delay after each clock edge
GOOD = {
    "prst": (True, [35.004]),
    "fol": (True, [75.004]),
    "hrst": (True, [75.004]),
    "rcen": (False, [75.004, 155.004]),
    "bias_range": (True, [2595.004]),
    "ready": (False, [2595.004]),
}


HALF = 5e-4


def level(start, times, point):
    """One output's voltage at a time in us, with a ramp of 1 ns across each change."""
    high = start
    for when in times:
        if point >= when + HALF:
            high = not high
        elif point > when - HALF:
            share = (point - (when - HALF)) / (2 * HALF)
            return VDD * (1 - share if high else share)
        else:
            break
    return VDD if high else 0.0


def waveforms(changes):
    """wrdata text with each output toggling at the given times in us."""
    levels = dict(changes)
    for name in ("prst", "fol", "hrst", "rcen"):
        start, times = levels[name]
        levels.setdefault(name + "b", (not start, times))
    edges = {when for _, times in levels.values() for when in times}
    points = sorted({step * 2.0 for step in range(1351)} | {edge + shift for edge in edges for shift in (-HALF, HALF)})
    lines = ["time v(vdd) " + " ".join(f"v({name})" for name in NAMES)]
    for point in points:
        row = [point * 1e-6, VDD] + [level(*levels[name], point) for name in NAMES]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n"


def run(tmp_path, text, *extra):
    data = tmp_path / "ctrl_cosim.txt"
    data.write_text(text)
    return ctrl_sequence.main([*ARGS, "--data", str(data), *extra])


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_known_answer(tmp_path, capsys):
    assert run(tmp_path, waveforms(GOOD)) == 0
    found = figures(capsys.readouterr().out)
    print(found)
    assert found["sequence_errors"] == 0
    assert found["prst_fall_us"] == pytest.approx(35.004, abs=1e-4)
    assert found["rcen_rise_us"] == pytest.approx(75.004, abs=1e-4)
    assert found["rcen_fall_us"] == pytest.approx(155.004, abs=1e-4)
    assert found["ready_rise_us"] == pytest.approx(2595.004, abs=1e-4)
    assert "prstb_rise_us" not in found


def test_expected_changes():
    levels, changes = ctrl_sequence.expected(20e-6, 5e-6, 10e-6)
    assert levels["prst"] and not levels["prstb"] and not levels["ready"]
    assert changes["prst"] == [(pytest.approx(35e-6), "fall")]
    assert changes["rcenb"] == [(pytest.approx(75e-6), "fall"), (pytest.approx(155e-6), "rise")]
    assert changes["ready"] == [(pytest.approx(2595e-6), "rise")]


def test_a_release_on_a_clock_edge_is_refused():
    with pytest.raises(ctrl_sequence.SequenceError):
        ctrl_sequence.expected(25e-6, 5e-6, 10e-6)


def test_crossing_is_interpolated():
    level, found = ctrl_sequence.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.2, 1.2], 0.6, 0.5)
    assert level is False
    assert found == [(pytest.approx(1.5), "rise")]


@pytest.mark.parametrize("change, errors", [
    # re-centring ends a cycle late, on both lines of the pair
    ({"rcen": (False, [75.004, 165.004])}, 2),
    # ready 30 ns after its edge, past the tolerance
    ({"ready": (False, [2595.030])}, 1),
    # an extra pulse on the follower pair
    ({"fol": (True, [75.004, 300.0, 300.5])}, 4),
    # a glitch on one line of a pair only
    ({"prstb": (False, [35.004, 40.0, 40.2])}, 2),
    # ready never rises
    ({"ready": (False, [])}, 1),
    # the hold reset pair starts the other way round
    ({"hrst": (False, [75.004])}, 4),
])
def test_sequence_errors_are_counted(tmp_path, capsys, change, errors):
    assert run(tmp_path, waveforms({**GOOD, **change})) == 0
    output = capsys.readouterr().out
    print(output)
    assert figures(output)["sequence_errors"] == errors


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("v(ready)", "v(other)"),
    lambda text: text.replace("time v(vdd)", "v(vdd)"),
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
    lambda text: text.replace(text.splitlines()[5].split()[3], "1.2e+0x", 1),
    lambda text: text + "1.0e-3 1.2\n",
    lambda text: text + "1.0e-3 " + " ".join(["0"] * 11) + "\n",
    lambda text: "",
])
def test_garbled_data_fails(tmp_path, edit):
    assert run(tmp_path, edit(waveforms(GOOD))) == 1


def test_missing_data_fails(tmp_path, monkeypatch):
    assert ctrl_sequence.main([*ARGS, "--data", str(tmp_path / "absent.txt")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl_sequence.main(ARGS) == 1


def test_a_run_ending_before_the_check_fails(tmp_path):
    assert run(tmp_path, waveforms(GOOD), "--start-us", "5000") == 1
