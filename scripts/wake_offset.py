#!/usr/bin/env python3
"""Wake with an offset in the preamplifier."""

import argparse
import sys
from pathlib import Path

from scripts import cosim_deck, run_decks


def subckt_span(lines, cell):
    """The indices of a subcircuit's .subckt and .ends lines."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    if start is None:
        raise cosim_deck.DeckError(f"no subcircuit {cell}")
    raise cosim_deck.DeckError(f"subcircuit {cell} has no .ends")


def device_line(lines, cell, device):
    """The index of a device's line inside a subcircuit, and the span of the subcircuit."""
    start, end = subckt_span(lines, cell)
    found = [index for index in range(start + 1, end)
             if lines[index].split() and lines[index].split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise cosim_deck.DeckError(f"{cell}: {len(found)} devices named {device}")
    return found[0], start, end


def with_offset(netlist, cell, device, volts):
    """The netlist with a source of volts in series with a MOS device's gate inside a subcircuit.

    The gate moves to a new net that sits volts above the old one, so the offset is
    referred to the device's gate as an input offset is.
    """
    lines = netlist.splitlines()
    index, start, end = device_line(lines, cell, device)
    words = lines[index].split()
    if len(words) < 6 or "=" in "".join(words[1:5]):
        raise cosim_deck.DeckError(f"{cell}: {device} has no drain, gate, source and bulk")
    gate = words[2]
    shifted = f"{gate}_offset"
    used = {word.lower() for line in lines[start:end + 1] for word in line.split()}
    if shifted.lower() in used:
        raise cosim_deck.DeckError(f"{cell}: net {shifted} is taken")
    words[2] = shifted
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"v{device.lower()}_offset {shifted} {gate} dc {volts:.6g}")
    return "\n".join(lines) + "\n"


def capacitor_ratio(netlist, cell, upper, lower):
    """The area ratio of two capacitors of a subcircuit, each given by w, l and m."""
    lines = netlist.splitlines()
    areas = []
    for name in (upper, lower):
        index, _, _ = device_line(lines, cell, name)
        params = dict(word.lower().split("=", 1) for word in lines[index].split() if "=" in word)
        try:
            area = (cosim_deck.spice_number(params["w"]) * cosim_deck.spice_number(params["l"])
                    * cosim_deck.spice_number(params.get("m", "1")))
        except KeyError as missing:
            raise cosim_deck.DeckError(f"{cell}: {name} has no {missing}") from None
        if area <= 0:
            raise cosim_deck.DeckError(f"{cell}: {name} has no area")
        areas.append(area)
    return areas[0] / areas[1]


def appended(text, extra):
    """The deck with an include of extra placed before its .end line, or at its end."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    place = ends[-1] if ends else len(lines)
    lines.insert(place, f'.include "{Path(extra).resolve()}"')
    return "\n".join(lines) + "\n"


ERRORS = [
    ("preamp_out_err_follow_mv", "offset_gain_follow"),
    ("preamp_out_err_mv", "offset_gain"),
    ("preamp_inp_err_mv", "offset_gain_inp"),
]


def figures(reference, shifted, offset_mv, gain):
    """The printed figures: both runs' errors, their difference over the offset and the amplified error."""
    lines = [f"offset_mv = {offset_mv:.6g}", f"cin_over_cf = {gain:.6g}", f"amplified_err_mv = {offset_mv * gain:.6g}"]
    for name, per_offset in ERRORS:
        for run in (reference, shifted):
            if name not in run:
                raise cosim_deck.DeckError(f"no figure {name}")
        lines.append(f"{name.replace('_mv', '_ref_mv')} = {reference[name]:.6g}")
        lines.append(f"{name} = {shifted[name]:.6g}")
        lines.append(f"{per_offset} = {(shifted[name] - reference[name]) / offset_mv:.6g}")
    if "gain" in reference:
        lines.append(f"gain_ref = {reference['gain']:.6g}")
    if "gain" in shifted:
        lines.append(f"gain = {shifted['gain']:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake lockin with and without an offset in the preamplifier.")
    parser.add_argument("deck", help="the wake deck")
    parser.add_argument("--measure", required=True, help="lines appended to the deck that measure just after the follower")
    parser.add_argument("--offset-mv", type=float, default=10.0, help="offset in series with the device's gate")
    parser.add_argument("--cell", default="preamp")
    parser.add_argument("--device", default="XMI1", help="the input device that takes the offset")
    parser.add_argument("--cin", default="XCIN", help="input capacitor")
    parser.add_argument("--cf", default="XCF", help="feedback capacitor")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = run_decks.environment()
    except KeyError as missing:
        print(f"wake_offset: {missing} is not set", file=sys.stderr)
        return 2
    deck = Path(args.deck)
    try:
        if args.offset_mv == 0:
            raise cosim_deck.DeckError("the offset must not be zero")
        for path in (deck, Path(args.measure)):
            if not path.is_file():
                raise cosim_deck.DeckError(f"{path}: missing")
        cells = Path(netlist).read_text()

        # Write the netlist copy with the offset
        shifted_netlist = Path(folder) / "cells_offset.spice"
        shifted_netlist.write_text(with_offset(cells, args.cell, args.device, args.offset_mv * 1e-3))
        gain = capacitor_ratio(cells, args.cell, args.cin, args.cf)
        print(f"wake_offset: {args.offset_mv:g} mV at the gate of {args.device} in {args.cell}, "
              f"Cin/Cf {gain:g}", file=sys.stderr, flush=True)

        # Run the wake without and with it
        text = appended(deck.read_text(), args.measure)
        reference = cosim_deck.values(cosim_deck.run(text, "wake_offset_ref", deck.parent, folder, header, netlist))
        shifted = cosim_deck.values(cosim_deck.run(text, "wake_offset", deck.parent, folder, header, shifted_netlist))
        lines = figures(reference, shifted, args.offset_mv, gain)
    except (cosim_deck.DeckError, OSError) as problem:
        print(f"wake_offset: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
