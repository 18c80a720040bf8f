#!/usr/bin/env python3
"""Results tables for the README and the datasheet, from the records that signoff leaves.

Each values.csv holds one row a line (row, corner, value, unit, netlist). A whole `signoff run`
leaves build/signoff/NAME/spec/values.csv, and `signoff sim ... --schematic` leaves
build/signoff/NAME.sim.BENCH/spec/values.csv.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def rows_of(configs):
    """Rows of the configurations and the files they include, in the order written."""
    rows = []
    for config in configs:
        path = Path(config)
        data = tomllib.loads(path.read_text())
        included = data.get("include")
        if included:
            rows += rows_of([path.parent.parent / included])
        rows += data.get("spec", [])
    return rows


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def read_values(paths, rows):
    """Value of each row at each corner; over mismatch samples, the worst against its limit."""
    lower = {row["name"]: "min" in row for row in rows}
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split(" sample ")[0]
                key, value = (record["row"], corner), float(record["value"])
                if key in values and " sample " in record["where"]:
                    pick = min if lower.get(record["row"], True) else max
                    value = pick(values[key], value)
                values[key] = value
    return values


def number(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.3f}"


def table(rows, sources):
    """One line a row and source: name, limit, source, then a value a corner."""
    lines = []
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if row.get("samples"):
            name += f" (worst of {row['samples']})"
        corners = row.get("corners", CORNERS)
        first = True
        for source, values in sources:
            cells = [values.get((row["name"], corner)) if corner in corners else None
                     for corner in CORNERS]
            if all(cell is None for cell in cells):
                continue
            lines.append([name if first else "", row["figure"] if first else "",
                          limit(row) if first else "", source, *map(number, cells)])
            first = False
    return lines


def markdown(lines):
    head = ["row", "figure", "limit", "source", *CORNERS]
    out = ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def restructured(lines):
    head = ["row", "figure", "limit", "source", *CORNERS]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [head, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", nargs="+", help="signoff configurations whose rows are listed")
    parser.add_argument("--extracted", action="append", default=[], metavar="VALUES_CSV")
    parser.add_argument("--schematic", action="append", default=[], metavar="VALUES_CSV")
    parser.add_argument("--format", choices=["md", "rst"], default="md")
    args = parser.parse_args(argv)
    rows = rows_of(args.config)
    sources = [("extracted", read_values(args.extracted, rows))]
    if args.schematic:
        sources.append(("schematic", read_values(args.schematic, rows)))
    lines = table(rows, sources)
    if not lines:
        print("doc/results.py: no row has a value", file=sys.stderr)
        return 1
    print(markdown(lines) if args.format == "md" else restructured(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
