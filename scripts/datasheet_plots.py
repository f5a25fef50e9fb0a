#!/usr/bin/env python3
"""Datasheet plots, drawn from the output folders of signoff run (or signoff sim --out)."""

import argparse
import csv
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import trim_levels  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
WIDTH, HEIGHT, DPI = 6.4, 4.0, 100
GUARD_MV = 100.0
BREAK_EVEN_GOAL_US = 100.0


class PlotError(Exception):
    pass


# run folders

@dataclass
class Run:
    bench: str
    corner: str
    temp: float
    vdd: float
    sample: int
    changes: str
    folder: Path


POINT = re.compile(r"^(tt|ss|ff|sf|fs)(_.*)?$")
TEMP = re.compile(r"_temp_(-?[0-9.]+)")
SAMPLE = re.compile(r"_sample_([0-9]+)$")


def point_folder(where):
    """The run folder that signoff names after a point, for example 'ss temp=0 sample 3'."""
    return re.sub(r"[^\w.+-]", "_", where)


def conditions(folder):
    """Temperature and supply of a run, from the header that signoff writes at the top of its deck."""
    for name in ("run.sp", "header.spice"):
        path = folder / name
        if path.is_file():
            text = path.read_text(errors="replace")
            temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
            vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
            if not temp or not vdd:
                raise PlotError(f"{path}: no .temp or .param vdd in the header")
            try:
                return float(temp[1]), float(vdd[1])
            except ValueError:
                raise PlotError(f"{path}: unreadable .temp or .param vdd") from None
    raise PlotError(f"{folder}: neither run.sp nor header.spice, so this is not a run folder")


def parse_run(bench, folder):
    match = POINT.match(folder.name)
    if not match:
        raise PlotError(f"{folder}: not named after a corner")
    rest = match[2] or ""
    temp_text, sample_text = TEMP.search(rest), SAMPLE.search(rest)
    changes = SAMPLE.sub("", TEMP.sub("", rest)).strip("_")
    temp, vdd = conditions(folder)
    if temp_text and abs(float(temp_text[1]) - temp) > 1e-6:
        raise PlotError(f"{folder}: named for {temp_text[1]} C but run at {temp:g} C")
    return Run(bench, match[1], temp, vdd, int(sample_text[1]) if sample_text else None, changes, folder)


def check_folders(folders):
    for folder in folders:
        if not Path(folder).is_dir():
            raise PlotError(f"{folder}: no such folder")
        if not (Path(folder) / "spec").is_dir():
            raise PlotError(f"{folder}: no spec folder, so it is not the output of signoff run or signoff sim")


def runs_of(folders, bench):
    """Every run of a bench in the folders. The same run in two folders is an error."""
    found, seen = [], {}
    for folder in folders:
        for path in sorted((Path(folder) / "spec" / bench).glob("*")):
            if not path.is_dir():
                continue
            if path.name in seen:
                raise PlotError(f"the run {bench}/{path.name} is in both {seen[path.name]} and {folder}")
            seen[path.name] = folder
            found.append(parse_run(bench, path))
    return found


def one_run(folders, bench, corner, temp=None):
    """The single run of a bench at a corner's own settings, at its own temperature or the one given."""
    runs = [run for run in runs_of(folders, bench) if run.corner == corner and not run.changes and run.sample is None
            and (temp is None or abs(run.temp - temp) < 1e-6)]
    if temp is None and len(runs) > 1:
        # a row with its own temperatures adds runs beside the corner's own, named after the corner alone
        runs = [run for run in runs if run.folder.name == corner] or runs
    where = f"{corner}" + (f" at {temp:g} C" if temp is not None else "")
    if not runs:
        raise PlotError(f"no run of the {bench} bench at {where} in {', '.join(map(str, folders))}")
    if len(runs) > 1:
        raise PlotError(f"{len(runs)} runs of the {bench} bench at {where}: {', '.join(str(run.folder) for run in runs)}")
    return runs[0]


def netlist_source(runs):
    """Whether the runs simulated the extracted array or its schematic, from the netlist that signoff gave them."""
    found = set()
    for run in runs:
        path = run.folder / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{path}: no netlist of the run's cells")
        text = path.read_text(errors="replace")
        found.add("extracted" if re.search(r"(?m)^\* rs_array, extracted by", text) else "schematic")
    return " and ".join(sorted(found))


