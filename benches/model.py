#!/usr/bin/env python3
"""Parameters of the real-number model from block runs, and the model in Icarus against the transistors."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from ngspice_run import FIGURE, NgspiceError, run_batch  # noqa: E402
import pattern  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL_SOURCES = [BENCHES / "model_tb.sv", ROOT / "model" / "rsram.sv", ROOT / "rtl" / "rsram_seq.sv"]

VREF = measure.VREF
DRIFT_LIMIT_MV = 1.0
BAND = measure.BAND
RESTORED = measure.RESTORED
BLOCK_WINDOW = 2e-6
AWAKE_WINDOW = 1e-6
SLEEP_S = 200e-6

ASSIGNMENT = re.compile(r"\s*[A-Za-z_]\w*\s*=")

MODEL_FIGURES = ("awake_a", "standby_a", "vcell_v", "drift_v", "energy_j", "read_errors")


# block runs

def block_parameters(waves, params):
    """Model parameters from the array, header and regulator runs of benches/model_blocks.sp.

    The array and header figures are averaged over the window before the ramp (rail at 1.2 V) and
    over the last window of the run (rail at the level), the regulators over that last window."""
    ramp, end = params["t_ramp"], waves.time[-1]
    awake = (ramp - BLOCK_WINDOW / 2, ramp)
    held = (end - BLOCK_WINDOW, end)
    code, neighbour = params["trim_code"], params["trim_next"]
    if code == neighbour:
        raise MeasureError("the two regulators run at the same trim code")

    for name in ("vcell1", "vcell2"):
        drift = (waves.at(name, held[1]) - waves.at(name, held[0])) * 1e3
        if abs(drift) > DRIFT_LIMIT_MV:
            raise MeasureError(f"{waves.path}: {name} moves {drift:.3g} mV over the last {BLOCK_WINDOW * 1e6:g} us, so it has not settled")

    level = waves.at("vcell1", end)
    step = (waves.at("vcell2", end) - level) / (neighbour - code)
    values = {
        "i_array_vddr_a": waves.average("iarray", *awake),
        "i_array_ret_a": waves.average("iarray", *held),
        "v_array_ret_v": waves.at("vcell_a", end),
        "v_array_ref_v": waves.at("vcell_a", ramp),
        "i_header_a": waves.average("iheader", *held),
        "i_reg_vddr_a": waves.average("ireg1", *held) - waves.average("ibias1", *held),
        "i_bias_a": waves.average("ibias1", *held),
        "v_level_v": level,
        "trim_step_v": step,
        "v_level_offset_v": level - VREF - step * (code - 1.5),
    }
    for name in ("i_array_vddr_a", "i_array_ret_a", "i_reg_vddr_a", "i_bias_a"):
        if not values[name] > 0:
            raise MeasureError(f"{waves.path}: {name} is {values[name]:.4g} A, not a current drawn")
    if not values["i_array_vddr_a"] > values["i_array_ret_a"]:
        raise MeasureError(f"{waves.path}: the array draws no less at the level than at 1.2 V")
    if not step > 0:
        raise MeasureError(f"{waves.path}: the level falls from code {code:g} to code {neighbour:g}")
    return values


# reference sleep

def rail_drift_mv(waves, start, end):
    return (waves.at("vcell", end) - waves.at("vcell", start)) * 1e3


def supply_current(waves, start, end):
    """Mean VDDR current plus the bias source's current, as sleep_ratio counts them."""
    return waves.average("ivddr", start, end) + waves.average("ibias", start, end)


def first_crossing(waves, name, level, sense, start, end=None):
    found = [when for when, direction in waves.crossings(name, level, start, end) if direction == sense]
    if not found:
        edge = "rises through" if sense > 0 else "falls through"
        raise MeasureError(f"{waves.path}: {name} never {edge} {level:.4g} after {start:.4g} s")
    return found[0]


def discharge_time_constant(waves, vdd, start, landed):
    """Time from DIS rising to the rail's fall by 1 - 1/e of its way to where it lands."""
    rise = first_crossing(waves, "dis", vdd / 2, 1, start, landed)
    top, landing = waves.at("vcell", rise), waves.at("vcell", landed)
    if top - landing <= 0:
        raise MeasureError(f"{waves.path}: the rail does not fall while DIS is high")
    return first_crossing(waves, "vcell", landing + (top - landing) / math.e, -1, rise, landed) - rise


def settle_slope(waves, landed, settled_at):
    """Mean fall of the rail from the landing until it is within BAND of its settled value.

    A landing already inside the band gives the slope of its first microsecond."""
    landing, settled = waves.at("vcell", landed), waves.at("vcell", settled_at)
    if landing - settled > BAND:
        reached = first_crossing(waves, "vcell", settled + BAND, -1, landed, settled_at)
        return (landing - settled - BAND) / (reached - landed)
    return (landing - waves.at("vcell", landed + 1e-6)) / 1e-6


