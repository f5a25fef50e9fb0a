#!/usr/bin/env python3
"""Block benches at the crossings of the corners, run through signoff sim and gathered into one table."""

import argparse
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from trim import TrimError, git_commit, table  # noqa: E402
CONFIG = "benches/crossings.toml"
BENCH_CONFIG = "signoff/rsram.toml"
BENCHES = ["column", "rowdec", "seq", "rail", "stability", "drv", "discharge"]

# benches whose rows sweep the supply, so the crossing's supply is named for them alone
SUPPLY_BENCHES = ["discharge"]

# bounds from the specification's rows and the regulator's level budget
BOUNDS = {
    "column.errors": (None, 0),
    "rowdec.wrong_wl": (None, 0),
    "rowdec.hold_wrong_wl": (None, 0),
    "rowdec.missing_wl": (None, 0),
    "rowdec.bus_errors": (None, 0),
    "seq.errors": (None, 0),
    "rail.margin_mv": (0, None),
    "rail.level_error_mv": (-15, 15),
    "stability.phase_margin_deg": (45, None),
    "stability.level_error_mv": (-15, 15),
    "drv.guard_mv": (100, None),
    "stability.pass_current_na": (10, 400),
    "discharge.below_level_mv": (None, 15),
    "discharge.stuck_excess_na": (None, 20),
    "discharge.margin_mv": (0, None),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.M)


class CrossingError(Exception):
    pass


def crossing_corners(path):
    """The corners that the crossings file itself declares, in its order."""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise CrossingError(f"{path} declares no corner")
    return corners


def bench_entries(path):
    return {entry["name"]: entry for entry in tomllib.loads(Path(path).read_text()).get("bench", [])}


def deck_figures(text):
    """Names that a deck prints as its figures with echo or print, leaving out echoes into files."""
    names = []
    for line in text.split("\n"):
        echo = re.match(r'\s*echo\s+"?([A-Za-z_]\w*)\s*=', line, re.I)
        if echo and ">" not in line:
            names.append(echo[1].lower())
        shown = re.match(r"\s*print\s+(.*)", line, re.I)
        if shown:
            names += [word.lower() for word in shown[1].split() if re.fullmatch(r"[A-Za-z_]\w*", word)]
    return list(dict.fromkeys(names))


def read_figures(text):
    """{name: last value} of every 'name = number' line."""
    found = {}
    for name, value in FIGURE.findall(text):
        number = float(value)
        if not math.isfinite(number):
            raise CrossingError(f"{name} = {value} is not finite")
        found[name.lower()] = number
    return found


def summary(output, bench, corner):
    """What signoff sim said of this bench at this corner, and whether the run failed."""
    for line in output.split("\n"):
        match = re.match(rf"{re.escape(bench)} {re.escape(corner)}\b[^:]*: (.*)$", line)
        if match:
            said = match[1].strip()
            return said, not re.match(r"[a-z_]\w*=", said)
    raise CrossingError(f"signoff sim printed nothing for {bench} at {corner}")


def run_figures(folder, bench, entry):
    """Figures of the one run of a bench, from the simulator log and the post script's log."""
    runs = [run for run in (folder / "spec" / bench).glob("*") if run.is_dir()]
    if len(runs) != 1:
        raise CrossingError(f"{folder}/spec/{bench} holds {len(runs)} runs, not one")
    names, values = [], {}
    log = runs[0] / "run.log"
    if not log.is_file():
        raise CrossingError(f"{log}: no simulator log")
    printed = read_figures(log.read_text(errors="replace"))
    if "deck" in entry:
        names = deck_figures((ROOT / entry["deck"]).read_text())
        values = {name: printed[name] for name in names if name in printed}
    if "post" in entry:
        post = runs[0] / "post.log"
        if not post.is_file():
            raise CrossingError(f"{post}: no log of the post script")
        after = read_figures(post.read_text(errors="replace"))
        names += [name for name in after if name not in names]
        values |= after
    return names, values


def judge(key, value):
    low, high = BOUNDS.get(key, (None, None))
    return (low is None or value >= low) and (high is None or value <= high)


def bound_text(key):
    low, high = BOUNDS.get(key, (None, None))
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def simulate(corner, out, cores, benches, name, supply=False):
    folder = out / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner["name"], "--at", f"temp={corner['temp']}",
               *(["--at", f"vdd={corner['vdd']}"] if supply else []), "--samples", "0", "-j", str(cores),
               "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{name}.log").write_text(done.stdout + done.stderr)
    # signoff sim exits with 1 when a run failed or a row missed, which the table shows, and with 2
    # when it could not start.
    if done.returncode not in (0, 1):
        raise CrossingError(f"signoff sim stopped at {corner['name']}: {(done.stdout + done.stderr).strip()[-300:]}")
    return folder, done.stdout


