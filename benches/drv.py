#!/usr/bin/python3
"""Worst data retention voltage from the drv bench, and its guard below the regulator's own level."""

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

# n-well supply tags, and the stored bit of every DRV waveform file the bench writes
WELLS = ["108", "132"]
RUNS = [("108", 1), ("108", 0), ("132", 1), ("132", 0)]

# The level is read at the end of its pass and must have stopped moving by then, by 50 uV/us at most.
SETTLE_WINDOW = 5e-6
SETTLE_LIMIT = 0.25e-3

# probed cells of the array's checkerboard in the level passes, and the bit each holds
ARRAY_PROBES = {"xarray.xr0c0": 1, "xarray.xr0c1": 0, "xarray.xr15c0": 0, "xarray.xr15c15": 1}


class InputError(Exception):
    pass


def run_file(directory, well, bit):
    return os.path.join(directory, f"drv_nwell{well}_q{bit}.txt")


def level_file(directory, well):
    return os.path.join(directory, f"drv_level{well}.txt")


def read_waveforms(path, with_time=False, probes=()):
    """Return the rail and, for each cell, its Q and QB samples, then the time and the Q and QB of
    each named probe if asked."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0]]
    columns = {name: index for index, name in enumerate(names)}
    wanted = ["time", "v(vcell)"]
    for cell in range(CELLS):
        wanted += [f"v(x{cell}.q)", f"v(x{cell}.qb)"]
    # a cell net of the schematic array (xarray.xr0c0.q), or of the extracted one as signoff names it
    probe_names = {}
    for probe in probes:
        for node in ("q", "qb"):
            schematic = f"{probe}.{node}"
            found = [f"v({name})" for name in (schematic, measure.extracted_name(schematic)) if f"v({name})" in columns]
            probe_names[probe, node] = found[0] if found else f"v({probe}.{node})"
    wanted += list(probe_names.values())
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
    if with_time:
        probed = {probe: ([row[columns[probe_names[probe, "q"]]] for row in samples],
                          [row[columns[probe_names[probe, "qb"]]] for row in samples]) for probe in probes}
        return [row[columns["time"]] for row in samples], rail, cells, probed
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


def worst_drv(directory, wells=WELLS):
    """Worst DRV over every cell and run at the given n-well supplies, with the run and cell that set it."""
    worst = None
    for well, bit in RUNS:
        if well not in wells:
            continue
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


def level_pass(directory, well):
    """Drift of the rail over the end of a level pass, and the smallest signed margin of the column's
    cells, which hold 1, and of the array's probed cells."""
    path = level_file(directory, well)
    time, rail, cells, probed = read_waveforms(path, with_time=True, probes=ARRAY_PROBES)
    if time[-1] - time[0] < SETTLE_WINDOW:
        raise InputError(f"{path}: the pass is shorter than {SETTLE_WINDOW * 1e6:g} us")
    start = max(index for index, when in enumerate(time) if when <= time[-1] - SETTLE_WINDOW)
    drift = rail[-1] - rail[start]
    if abs(drift) > SETTLE_LIMIT:
        raise InputError(f"{path}: the rail still moves {drift * 1e3:.2f} mV over the last "
                         f"{SETTLE_WINDOW * 1e6:g} us, so it has not settled on its level")
    margin = min(min(high - low for high, low in zip(q, qb)) for q, qb in cells)
    for probe, (q, qb) in probed.items():
        sign = 1.0 if ARRAY_PROBES[probe] else -1.0
        margin = min(margin, min(sign * (high - low) for high, low in zip(q, qb)))
    return drift, margin


def read_levels(directory):
    """Nominal level of the trim code, and at each n-well supply the sampled level with the whole
    array on the rail and with the column alone, from drv.params."""
    keys = ["level_v"] + [f"{load}_{well}_v" for load in ("level", "column") for well in WELLS]
    try:
        values = measure.read_params(directory, "drv", keys)
    except measure.MeasureError as error:
        raise InputError(str(error)) from None
    return (values["level_v"], {well: values[f"level_{well}_v"] for well in WELLS},
            {well: values[f"column_{well}_v"] for well in WELLS})


def volts(well):
    return f"{well[0]}.{well[1:]}"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with the waveforms and drv.params (default: $SIGNOFF_DIR)")
    parser.add_argument("--level", type=float,
                        help="rail level in volts at both supplies, in place of the sampled levels from drv.params")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    try:
        if args.level is not None:
            nominal, levels, columns = None, {well: args.level for well in WELLS}, None
        else:
            nominal, levels, columns = read_levels(args.dir)
        for well in WELLS:
            for level in [levels[well]] + ([columns[well]] if columns else []):
                if not LEVEL_LOW <= level <= LEVEL_HIGH:
                    raise InputError(f"rail level {level:g} V at {volts(well)} V is outside {LEVEL_LOW:g} to {LEVEL_HIGH:g} V")
        margin = min(level_pass(args.dir, well)[1] for well in WELLS)
        worst = {well: worst_drv(args.dir, [well]) for well in WELLS}
    except InputError as error:
        print(f"drv.py: {error}", file=sys.stderr)
        return 1

    guards = {well: levels[well] - worst[well][0] for well in WELLS}
    tight = min(WELLS, key=lambda well: guards[well])
    drv, well, bit, cell = worst[tight]
    print(f"* smallest guard at {volts(well)} V, set by cell x{cell} holding {bit}")
    if nominal is not None:
        print(f"level_mv = {1000 * nominal:.1f}")
    for well in WELLS:
        print(f"level_{well}_mv = {1000 * levels[well]:.1f}")
    if columns is not None:
        for well in WELLS:
            print(f"column_level_{well}_mv = {1000 * columns[well]:.1f}")
    for well in WELLS:
        print(f"drv_{well}_mv = {1000 * worst[well][0]:.1f}")
    print(f"drv_mv = {1000 * max(found[0] for found in worst.values()):.1f}")
    print(f"margin_mv = {1000 * margin:.1f}")
    print(f"guard_mv = {1000 * guards[tight]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
