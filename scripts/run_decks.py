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


def failures(log):
    """The lines of an ngspice log that void its results.

    An operating point found only by the transient fallback counts, since an .ac or
    .noise result about such a point is meaningless.
    """
    return [line.strip() for line in log.splitlines() if FAILURES.search(line)]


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


def run(deck, folder, header, netlist, minutes=20):
    """Write, run and check one deck; return its figures."""
    deck = Path(deck)
    if not deck.is_file():
        raise DeckError(f"{deck}: missing")
    target = Path(folder) / (deck.stem + ".sp")
    target.write_text(wrapped(deck.read_text(), header, netlist, deck.parent))
    print(f"run_decks: {deck.stem}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck.stem}: no result after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / (deck.stem + ".log")).write_text(log)
    bad = failures(log)
    if done.returncode != 0 or bad:
        raise DeckError(f"{deck.stem}: ngspice exit {done.returncode}; " + "; ".join(bad[:3]))
    hold(folder)
    return figures(log)


def main(argv):
    # Run every deck even after one fails, so that each log is there to read
    if len(argv) < 2:
        print("usage: run_decks.py DECK [DECK ...]", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"run_decks: {missing} is not set", file=sys.stderr)
        return 2
    failed = 0
    for deck in argv[1:]:
        try:
            for line in run(deck, folder, header, netlist):
                print(line)
        except DeckError as problem:
            print(f"run_decks: {problem}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
