#!/usr/bin/env python3
# Datasheet table from a signoff run

import argparse
import csv
import math
import sys
import tomllib

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]

# Where each row's figure comes from
SOURCES = {
    "emi_reduction": "model",
    "model_agreement_a": "model against transistors",
    "model_agreement_b": "model against transistors",
    "jitter_a": "estimate from .noise",
    "jitter_b": "estimate from .noise",
    "ctrl_bench": "Icarus Verilog",
    "ctrl_reset": "Icarus Verilog",
}
FLOW_SOURCE = "OpenROAD flow"
TRANSISTORS = "transistors"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    raise ValueError(f"row {row['name']} has no limit")


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not finite")
    if abs(value) >= 100 or value == int(value):
        return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.4g}"


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: header must hold row, where and value")
        for line, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line}: value {entry['value']!r} is not finite")
            # A mismatch sample or a temperature of its own follows the corner's name
            where = (entry["where"] or "").split()
            if not where:
                raise ValueError(f"{path}:{line}: no corner")
            values.setdefault(entry["row"], {}).setdefault(where[0], []).append(value)
    return values


def worst(row, readings):
    """Worst reading of a corner, against the row's limit."""
    if row.get("min") is not None and row.get("max") is None:
        return min(readings)
    if row.get("max") is not None and row.get("min") is None:
        return max(readings)
    middle = (row["min"] + row["max"]) / 2
    return max(readings, key=lambda value: abs(value - middle))


BEGIN = ".. begin table from scripts/datasheet_table.py"
END = ".. end table from scripts/datasheet_table.py"


def table(limits, values, run):
    lines = [BEGIN, f".. Written from {run}; rerun the script rather than edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - From", "     - Bench"]
    for row in limits["spec"]:
        name = row["name"]
        readings = values.get(name)
        if readings is None:
            raise ValueError(f"row {name} has no figure in the run")
        cells = []
        for corner in CORNERS:
            found = readings.get(corner)
            cells.append(number(worst(row, found)) if found else "")
        if not any(cells):
            raise ValueError(f"row {name} has no figure at {', '.join(CORNERS)}")
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(name.removesuffix("_stretch"),
                             FLOW_SOURCE if bench == "flow" else TRANSISTORS)
        lines.append(f"   * - {row.get('about', name)}")
        lines.append(f"     - {limit_text(row)}")
        lines += [f"     - {cell}" for cell in cells]
        lines += [f"     - {source}", f"     - {bench}"]
    lines += ["", END]
    return "\n".join(lines)


def replace_block(text, block):
    """Put the table between its two marker comments, which must each appear once."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the document must hold each table marker once, in order")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    return head + block + tail


def main():
    parser = argparse.ArgumentParser(description="datasheet table from a signoff run")
    parser.add_argument("limits", help="the locked limits file")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("run", help="words that name the run")
    parser.add_argument("document", help="the document whose marked table is rewritten")
    arguments = parser.parse_args()
    with open(arguments.limits, "rb") as handle:
        limits = tomllib.load(handle)
    block = table(limits, read_values(arguments.values), arguments.run)
    with open(arguments.document) as handle:
        text = replace_block(handle.read(), block)
    with open(arguments.document, "w") as handle:
        handle.write(text)
    print(f"datasheet_table: rewrote the table of {arguments.document}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        sys.exit(1)