# printed figures

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(paths, names, optional=()):
    """Values of the named figures, printed as 'name = number' in any of the logs, and of the optional
    ones that were printed. Other lines are left alone."""
    found, read = {}, False
    for path in paths:
        if not path.is_file():
            continue
        read = True
        for number, line in enumerate(path.read_text(errors="replace").split("\n"), start=1):
            match = FIGURE.match(line)
            if not match or match[1] not in names and match[1] not in optional:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise PlotError(f"{path}:{number}: {match[1]} is not a number") from None
            if match[1] in found and found[match[1]] != value and not (math.isnan(value) and math.isnan(found[match[1]])):
                raise PlotError(f"{path}:{number}: {match[1]} printed twice, as {found[match[1]]:g} and {value:g}")
            found[match[1]] = value
    if not read:
        raise PlotError(f"none of {', '.join(map(str, paths))} exists")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{', '.join(map(str, paths))}: no figure {missing[0]}")
    return found


def read_values(folder):
    """Rows of spec/values.csv as (row, where, value)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in ("row", "where", "value") if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {missing[0]}")
        rows = []
        for number, entry in enumerate(reader, start=2):
            try:
                rows.append((entry["row"], entry["where"], float(entry["value"])))
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: the value is not a number") from None
    return rows


# sleep entry, hold and wake

@dataclass
class Episode:
    sleep_rise: float
    sleep_fall: float
    ready_rise: float
    held_v: float
    lowest_v: float

    @property
    def wake_ns(self):
        return (self.ready_rise - self.sleep_fall) * 1e9


def edges(waves, name, vdd, sense, start=None, end=None):
    return [when for when, way in waves.crossings(name, vdd / 2, start, end) if way == sense]


def longest_hold(waves, vdd, shortest=1e-6):
    """The longest stretch between two rising clock edges, at least shortest long."""
    rises = edges(waves, "v(clk)", vdd, 1)
    gaps = [(after - before, before, after) for before, after in zip(rises, rises[1:])]
    if not gaps or max(gaps)[0] < shortest:
        raise PlotError(f"{waves.path}: no stretch of {shortest * 1e6:g} us with the clock stopped")
    return max(gaps)[1:]


def episode(waves, vdd):
    """The sleep that holds across the stopped clock: SLEEP rising before the hold, falling after it, and READY after that."""
    before, after = longest_hold(waves, vdd)
    rises = edges(waves, "v(sleep)", vdd, 1, end=before)
    falls = edges(waves, "v(sleep)", vdd, -1, start=before)
    if not rises or not falls:
        raise PlotError(f"{waves.path}: SLEEP does not rise before the hold and fall after it")
    ready = edges(waves, "v(ready)", vdd, 1, start=falls[0])
    if not ready:
        raise PlotError(f"{waves.path}: READY never rises after the wake")
    sleep_rise, sleep_fall = rises[-1], falls[0]
    return Episode(sleep_rise, sleep_fall, ready[0], waves.at("vcell", sleep_fall),
                   waves.extreme("vcell", sleep_rise, sleep_fall, min))


def rail_trace(run):
    """VCELL against the time after SLEEP rises up to the wake, and against the time from SLEEP falling through READY."""
    waves = measure.load(run.folder / "wake.dat")
    found = episode(waves, run.vdd)
    hold = [(time - found.sleep_rise, volts) for time, volts in zip(*waves.window("vcell", found.sleep_rise, found.sleep_fall))
            if time > found.sleep_rise]
    start, end = found.sleep_fall - 10e-9, found.ready_rise + 20e-9
    wake = [(time - found.sleep_fall, volts) for time, volts in zip(*waves.window("vcell", start, end))]
    return found, hold, wake


TIMING_SIGNALS = (("CLK", "v(clk)"), ("SLEEP", "v(sleep)"), ("REG_EN", "v(xdut.reg_en)"), ("HDR_OFF", "v(xdut.hdr_off)"),
                  ("DIS", "v(xdut.dis)"), ("READY", "v(ready)"), ("VCELL", "vcell"))


def timing(run):
    """Sequencer traces through sleep entry (from SLEEP rising until DIS falls) and wake (from SLEEP falling until READY)."""
    waves = measure.load(run.folder / "wake.dat")
    found = episode(waves, run.vdd)
    dis_fall = edges(waves, "v(xdut.dis)", run.vdd, -1, start=found.sleep_rise, end=found.sleep_fall)
    if not dis_fall:
        raise PlotError(f"{waves.path}: DIS does not fall between sleep entry and wake")
    windows = {"entry": (found.sleep_rise - 5e-9, dis_fall[0] + 15e-9, found.sleep_rise),
               "wake": (found.sleep_fall - 5e-9, found.ready_rise + 15e-9, found.sleep_fall)}
    traces = {}
    for part, (start, end, origin) in windows.items():
        traces[part] = {label: [(time - origin, volts) for time, volts in zip(*waves.window(name, start, end))]
                        for label, name in TIMING_SIGNALS}
    # the output edge that enters each state, and the window it must fall in
    states = {"entry": {"BLOCK": ("v(ready)", -1), "OPEN": ("v(xdut.hdr_off)", 1), "DISCHARGE": ("v(xdut.dis)", 1),
                        "RETAIN": ("v(xdut.dis)", -1)},
              "wake": {"WAKE": ("v(xdut.hdr_off)", -1), "ACTIVE": ("v(ready)", 1)}}
    marks = {}
    for part, entered in states.items():
        start, end, origin = windows[part]
        marks[part] = {}
        for state, (name, sense) in entered.items():
            times = edges(waves, name, run.vdd, sense, start=origin, end=end)
            if not times:
                raise PlotError(f"{waves.path}: no edge of {name} that enters {state}")
            marks[part][state] = times[0] - origin
    return found, traces, marks


# DRV against the regulated level

DRV_FIGURES = ("drv_mv", "level_mv", "level_108_mv", "level_132_mv", "guard_mv")


@dataclass
class DrvSample:
    sample: int
    drv_mv: float
    level_mv: float
    guard_mv: float
    nominal_mv: float


def drv_samples(folders, wanted):
    """Samples of the drv bench for each wanted (corner, temperature), from what drv.py printed in each post.log.

    The level is the lower of the two VDDR ends. Every drv_guard value in values.csv must have its run."""
    runs = [run for run in runs_of(folders, "drv") if run.sample is not None and not run.changes]
    found = {}
    for corner, temp in wanted:
        chosen = sorted((run for run in runs if run.corner == corner and abs(run.temp - temp) < 1e-6), key=lambda run: run.sample)
        if not chosen:
            raise PlotError(f"no mismatch run of the drv bench at {corner} {temp:g} C in {', '.join(map(str, folders))}")
        numbers = [run.sample for run in chosen]
        if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
            raise PlotError(f"the drv runs at {corner} {temp:g} C skip a sample: {numbers}")
        samples = []
        for run in chosen:
            figures = printed([run.folder / "post.log"], DRV_FIGURES)
            if not all(map(math.isfinite, figures.values())):
                raise PlotError(f"{run.folder / 'post.log'}: a figure is not finite")
            samples.append(DrvSample(run.sample, figures["drv_mv"], min(figures["level_108_mv"], figures["level_132_mv"]),
                                     figures["guard_mv"], figures["level_mv"]))
        found[corner, temp] = samples
    counts = {len(samples) for samples in found.values()}
    if len(counts) > 1:
        raise PlotError(f"the drv conditions hold different numbers of samples: {sorted(counts)}")
    for folder in folders:
        if not (Path(folder) / "spec" / "drv").is_dir():
            continue
        for row, where, value in read_values(folder):
            if row != "drv_guard":
                continue
            path = Path(folder) / "spec" / "drv" / point_folder(where)
            if not path.is_dir():
                raise PlotError(f"{folder}: values.csv has drv_guard at {where}, but {path} is missing")
            guard = printed([path / "post.log"], ("guard_mv",))["guard_mv"]
            if abs(guard - value) > 0.05:
                raise PlotError(f"{path}: guard_mv {guard:g} differs from {value:g} in values.csv")
    return found


# regulator loop

def loop_gain(run):
    """Frequency, magnitude in dB and phase of the loop gain, and the figures that measure.py takes from it."""
    waves = measure.load(run.folder / "stability_ac.dat")
    frequency, magnitude, phase = measure.loop_response(waves)
    if not all(value > 0 for value in magnitude):
        raise PlotError(f"{waves.path}: the loop gain is zero at some frequency")
    figures = measure.stability_figures(run.folder, run.vdd)
    return frequency, [20 * math.log10(value) for value in magnitude], phase, figures


# trim levels

RST_ROW = re.compile(r"^   \* - (\S+)$")
RST_CELL = re.compile(r"^     - (.+)$")


def trim_table_rst(path):
    """Levels keyed by (process, temperature), one a code, and the line that says how they were made."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    made = [line for line in lines if line.startswith("Operating points")]
    if not made:
        raise PlotError(f"{path}: no line that says how the levels were made")
    rows, row = [], None
    for line in lines:
        if RST_ROW.match(line):
            row = [RST_ROW.match(line)[1]]
            rows.append(row)
        elif RST_CELL.match(line) and row is not None:
            row.append(RST_CELL.match(line)[1].strip())
        elif line.strip() and row is not None:
            row = None
    if not rows or rows[0][:2] != ["Corner", "Temperature"]:
        raise PlotError(f"{path}: no table headed Corner, Temperature")
    codes = [int(re.fullmatch(r"Code (\d) \(V\)", head)[1]) for head in rows[0] if re.fullmatch(r"Code (\d) \(V\)", head)]
    if codes != list(trim_levels.CODES):
        raise PlotError(f"{path}: the table does not hold codes 0 to 3")
    levels = {}
    for number, row in enumerate(rows[1:], start=1):
        if len(row) != len(rows[0]):
            raise PlotError(f"{path}: table row {number} has {len(row)} cells, not {len(rows[0])}")
        temp = re.fullmatch(r"(-?[0-9.]+) C", row[1])
        if row[0] not in PROCESSES or not temp:
            raise PlotError(f"{path}: table row {number} names no corner and temperature")
        try:
            levels[row[0], float(temp[1])] = [float(cell) for cell in row[2:2 + len(codes)]]
        except ValueError:
            raise PlotError(f"{path}: table row {number} has a level that is not a number") from None
    return levels, made[0]


