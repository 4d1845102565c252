#!/usr/bin/env python3
"""Output drivers split from a gate netlist."""

import argparse
import re
import sys
from pathlib import Path

TOKEN = re.compile(
    r"(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<token>\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+|\S)",
    re.DOTALL,
)
NAME = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*")


class SplitError(Exception):
    pass


class Statement:
    def __init__(self, tokens, start, end):
        self.tokens = tokens
        self.start = start
        self.end = end


class Instance:
    def __init__(self, cell, name, pins, statement):
        self.cell = cell
        self.name = name
        self.pins = pins
        self.statement = statement


def statements(text):
    """The statements of a netlist as token lists with their spans; endmodule closes one of its own."""
    found = []
    tokens, start = [], None
    for match in TOKEN.finditer(text):
        if match.group("comment"):
            continue
        token = match.group("token")
        if start is None:
            start = match.start()
        if token == ";":
            found.append(Statement(tokens, start, match.end()))
            tokens, start = [], None
        elif token == "endmodule":
            if tokens:
                raise SplitError(f"statement not closed before endmodule: {' '.join(tokens[:6])}")
            found.append(Statement([token], start, match.end()))
            start = None
        else:
            tokens.append(token)
    if tokens:
        raise SplitError(f"statement not closed at the end: {' '.join(tokens[:6])}")
    return found


def expression(tokens):
    """A connection's text, escaped names kept apart by their closing space."""
    return " ".join(tokens)


def instance(statement):
    tokens = statement.tokens
    if len(tokens) < 4 or not NAME.fullmatch(tokens[0]) or not NAME.fullmatch(tokens[1]) or tokens[2] != "(" or tokens[-1] != ")":
        raise SplitError(f"unreadable statement: {' '.join(tokens[:8])}")
    pins = {}
    body = tokens[3:-1]
    index = 0
    while index < len(body):
        if body[index] != "." or index + 2 >= len(body) or body[index + 2] != "(":
            raise SplitError(f"{tokens[1]}: connections must be by name")
        pin = body[index + 1]
        depth, end = 1, index + 3
        while end < len(body) and depth:
            depth += {"(": 1, ")": -1}.get(body[end], 0)
            end += 1
        if depth:
            raise SplitError(f"{tokens[1]}: unbalanced connection of {pin}")
        if pin in pins:
            raise SplitError(f"{tokens[1]}: pin {pin} connected twice")
        pins[pin] = expression(body[index + 3:end - 1])
        index = end
        if index < len(body):
            if body[index] != ",":
                raise SplitError(f"{tokens[1]}: expected a comma after pin {pin}")
            index += 1
    return Instance(tokens[0], tokens[1], pins, statement)


def parse_netlist(text, module):
    """Ports in their order, their directions, the instances and the module's statements."""
    found = statements(text)
    heads = [index for index, statement in enumerate(found) if statement.tokens[:2] == ["module", module]]
    if len(heads) != 1:
        raise SplitError(f"module {module}: found {len(heads)} times")
    head = heads[0]
    tail = next((index for index in range(head, len(found)) if found[index].tokens == ["endmodule"]), None)
    if tail is None:
        raise SplitError(f"module {module}: no endmodule")
    header = found[head].tokens
    ports = [token for token in header[2:] if token not in "(),"]
    directions, instances, assigns = {}, [], []
    for statement in found[head + 1:tail]:
        first = statement.tokens[0]
        if first in ("input", "output", "inout"):
            names = [token for token in statement.tokens[1:] if token != ","]
            if any(not NAME.fullmatch(name) for name in names):
                raise SplitError(f"only scalar ports are handled: {' '.join(statement.tokens)}")
            for name in names:
                directions[name] = first
        elif first in ("wire", "supply0", "supply1"):
            continue
        elif first == "assign":
            assigns.append(statement)
        else:
            instances.append(instance(statement))
    for port in ports:
        if port not in directions:
            raise SplitError(f"port {port} has no direction")
    return {"ports": ports, "directions": directions, "instances": instances, "assigns": assigns,
            "statements": found[head:tail + 1]}