def gather(corners, out, cores):
    entries = bench_entries(ROOT / BENCH_CONFIG)
    if missing := [bench for bench in BENCHES if bench not in entries]:
        raise CrossingError(f"{BENCH_CONFIG} has no bench {missing[0]}")
    results = {}
    plain = [bench for bench in BENCHES if bench not in SUPPLY_BENCHES]
    for corner in corners:
        runs = [(plain, simulate(corner, out, cores, plain, corner["name"])),
                (SUPPLY_BENCHES, simulate(corner, out, cores, SUPPLY_BENCHES, corner["name"] + "_supply", supply=True))]
        for benches, (folder, output) in runs:
            for bench in benches:
                said, failed = summary(output, bench, corner["name"])
                if failed:
                    results[bench, corner["name"]] = ([], {}, said)
                else:
                    names, values = run_figures(folder, bench, entries[bench])
                    results[bench, corner["name"]] = (names, values, "")
    return results


def corners_table(corners):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
             f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}"] for corner in corners]
    return table(["Crossing", "Process", "VDD and VDDR", "Temperature", "Resistors, capacitors"], rows)


def results_table(corners, results):
    names = [corner["name"] for corner in corners]
    rows, notes = [], []
    for bench in BENCHES:
        figures = list(dict.fromkeys(name for corner in names for name in results[bench, corner][0]))
        for figure in figures:
            key = f"{bench}.{figure}"
            cells = []
            for corner in names:
                listed, values, failed = results[bench, corner]
                if failed:
                    cells.append("failed")
                elif figure not in values:
                    cells.append("missing")
                else:
                    cells.append(f"{values[figure]:.4g}" + " (miss)" * (not judge(key, values[figure])))
            rows.append([bench, figure, bound_text(key), *cells])
        failed = [corner for corner in names if results[bench, corner][2]]
        notes += [f"{bench} at {corner}: {results[bench, corner][2]}" for corner in failed]
        if failed and not figures:
            rows.append([bench, "", "", *["failed" if corner in failed else "" for corner in names]])
    return table(["Bench", "Figure", "Bound", *names], rows), notes


def document(corners, results, command, when, commit):
    lines = [
        "Block benches at the corner crossings",
        "=====================================",
        "",
        ".. Generated by make crossings (scripts/crossings.py). Rerun make crossings rather than editing.",
        "",
        "The specification's corners pair each process with one supply and temperature, and slow",
        "transistors with slow resistors and capacitors. Each block's shortest bench is run once more,",
        "outside CI, at the crossings that the specification's ranges also allow: slow and fast",
        "transistors at the other end of temperature or supply, and the kit's resistor and capacitor",
        "corners set against the transistors. The crossing's supply feeds VDD or VDDR, whichever the",
        "block has, and the drv bench holds its cells at both n-well supplies, 1.08 and 1.32 V, in the",
        "nominal sample without mismatch. The stability bench runs at the crossing's own temperature.",
        "",
    ]
    lines += corners_table(corners)
    rows, notes = results_table(corners, results)
    lines += [
        "",
        "Each figure is the one that the bench prints. A bound is given where a row of the specification",
        "or the regulator's 15 mV level budget sets one, and a figure outside it is marked as a miss.",
        "",
        *rows,
        "",
    ]
    if notes:
        lines += ["These runs stopped before printing their figures:", ""]
        lines += [f"* {note}" for note in notes] + [""]
    lines += [
        f"The figures come from schematic simulation in ngspice, run by ``{command}`` on {when} at",
        f"commit {commit}.",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--table", default="doc/corners.rst", help="document to write")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="simulations at once")
    args = parser.parse_args(argv)

    try:
        corners = crossing_corners(ROOT / CONFIG)
        out = ROOT / args.out
        out.mkdir(parents=True, exist_ok=True)
        try:
            commit = git_commit()
        except TrimError as error:
            raise CrossingError(str(error)) from None
        results = gather(corners, out, args.cores)
        when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        text = document(corners, results, "make crossings", when, commit)
    except CrossingError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    (ROOT / args.table).write_text(text)
    for bench in BENCHES:
        for corner in corners:
            names, values, failed = results[bench, corner["name"]]
            if failed:
                print(f"{bench} at {corner['name']}: failed: {failed}")
            for name in names:
                if name in values and not judge(f"{bench}.{name}", values[name]):
                    print(f"{bench} at {corner['name']}: {name} = {values[name]:g} misses {bound_text(f'{bench}.{name}')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