def trim_table_runs(folder):
    try:
        found = trim_levels.collect([folder])
    except trim_levels.InputError as error:
        raise PlotError(str(error)) from None
    levels = {}
    for (process, temp, code), level in found.items():
        levels.setdefault((process, temp), [None] * len(trim_levels.CODES))[code] = level
    for (process, temp), row in levels.items():
        if None in row:
            raise PlotError(f"{folder}: no level of code {row.index(None)} at {process} {temp:g} C")
    return levels


# model

MODEL_FIGURES = ("sleep_ratio", "standby_model_ua", "awake_ua")


@dataclass
class ModelPoint:
    temp: float
    sleep_ratio: float
    standby_model_ua: float
    awake_ua: float
    break_even_us: float = None

    @property
    def pays(self):
        return self.break_even_us is not None


def model_points(folders, temps):
    """The model's figures at tt at each temperature, from what its run printed.

    The model bench prints no break_even_us where sleep costs at least as much as staying awake (a
    sleep ratio of one or more), and only there."""
    runs = [run for run in runs_of(folders, "model") if run.corner == "tt" and not run.changes and run.sample is None]
    points = []
    for temp in temps:
        chosen = [run for run in runs if abs(run.temp - temp) < 1e-6]
        if not chosen:
            raise PlotError(f"no run of the model bench at tt {temp:g} C in {', '.join(map(str, folders))}")
        if len(chosen) > 1:
            raise PlotError(f"{len(chosen)} runs of the model bench at tt {temp:g} C")
        folder = chosen[0].folder
        figures = printed([folder / name for name in ("post.log", "command.log", "run.log")], MODEL_FIGURES, ("break_even_us",))
        point = ModelPoint(temp, *(figures[name] for name in MODEL_FIGURES), figures.get("break_even_us"))
        if not all(math.isfinite(value) and value > 0 for value in (point.sleep_ratio, point.standby_model_ua, point.awake_ua)):
            raise PlotError(f"{folder}: the sleep ratio and currents must be positive numbers")
        if point.pays != (point.sleep_ratio < 1):
            raise PlotError(f"{folder}: a sleep ratio of {point.sleep_ratio:g} " +
                            ("with a break-even time" if point.pays else "and no break-even time"))
        if point.pays and not (math.isfinite(point.break_even_us) and point.break_even_us > 0):
            raise PlotError(f"{folder}: break_even_us is {point.break_even_us:g}")
        points.append(point)
    return points