def parse_liberty(text):
    """Each cell's pin directions and whether it stores state."""
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise SplitError(f"Liberty cell {match.group(1)}: unbalanced braces")
        body = text[match.end():index - 1]
        pins = {}
        for pin in re.finditer(r"\bpin\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{([^{}]*)", body):
            direction = re.search(r"\bdirection\s*:\s*\"?(\w+)", pin.group(2))
            if direction:
                pins[pin.group(1)] = direction.group(1)
        stores = bool(re.search(r"\b(ff|latch|ff_bank|latch_bank|statetable)\s*\(", body))
        cells[match.group(1)] = {"pins": pins, "stores": stores}
    if not cells:
        raise SplitError("Liberty: no cells")
    return cells


def parse_spice(text):
    """Each subcircuit's pin order and its definition."""
    cells = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            end = next((later for later in range(index, len(lines)) if lines[later].split()[:1] == [".ends"]), None)
            if end is None:
                raise SplitError(f"SPICE subcircuit {words[1]}: no .ends")
            cells[words[1]] = {"pins": words[2:], "text": "\n".join(lines[index:end + 1])}
    return cells


def split(netlist, liberty, spice, module):
    """The drivers of every output port and the nets that feed them.

    Returns the list of drivers in port order, each as (port, instance, feeds), where
    feeds maps each input pin to the name of the new output of the logic.
    """
    ports, directions = netlist["ports"], netlist["directions"]
    outputs = [port for port in ports if directions[port] == "output"]
    if not outputs:
        raise SplitError(f"module {module} has no outputs")
    for statement in netlist["assigns"]:
        raise SplitError(f"assign statements are not handled: {' '.join(statement.tokens)}")

    # Find who drives and who loads every net
    drivers, loads = {}, {}
    for cell in netlist["instances"]:
        if cell.cell not in liberty:
            raise SplitError(f"{cell.name}: cell {cell.cell} is not in the Liberty")
        for pin, net in cell.pins.items():
            if not net:
                continue
            direction = liberty[cell.cell]["pins"].get(pin)
            if direction is None:
                raise SplitError(f"{cell.name}: {cell.cell} has no pin {pin}")
            (drivers if direction == "output" else loads).setdefault(net, []).append((cell, pin))

    # Take each output's driver out
    found, removed, taken = [], set(), set(ports)
    for port in outputs:
        sources = drivers.get(port, [])
        if len(sources) != 1:
            raise SplitError(f"output {port} has {len(sources)} drivers, expected one")
        cell, _ = sources[0]
        if liberty[cell.cell]["stores"]:
            raise SplitError(f"output {port} is driven by {cell.cell} {cell.name}, which stores state; "
                             "give every output a buffer or inverter")
        if loads.get(port):
            raise SplitError(f"output {port} also feeds {loads[port][0][0].name} inside the module")
        if cell.name in removed:
            raise SplitError(f"{cell.name} drives more than one output")
        feeds = {}
        for pin, net in cell.pins.items():
            direction = liberty[cell.cell]["pins"][pin]
            if direction == "output":
                if net and net != port:
                    raise SplitError(f"{cell.name} drives {net} besides output {port}")
                continue
            if not net or not NAME.fullmatch(net.strip()):
                raise SplitError(f"{cell.name}: input {pin} is not a net ({net!r})")
            if net in ports:
                raise SplitError(f"{cell.name}: input {pin} comes straight from port {net}")
            if net in drivers and any(source.name in removed for source, _ in drivers[net]):
                raise SplitError(f"{cell.name}: input {pin} comes from another output driver")
            name = f"{port}_{pin.lower()}"
            if name in taken:
                raise SplitError(f"new output {name} clashes with an existing name")
            taken.add(name)
            feeds[pin] = name
        if cell.cell not in spice:
            raise SplitError(f"cell {cell.cell} is not in the SPICE netlist")
        removed.add(cell.name)
        found.append((port, cell, feeds))
    return found


