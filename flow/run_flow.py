#!/usr/bin/env python3
"""Settle controller flow and its timing."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
DESIGN = "settle_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def corner_slacks(log):
    """Setup and hold slack in ns from one session's report_worst_slack lines."""
    found = {}
    for kind, value in WORST.findall(log):
        name = "setup" if kind == "max" else "hold"
        if name in found:
            raise FlowError(f"{name} slack reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{name} slack unreadable: {value!r}") from None
        # OpenSTA gives a huge slack when no path is constrained
        if not math.isfinite(slack) or abs(slack) >= 1e20:
            raise FlowError(f"{name} slack {value}: no constrained path")
        found[name] = slack
    for name in ("setup", "hold"):
        if name not in found:
            raise FlowError(f"{name} slack missing")
    return found


def worst(slacks):
    """The smaller slack of every corner, for setup and for hold."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return {name: min(slacks[corner][name] for corner in CORNERS) for name in ("setup", "hold")}


def route_violations(text):
    """Detailed-route violations from the route step's JSON log."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as problem:
        raise FlowError(f"route log unreadable: {problem}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"route log has no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route violations unreadable: {count!r}")
    return count


def run(command, log, env=None, minutes=30):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{log.name}: no result after {minutes} minutes") from None
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])}: exit {done.returncode}, see {log}")
    return log.read_text()


def flow(work):
    """Run the stock flow into work and read its figures."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    work.mkdir(parents=True, exist_ok=True)

    # Place and route
    print(f"logic_flow: stock flow into {work}", flush=True)
    run(["make", "-C", home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"], work / "flow.log", minutes=60)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Time each corner in its own session
    slacks = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ)
        env.update(
            CTRL_LIBERTY=str(kit / liberty),
            CTRL_ODB=str(results / "6_final.odb"),
            CTRL_SDC=str(results / "6_final.sdc"),
            CTRL_SPEF=str(results / "6_final.spef"),
        )
        for name in ("CTRL_LIBERTY", "CTRL_ODB", "CTRL_SDC", "CTRL_SPEF"):
            if not Path(env[name]).is_file():
                raise FlowError(f"{env[name]}: missing")
        log = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "slack.tcl")], work / f"slack_{corner}.log", env)
        slacks[corner] = corner_slacks(log)
        print(f"logic_flow: {corner}: setup slack {slacks[corner]['setup']:.4f} ns, "
              f"hold slack {slacks[corner]['hold']:.4f} ns", flush=True)

    # Count the detailed-route violations
    route = logs / "5_2_route.json"
    if not route.is_file():
        raise FlowError(f"{route}: missing")
    return worst(slacks), route_violations(route.read_text())


def main(argv):
    if len(argv) != 2:
        print("usage: run_flow.py WORK", file=sys.stderr)
        return 2
    try:
        slack, violations = flow(Path(argv[1]).resolve())
    except FlowError as problem:
        print(f"logic_flow: {problem}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_flow: CPU time {used.ru_utime + used.ru_stime:.1f} s "
          f"({used.ru_utime:.1f} s user, {used.ru_stime:.1f} s sys)")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
