#!/usr/bin/env python3
"""A lockin deck at another tone amplitude."""

import argparse
import re
import sys
from pathlib import Path

from scripts import cosim_deck, run_decks

TONE = re.compile(r"(?<![\w.])tone_pp\s*=\s*[^\s{}]+", re.IGNORECASE)
DIVIDED = re.compile(r"^(\s*let\s+\w+\s*=.*/\s*)([0-9.]+(?:e[+-]?\d+)?[a-z]*)\s*$", re.IGNORECASE)


def retoned(text, tone):
    """The deck with tone_pp set to tone, and each division by the old tone made one by the new tone.

    The deck's control block divides by the tone as a literal, because a .param is not
    seen there, so each such division is rewritten along with the parameter.
    """
    lines = text.splitlines()
    index, old = cosim_deck.param_line(text, "tone_pp")
    old_volts = cosim_deck.spice_number(old)
    new_volts = cosim_deck.spice_number(tone)
    lines[index] = TONE.sub(f"tone_pp={tone}", lines[index])

    # Rewrite each division by the old tone
    divisions = 0
    for index, line in enumerate(lines):
        match = DIVIDED.match(line)
        if not match:
            continue
        try:
            divisor = cosim_deck.spice_number(match.group(2))
        except cosim_deck.DeckError:
            continue
        if abs(divisor - old_volts) <= 1e-9 * abs(old_volts):
            lines[index] = f"{match.group(1)}{new_volts:g}"
            divisions += 1
    if not divisions:
        raise cosim_deck.DeckError(f"no figure is divided by the tone of {old}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a lockin deck with another tone amplitude.")
    parser.add_argument("deck", help="the deck, for example benches/wake.sp")
    parser.add_argument("tone", help="tone amplitude peak to peak, in SPICE notation (5m)")
    parser.add_argument("--name", help="name of the run, by default the deck's with the tone")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = run_decks.environment()
    except KeyError as missing:
        print(f"retone: {missing} is not set", file=sys.stderr)
        return 2
    deck = Path(args.deck)
    name = args.name or f"{deck.stem}_{args.tone}"
    try:
        if not deck.is_file():
            raise cosim_deck.DeckError(f"{deck}: missing")
        text = retoned(deck.read_text(), args.tone)
        print(f"retone: {deck.name} at tone_pp={args.tone}", file=sys.stderr, flush=True)
        figures = cosim_deck.run(text, name, deck.parent, folder, header, netlist)
    except cosim_deck.DeckError as problem:
        print(f"retone: {problem}", file=sys.stderr)
        return 1
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
