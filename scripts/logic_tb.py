#!/usr/bin/env python3
"""Settle controller testbench in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["tb/settle_ctrl_tb.sv", "rtl/settle_ctrl.sv"]
TOP = "settle_ctrl_tb"
NAMES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def cell_models(pdk_root):
    """The kit's primitives and standard-cell models, which the clock gate needs."""
    folder = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"{model}: missing")
    return [str(model) for model in models]


def figures(log):
    """The counts that the testbench prints, each exactly once as 'name = integer'."""
    found = {}
    for name in NAMES:
        lines = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(lines) != 1:
            raise BenchError(f"{name}: printed {len(lines)} times, expected once")
        if not re.fullmatch(r"\d+", lines[0]):
            raise BenchError(f"{name}: unreadable count {lines[0]!r}")
        found[name] = int(lines[0])
    return found


def run(command, folder, what):
    print(f"logic_tb: {what}", flush=True)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no result after 600 s") from None
    except OSError as problem:
        raise BenchError(f"{what}: {problem}") from None
    if done.returncode != 0:
        raise BenchError(f"{what}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the settle controller testbench in Icarus.")
    parser.add_argument("--netlist", help="a gate netlist of settle_ctrl to run in place of the RTL")
    parser.add_argument("--check", action="store_true", help="exit non-zero on any failure or unknown output")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        print("logic_tb: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        sources = [str(root / source) for source in SOURCES]
        if args.netlist:
            sources[1] = str(Path(args.netlist).resolve())
        for source in sources:
            if not Path(source).is_file():
                raise BenchError(f"{source}: missing")
        models = cell_models(os.environ.get("PDK_ROOT", "/opt/pdk"))

        # Compile the testbench, the design and the cell models
        image = folder / f"{TOP}.vvp"
        run(["iverilog", "-g2012", "-o", str(image), "-s", TOP, *sources, *models], folder, "compile")

        # Run it and keep its log
        log = run(["vvp", "-n", str(image)], folder, "simulate")
        (folder / f"{TOP}.log").write_text(log)
        print(log, end="", flush=True)
        if "$finish called" not in log:
            raise BenchError("simulate: the testbench did not reach its end")
        counts = figures(log)
        if args.check and any(counts.values()):
            raise BenchError(", ".join(f"{name} = {count}" for name, count in counts.items()))
    except BenchError as problem:
        print(f"logic_tb: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
