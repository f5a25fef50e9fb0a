#!/usr/bin/python3
"""Table of the regulated level of every trim code, from stability runs at each corner and temperature."""

import argparse
import re
import sys
from pathlib import Path

CODES = (0, 1, 2, 3)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VREF = 0.450
STEP = 0.025
FOLDER = re.compile(r"^(tt|ss|ff|sf|fs)_temp_([0-9.]+)_trim_code_([0-9.]+)$")


class InputError(Exception):
    pass


def nominal(code):
    return VREF + STEP * (code - 1.5)


def read_figures(path):
    figures = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        name, equals, value = line.partition("=")
        if not equals:
            raise InputError(f"{path}: line {number} is not 'name = value'")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise InputError(f"{path}: line {number} has no number")
    return figures


def collect(folders):
    """Levels in volts, keyed by (process, temperature, code), from every stability run under the folders."""
    levels = {}
    for folder in folders:
        runs = sorted(Path(folder).glob("spec/stability/*/stability.params"))
        if not runs:
            raise InputError(f"{folder}: no stability run")
        for log in runs:
            match = FOLDER.match(log.parent.name)
            if not match:
                raise InputError(f"{log.parent}: not a run at a corner, temperature and trim code")
            process, temperature, code = match.group(1), float(match.group(2)), float(match.group(3))
            if code not in CODES:
                raise InputError(f"{log.parent}: trim code {code:g} is not one of {CODES}")
            figures = read_figures(log)
            for name in ("dc_level_v", "level_v"):
                if name not in figures:
                    raise InputError(f"{log}: no {name}")
            if abs(figures["level_v"] - nominal(int(code))) > 1e-6:
                raise InputError(f"{log}: the deck ran code {figures['level_v']:.4f} V, not code {code:g}")
            levels[(process, temperature, int(code))] = figures["dc_level_v"]
    return levels


def steps(row):
    return [(upper - lower) * 1e3 for lower, upper in zip(row, row[1:])]


def table(levels, temperatures, markdown=False):
    missing = [(process, temperature, code) for process in PROCESSES for temperature in temperatures
               for code in CODES if (process, temperature, code) not in levels]
    if missing:
        process, temperature, code = missing[0]
        raise InputError(f"no level for {process} {temperature:g} C code {code} ({len(missing)} missing)")
    heads = ["Corner", "Temperature"] + [f"Code {code} (V)" for code in CODES] + ["Smallest step (mV)", "Largest step (mV)"]
    rows, all_steps = [], []
    for process in PROCESSES:
        for temperature in temperatures:
            row = [levels[(process, temperature, code)] for code in CODES]
            found = steps(row)
            all_steps += found
            rows.append([process, f"{temperature:g} C"] + [f"{level:.4f}" for level in row]
                        + [f"{min(found):.1f}", f"{max(found):.1f}"])
    if markdown:
        lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
        lines += ["| " + " | ".join(row) + " |" for row in rows]
    else:
        lines = [".. list-table::", "   :header-rows: 1", ""]
        for row in [heads] + rows:
            lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n", min(all_steps), max(all_steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="output folders of signoff sim of the stability bench")
    parser.add_argument("--temps", default="0,27,100", help="temperatures that every corner must have")
    parser.add_argument("--markdown", action="store_true", help="a Markdown table instead of reStructuredText")
    arguments = parser.parse_args(argv)
    try:
        temperatures = [float(value) for value in arguments.temps.split(",")]
        text, least, greatest = table(collect(arguments.folders), temperatures, arguments.markdown)
    except (InputError, ValueError) as error:
        print(f"trim_levels.py: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"Steps between adjacent codes run from {least:.1f} mV to {greatest:.1f} mV.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
