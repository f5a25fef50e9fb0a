#!/usr/bin/python3
"""Worst data retention voltage from the drv bench, and its guard below the rail level."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CELLS = 16

# sane range of the regulator level, in volts
LEVEL_LOW = 0.3
LEVEL_HIGH = 0.6

# n-well supply tag and stored bit of every waveform file the bench writes
RUNS = [("108", 1), ("108", 0), ("132", 1), ("132", 0)]


class InputError(Exception):
    pass


def run_file(directory, well, bit):
    return os.path.join(directory, f"drv_nwell{well}_q{bit}.txt")


def read_waveforms(path):
    """Return the rail and, for each cell, its Q and QB samples."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0]]
    columns = {name: index for index, name in enumerate(names)}
    wanted = ["v(vcell)"]
    for cell in range(CELLS):
        wanted += [f"v(x{cell}.q)", f"v(x{cell}.qb)"]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise InputError(f"{path}: no column {missing[0]}")

    samples = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise InputError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}: line {number} is not finite")
        samples.append(values)

    rail = [row[columns["v(vcell)"]] for row in samples]
    cells = []
    for cell in range(CELLS):
        q = [row[columns[f"v(x{cell}.q)"]] for row in samples]
        qb = [row[columns[f"v(x{cell}.qb)"]] for row in samples]
        cells.append((q, qb))
    return rail, cells


def cell_drv(rail, q, qb, bit):
    """Rail voltage at which the stored bit is lost, or the lowest rail if it holds."""
    sign = 1.0 if bit else -1.0
    margin = [sign * (high - low) for high, low in zip(q, qb)]
    if margin[0] <= 0:
        raise InputError(f"cell does not start holding {bit}")
    for index in range(1, len(margin)):
        if margin[index] <= 0:
            before, after = margin[index - 1], margin[index]
            fraction = before / (before - after)
            return rail[index - 1] + fraction * (rail[index] - rail[index - 1])
    return min(rail)


def worst_drv(directory):
    """Worst DRV over every cell and run, with the run and cell that set it."""
    worst = None
    for well, bit in RUNS:
        path = run_file(directory, well, bit)
        rail, cells = read_waveforms(path)
        for cell, (q, qb) in enumerate(cells):
            try:
                drv = cell_drv(rail, q, qb, bit)
            except InputError as error:
                raise InputError(f"{path}: cell {cell}: {error}")
            if worst is None or drv > worst[0]:
                worst = (drv, well, bit, cell)
    return worst


def read_level(directory):
    """Nominal rail level of the trim code, as the deck wrote it in drv.params."""
    try:
        return measure.read_params(directory, "drv", ("level_v",))["level_v"]
    except measure.MeasureError as error:
        raise InputError(str(error)) from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with the waveforms and drv.params (default: $SIGNOFF_DIR)")
    parser.add_argument("--level", type=float,
                        help="rail level in volts, in place of level_v from drv.params")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    try:
        level = args.level if args.level is not None else read_level(args.dir)
        if not LEVEL_LOW <= level <= LEVEL_HIGH:
            raise InputError(f"rail level {level:g} V is outside {LEVEL_LOW:g} to {LEVEL_HIGH:g} V")
        drv, well, bit, cell = worst_drv(args.dir)
    except InputError as error:
        print(f"drv.py: {error}", file=sys.stderr)
        return 1

    print(f"* worst cell x{cell} holding {bit}, n-well at {well[0]}.{well[1:]} V")
    print(f"level_mv = {1000 * level:.1f}")
    print(f"drv_mv = {1000 * drv:.1f}")
    print(f"guard_mv = {1000 * (level - drv):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
