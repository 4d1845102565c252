#!/usr/bin/env python3
"""Decks of a command bench, run at the corner that signoff gives."""

import os
import re
import subprocess
import sys
from pathlib import Path

FAILURES = re.compile(
    r"^\s*(error\b|fatal\b)|Transient op started|Timestep too small|simulation\(s\) aborted|"
    r"\bfailed!|no such vector|Unable to open|could not be simulated",
    re.IGNORECASE | re.MULTILINE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


class DeckError(Exception):
    pass


def failures(log, optran=False):
    """The lines of an ngspice log that void its results.

    An operating point found only by the transient fallback counts, since an .ac or
    .noise result about such a point is meaningless, unless the deck asks for a
    transient operating point itself (optran).
    """
    found = [line.strip() for line in log.splitlines() if FAILURES.search(line)]
    if optran:
        found = [line for line in found if "Transient op started" not in line]
    return found


def figures(log):
    """The 'name = number' lines of a log, as text."""
    found = []
    for name, value in FIGURE.findall(log):
        try:
            float(value)
        except ValueError:
            continue
        found.append(f"{name} = {value}")
    return found


INCLUDE = re.compile(r'^(\s*\.include\s+)"?([^"\s]+)"?\s*$', re.IGNORECASE)
HELD = re.compile(r"^\.ic\s+(v\([^()\s]+\))\s*=\s*(\S+)\s*$", re.IGNORECASE)
RELAXED = re.compile(r"^\s*option\s+(reltol|trtol)\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
OPTRAN = re.compile(r"^\s*optran\b", re.IGNORECASE | re.MULTILINE)
STEP_COLLAPSE = re.compile(r"Timestep too small|simulation\(s\) aborted", re.IGNORECASE)
TIMESTEP = re.compile(r"Timestep too small", re.IGNORECASE)


def wrapped(deck_text, header, netlist, home=None):
    """The deck with the header and netlist included after its title line.

    The deck is run in another folder, so an include that names a file beside the
    deck (home) is given its full path.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise DeckError("a deck must begin with a title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and home is not None and (Path(home) / match.group(2)).is_file():
            line = f'{match.group(1)}"{(Path(home) / match.group(2)).resolve()}"'
        body.append(line)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def nodesets(held_text):
    """Nodeset lines from the node voltages that ngspice's wrnodev wrote as .ic lines."""
    found = []
    for line in held_text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = HELD.match(line.strip())
        if not match:
            raise DeckError(f"held state: unreadable line {line.strip()!r}")
        try:
            float(match.group(2))
        except ValueError:
            raise DeckError(f"held state: unreadable value in {line.strip()!r}") from None
        found.append(f".nodeset {match.group(1)}={match.group(2)}")
    if not found:
        raise DeckError("held state: no node voltages")
    return "\n".join(found) + "\n"


def hold(folder):
    """Turn each held state (NAME.ic) in the folder into NAME.nodeset for the decks after it."""
    for held in sorted(Path(folder).glob("*.ic")):
        held.with_suffix(".nodeset").write_text(nodesets(held.read_text()))


def strict(deck_text):
    """The deck without its relaxed-tolerance lines, so that the configured tolerance holds."""
    return RELAXED.sub("* relaxed tolerance removed for the rerun", deck_text)


def step_collapsed(bad):
    """True when the time step collapsed: a log whose first failure is the collapse (what
    follows it is its echo), or any "timestep too small" line. The log holds ngspice's
    standard output before its errors, so the failed measures that a collapse leaves
    behind can come first."""
    if not bad:
        return False
    return bool(STEP_COLLAPSE.search(bad[0])) or any(TIMESTEP.search(line) for line in bad)


def simulate(deck_text, name, folder, minutes):
    """Run one wrapped deck in the folder; return ngspice's exit code and log."""
    target = Path(folder) / (name + ".sp")
    target.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}: no result after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / (name + ".log")).write_text(log)
    return done.returncode, log


def run(deck, folder, header, netlist, minutes=20, rerun_strict=False):
    """Write, run and check one deck; return its figures.

    With rerun_strict, a deck whose relaxed tolerance let the time step collapse is run
    once more at the configured tolerance, and only that second run's figures count.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise DeckError(f"{deck}: missing")
    text = wrapped(deck.read_text(), header, netlist, deck.parent)
    print(f"run_decks: {deck.stem}", flush=True)
    optran = bool(OPTRAN.search(text))
    code, log = simulate(text, deck.stem, folder, minutes)
    bad = failures(log, optran)
    if rerun_strict and step_collapsed(bad) and RELAXED.search(text):
        print(f"run_decks: {deck.stem}: time step collapsed at the relaxed tolerance; "
              f"rerun at the configured tolerance, first log in {deck.stem}_relaxed.log", flush=True)
        (Path(folder) / (deck.stem + ".log")).rename(Path(folder) / (deck.stem + "_relaxed.log"))
        code, log = simulate(strict(text), deck.stem, folder, minutes)
        bad = failures(log, optran)
    if code != 0 or bad:
        raise DeckError(f"{deck.stem}: ngspice exit {code}; " + "; ".join(bad[:3]))
    hold(folder)
    return figures(log)


def environment():
    """Run folder, header and netlist that signoff gives a command bench; KeyError names a missing one."""
    return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def main(argv):
    # Run every deck even after one fails, so that each log is there to read
    rerun_strict = len(argv) > 1 and argv[1] == "--rerun-strict"
    decks = argv[2:] if rerun_strict else argv[1:]
    if not decks:
        print("usage: run_decks.py [--rerun-strict] DECK [DECK ...]", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = environment()
    except KeyError as missing:
        print(f"run_decks: {missing} is not set", file=sys.stderr)
        return 2
    failed = 0
    for deck in decks:
        try:
            for line in run(deck, folder, header, netlist, rerun_strict=rerun_strict):
                print(line)
        except DeckError as problem:
            print(f"run_decks: {problem}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
