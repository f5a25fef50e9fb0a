#!/usr/bin/env python3
"""Electrical tables of the datasheet, from the spec folders that signoff run leaves."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = {
    "schematic": "schematic",
    "extracted": "extracted array",
    "layout": "drawn layout",
}


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and its included files, by name."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: no such configuration")
    data = tomllib.loads(config.read_text())
    rows = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(rows_of(ROOT / name))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    if not parts:
        raise TableError(f"row {row['name']} has no limit")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def read_values(folder):
    """values.csv of one spec folder, as (row, where, value, unit, netlist) in file order."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        values = []
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not record["row"] or not record["where"]:
                raise TableError(f"{path}:{number}: row or place missing")
            values.append((record["row"], record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_status(folder):
    """Status of each row as signoff's table.md gives it, keyed by the row's description."""
    path = Path(folder) / "table.md"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path}: no Row or Status column")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: cannot read {line!r}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def source_of(name, figure, netlist, model_benches):
    if figure.split(".")[0] in model_benches:
        return "model"
    if netlist not in SOURCES:
        raise TableError(f"row {name}: unknown netlist {netlist!r}")
    return SOURCES[netlist]


def table(config, folder, model_benches=("model",), logic_benches=()):
    rows = rows_of(config)
    status = read_status(folder)
    lines = []
    for name, where, value, unit, netlist in read_values(folder):
        if name not in rows:
            raise TableError(f"{folder}: row {name} is not in {config}")
        row = rows[name]
        bench = row["figure"].split(".")[0]
        source = "logic simulation and flow" if bench in logic_benches else source_of(name, row["figure"], netlist, model_benches)
        if row.get("about") not in status:
            raise TableError(f"{folder}: table.md has no status for {name}")
        shown_unit = unit or row.get("unit", "")
        lines.append((name, where, f"{value:.4g}", shown_unit, limit_text(row), source, status[row["about"]]))
    return lines


def rst(lines, title):
    out = [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    header = ("Row", "Where", "Value", "Unit", "Limit", "From", "Status")
    for record in [header] + lines:
        out.append(f"   * - {record[0]}")
        out.extend(f"     - {cell}" for cell in record[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the figures, for the heading line")
    parser.add_argument("--logic", default="sequencer,sequencer_flow", help="benches of logic simulation and flow")
    parser.add_argument("pairs", nargs="+", help="CONFIG=SPEC_FOLDER, e.g. signoff/rsram.toml=build/signoff/rsram/spec")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    parts = [".. Generated by scripts/datasheet_table.py from signoff's values.csv and table.md; do not edit.", "",
             f"Every figure below was printed by {args.run}.", ""]
    try:
        for pair in args.pairs:
            config, _, folder = pair.partition("=")
            if not folder:
                raise TableError(f"{pair}: give CONFIG=SPEC_FOLDER")
            name = Path(config).stem
            parts.append(rst(table(config, folder, logic_benches=tuple(args.logic.split(","))), f"Rows of {name}"))
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