def restore_time_constant(waves, vdd, wake, end):
    """The tau of VDDR - (VDDR - V0) exp(-t/tau) that comes within RESTORED of VDDR when the
    transistors do, counted from HDR_OFF falling through half supply."""
    turned_on = first_crossing(waves, "hdr_off", vdd / 2, -1, wake, end)
    start = vdd - waves.at("vcell", turned_on)
    if start <= RESTORED:
        raise MeasureError(f"{waves.path}: the rail is within {RESTORED * 1e3:g} mV of VDDR when the header turns on")
    restored = first_crossing(waves, "vcell", vdd - RESTORED, 1, turned_on, end)
    return (restored - turned_on) / math.log(start / RESTORED), turned_on


def cycle_energy(waves, vdd, block, wake, end, standby, awake):
    """Energy of one sleep and wake from VDDR and the bias supply, over the retention current
    while asleep and the awake current after wake."""
    drawn = vdd * supply_current(waves, block, end) * (end - block)
    return drawn - vdd * standby * (wake - block) - vdd * awake * (end - wake)


def held_margin_mv(waves):
    """Smallest signed margin of the probed cells of the checkerboard over the whole run."""
    schedule = pattern.Schedule("model", preload={row: pattern.checkerboard(row) for row in range(pattern.ROWS)})
    return measure.cell_margin(waves, schedule, 0, pattern.PROBES, waves.time[0], waves.time[-1], pattern.array_node) * 1e3


def sleep_figures(waves, params, vdd):
    """Figures of the reference run of benches/model_sleep.sp."""
    block, retain, wake, end = params["t_block"], params["t_retain"], params["t_wake"], params["t_stop"]
    window = params["window"]
    if not block < params["t_discharge"] < retain < wake - window < wake < end:
        raise MeasureError(f"{waves.path}: the sleep times are out of order")
    landed = first_crossing(waves, "dis", vdd / 2, -1, params["t_discharge"], wake)
    averaged = (wake - window, wake)
    standby = supply_current(waves, *averaged)
    awake = supply_current(waves, block - AWAKE_WINDOW, block)
    tau_restore, turned_on = restore_time_constant(waves, vdd, wake, end)
    return {
        "standby_a": standby,
        "awake_a": awake,
        "rail_drift_mv": rail_drift_mv(waves, *averaged),
        "v_settled_v": waves.at("vcell", wake),
        "v_landing_v": waves.at("vcell", landed),
        "tau_discharge_s": discharge_time_constant(waves, vdd, params["t_discharge"], landed),
        "settle_slope_v_per_s": settle_slope(waves, landed, wake),
        "tau_restore_s": tau_restore,
        "e_sleep_wake_j": cycle_energy(waves, vdd, block, turned_on, end, standby, awake),
        "margin_mv": held_margin_mv(waves),
    }


# model figures

def parse_model(text):
    """The name = number lines that benches/model_tb.sv prints. Icarus's own lines are passed over."""
    values = {}
    for line in text.split("\n"):
        match = FIGURE.fullmatch(line)
        if not match:
            if ASSIGNMENT.match(line):
                raise MeasureError(f"the model printed an unreadable figure: {line.strip()!r}")
            continue
        name, value = match[1], float(match[2])
        if name in values:
            raise MeasureError(f"the model printed {name} twice")
        if not math.isfinite(value):
            raise MeasureError(f"the model printed {name} = {value}")
        values[name] = value
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise MeasureError(f"the model printed no {', '.join(missing)}")
    return values


def error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError(f"the transistor standby current is {transistors:.4g} A")
    return abs(model - transistors) / transistors * 100


def break_even_s(energy, awake, standby, vdd):
    """Sleep time whose saving, the awake array's VDDR power less the retention power, repays
    the energy of one sleep and wake. None where sleep saves nothing."""
    if not energy > 0:
        raise MeasureError(f"the energy of one sleep and wake is {energy:.4g} J")
    saving = vdd * (awake - standby)
    return energy / saving if saving > 0 else None


