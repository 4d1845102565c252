"""Tests of the controller flow's figures."""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

SESSION = """OpenROAD v2.0
[INFO ODB-0227] LEF file: sg13g2_tech.lef
worst slack max 5999.4912
worst slack min 0.4615
"""


def test_corner_slack_is_read():
    assert run_flow.corner_slacks(SESSION) == {"setup": 5999.4912, "hold": 0.4615}


@pytest.mark.parametrize("log", [
    SESSION.replace("worst slack min 0.4615\n", ""),
    SESSION.replace("worst slack max 5999.4912\n", ""),
    SESSION + "worst slack min 0.1\n",
    SESSION.replace("0.4615", "0.46.15"),
    SESSION.replace("0.4615", "1.0000e+30"),
    SESSION.replace("0.4615", "nan"),
    "",
])
def test_missing_or_garbled_slack_fails(log):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_slacks(log)


@pytest.mark.parametrize("slow, fast, expected", [
    ({"setup": 5999.49, "hold": 0.46}, {"setup": 5999.78, "hold": 0.19}, {"setup": 5999.49, "hold": 0.19}),
    ({"setup": 5999.78, "hold": 0.19}, {"setup": 5999.49, "hold": 0.46}, {"setup": 5999.49, "hold": 0.19}),
    ({"setup": -0.5, "hold": -0.02}, {"setup": 1.0, "hold": 0.3}, {"setup": -0.5, "hold": -0.02}),
])
def test_worst_of_both_corners_in_either_order(slow, fast, expected):
    assert run_flow.worst({"slow": slow, "fast": fast}) == expected


def test_a_missing_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst({"slow": {"setup": 1.0, "hold": 1.0}})


def test_route_violations_are_read():
    metrics = {"detailedroute__route__drc_errors__iter:0": 29, "detailedroute__route__drc_errors": 3}
    assert run_flow.route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", [
    json.dumps({"detailedroute__route__drc_errors__iter:0": 29}),
    json.dumps({"detailedroute__route__drc_errors": "none"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps([1, 2]),
    "{not json",
    "",
])
def test_missing_or_garbled_route_log_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(text)


def test_usage_is_checked():
    assert run_flow.main(["run_flow.py"]) == 2


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run_flow.main(["run_flow.py", str(tmp_path / "flow")]) == 1
