#!/usr/bin/env python3
"""Decks of lockin in a command bench."""

import re
import resource
import sys
from pathlib import Path

from scripts import run_decks

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "mil": 25.4e-6,
         "g": 1e9, "t": 1e12}
ROOT = Path(__file__).resolve().parents[1]


class DeckError(run_decks.DeckError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (2m, 8e-6, 1.5meg) as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise DeckError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def param_line(text, name):
    """The index of the one .param line that sets name, and the value that it gives."""
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s{{}}]+)", re.IGNORECASE)
    found = [(index, pattern.search(line).group(1)) for index, line in enumerate(text.splitlines())
             if line.lstrip().lower().startswith(".param") and pattern.search(line)]
    if len(found) != 1:
        raise DeckError(f"{name} is set on {len(found)} .param lines, not one")
    return found[0]


def inlined(text, home, root, depth=0):
    """The text with every include written out in place and $ROOT replaced by the project's root.

    d_cosim takes its image path as it is written, so $ROOT is replaced in the text
    itself. signoff does this for plain decks, but not for the decks that a command runs.
    """
    if depth > 8:
        raise DeckError("includes nested deeper than 8 levels")
    lines = []
    for line in text.splitlines():
        line = line.replace("$ROOT", str(root))
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = Path(home) / match.group(1)
        if not path.is_file():
            raise DeckError(f"include {match.group(1)}: missing")
        lines.append(f"* from {path.name}")
        lines.append(inlined(path.read_text(), path.parent, root, depth + 1))
    return "\n".join(lines)


def values(figures):
    """The 'name = number' lines that run_decks returns, as a dictionary of floats."""
    found = {}
    for line in figures:
        name, _, value = line.partition("=")
        found[name.strip()] = float(value)
    return found


def run(text, name, home, folder, header, netlist, minutes=40, rerun_strict=False):
    """Run one deck of lockin in the folder; return its figures as run_decks gives them."""
    decks = Path(folder) / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise DeckError(f"{name}: a deck must begin with a title line")
    body = inlined("\n".join(lines[1:]), home, ROOT)
    deck = decks / f"{name}.sp"
    deck.write_text(lines[0] + "\n" + body + "\n")

    # Time the run by the CPU time of finished children
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = run_decks.run(deck, folder, header, netlist, minutes, rerun_strict)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cosim_deck: {name}: {cpu:.1f} s of CPU time", file=sys.stderr, flush=True)
    return figures


def main(argv=None):
    # One lockin deck as a command bench, rerun at the configured tolerance if its step collapses
    argv = sys.argv[1:] if argv is None else argv
    rerun_strict = bool(argv) and argv[0] == "--rerun-strict"
    decks = argv[1:] if rerun_strict else argv
    if len(decks) != 1:
        print("usage: cosim_deck.py [--rerun-strict] DECK", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = run_decks.environment()
    except KeyError as missing:
        print(f"cosim_deck: {missing} is not set", file=sys.stderr)
        return 2
    deck = Path(decks[0])
    try:
        if not deck.is_file():
            raise DeckError(f"{deck}: missing")
        figures = run(deck.read_text(), deck.stem, deck.parent, folder, header, netlist, rerun_strict=rerun_strict)
    except run_decks.DeckError as problem:
        print(f"cosim_deck: {problem}", file=sys.stderr)
        return 1
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
