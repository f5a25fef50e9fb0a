#!/usr/bin/env python3
"""Sequencer bench in Icarus, on the RTL and on the synthesised netlist, inside the real-number model."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sequencer_tb.sv"
MODEL = ROOT / "model" / "rsram.sv"
RTL = ROOT / "rtl" / "rsram_seq.sv"
NETLIST = ROOT / "build" / "rsram_seq.v"
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def strip_timing(text):
    """The kit's cell models without their specify blocks, which Icarus 13 cannot read.

    The flops and latches take their inputs through delayed_* wires that only the $setuphold and
    $recrem lines of a specify block drive, so each such wire is tied to its pin instead.
    """
    opened = len(re.findall(r"\bspecify\b", text))
    closed = len(re.findall(r"\bendspecify\b", text))
    if opened != closed:
        raise BenchError(f"{opened} specify blocks but {closed} endspecify")
    stripped = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.DOTALL)

    def tie(match):
        names = re.findall(r"\bdelayed_(\w+)", match.group(0))
        ties = "".join(f"\n\tassign delayed_{name} = {name};" for name in names)
        return match.group(0) + ties

    stripped = re.sub(r"^\s*wire\s+delayed_\w+(?:\s*,\s*delayed_\w+)*\s*;", tie, stripped, flags=re.MULTILINE)

    used = set(re.findall(r"\bdelayed_\w+", stripped))
    tied = set(re.findall(r"assign (delayed_\w+) =", stripped))
    if used != tied:
        raise BenchError("delayed wires without a tie: " + ", ".join(sorted(used - tied)))
    return stripped


def parse_log(text):
    """Failures, unknown outputs after reset, and the lines that report them, from one simulation."""
    figures = {}
    for name in ("failures", "reset_unknowns"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
        if not found[0].isdigit():
            raise BenchError(f"unreadable {name}: {found[0]!r}")
        figures[name] = int(found[0])

    failed = re.findall(r"^FAIL .*$", text, re.MULTILINE)
    unknown = re.findall(r"^UNKNOWN .*$", text, re.MULTILINE)
    if len(failed) != figures["failures"]:
        raise BenchError(f"{len(failed)} FAIL lines against failures = {figures['failures']}")
    if len(unknown) != figures["reset_unknowns"]:
        raise BenchError(f"{len(unknown)} UNKNOWN lines against reset_unknowns = {figures['reset_unknowns']}")
    return figures["failures"], figures["reset_unknowns"], failed + unknown


def report(results):
    """Lines to print: each run's failing checks and figures, then the totals that the rows judge."""
    lines = [f"{name}: {line}" for name, (_, _, found) in results.items() for line in found]
    for name, (failures, unknowns, _) in results.items():
        lines.append(f"{name}_failures = {failures}")
        lines.append(f"{name}_reset_unknowns = {unknowns}")
    lines.append(f"failures = {sum(result[0] for result in results.values())}")
    lines.append(f"reset_unknowns = {sum(result[1] for result in results.values())}")
    return lines


def simulate(name, sources, run_dir):
    binary = run_dir / f"{name}.vvp"
    log = run_dir / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "sequencer_tb", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the {name} bench:\n{compiled.stdout}{compiled.stderr}")
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=run_dir, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the {name} bench ran past {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on the {name} bench, log in {log}")
    return parse_log(result.stdout)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("sequencer.py: SIGNOFF_DIR is not set; the bench runs only in a run folder", file=sys.stderr)
        return 2
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
        for path in (BENCH, MODEL, RTL, NETLIST, kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"):
            if not path.is_file():
                raise BenchError(f"{path} is missing" + (" (make seq writes it)" if path == NETLIST else ""))

        # cell models without timing, for this run only
        cells = run_dir / "sg13g2_stdcell_notiming.v"
        cells.write_text(strip_timing((kit / "sg13g2_stdcell.v").read_text()))

        runs = {
            "rtl": [BENCH, MODEL, RTL],
            "gate": [BENCH, MODEL, NETLIST, cells, kit / "sg13g2_udp.v"],
        }
        results = {name: simulate(name, sources, run_dir) for name, sources in runs.items()}
    except BenchError as error:
        print(f"sequencer.py: {error}", file=sys.stderr)
        return 1

    for line in report(results):
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