# drawing

def caption(figure, text):
    """A footnote of one or two lines, which says where the data came from. Returns the height that it takes."""
    lines = textwrap.wrap(text, 115)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom")
    return 0.035 * len(lines) + 0.01


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    import matplotlib.pyplot as pyplot
    pyplot.close(figure)
    return path


def new_figure(columns=1, rows=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.labelsize": 8, "legend.fontsize": 7,
                            "xtick.labelsize": 7, "ytick.labelsize": 7})
    return pyplot.subplots(rows, columns, figsize=(WIDTH, HEIGHT), **options)


def describe(run):
    return f"{run.corner} {run.vdd:g} V {run.temp:g} C"


COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}


def draw_rail(traces, text, path):
    from matplotlib.ticker import FuncFormatter
    figure, (hold_axis, wake_axis) = new_figure(2, sharey=True, gridspec_kw={"width_ratios": [3, 2]})
    longest, lowest = 0.0, math.inf
    for number, (run, (found, hold, wake)) in enumerate(traces):
        longest = max(longest, hold[-1][0])
        colour = COLOURS[run.corner]
        hold_axis.plot(*zip(*hold), color=colour, lw=1.2, label=describe(run))
        wake_axis.plot([time * 1e9 for time, _ in wake], [volts for _, volts in wake], color=colour, lw=1.2)
        wake_axis.axvline(found.wake_ns, color=colour, ls=":", lw=0.8)
        wake_axis.text(found.wake_ns, 0.62 - 0.12 * number, f" READY {found.wake_ns:.1f} ns", fontsize=7, color=colour)
        lowest = min(lowest, found.lowest_v)
        hold_axis.annotate(f"{run.corner}: {found.held_v * 1e3:.1f} mV at wake", (2e-9, found.held_v), fontsize=7, color=colour,
                           xytext=(0, 4 if number == 0 else -10), textcoords="offset points")
    hold_axis.set_xscale("log")
    hold_axis.set_ylim(lowest - 0.08, None)
    hold_axis.set_xlim(1e-9, longest * 1.5)
    hold_axis.xaxis.set_major_formatter(FuncFormatter(seconds_label))
    hold_axis.set_xlabel("time after SLEEP rises (log scale)")
    hold_axis.set_ylabel("VCELL (V)")
    hold_axis.set_title("entry and hold", fontsize=8)
    hold_axis.legend(loc="upper right")
    wake_axis.set_xlabel("time after SLEEP falls (ns)")
    wake_axis.set_title("wake", fontsize=8)
    for axis in (hold_axis, wake_axis):
        axis.grid(True, which="major", lw=0.4, color="0.85")
    figure.suptitle("VCELL through sleep entry, hold and wake", fontsize=10)
    bottom = caption(figure, text)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return save(figure, path)