def logic_text(netlist, found, module, logic_module):
    """The netlist without the output drivers, the nets that fed them made outputs."""
    ports, directions = netlist["ports"], netlist["directions"]
    inputs = [port for port in ports if directions[port] != "output"]
    new_outputs = [(name, cell.pins[pin]) for _, cell, feeds in found for pin, name in feeds.items()]
    removed = {id(cell.statement) for _, cell, _ in found}
    old_outputs = {port for port, _, _ in found}
    lines = [f"// {module} without its output drivers",
             f"// ports: {' '.join(inputs + [name for name, _ in new_outputs])}",
             f"module {logic_module} ({', '.join(inputs + [name for name, _ in new_outputs])});"]
    for port in inputs:
        lines.append(f"  {directions[port]} {port};")
    for name, _ in new_outputs:
        lines.append(f"  output {name};")
    for statement in netlist["statements"][1:-1]:
        if id(statement) in removed:
            continue
        tokens = statement.tokens
        if tokens[0] in ("input", "output", "inout"):
            continue
        if tokens[0] == "wire" and all(token in old_outputs or token == "," for token in tokens[1:]):
            continue
        # Escaped names end at white space, so every token is kept apart
        lines.append("  " + " ".join(tokens) + " ;")
    for name, net in new_outputs:
        lines.append(f"  assign {name} = {net} ;")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def drivers_text(found, spice, module):
    """A subcircuit with the output drivers as the kit's transistor netlists."""
    inputs = [name for _, _, feeds in found for name in feeds.values()]
    outputs = [port for port, _, _ in found]
    order = ["vdd", "vss", *inputs, *outputs]
    lines = [f"* {module} output drivers as transistors",
             f"* ports: {' '.join(order)}",
             f".subckt {module}_drivers {' '.join(order)}"]
    for port, cell, feeds in found:
        nodes = []
        for pin in spice[cell.cell]["pins"]:
            if pin.upper() == "VDD":
                nodes.append("vdd")
            elif pin.upper() == "VSS":
                nodes.append("vss")
            elif pin in feeds:
                nodes.append(feeds[pin])
            elif cell.pins.get(pin) == port:
                nodes.append(port)
            else:
                raise SplitError(f"{cell.name}: SPICE pin {pin} of {cell.cell} is not connected")
        label = re.sub(r"[^A-Za-z0-9_]", "_", cell.name.lstrip("\\"))
        lines.append(f"x{label} {' '.join(nodes)} {cell.cell}")
    lines.append(".ends")
    for name in sorted({cell.cell for _, cell, _ in found}):
        lines += ["", spice[name]["text"]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the output drivers from a gate netlist.")
    parser.add_argument("netlist")
    parser.add_argument("liberty")
    parser.add_argument("spice")
    parser.add_argument("logic")
    parser.add_argument("drivers")
    parser.add_argument("--module", default="settle_ctrl")
    args = parser.parse_args(argv)
    try:
        for path in (args.netlist, args.liberty, args.spice):
            if not Path(path).is_file():
                raise SplitError(f"{path}: missing")
        netlist = parse_netlist(Path(args.netlist).read_text(), args.module)
        liberty = parse_liberty(Path(args.liberty).read_text())
        spice = parse_spice(Path(args.spice).read_text())
        found = split(netlist, liberty, spice, args.module)
        logic = logic_text(netlist, found, args.module, f"{args.module}_logic")
        drivers = drivers_text(found, spice, args.module)
    except SplitError as problem:
        print(f"split_drivers: {problem}", file=sys.stderr)
        return 1
    Path(args.logic).parent.mkdir(parents=True, exist_ok=True)
    Path(args.drivers).parent.mkdir(parents=True, exist_ok=True)
    Path(args.logic).write_text(logic)
    Path(args.drivers).write_text(drivers)
    for port, cell, _ in found:
        print(f"split_drivers: {port} driven by {cell.cell} {cell.name}")
    print(f"split_drivers: {len(found)} drivers into {args.drivers}, the rest into {args.logic}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
