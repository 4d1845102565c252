#!/usr/bin/env python3
"""Symbol pins against the subcircuit."""

import sys
from pathlib import Path


class SymbolError(Exception):
    pass


def logical_lines(path):
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def node_list(tokens):
    # Node lists end where the parameters begin.
    nodes = []
    for token in tokens:
        if "=" in token or token.lower() == "params:":
            break
        nodes.append(token.lower())
    return nodes


def instance_pins(netlist, cell):
    found = []
    for line in logical_lines(netlist):
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        nodes = node_list(tokens[1:])
        if nodes and nodes[-1] == cell:
            found.append((tokens[0], nodes[:-1]))
    if len(found) != 1:
        raise SymbolError(f"{netlist} holds {len(found)} instances of {cell}, not one")
    return found[0]


def subckt_pins(spice, cell):
    for line in logical_lines(spice):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            return node_list(tokens[2:])
    raise SymbolError(f"{spice} has no .subckt {cell}")


def differences(instance, subckt, cell, spice):
    problems = []
    for pin in instance:
        if pin not in subckt:
            problems.append(f"pin {pin} of the symbol is missing from .subckt {cell} in {spice}")
    for pin in subckt:
        if pin not in instance:
            problems.append(f"pin {pin} of .subckt {cell} is missing from the symbol")
    if not problems and instance != subckt:
        problems.append(f"the pin order differs: symbol {' '.join(instance)}, .subckt {' '.join(subckt)}")
    return problems


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: check_symbol.py EXAMPLE_NETLIST SUBCKT_SPICE [CELL]", file=sys.stderr)
        return 2
    netlist, spice = argv[1], argv[2]
    cell = argv[3].lower() if len(argv) == 4 else "lockin"

    # read both pin lists
    try:
        name, instance = instance_pins(netlist, cell)
        subckt = subckt_pins(spice, cell)
    except SymbolError as error:
        print(f"check_symbol: {error}", file=sys.stderr)
        return 1
    print(f"check_symbol: {name} in {netlist}: {' '.join(instance)}")
    print(f"check_symbol: .subckt {cell} in {spice}: {' '.join(subckt)}")

    # compare them
    problems = differences(instance, subckt, cell, spice)
    for problem in problems:
        print(f"check_symbol: FAIL: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"check_symbol: the {len(instance)} pins match")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
