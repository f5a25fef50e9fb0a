#!/usr/bin/env python3
"""Retention trim search over the drv bench, and the trim file and record made from its runs."""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from ngspice_run import FIGURE, NUMBER, NgspiceError, run_batch

ROOT = Path(__file__).resolve().parent.parent
DRV_DECK = ROOT / "benches" / "drv.sp"
DRV_SCRIPT = ROOT / "benches" / "drv.py"

CODES = (1, 2, 3)
GUARD_MIN_MV = 100.0
CORNERS = {0: "tt", 1: "ss", 2: "ff", 3: "sf", 4: "fs"}
TEMPERATURES = (0.0, 100.0)

SMALLEST_GUARD = re.compile(rf"\*\s*smallest guard at ({NUMBER}) V\b.*")
SEARCH_FIGURE = re.compile(r"code(\d+)_(\w+)")


class TrimError(Exception):
    pass


def holds(guard_mv):
    return guard_mv >= GUARD_MIN_MV


# drv.py output

def parse_drv(text):
    """Figures that drv.py printed, with the n-well supply of the smallest guard where it names one."""
    figures = {}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip():
            continue
        if line.lstrip().startswith("*"):
            smallest = SMALLEST_GUARD.fullmatch(line.strip())
            if smallest:
                figures["nwell_v"] = float(smallest[1])
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise TrimError(f"drv.py line {number} is not 'name = number': {line.strip()!r}")
        name, value = match[1].lower(), float(match[2])
        if name in figures:
            raise TrimError(f"drv.py printed {name} twice")
        if not math.isfinite(value):
            raise TrimError(f"drv.py printed {name} = {value}")
        figures[name] = value
    if "guard_mv" not in figures:
        raise TrimError("drv.py printed no guard_mv")
    return figures


# one sample's search

def search(run_code):
    """{code: figures} from code 1 up, stopping at the first code whose guard holds."""
    tried = {}
    for code in CODES:
        tried[code] = run_code(code)
        if holds(tried[code]["guard_mv"]):
            break
    return tried