def seconds_label(value, _):
    for scale, unit in ((1e-6, "us"), (1e-9, "ns")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value * 1e12:g} ps"


def draw_timing(run, found, traces, marks, text, path):
    figure, axes = new_figure(2, sharey=True)
    spacing = 1.25
    labels = [name for name, _ in TIMING_SIGNALS]
    for axis, part in zip(axes, ("entry", "wake")):
        for index, name in enumerate(labels):
            offset = (len(labels) - 1 - index) * spacing
            times, volts = zip(*traces[part][name])
            axis.plot([time * 1e9 for time in times], [offset + value / run.vdd for value in volts],
                      color="tab:blue" if name == "VCELL" else "black", lw=1.0)
        axis.set_yticks([(len(labels) - 1 - index) * spacing + 0.5 for index in range(len(labels))], labels)
        axis.grid(True, axis="x", lw=0.4, color="0.85")
        axis.tick_params(axis="y", length=0)
    top = (len(labels) - 1) * spacing + 1.15
    for axis, part in zip(axes, ("entry", "wake")):
        for state, when in marks[part].items():
            axis.axvline(when * 1e9, color="0.6", ls=":", lw=0.8)
            axis.text(when * 1e9, top, state, fontsize=6, rotation=30, ha="left", va="bottom")
    ready_row = (len(labels) - 1 - labels.index("READY")) * spacing
    axes[1].annotate("", (0, ready_row + 0.4), (found.wake_ns, ready_row + 0.4), arrowprops={"arrowstyle": "<->", "lw": 0.8})
    axes[1].text(found.wake_ns / 2, ready_row + 0.5, f"wake {found.wake_ns:.1f} ns", fontsize=7, ha="center", va="bottom")
    axes[0].set_xlabel("time after SLEEP rises (ns)")
    axes[1].set_xlabel("time after SLEEP falls (ns)")
    axes[0].set_ylim(-0.2, top + 1.0)
    figure.suptitle(f"Sleep entry and wake at {describe(run)}", fontsize=10)
    bottom = caption(figure, text)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return save(figure, path)


