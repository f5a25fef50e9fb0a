#!/usr/bin/env python3
"""Electrical tables of the datasheet, from the spec folders that signoff run leaves."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SAMPLE = re.compile(r"^(?P<place>.+) sample (?P<sample>\d+)$")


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


def worst_samples(name, row, values):
    """One value for each place of a sampled row, the worst of its samples, with their count."""
    if "min" in row and "max" in row:
        raise TableError(f"row {name} has two limits, so its worst sample is not defined")
    pick = min if "min" in row else max
    places = {}
    for where, value, unit, netlist in values:
        match = SAMPLE.match(where)
        if not match:
            raise TableError(f"row {name}: {where!r} mixes sampled and unsampled places")
        places.setdefault(match["place"], []).append((value, int(match["sample"]), unit, netlist))
    merged = []
    for place, samples in places.items():
        value, sample, unit, netlist = pick(samples, key=lambda item: item[0])
        merged.append((f"{place}, worst of {len(samples)} samples (sample {sample})", value, unit, netlist))
    return merged


def table(config, folder, sources):
    """Rows of one spec folder as (row, where, value, unit, limit, source, status).

    sources maps each bench to what its figures come from, except where signoff names the drawn
    layout as the netlist."""
    rows = rows_of(config)
    status = read_status(folder)
    grouped = {}
    for name, where, value, unit, netlist in read_values(folder):
        if name not in rows:
            raise TableError(f"{folder}: row {name} is not in {config}")
        grouped.setdefault(name, []).append((where, value, unit, netlist))
    lines = []
    for name, values in grouped.items():
        row = rows[name]
        if row.get("about") not in status:
            raise TableError(f"{folder}: table.md has no status for {name}")
        if any(SAMPLE.match(where) for where, *_ in values):
            values = worst_samples(name, row, values)
        bench = row["figure"].split(".")[0]
        for where, value, unit, netlist in values:
            if netlist == "layout":
                source = "drawn layout, extracted"
            elif bench in sources:
                source = sources[bench]
            else:
                raise TableError(f"row {name}: no source is given for bench {bench}")
            lines.append((name, where, f"{value:.4g}", unit or row.get("unit", ""), limit_text(row), source,
                          status[row["about"]]))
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
    parser.add_argument("--source", action="append", default=[], metavar="BENCH=TEXT",
                        help="what a bench's figures come from, e.g. model=model")
    parser.add_argument("pairs", nargs="+", help="CONFIG=SPEC_FOLDER, e.g. signoff/rsram.toml=build/signoff/rsram/spec")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    parts = [".. Generated by scripts/datasheet_table.py from signoff's values.csv and table.md; do not edit.", "",
             f"Every figure below was printed by {args.run}.", ""]
    try:
        sources = {}
        for item in args.source:
            bench, _, text = item.partition("=")
            if not text:
                raise TableError(f"{item}: give BENCH=TEXT")
            sources[bench] = text
        for pair in args.pairs:
            config, _, folder = pair.partition("=")
            if not folder:
                raise TableError(f"{pair}: give CONFIG=SPEC_FOLDER")
            parts.append(rst(table(config, folder, sources), f"Rows of {Path(config).stem}"))
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