def drv_body():
    """The drv deck without its title and .end, with its own includes made absolute."""
    lines = DRV_DECK.read_text().split("\n")[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        include = re.match(r"""(?i)(\s*\.inc\w*\s+)['"]?([^'"\s]+)['"]?\s*$""", line)
        if include and not os.path.isabs(include[2]):
            beside = DRV_DECK.parent / include[2]
            line = f'{include[1]}"{beside if beside.exists() else ROOT / include[2]}"'
        body.append(line)
    return "\n".join(body)


def drv_deck(header, netlist, code, title):
    params = [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param ")]
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', drv_body()]

    # the corner's parameters again, after the deck's own defaults, then the code under test
    lines += params + [f".param trim_code={code}"]

    # As signoff does for its own decks: ngspice loses one of the last parameters defined twice
    # unless more parameters follow them.
    lines.append(".param " + " ".join(f"trim_spare{n}=0" for n in range(100)))
    return "\n".join(lines + [".end", ""])


def run_drv(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "drv_trim.sp"
    deck.write_text(deck_text)
    try:
        run_batch(folder, deck.name, "ngspice.log")
    except NgspiceError as error:
        raise TrimError(str(error)) from None
    return measure_drv(folder)


def measure_drv(folder):
    done = subprocess.run([sys.executable, str(DRV_SCRIPT), "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "drv.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TrimError(f"drv.py failed in {folder}: {done.stderr.strip() or done.stdout.strip()}")
    return parse_drv(done.stdout)


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "" and name != "SEED":
        raise TrimError(f"SIGNOFF_{name} is not set; run this through signoff sim")
    return value


def search_main():
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")
    corner, temp = environment("CORNER"), float(environment("TEMP"))
    process_id = int(float(environment("PROCESS_ID")))
    seed = environment("SEED")
    sample = int(seed) if seed else 0
    title = f"{corner}, {temp:g} C, sample {sample}"

    def run_code(code):
        return run_drv(folder / f"code{code}", drv_deck(header, netlist, code, f"drv at {title}, code {code}"))

    tried = search(run_code)
    print(f"* trim search at {title}")
    print(f"process_id = {process_id}")
    print(f"temp_c = {temp:g}")
    print(f"sample = {sample}")
    for code, figures in tried.items():
        for name, value in figures.items():
            print(f"code{code}_{name} = {value:g}")
    found = lowest_holding({code: figures["guard_mv"] for code, figures in tried.items()})
    print(f"code = {found}" if found else "* no code holds")


# runs of a whole search

class Run:
    def __init__(self, process_id, temp, sample, tried, source=""):
        self.process_id, self.temp, self.sample, self.tried, self.source = process_id, temp, sample, tried, source

    def guard(self, code):
        return self.tried[code]["guard_mv"]


def parse_run(text, source="run"):
    """A Run from what one search printed."""
    values, tried = {}, {}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise TrimError(f"{source}:{number}: not 'name = number': {line.strip()!r}")
        name, value = match[1].lower(), float(match[2])
        if not math.isfinite(value):
            raise TrimError(f"{source}:{number}: {name} is not finite")
        coded = SEARCH_FIGURE.fullmatch(name)
        place = tried.setdefault(int(coded[1]), {}) if coded else values
        key = coded[2] if coded else name
        if key in place:
            raise TrimError(f"{source}:{number}: {name} printed twice")
        place[key] = value
    for name in ("process_id", "temp_c", "sample"):
        if name not in values:
            raise TrimError(f"{source}: no {name}")
    process_id = int(values["process_id"])
    if process_id not in CORNERS or process_id != values["process_id"]:
        raise TrimError(f"{source}: process_id {values['process_id']:g} is not a corner")
    if not tried:
        raise TrimError(f"{source}: no code was run")
    for code, figures in tried.items():
        if "guard_mv" not in figures:
            raise TrimError(f"{source}: no guard_mv for code {code}")
    run = Run(process_id, values["temp_c"], int(values["sample"]), dict(sorted(tried.items())), source)
    check_search(run)
    return run


def check_search(run):
    """The codes run are 1 up to the first that holds, and the guard rises with each code."""
    codes = list(run.tried)
    if codes != list(CODES[:len(codes)]):
        raise TrimError(f"{run.source}: codes {codes} are not a search from code {CODES[0]}")
    for code in codes[:-1]:
        if holds(run.guard(code)):
            raise TrimError(f"{run.source}: code {code} holds, yet code {code + 1} was run")
    for lower, upper in zip(codes, codes[1:]):
        if run.guard(upper) <= run.guard(lower):
            # A higher code is run only in the samples that failed below it, which is sound only
            # while the guard rises with the code.
            raise TrimError(f"{run.source}: the guard falls from code {lower} to code {upper}")


def lowest_holding(guards):
    """The lowest code whose guard holds, from {code: guard_mv}, or None."""
    return next((code for code in sorted(guards) if holds(guards[code])), None)


def choose(runs):
    """{process_id: code}, None where a sample holds at no code."""
    chosen, short = {}, set()
    for run in runs:
        found = lowest_holding({code: run.guard(code) for code in run.tried})
        if found is None:
            short.add(run.process_id)
        chosen[run.process_id] = max(chosen.get(run.process_id, 0), found or 0)
    return {pid: None if pid in short else code for pid, code in chosen.items()}


def worst(runs, process_id, code, temp):
    """(the run with the lowest guard at this code and temperature, runs at it), or (None, 0)."""
    found = [run for run in runs if run.process_id == process_id and run.temp == temp and code in run.tried]
    if not found:
        return None, 0
    return min(found, key=lambda run: (run.guard(code), run.sample)), len(found)


def check_complete(runs, samples):
    """Every corner at both temperatures in every sample, each once."""
    seen = {}
    for run in runs:
        key = (run.process_id, run.temp, run.sample)
        if key in seen:
            raise TrimError(f"{run.source} repeats {seen[key]}")
        seen[key] = run.source
    wanted = {(process_id, temp, sample) for process_id in CORNERS for temp in TEMPERATURES
              for sample in range(1, samples + 1)}
    if missing := sorted(wanted - set(seen)):
        process_id, temp, sample = missing[0]
        raise TrimError(f"{len(missing)} runs are missing, the first at {CORNERS[process_id]}, {temp:g} C, sample {sample}")
    if extra := sorted(set(seen) - wanted):
        raise TrimError(f"{seen[extra[0]]} is a run that this search does not ask for")


def read_runs(folder):
    logs = sorted(Path(folder).glob("spec/trim/*/command.log"))
    if not logs:
        raise TrimError(f"{folder} holds no run of the trim bench")
    return [parse_run(log.read_text(errors="replace"), str(log)) for log in logs]


# trim file and record

def trim_expression(chosen):
    """The .param trim_code value for {process_id: code}, the most common code as the default."""
    codes = sorted(set(chosen.values()), key=lambda code: (-list(chosen.values()).count(code), code))
    if len(codes) == 1:
        return str(codes[0])
    text = str(codes[0])
    for code in codes[1:]:
        test = " || ".join(f"process_id == {pid}" for pid in sorted(chosen) if chosen[pid] == code)
        text = f"{test} ? {code} : {text}" if text == str(codes[0]) else f"{test} ? {code} : ({text})"
    return "{" + text + "}"


def trim_file(chosen, samples):
    names = ", ".join(f"{CORNERS[pid]} {pid}" for pid in sorted(CORNERS))
    return "\n".join([
        f"* Generated by make trim from {samples} mismatch samples at each process corner; rerun it rather than editing",
        f"* Retention trim code for each process corner ({names})",
        f".param trim_code = {trim_expression(chosen)}",
        ""])


def table(heads, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(heads, *rows)]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(heads), rule, *map(line, rows), rule]


def record(runs, chosen, samples, command, when, commit):
    lines = [
        "Retention trim",
        "==============",
        "",
        ".. Generated by make trim (benches/trim.py collect). Rerun make trim rather than editing.",
        "",
        "The retention regulator's code for each process corner is the lowest code above 0 whose DRV",
        f"guard, the regulated level less the worst DRV of a 16-cell column, is at least {GUARD_MIN_MV:g} mV",
        f"in every one of {samples} mismatch samples at 0 and 100 C. Each sample of the drv bench",
        "holds its cells at both n-well supplies, 1.08 and 1.32 V. Code 0 is never chosen, so the",
        "stretch retention row always has a code one step below.",
        "",
        "Every sample's search starts at code 1 and moves up only while its guard is short, so a higher",
        "code is run only in the samples that failed below it. This rests on the guard rising with the",
        "code, which the search checks in every sample that runs more than one code.",
        "",
        f"The figures come from schematic simulation in ngspice, run by ``{command}`` on {when}",
        f"at commit {commit}.",
        "",
        "Chosen codes",
        "------------",
        "",
    ]
    rows = []
    for pid in sorted(chosen):
        code = chosen[pid]
        if code is None:
            rows.append([CORNERS[pid], pid, "none", "", ""])
            continue
        picks = [worst(runs, pid, code, temp) for temp in TEMPERATURES]
        run, _ = min((pick for pick in picks if pick[0]), key=lambda pick: pick[0].guard(code))
        rows.append([CORNERS[pid], pid, code, f"{run.guard(code):.1f}", f"{run.temp:g} C, sample {run.sample}"])
    lines += table(["Corner", "process_id", "Code", "Worst guard at the code (mV)", "Where"], rows)
    lines += [
        "",
        "Guard of each code run",
        "----------------------",
        "",
        "The n-well column gives the supply at which that sample's guard was smallest.",
        "",
    ]
    rows = []
    for pid in sorted(CORNERS):
        for code in CODES:
            for temp in TEMPERATURES:
                run, count = worst(runs, pid, code, temp)
                if not run:
                    continue
                figures = run.tried[code]
                nwell = f"{figures['nwell_v']:.2f}" if "nwell_v" in figures else "not printed"
                rows.append([CORNERS[pid], code, f"{temp:g} C", count, f"{run.guard(code):.1f}", run.sample, nwell,
                             "yes" if holds(run.guard(code)) else "no"])
    lines += table(["Corner", "Code", "Temperature", "Samples run", "Worst guard (mV)", "Sample", "n-well (V)", "Holds"], rows)
    return "\n".join(lines + [""])


def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise TrimError("git cannot name the commit of this run") from None
    return commit + " with uncommitted changes" * bool(dirty)


def collect_main(argv):
    parser = argparse.ArgumentParser(prog="trim.py collect", description="trim file and record from the runs of make trim")
    parser.add_argument("runs", help="output folder of the signoff sim run of the trim bench")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples at each corner and temperature")
    parser.add_argument("--trim", required=True, help="trim file to write")
    parser.add_argument("--record", required=True, help="record to write")
    parser.add_argument("--command", required=True, help="command that ran the search, for the record")
    args = parser.parse_args(argv)

    runs = read_runs(args.runs)
    check_complete(runs, args.samples)
    chosen = choose(runs)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    Path(args.record).write_text(record(runs, chosen, args.samples, args.command, when, git_commit()))
    for pid in sorted(chosen):
        print(f"{CORNERS[pid]}: code {chosen[pid] if chosen[pid] is not None else 'none'}")
    if None in chosen.values():
        missing = ", ".join(CORNERS[pid] for pid in sorted(chosen) if chosen[pid] is None)
        raise TrimError(f"no code holds at {missing}, so {args.trim} is left as it was")
    Path(args.trim).write_text(trim_file(chosen, args.samples))


def main(argv):
    try:
        if argv[:1] == ["collect"]:
            collect_main(argv[1:])
        elif argv:
            raise TrimError("takes no arguments as a bench, or collect RUNS ...")
        else:
            search_main()
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
