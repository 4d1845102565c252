#!/usr/bin/env python3
"""Results table of the datasheet."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

LABELS = ("schematic", "extracted", "model")
BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
COLUMNS = ("row", "where", "value", "unit", "netlist")

# rows of the specification, in the datasheet's order, with their titles
ROWS = (
    ("gain_typ", "conversion gain, 2 mV, high range, at tt"),
    ("gain", "conversion gain, 2 mV, high range"),
    ("demod_antiphase_typ", "gain with the tone in antiphase, at tt"),
    ("demod_antiphase", "gain with the tone in antiphase"),
    ("bw_low", "low-range bandwidth"),
    ("bw_high", "high-range bandwidth"),
    ("bw_ratio", "bandwidth ratio, high over low"),
    ("bw_ratio_mismatch", "bandwidth ratio, mismatch samples"),
    ("range_gain_match", "filter DC gain, low over high range"),
    ("noise", "input noise, low range, estimate from .noise with fold-over"),
    ("noise_stretch", "input noise, stretch goal"),
    ("offset", "input offset, mean -/+ 3 sigma"),
    ("supply_current", "supply current, high range, at tt"),
    ("supply_current_stretch", "supply current, stretch goal"),
    ("preamp_settling", "preamplifier settling error"),
    ("preamp_phase_margin", "preamplifier phase margin"),
    ("filter_phase_margin", "filter phase margin"),
    ("buffer_phase_margin", "buffer phase margin"),
    ("wake_gain", "gain 1.5 ms after a wake"),
    ("model_gain", "model against transistors, conversion gain"),
)

# rows whose figure is the model's own, shown in the model column alone
MODEL_ROWS = {"model_gain"}

# significant digits where four hide the figure
DIGITS = {"range_gain_match": 5}

PARTLY_DRAWN = "†"


class TableError(Exception):
    pass


def load_specs(config, root="."):
    """Spec rows and corner names of a configuration and the files it includes."""
    specs, corners = {}, []
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise TableError(f"{path} is missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from error
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(Path(root) / name)
        corners += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
    return specs, corners


def read_values(path):
    """Figures of one values.csv, as {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if path.is_dir():
        for candidate in (path / "spec" / "values.csv", path / "values.csv"):
            if candidate.is_file():
                path = candidate
                break
    if not path.is_file():
        raise TableError(f"{path} has no values.csv")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in COLUMNS):
            raise TableError(f"{path}: the header is {reader.fieldnames}, not {', '.join(COLUMNS)}")
        figures = {}
        for number, record in enumerate(reader, start=2):
            if any(record[column] is None for column in COLUMNS):
                raise TableError(f"{path}:{number}: the line is short")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: {record['value']!r} is not a number") from None
            if value != value:
                raise TableError(f"{path}:{number}: the value is nan")
            entry = (record["where"].strip(), value, record["unit"].strip(), record["netlist"].strip())
            figures.setdefault(record["row"].strip(), []).append(entry)
    if not figures:
        raise TableError(f"{path} holds no figures")
    return figures


def slot(where):
    """The corner and conditions that a figure's place names, without its sample."""
    match = re.match(r"^(\w+)(.*)$", where)
    if not match:
        raise TableError(f"the place {where!r} names no corner")
    corner, rest = match.groups()
    conditions = []
    for part in rest.replace(",", " ").split():
        if "=" in part:
            conditions.append(part)
    return corner, tuple(conditions)


def slot_text(key):
    corner, conditions = key
    words = [corner]
    for condition in conditions:
        name, value = condition.split("=", 1)
        words.append(f"{value} C" if name == "temp" else f"{name} {value}")
    return " ".join(words)