def draw_drv(found, text, path):
    figure, axis = new_figure()
    names = []
    for index, ((corner, temp), samples) in enumerate(found.items()):
        row = len(found) - 1 - index
        count = len(samples)
        # a little vertical spread so that equal values stay visible
        spread = [0.04 * (number % 5 - 2) for number in range(count)]
        axis.scatter([sample.drv_mv for sample in samples], [row - 0.18 + offset for offset in spread], s=9,
                     color="tab:red", label="worst DRV of the sample" if index == 0 else None)
        axis.scatter([sample.level_mv for sample in samples], [row + 0.18 + offset for offset in spread], s=9,
                     color="tab:blue", label="regulated level, lower of VDDR 1.08 and 1.32 V" if index == 0 else None)
        for nominal in sorted({sample.nominal_mv for sample in samples}):
            axis.plot([nominal, nominal], [row - 0.35, row + 0.35], color="0.4", ls="--", lw=0.8,
                      label="nominal level of the trim code" if index == 0 else None)
        smallest = min(samples, key=lambda sample: sample.guard_mv)
        axis.text(1.01, row, f"guard {smallest.guard_mv:.0f} mV\n(sample {smallest.sample})", transform=axis.get_yaxis_transform(),
                  fontsize=7, va="center")
        names.append((row, f"{corner} {temp:g} C"))
    axis.set_yticks([row for row, _ in names], [name for _, name in names])
    axis.set_ylim(-0.7, len(found) - 0.3)
    axis.set_xlabel("rail voltage (mV)")
    axis.grid(True, axis="x", lw=0.4, color="0.85")
    axis.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=3, frameon=False, columnspacing=1.0, handletextpad=0.3)
    count = len(next(iter(found.values())))
    figure.suptitle(f"Worst DRV and regulated level of each sample ({count} samples a condition)", fontsize=10)
    bottom = caption(figure, text)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return save(figure, path)


def draw_loop(run, response, text, path):
    frequency, magnitude, phase, figures = response
    figure, (gain_axis, phase_axis) = new_figure(1, 2, sharex=True)
    gain_axis.semilogx(frequency, magnitude, color="tab:blue", lw=1.2)
    phase_axis.semilogx(frequency, phase, color="tab:red", lw=1.2)
    unity = figures["unity_gain_hz"]
    for axis in (gain_axis, phase_axis):
        axis.axvline(unity, color="0.5", ls=":", lw=0.8)
        axis.grid(True, which="both", lw=0.3, color="0.88")
    gain_axis.axhline(0, color="0.5", lw=0.6)
    phase_axis.axhline(-180, color="0.5", lw=0.6)
    crossing = figures["phase_margin_deg"] - 180
    phase_axis.plot([unity], [crossing], marker="o", ms=3.5, color="tab:red")
    phase_axis.annotate(f"phase margin {figures['phase_margin_deg']:.1f} deg\nat {engineering(unity)}Hz", (unity, crossing),
                        xytext=(8, 6), textcoords="offset points", fontsize=7, va="bottom")
    gain_axis.annotate(f"{figures['dc_gain_db']:.1f} dB", (frequency[0], magnitude[0]), xytext=(4, -10),
                       textcoords="offset points", fontsize=7)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    figure.suptitle(f"Retention regulator loop gain at {describe(run)}", fontsize=10)
    bottom = caption(figure, text)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return save(figure, path)


def engineering(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:.3g} {prefix}"
    return f"{value:.3g} "


def draw_trim(levels, text, path):
    figure, axis = new_figure()
    markers = dict(zip(PROCESSES, "osD^v"))
    code_colours = ("tab:blue", "tab:green", "tab:orange", "tab:red")
    for code, colour in zip(trim_levels.CODES, code_colours):
        for process in PROCESSES:
            temps = sorted(temp for corner, temp in levels if corner == process)
            if not temps:
                continue
            axis.plot(temps, [levels[process, temp][code] for temp in temps], color=colour, lw=0.8,
                      marker=markers[process], ms=3.5, label=process if code == 0 else None)
        axis.axhline(trim_levels.nominal(code), color=colour, ls="--", lw=0.7)
        axis.text(1.01, trim_levels.nominal(code), f"code {code}", transform=axis.get_yaxis_transform(), color=colour,
                  fontsize=7, va="center")
    legend = axis.legend(title="corner", loc="upper left", ncol=5, frameon=False)
    for handle in legend.legend_handles:
        handle.set_color("0.3")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("regulated level (V)")
    axis.grid(True, lw=0.4, color="0.88")
    top = max(max(row) for row in levels.values())
    axis.set_ylim(None, top + 0.012)
    figure.suptitle("Regulated level of each trim code (dashed: VREF + 25 mV x (code - 1.5))", fontsize=10)
    bottom = caption(figure, text)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return save(figure, path)