def read_params_file(path):
    """name = value lines, as model.params is written."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no parameter file")
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
        values[match[1]] = float(match[2])
    return values


# runs

class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set; run this through signoff sim")
    return value


def deck_body(deck):
    """A deck without its title and .end, with its relative includes made absolute."""
    body = []
    for line in deck.read_text().split("\n")[1:]:
        if line.strip().lower() == ".end":
            continue
        include = re.match(r"""(?i)(\s*\.inc\w*\s+)['"]?([^'"\s]+)['"]?\s*$""", line)
        if include and not os.path.isabs(include[2]):
            line = f'{include[1]}"{(deck.parent / include[2]).resolve()}"'
        body.append(line)
    return "\n".join(body)


def corner_deck(deck, header, netlist):
    params = [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param ")]
    title = deck.read_text().split("\n")[0]
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', deck_body(deck)]

    # The corner's parameters again after the deck's own defaults. ngspice loses one of the last
    # parameters defined twice unless more parameters follow them, as signoff's own decks allow for.
    lines += params
    lines.append(".param " + " ".join(f"model_spare{n}=0" for n in range(100)))
    return "\n".join(lines + [".end", ""])


def run_ngspice(folder, deck, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(corner_deck(deck, header, netlist))
    try:
        run_batch(folder, deck.name, "run.log")
    except NgspiceError as error:
        raise BenchError(str(error)) from None
    return measure.cpu_seconds(folder)


def run_model(folder, parameters, vdd, trim_code):
    """Compile and run the model's bench in Icarus. Returns its figures and CPU seconds."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, MODEL_SOURCES)], cwd=folder,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()}")
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    plusargs += [f"+vdd={vdd:g}", f"+trim_code={int(trim_code)}", f"+sleep_s={SLEEP_S:g}"]
    ran = subprocess.run(["vvp", "-n", "model.vvp", *plusargs], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise BenchError(f"the model's run in Icarus failed, see {folder / 'model.log'}")
    return parse_model(ran.stdout), (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


MODEL_PARAMETERS = ("i_array_vddr_a", "i_array_ret_a", "v_array_ret_v", "v_array_ref_v", "i_reg_vddr_a", "i_bias_a",
                    "i_header_a", "v_level_offset_v", "trim_step_v", "v_landing_v", "tau_discharge_s",
                    "settle_slope_v_per_s", "tau_restore_s", "e_sleep_wake_j")


def bench():
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")
    vdd = float(environment("VDD"))

    cpu = run_ngspice(folder / "blocks", BENCHES / "model_blocks.sp", header, netlist)
    blocks = measure.read_params(folder / "blocks", "model_blocks", ("level_v", "trim_code", "trim_next", "t_ramp"))
    block_waves = measure.load(folder / "blocks" / "model_blocks.dat")
    parameters = block_parameters(block_waves, blocks)

    cpu += run_ngspice(folder / "sleep", BENCHES / "model_sleep.sp", header, netlist)
    timing = measure.read_params(folder / "sleep", "model_sleep", ("t_block", "t_discharge", "t_retain", "t_wake", "t_stop", "window"))
    reference = sleep_figures(measure.load(folder / "sleep" / "model_sleep.dat"), timing, vdd)
    for name in ("v_landing_v", "tau_discharge_s", "settle_slope_v_per_s", "tau_restore_s", "e_sleep_wake_j"):
        parameters[name] = reference[name]

    model_parameters = {name: parameters[name] for name in MODEL_PARAMETERS}
    (folder / "model.params").write_text("".join(f"{name} = {value:.6g}\n" for name, value in model_parameters.items()))
    model, model_cpu = run_model(folder, read_params_file(folder / "model.params"), vdd, blocks["trim_code"])

    figures = {
        "standby_error_pct": error_pct(model["standby_a"], reference["standby_a"]),
        "standby_model_ua": model["standby_a"] * 1e6,
        "standby_transistor_ua": reference["standby_a"] * 1e6,
        "awake_ua": model["awake_a"] * 1e6,
        "sleep_ratio": model["standby_a"] / model["awake_a"],
        "rail_drift_mv": reference["rail_drift_mv"],
        "margin_mv": min(reference["margin_mv"], held_margin_mv(block_waves)),
        "model_rail_v": model["vcell_v"],
        "transistor_rail_v": reference["v_settled_v"],
        "model_read_errors": model["read_errors"],
        "energy_pj": model["energy_j"] * 1e12,
        "cpu_s": cpu + model_cpu,
    }
    for name, value in parameters.items():
        print(f"* {name} = {value:.6g}")
    seconds = break_even_s(model["energy_j"], model["awake_a"], model["standby_a"], vdd)
    if seconds is None:
        print("* sleep saves nothing at this corner, so there is no break-even time")
    else:
        figures["break_even_us"] = seconds * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if abs(reference["rail_drift_mv"]) > DRIFT_LIMIT_MV:
        raise BenchError(f"the rail moved {reference['rail_drift_mv']:.3g} mV over the averaging window, so it had not settled")
    if abs(model["drift_v"]) * 1e3 > DRIFT_LIMIT_MV:
        raise BenchError(f"the model's rail moved {model['drift_v'] * 1e3:.3g} mV at the end of its sleep")


def main():
    try:
        bench()
    except (BenchError, MeasureError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