def margin(value, spec):
    """Distance of a figure inside its limit, negative outside it."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise TableError(f"row {spec['name']} has no limit")
    return min(distances)


def worst(values, spec):
    """Index of the figure nearest to or furthest beyond the limit, the first of equal ones."""
    if not values:
        raise TableError(f"row {spec['name']}: no figure to pick from")
    margins = [margin(value, spec) for value in values]
    return margins.index(min(margins))


def number_text(value, row):
    return f"{value:.{DIGITS.get(row, 4)}g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    else:
        text = f"at least {spec['min']:g}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def cell_text(row, spec, entries, slots, label):
    """One label's figures of a row, slot by slot, the worst in bold."""
    values = [entry[1] for entry in entries]
    chosen = worst(values, spec)
    partly_drawn = False
    texts = []
    for key in slots:
        members = [index for index, entry in enumerate(entries) if slot(entry[0]) == key]
        if not members:
            texts.append("none")
            continue
        low = min(values[index] for index in members)
        high = max(values[index] for index in members)
        pieces = []
        for value in [low] if low == high else [low, high]:
            text = number_text(value, row)
            pieces.append(f"**{text}**" if chosen in members and value == values[chosen] else text)
        texts.append(" to ".join(pieces))
    for where, _, unit, netlist in entries:
        if unit != spec.get("unit", ""):
            raise TableError(f"row {row} at {where}: unit {unit!r}, the specification's is {spec.get('unit', '')!r}")
        if label == "schematic" and netlist != "schematic":
            raise TableError(f"row {row} at {where} is labelled schematic, but signoff simulated {netlist} netlists")
        if label == "extracted" and netlist == "schematic":
            partly_drawn = True
    return " / ".join(texts) + (PARTLY_DRAWN if partly_drawn else "")


def table(specs, corners, sources, runs):
    """Markdown of the results table and its list of runs."""
    lines = [
        "| figure | limit | where | " + " | ".join(LABELS) + " |",
        "|---|---|---|" + "---|" * len(LABELS),
    ]
    marked = False
    for row, title in ROWS:
        if row not in specs:
            raise TableError(f"the configuration has no row {row}")
        spec = specs[row]
        unit = spec.get("unit", "")

        # slots in the order of the corners, then of their conditions
        keys = {slot(entry[0]) for figures in sources.values() for entry in figures.get(row, [])}
        if not keys:
            keys = {(corner, ()) for corner in spec.get("corners", corners)}
        order = {corner: index for index, corner in enumerate(corners)}
        slots = sorted(keys, key=lambda key: (order.get(key[0], len(order)), key))
        where = " / ".join(slot_text(key) for key in slots)
        if spec.get("samples"):
            where += f", {spec['samples']} samples"

        cells = []
        for label in LABELS:
            if label not in sources:
                cells.append("pending")
            elif row not in sources[label] or (row in MODEL_ROWS) != (label == "model"):
                cells.append("none")
            else:
                text = cell_text(row, spec, sources[label][row], slots, label)
                marked |= text.endswith(PARTLY_DRAWN)
                cells.append(text)
        figure = f"{title}, {unit}" if unit else title
        lines.append(f"| {figure} | {limit_text(spec)} | {where} | " + " | ".join(cells) + " |")

    # runs behind each label
    lines += ["", "| label | run |", "|---|---|"]
    for label in LABELS:
        lines.append(f"| {label} | {runs.get(label, 'pending, no run yet')} |")
    notes = [
        "",
        "Each cell lists the figures of its label in the order of the places in the third column. "
        "A range is the least and greatest figure of the samples. The figure nearest to its limit is in bold.",
    ]
    if marked:
        notes.append("")
        notes.append(f"{PARTLY_DRAWN} The bench of this figure simulates the drawn cells extracted and the others "
                     "from their schematics, so signoff labels it schematic.")
    return "\n".join(lines + notes)


def block(body, command):
    return "\n".join([
        BEGIN,
        f"This table is generated by `{command}`. Edit the script or rerun it, never the table.",
        "",
        body,
        END,
    ])


def write_block(path, text):
    """Replace the text between the two markers of a file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    content = path.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise TableError(f"{path} must hold each marker once: {BEGIN} and {END}")
    head, rest = content.split(BEGIN)
    tail = rest.split(END)[1]
    path.write_text(head + text + tail)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="Markdown files with the two markers")
    parser.add_argument("--config", default="signoff/lockin.toml")
    parser.add_argument("--source", nargs=3, action="append", default=[], metavar=("LABEL", "FOLDER", "RUN"),
                        help="a run folder of signoff run or signoff sim, its label and its commit and command")
    args = parser.parse_args(argv[1:])

    try:
        # read the rows and each label's figures
        specs, corners = load_specs(args.config)
        sources, runs = {}, {}
        for label, folder, run in args.source:
            if label not in LABELS:
                raise TableError(f"label {label} is none of {', '.join(LABELS)}")
            if label in sources:
                raise TableError(f"label {label} is given twice")
            sources[label] = read_values(folder)
            runs[label] = run
            print(f"results_table: {label}: {sum(map(len, sources[label].values()))} figures from {folder}")

        # write the table into each file
        text = block(table(specs, corners, sources, runs), "scripts/results_table.py")
        for name in args.files:
            write_block(name, text)
            print(f"results_table: wrote {name}")
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