def draw_model(points, text, path):
    from matplotlib.ticker import FuncFormatter
    from matplotlib.transforms import blended_transform_factory
    figure, (ratio_axis, time_axis) = new_figure(2)
    temps = [point.temp for point in points]

    # Two or three temperatures are joined by a dotted line only, because leakage is far from linear between them.
    ratios = [point.sleep_ratio for point in points]
    ratio_axis.plot(temps, ratios, marker="o", color="tab:blue", ls=":", lw=1.0)
    ratio_axis.set_yscale("log")
    ratio_axis.set_ylim(min(ratios + [1]) / 3, max(ratios + [1]) * 3)
    ratio_axis.axhline(1, color="0.5", ls="--", lw=0.7)
    ratio_axis.text(0.02, 0.93, "sleep saves current below 1", fontsize=7, va="top", color="0.3",
                    transform=ratio_axis.get_yaxis_transform())
    for point in points:
        above = point.sleep_ratio >= 1
        ratio_axis.annotate(f"{point.sleep_ratio:.3g}\n{point.standby_model_ua:.3g} / {point.awake_ua:.3g} uA",
                            (point.temp, point.sleep_ratio), xytext=(0, 6 if above else -6), textcoords="offset points",
                            fontsize=7, ha="center", va="bottom" if above else "top")
    ratio_axis.set_ylabel("sleep current / awake current")

    paying = [point for point in points if point.pays]
    time_axis.plot([point.temp for point in paying], [point.break_even_us for point in paying], marker="o",
                   color="tab:red", ls=":", lw=1.0)
    for point in paying:
        time_axis.annotate(f"{point.break_even_us:.3g} us", (point.temp, point.break_even_us), xytext=(0, 6),
                           textcoords="offset points", fontsize=7, ha="center", va="bottom")
    time_axis.set_yscale("log")
    known = [point.break_even_us for point in paying] + [BREAK_EVEN_GOAL_US]
    time_axis.set_ylim(min(known) / 3, max(known) * 10)
    time_axis.axhline(BREAK_EVEN_GOAL_US, color="0.5", ls="--", lw=0.7)
    time_axis.text(0.02, BREAK_EVEN_GOAL_US * 0.92, f"stretch goal {BREAK_EVEN_GOAL_US:g} us at 100 C", fontsize=7, va="top",
                   color="0.3", transform=time_axis.get_yaxis_transform())
    top = blended_transform_factory(time_axis.transData, time_axis.transAxes)
    for point in points:
        if not point.pays:
            time_axis.plot([point.temp], [0.95], marker="^", color="tab:red", transform=top, clip_on=False)
            time_axis.annotate("never: sleep costs more than awake", (point.temp, 0.95), xycoords=top, xytext=(7, 0),
                               textcoords="offset points", fontsize=7, color="tab:red", va="center")
    time_axis.set_ylabel("break-even sleep time (us)")

    for axis in (ratio_axis, time_axis):
        axis.set_xlabel("temperature (C)")
        axis.set_xlim(min(temps) - 20, max(temps) + 20)
        axis.grid(True, which="both", lw=0.3, color="0.88")
        axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    figure.suptitle("Sleep current (asleep / awake) and break-even time at tt, 1.2 V", fontsize=10)
    bottom = caption(figure, text)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return save(figure, path)


# command line

PLOTS = ("rail", "timing", "drv", "loop", "trim", "model")
FILES = {"rail": "plot_sleep_rail.png", "timing": "plot_sleep_timing.png", "drv": "plot_drv.png", "loop": "plot_loop_gain.png",
         "trim": "plot_trim_levels.png", "model": "plot_sleep_model.png"}


def condition(word):
    """ss:0 as ("ss", 0.0)."""
    corner, _, temp = word.partition(":")
    try:
        if corner not in PROCESSES:
            raise ValueError
        return corner, float(temp)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{word!r} is not CORNER:TEMPERATURE") from None


def conditions_list(text):
    return [condition(word) for word in text.split(",")]


