#!/usr/bin/env python3
"""Take rtl/rsram_seq.sv through the stock OpenROAD flow and print its routing and slack figures."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_FILES = ["config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl", "sta.tcl"]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def route_violations(log):
    """Violations left by the detailed router, from the last count before it reports completion."""
    done = log.find("Complete detail routing")
    if done < 0:
        raise FlowError("the detailed route log does not reach 'Complete detail routing'")
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log[:done], re.MULTILINE)
    if not counts:
        raise FlowError("the detailed route log gives no count of violations")
    if not counts[-1].isdigit():
        raise FlowError(f"unreadable count of violations: {counts[-1]!r}")
    return int(counts[-1])


def corner_slacks(report):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    # check_setup warns of unconstrained endpoints, missing delays and loops, whose paths the slack leaves out
    warnings = re.findall(r"^Warning: There (?:is|are) .*$", report, re.MULTILINE)
    if warnings:
        raise FlowError("check_setup: " + "; ".join(warnings))
    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {kind} slack in the timing report, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"unreadable worst {kind} slack: {found[0]!r}")
        slacks[check] = float(found[0])
    return slacks


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' reports, each with the corner where it fell."""
    if not reports:
        raise FlowError("no timing report to read")
    worst = {}
    for corner, report in reports.items():
        for check, slack in corner_slacks(report).items():
            if check not in worst or slack < worst[check][0]:
                worst[check] = (slack, corner)
    return worst


def run(command, log, cwd, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n" + "\n".join(tail))


def flow(run_dir):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    kit_lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")

    # design and flow files in the run folder
    design = run_dir / "design"
    design.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, design / name)
    shutil.copy(ROOT / "rtl" / "rsram_seq.sv", design / "rsram_seq.sv")

    # The flow is run from the run folder, so nothing lands in FLOW_HOME.
    env = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(run_dir), NUM_CORES="2")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={design / 'config.mk'}",
            f"FLOW_HOME={flow_home}", f"WORK_HOME={run_dir}", "NUM_CORES=2"]
    run(make, run_dir / "flow.log", run_dir, env)

    results = run_dir / "results/ihp-sg13g2/rsram_seq/base"
    route_log = run_dir / "logs/ihp-sg13g2/rsram_seq/base/5_2_route.log"
    for path in (results / "6_final.odb", results / "6_final.spef", route_log):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    violations = route_violations(route_log.read_text(errors="replace"))

    # one corner loaded at a time
    reports = {}
    for corner, liberty in CORNERS.items():
        log = run_dir / f"sta_{corner}.log"
        sta_env = dict(env, STA_CORNER=corner, STA_RESULTS=str(results), STA_LIBERTY=str(kit_lib / liberty),
                       STA_SDC=str(design / "constraint.sdc"))
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(design / "sta.tcl")], log, run_dir, sta_env)
        reports[corner] = log.read_text(errors="replace")
    return violations, worst_slacks(reports)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("run_flow.py: SIGNOFF_DIR is not set; the flow runs only in a run folder", file=sys.stderr)
        return 2
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    start = time.monotonic()
    try:
        violations, worst = flow(run_dir)
    except FlowError as error:
        print(f"run_flow.py: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