def trim_source(path, label):
    """Levels of the trim codes and the caption that says where they came from."""
    path = Path(path)
    if path.is_dir():
        runs = [parse_run("stability", found.parent) for found in sorted(path.glob("spec/stability/*/stability.params"))]
        levels = trim_table_runs(path)
        return levels, f"make trim_levels, stability bench (array {netlist_source(runs)}, nominal sample), run {label}"
    levels, made_by = trim_table_rst(path)
    how, commit = re.search(r"\(([^)]*)\)", made_by), re.search(r"commit (\w+)", made_by)
    if not how or not commit:
        raise PlotError(f"{path}: the line that says how the levels were made names no netlist or commit")
    shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
    return levels, f"{shown}, make trim_levels on the tree of commit {commit[1]}, stability bench ({how[1]})"


def read_all(arguments):
    """Every plot's data and caption, read before anything is drawn so that a missing run leaves no plot half made."""
    folders = [Path(folder) for folder in arguments.folders]
    check_folders(folders)
    label, work = arguments.label, []
    for plot in arguments.only:
        if plot == "rail":
            runs = [one_run(folders, "wake", corner) for corner in arguments.rail_corners]
            text = (f"wake bench at {' and '.join(describe(run) for run in runs)}, array {netlist_source(runs)}, "
                    f"other blocks schematic, run {label}")
            work.append((plot, draw_rail, [(run, rail_trace(run)) for run in runs], text))
        elif plot == "timing":
            run = one_run(folders, "wake", arguments.timing_corner)
            text = (f"wake bench at {describe(run)}, array {netlist_source([run])}, other blocks schematic, run {label}. "
                    f"Every trace spans 0 to {run.vdd:g} V.")
            work.append((plot, draw_timing, run, *timing(run), text))
        elif plot == "drv":
            found = drv_samples(folders, arguments.drv_at)
            runs = [run for run in runs_of(folders, "drv") if run.sample is not None and (run.corner, run.temp) in found]
            text = (f"drv bench: DRV of a 16-cell column (schematic), level with the array ({netlist_source(runs)}) on "
                    f"the rail, run {label}. Guard: level less DRV at the tighter VDDR end, at least {GUARD_MV:g} mV.")
            work.append((plot, draw_drv, found, text))
        elif plot == "loop":
            run = one_run(folders, "stability", *arguments.loop_at)
            text = (f"stability bench at {describe(run)}, sleep load of the array ({netlist_source([run])}), "
                    f"regulator and rail schematic, run {label}")
            work.append((plot, draw_loop, run, loop_gain(run), text))
        elif plot == "trim":
            work.append((plot, draw_trim, *trim_source(arguments.trim_levels, label)))
        elif plot == "model":
            points = model_points(folders, arguments.model_temps)
            text = f"model bench at tt, {', '.join(f'{point.temp:g}' for point in points)} C, figures of the model, run {label}"
            work.append((plot, draw_model, points, text))
    return work


def draw(arguments):
    work = read_all(arguments)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    return [drawer(*data, out / FILES[plot]) for plot, drawer, *data in work]


def command_line():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="output folders of signoff run or signoff sim, for example build/signoff/rsram")
    parser.add_argument("--label", required=True, help="the run that made the data, printed on every plot, for example 'CI of 59b8e34'")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files (default doc/)")
    parser.add_argument("--only", type=lambda text: text.split(","), default=list(PLOTS), help=f"some of {','.join(PLOTS)}")
    parser.add_argument("--trim-levels", default=str(ROOT / "doc" / "trim_levels.rst"),
                        help="doc/trim_levels.rst, or the output folder of make trim_levels")
    parser.add_argument("--rail-corners", type=lambda text: text.split(","), default=["ss", "ff"])
    parser.add_argument("--timing-corner", default="tt")
    parser.add_argument("--loop-at", type=condition, default=("ff", 100.0), help="CORNER:TEMPERATURE")
    parser.add_argument("--drv-at", type=conditions_list, default=[("ss", 0.0), ("ss", 100.0), ("ff", 0.0), ("ff", 100.0)],
                        help="CORNER:TEMPERATURE,...")
    parser.add_argument("--model-temps", type=lambda text: [float(word) for word in text.split(",")], default=[27.0, 100.0])
    return parser


def main(argv=None):
    parser = command_line()
    arguments = parser.parse_args(argv)
    unknown = [plot for plot in arguments.only if plot not in PLOTS]
    if unknown:
        parser.error(f"no plot {unknown[0]}; there are {', '.join(PLOTS)}")
    try:
        made = draw(arguments)
    except (PlotError, measure.MeasureError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
