#!/usr/bin/env python3
"""Figures of the macro benches, read from the waveforms that each deck writes with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402

BITS = pattern.BITS
BAND = 0.020
VREF = 0.450
TRIM_STEP = 0.025


class MeasureError(Exception):
    pass


# waveform files

def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] not in ("time", "frequency"):
        raise MeasureError(f"{path}: the first line is not a header that starts with time or frequency")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return Waves({vector_key(name): column for name, column in zip(names, columns)}, path)


def vector_key(name):
    """wrdata names a node v(x) when asked by name and x when it writes all vectors."""
    key = name.lower()
    return key[2:-1] if key.startswith("v(") and key.endswith(")") else key


def extracted_name(key):
    """An inner net of a flat extracted block: signoff names xarray.xr0c0.q as xarray.xr0c0_q."""
    head, dot, net = key.rpartition(".")
    return f"{head}_{net}" if dot and "." in head else key


class Waves:
    def __init__(self, columns, path):
        self.columns, self.path = columns, path
        self.time = columns.get("time") or columns["frequency"]

    def __getitem__(self, name):
        key = vector_key(name)
        if key not in self.columns:
            key = extracted_name(key)
        if key not in self.columns:
            raise MeasureError(f"{self.path}: no vector {name}")
        return self.columns[key]

    def covers(self, start, end):
        # ngspice prints times to nine digits, so a window may end a rounding past the last point
        slack = 1e-8 * abs(self.time[-1])
        if start < self.time[0] - slack or end > self.time[-1] + slack:
            raise MeasureError(f"{self.path}: the window {start:.4g} to {end:.4g} s lies outside the run")

    def at(self, name, when):
        self.covers(when, when)
        values, time = self[name], self.time
        when = min(max(when, time[0]), time[-1])
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        if time[high] == time[low]:
            return values[high]
        share = (when - time[low]) / (time[high] - time[low])
        return values[low] + share * (values[high] - values[low])

    def crossings(self, name, level, start=None, end=None):
        """(time, +1 rising or -1 falling) for each crossing of level inside the window."""
        values, time, found = self[name], self.time, []
        for index in range(1, len(time)):
            before, after = values[index - 1] - level, values[index] - level
            if (before < 0) != (after < 0) and before != after:
                when = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
                if (start is None or when >= start) and (end is None or when <= end):
                    found.append((when, 1 if after > before else -1))
        return found

    def window(self, name, start, end):
        """(times, values) inside a window, with both ends interpolated."""
        self.covers(start, end)
        inside = [(t, v) for t, v in zip(self.time, self[name]) if start < t < end]
        return [start] + [t for t, _ in inside] + [end], [self.at(name, start)] + [v for _, v in inside] + [self.at(name, end)]

    def average(self, name, start, end):
        times, values = self.window(name, start, end)
        area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))
        return area / (end - start)

    def extreme(self, name, start, end, pick):
        return pick(self.window(name, start, end)[1])


# readback

def word_errors(waves, when, expected, vdd):
    """Wrong bits of DOUT at one instant. A level between 30% and 70% of vdd counts as wrong."""
    errors = 0
    for bit in range(BITS):
        volts = waves.at(f"v(dout{bit})", when)
        want = (expected >> bit) & 1
        if not (volts > 0.7 * vdd if want else volts < 0.3 * vdd):
            errors += 1
    return errors


def readback(schedule, waves, vdd, held=0):
    """Wrong DOUT bits over every cycle after the first read, and the count of reads checked.

    held is the deck's pattern, which inverts every data bit of the schedule."""
    samples = schedule.expected()
    if not any(read for _, _, read in samples):
        raise MeasureError(f"{schedule.name}: the schedule reads nothing")
    mask = pattern.WORD_MASK * held
    errors = sum(word_errors(waves, when, word ^ mask, vdd) for when, word, _ in samples)
    return errors, sum(read for _, _, read in samples)


def span_margin(waves, node, row, column, since, until, stored):
    """Smallest (Q - QB) of one cell over a span, signed so that it is positive while the cell holds stored."""
    sign = 1 if stored else -1
    q = waves.window(node(row, column, "q"), since, until)[1]
    qb = waves.window(node(row, column, "qb"), since, until)[1]
    return min(sign * (high - low) for high, low in zip(q, qb))


def cell_margin(waves, schedule, held, cells, start, end, node=pattern.cell_node):
    """Smallest signed margin (Q - QB) over the window, positive where a cell holds the value that
    the schedule has put there. The cycle of a write to the cell's row is left out."""
    worst = math.inf
    for row, column in cells:
        for since, until, bit in schedule.held_spans(row, column, start, end):
            worst = min(worst, span_margin(waves, node, row, column, since, until, bit ^ held))
    return worst


def lost_cells(waves, schedule, held, when, vdd):
    """Cells that do not hold their last written or preloaded value at one instant, with the rail restored."""
    lost, memory = 0, schedule.memory()
    for row in range(pattern.ROWS):
        for column in range(BITS):
            bit = (memory[row] >> column) & 1
            sign = 1 if bit ^ held else -1
            margin = sign * (waves.at(pattern.cell_node(row, column, "q"), when)
                             - waves.at(pattern.cell_node(row, column, "qb"), when))
            if not margin > vdd / 2:
                lost += 1
    return lost


def level_of(code):
    return VREF + TRIM_STEP * (code - 1.5)


def settled_hold(waves, level, start, end):
    """Time that VCELL stays within BAND of level up to end, counted from its last entry into the band."""
    times, values = waves.window("vcell", start, end)
    if abs(values[-1] - level) > BAND:
        return 0.0
    entry = start
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if abs(v0 - level) > BAND >= abs(v1 - level):
            edge = level + BAND if v0 > level else level - BAND
            entry = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1)
    return end - entry


# bench figures

def read_params(folder, name, required=()):
    """Values that the deck wrote to NAME.params. A pattern, where given, must be 0 or 1."""
    path = Path(folder) / f"{name}.params"
    if not path.is_file():
        raise MeasureError(f"{path}: no parameter file")
    values = {}
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        try:
            values[key.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
        if not equals:
            raise MeasureError(f"{path}: unreadable line {line!r}")
    for key in required:
        if key not in values:
            raise MeasureError(f"{path}: no {key}")
    if "pattern" in values:
        if values["pattern"] not in (0, 1):
            raise MeasureError(f"{path}: names no pattern 0 or 1")
        values["pattern"] = int(values["pattern"])
    return values


def held_pattern(folder, name):
    """The pattern that the deck ran, 0 for the checkerboard and 1 for its inverse."""
    return read_params(folder, name, ("pattern",))["pattern"]


ANALYSIS_TIME = "Total analysis time (seconds) ="


def cpu_seconds(folder):
    """CPU time of the deck's analyses, which each deck prints with 'rusage time' after every run."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator log")
    total, found = 0.0, 0
    for line in path.read_text(errors="replace").split("\n"):
        if line.startswith(ANALYSIS_TIME):
            try:
                seconds = float(line[len(ANALYSIS_TIME):])
            except ValueError:
                raise MeasureError(f"{path}: unreadable line {line!r}") from None
            if not seconds >= 0 or math.isinf(seconds):
                raise MeasureError(f"{path}: analysis time {seconds} is not a time")
            total += seconds
            found += 1
    if not found:
        raise MeasureError(f"{path}: no analysis time")
    return total


def precharge_edges(schedule, waves, vdd):
    """Smallest lead of the precharge's release (PCHB rising) over the read word line, and smallest
    lag of its return (PCHB falling) after both that word line and REN have fallen, over every read."""
    leads, lags = [], []
    for cycle in schedule.timed():
        if not cycle.reads:
            continue
        line = f"v(xdut.rwl{cycle.addr})"
        start, end = cycle.edge - pattern.PERIOD / 2, cycle.edge + pattern.PERIOD / 2
        release = rising_edges(waves, "v(xdut.pchb)", vdd, start, end)
        opens = rising_edges(waves, line, vdd, start, end)
        if not release or not opens:
            raise MeasureError(f"{waves.path}: PCHB or RWL{cycle.addr} never rises in the read at {cycle.edge:.4g} s")
        closes = falling_edge(waves, line, vdd, opens[0], end + pattern.PERIOD / 2)
        latch = falling_edge(waves, "v(xdut.ren)", vdd, opens[0], end + pattern.PERIOD / 2)
        restore = falling_edge(waves, "v(xdut.pchb)", vdd, release[0], end + pattern.PERIOD / 2)
        leads.append(opens[0] - release[0])
        lags.append(restore - max(closes, latch))
    if not leads:
        raise MeasureError(f"{schedule.name}: the schedule reads nothing")
    lead, lag = min(leads) * 1e9, min(lags) * 1e9
    return {"precharge_lead_ns": lead, "precharge_lag_ns": lag, "precharge_order_ns": min(lead, lag)}


def function_figures(folder, vdd):
    held = held_pattern(folder, "function")
    waves = load(Path(folder) / "function.dat")
    errors, reads = readback(pattern.function(), waves, vdd, held)
    return {"errors": errors, "reads_checked": reads, "cpu_s": cpu_seconds(folder)}


def falling_edge(waves, name, vdd, start, end):
    found = [when for when, sense in waves.crossings(name, vdd / 2, start, end) if sense < 0]
    if not found:
        raise MeasureError(f"{waves.path}: {name} never falls between {start:.4g} and {end:.4g} s")
    return found[0]


def rail_figures(waves, level, vdd, start, wake_edge):
    """Discharge landing, settling and level of VCELL between the first sleep edge and wake."""
    discharged = falling_edge(waves, "dis", vdd, start, wake_edge)
    times, rail = waves.window("vcell", discharged, wake_edge)
    lowest = min(range(len(rail)), key=rail.__getitem__)
    return {
        "settled_hold_us": settled_hold(waves, level, discharged, wake_edge) * 1e6,
        "rail_after_discharge_v": waves.at("vcell", discharged),
        "rail_min_v": rail[lowest],
        "level_error_mv": (waves.at("vcell", wake_edge) - level) * 1e3,
        # a rail restored from below would rise again after its minimum
        "overshoot_mv": (max(rail[lowest:]) - rail[lowest]) * 1e3,
        "level_v": level,
    }


def retention_figures(folder, vdd):
    schedule = pattern.retention()
    params = read_params(folder, "retention", ("pattern", "level_v"))
    held, level = params["pattern"], params["level_v"]
    waves = load(Path(folder) / "retention.dat")
    cycles = schedule.timed()
    wake_edge = next(cycle.edge for cycle in cycles if cycle.gap)
    errors, _ = readback(schedule, waves, vdd, held)
    figures = {"errors": errors}
    figures |= rail_figures(waves, level, vdd, cycles[0].edge, wake_edge)
    figures["margin_mv"] = cell_margin(waves, schedule, held, pattern.PROBES, cycles[0].edge, schedule.stop) * 1e3
    figures["cpu_s"] = cpu_seconds(folder)
    return figures


def retention_low_figures(folder, vdd):
    """Wrong cells at the state check plus wrong DOUT bits of the two reads.

    Every cell is saved on a coarse grid only, so the margin here is taken on that grid."""
    schedule = pattern.retention_low()
    params = read_params(folder, "retention_low", ("pattern", "level_v"))
    held, level = params["pattern"], params["level_v"]
    waves = load(Path(folder) / "retention_low.dat")
    cells = load(Path(folder) / "retention_low_cells.dat")
    cycles = schedule.timed()
    wake_edge = next(cycle.edge for cycle in cycles if cycle.gap)
    check = pattern.state_check_time(schedule)
    if not any(abs(time - check) < 1e-9 for time in cells.time):
        raise MeasureError(f"{cells.path}: no point at the state check, {check:.4g} s")
    lost = lost_cells(cells, schedule, held, check, vdd)
    read_errors, _ = readback(schedule, waves, vdd, held)
    everywhere = [(row, column) for row in range(pattern.ROWS) for column in range(BITS)]
    figures = {"errors": lost + read_errors, "lost_cells": lost, "read_errors": read_errors}
    figures |= rail_figures(waves, level, vdd, cycles[0].edge, wake_edge)
    figures["margin_mv"] = cell_margin(cells, schedule, held, everywhere, cells.time[0], check) * 1e3
    figures["cpu_s"] = cpu_seconds(folder)
    return figures


def releases(schedule):
    """Times at which SLEEP starts to fall, from the schedule."""
    cycles, found = schedule.timed(), []
    for last, cycle in zip(cycles, cycles[1:]):
        if last.sleep and not cycle.sleep:
            found.append(cycle.edge - pattern.SETUP if "sleep" in cycle.at_setup else last.edge + pattern.HOLD)
    return found


RESTORED = 0.030


def rising_edges(waves, name, vdd, start=None, end=None):
    return [when for when, sense in waves.crossings(name, vdd / 2, start, end) if sense > 0]


def restore(waves, vdd, wake_edge, ready_edge):
    """When VCELL last comes within RESTORED of VDDR for good, from the edge that turns the header on.

    A rail that never left that band counts as restored at the wake edge. One still below it at the
    edge that raises READY is taken at its next rise, so the margin to that edge turns negative."""
    level = vdd - RESTORED
    if waves.at("vcell", ready_edge) >= level:
        rises = [when for when, sense in waves.crossings("vcell", level, wake_edge, ready_edge) if sense > 0]
        return rises[-1] if rises else wake_edge
    later = [when for when, sense in waves.crossings("vcell", level, ready_edge) if sense > 0]
    if not later:
        raise MeasureError(f"{waves.path}: VCELL never comes within {RESTORED * 1e3:.0f} mV of VDDR after the edge at {wake_edge:.4g} s")
    return later[0]


def wake_figures(folder, vdd):
    schedule = pattern.wake()
    waves = load(Path(folder) / "wake.dat")
    cycles = schedule.timed()
    times, restores, margins = [], [], []
    for release in releases(schedule):
        fall = falling_edge(waves, "v(sleep)", vdd, release - pattern.RAMP, release + pattern.PERIOD)
        rises = rising_edges(waves, "v(ready)", vdd, fall)
        if not rises:
            raise MeasureError(f"{waves.path}: READY never rises after the release at {fall:.4g} s")
        times.append(rises[0] - fall)
        wake_edge = rising_edges(waves, "v(clk)", vdd, fall)
        ready_edge = rising_edges(waves, "v(clk)", vdd, fall, rises[0])
        if not wake_edge or not ready_edge:
            raise MeasureError(f"{waves.path}: no clock edge between the release at {fall:.4g} s and READY")
        restored = restore(waves, vdd, wake_edge[0], ready_edge[-1])
        restores.append(restored - wake_edge[0])
        margins.append(ready_edge[-1] - restored)
    first_reads = [index for index, cycle in enumerate(cycles) if cycle.reads and index and not cycles[index - 1].executes]
    if len(first_reads) != len(times):
        raise MeasureError(f"wake: {len(first_reads)} first reads for {len(times)} releases")
    first_errors = sum(word_errors(waves, cycles[index].edge + pattern.PERIOD - pattern.SAMPLE_BEFORE_EDGE,
                                   schedule.preload[cycles[index].addr], vdd) for index in first_reads)
    errors, _ = readback(schedule, waves, vdd)
    return {"wake_ns": max(times) * 1e9, "restore_ns": max(restores) * 1e9, "restore_margin_ns": min(margins) * 1e9,
            "first_read_errors": first_errors, "dout_errors": errors, "releases": len(times),
            "margin_mv": cell_margin(waves, schedule, 0, pattern.PROBES, cycles[0].edge, schedule.stop) * 1e3,
            "cpu_s": cpu_seconds(folder)}


def read_access_figures(folder, vdd):
    schedule = pattern.read_access()
    waves = load(Path(folder) / "read_access.dat")
    reads = [cycle for cycle in schedule.timed() if cycle.reads]
    delays, missing = [], 0
    for cycle in reads[1:]:
        rise = rising_edges(waves, "v(clk)", vdd, cycle.edge - 1e-9, cycle.edge + 1e-9)
        fall = [when for when, sense in waves.crossings("v(clk)", vdd / 2, cycle.edge, cycle.edge + pattern.PERIOD) if sense < 0]
        if not rise or not fall:
            raise MeasureError(f"{waves.path}: no clock pulse at {cycle.edge:.4g} s")
        for bit in range(BITS):
            found = waves.crossings(f"v(dout{bit})", vdd / 2, rise[0], fall[0])
            if found:
                delays.append(found[-1][0] - rise[0])
            else:
                missing += 1
    errors, _ = readback(schedule, waves, vdd)
    figures = {"access_ns": max(delays) * 1e9 if delays and not missing else math.nan, "read_errors": errors, "late_bits": missing}
    figures |= precharge_edges(schedule, waves, vdd)
    figures["cpu_s"] = cpu_seconds(folder)
    return figures


SLEEP_WINDOW = 10e-6


def sleep_current_figures(folder, vdd):
    schedule = pattern.sleep_current()
    cycles = schedule.timed()
    stopped = next(cycle for cycle in cycles if cycle.gap)
    awake = (stopped.edge - stopped.gap + 1e-6, stopped.edge - 2e-9)
    asleep = (schedule.stop - SLEEP_WINDOW, schedule.stop - 1e-9)
    reference = load(Path(folder) / "sleep_current_0.dat")
    corner = load(Path(folder) / "sleep_current_1.dat")
    awake_ua = reference.average("ivddr", *awake) * 1e6
    sleep_ua = (corner.average("ivddr", *asleep) + corner.average("ibias", *asleep)) * 1e6
    if awake_ua <= 0:
        raise MeasureError(f"the awake array current is {awake_ua:.4g} uA, not a leakage")
    # A rail still falling draws on the decap, with the pass device off, so the row on this figure
    # keeps an unsettled window from passing for a sleep current.
    _, rail = corner.window("vcell", *asleep)
    drift = max(abs(volts - rail[-1]) for volts in rail)
    return {
        "sleep_ratio": sleep_ua / awake_ua,
        "sleep_ua": sleep_ua,
        "awake_ua": awake_ua,
        "bias_ua": corner.average("ibias", *asleep) * 1e6,
        "vdd_sleep_leak_ua": corner.average("ivdd", *asleep) * 1e6,
        "sleep_rail_v": corner.at("vcell", asleep[1]),
        "rail_drift_mv": drift * 1e3,
        "margin_mv": min(cell_margin(waves, schedule, 0, pattern.PROBES, cycles[0].edge, schedule.stop)
                         for waves in (reference, corner)) * 1e3,
        "cpu_s": cpu_seconds(folder),
    }


CURRENT_WINDOW = 5e-6


def discharge_figures(folder, vdd):
    """Rail floor and VDDR current with DIS held high through a stopped clock, then released.

    The stuck current is taken over the last CURRENT_WINDOW before DIS falls, and the settled one
    over the last CURRENT_WINDOW of the run."""
    params = read_params(folder, "discharge", ("level_v",))
    waves = load(Path(folder) / "discharge.dat")
    rise = rising_edges(waves, "dis", vdd)
    if not rise:
        raise MeasureError(f"{waves.path}: DIS never rises")
    fall = falling_edge(waves, "dis", vdd, rise[0], waves.time[-1])
    if fall - rise[0] <= CURRENT_WINDOW or waves.time[-1] - fall <= CURRENT_WINDOW:
        raise MeasureError(f"{waves.path}: DIS is held {fall - rise[0]:.3g} s and released {waves.time[-1] - fall:.3g} s before the end, "
                           f"too short for the current windows")
    end = waves.time[-1]
    rail_min = waves.extreme("vcell", rise[0], end, min)
    stuck = waves.average("ivddr", fall - CURRENT_WINDOW, fall)
    settled = waves.average("ivddr", end - CURRENT_WINDOW, end)
    schedule = pattern.Schedule("discharge", preload={row: pattern.checkerboard(row) for row in range(pattern.ROWS)})
    return {
        "rail_min_v": rail_min,
        "below_level_mv": (params["level_v"] - rail_min) * 1e3,
        "ivddr_stuck_ua": stuck * 1e6,
        "ivddr_settled_ua": settled * 1e6,
        "stuck_excess_na": (stuck - settled) * 1e9,
        "margin_mv": cell_margin(waves, schedule, 0, pattern.PROBES, waves.time[0], end, pattern.array_node) * 1e3,
        "cpu_s": cpu_seconds(folder),
    }


def array_read_figures(folder, vdd):
    """Read word line at half supply to each read bitline at half supply, for both rows that the bench reads.

    A bitline not precharged above 90% of vdd when its word line rises is an error of the bench. One
    that does not fall while the word line is high is a failed read, and leaves the figure undefined."""
    waves = load(Path(folder) / "array_read.dat")
    falls, stuck = [], 0
    for row in pattern.ARRAY_READ_ROWS:
        line = f"v(rwl{row})"
        opens = rising_edges(waves, line, vdd)
        if not opens:
            raise MeasureError(f"{waves.path}: RWL{row} never rises")
        closes = [when for when, sense in waves.crossings(line, vdd / 2, opens[0]) if sense < 0]
        if not closes:
            raise MeasureError(f"{waves.path}: RWL{row} never falls")
        for column in range(BITS):
            bitline = f"v(rbl{column})"
            if waves.at(bitline, opens[0]) < 0.9 * vdd:
                raise MeasureError(f"{waves.path}: RBL{column} is not precharged when RWL{row} rises")
            found = [when for when, sense in waves.crossings(bitline, vdd / 2, opens[0], closes[0]) if sense < 0]
            if found:
                falls.append((found[0] - opens[0], row, column))
            else:
                stuck += 1
    schedule = pattern.Schedule("array_read", preload={row: pattern.array_read_word(row) for row in range(pattern.ROWS)})
    slowest = max(falls) if falls else (math.nan, -1, -1)
    return {
        "rbl_fall_ns": slowest[0] * 1e9 if not stuck else math.nan,
        "rbl_fall_fastest_ns": min(falls)[0] * 1e9 if falls else math.nan,
        "worst_row": slowest[1],
        "worst_column": slowest[2],
        "stuck_bitlines": stuck,
        "margin_mv": cell_margin(waves, schedule, 0, pattern.ARRAY_READ_PROBES, waves.time[0], waves.time[-1], pattern.array_node) * 1e3,
        "cpu_s": cpu_seconds(folder),
    }


def cycle_edges(waves, vdd, count):
    """The edge of each cycle of the write-then-read bench, where LE falls, and the end of the run."""
    edges = [when for when, sense in waves.crossings("v(le)", vdd / 2) if sense < 0]
    if len(edges) != count:
        raise MeasureError(f"{waves.path}: LE falls {len(edges)} times for {count} cycles")
    return edges + [waves.time[-1]]


def sense_trip(waves):
    """RBL of the spare column where its SENSE rises through it."""
    rbl, sense, time = waves["v(rbl_trip)"], waves["v(xtrip.sense)"], waves.time
    for index in range(1, len(time)):
        before, after = sense[index - 1] - rbl[index - 1], sense[index] - rbl[index]
        if before < 0 <= after:
            share = before / (before - after)
            return rbl[index - 1] + share * (rbl[index] - rbl[index - 1])
    raise MeasureError(f"{waves.path}: SENSE of the trip column never rises through its RBL")


def write_read_margin(waves, edges):
    """Smallest signed margin of the probed cells, leaving out the cycles that write the cell's row."""
    worst, preload = math.inf, pattern.write_read_preload()
    for row, column in pattern.WRITE_READ_PROBES:
        bit = (preload[row] >> column) & 1
        held, spans = waves.time[0], []
        for (kind, line, word), start, end in zip(pattern.WRITE_READ_CYCLES, edges, edges[1:]):
            if kind == "write" and line == row:
                spans.append((held, start, bit))
                held, bit = end, (word >> column) & 1
        spans.append((held, waves.time[-1], bit))
        for start, end, bit in spans:
            if end > start:
                worst = min(worst, span_margin(waves, pattern.array_node, row, column, start, end, bit))
    return worst


def array_write_read_figures(folder, vdd):
    """Bitline excursions beyond the rails, and the errors and margins of writes and reads next to them.

    A written row is judged at the end of its cycle, on every cell, and a read on DOUT just before
    the next edge. read1_min_v is the lowest bitline of a column that reads 1 while its word line
    and REN are open."""
    waves = load(Path(folder) / "array_write_read.dat")
    cycles = pattern.WRITE_READ_CYCLES
    edges = cycle_edges(waves, vdd, len(cycles))
    lines = [f"v({name}{column})" for name in ("rbl", "wbl", "wblb") for column in range(BITS)]
    highest = max(max(waves[line]) for line in lines)
    lowest = min(min(waves[line]) for line in lines)

    errors, read1 = 0, math.inf
    for index, ((kind, row, _), word) in enumerate(zip(cycles, pattern.write_read_words())):
        start, end = edges[index], edges[index + 1]
        line = f"v({'wwl' if kind == 'write' else 'rwl'}{row})"
        opens = rising_edges(waves, line, vdd, start, end)
        if not opens:
            raise MeasureError(f"{waves.path}: {line} does not open in cycle {index}")
        if kind == "write":
            for column in range(BITS):
                sign = 1 if (word >> column) & 1 else -1
                margin = sign * (waves.at(pattern.array_node(row, column, "q"), end)
                                 - waves.at(pattern.array_node(row, column, "qb"), end))
                if not margin > vdd / 2:
                    errors += 1
            continue
        closes = falling_edge(waves, "v(ren)", vdd, opens[0], end)
        errors += word_errors(waves, end - pattern.SAMPLE_BEFORE_EDGE, word, vdd)
        for column in range(BITS):
            if (word >> column) & 1:
                read1 = min(read1, waves.extreme(f"v(rbl{column})", opens[0], closes, min))
    if math.isinf(read1):
        raise MeasureError("array_write_read: no read returns a 1")

    return {
        "bitline_overshoot_mv": (highest - vdd) * 1e3,
        "bitline_undershoot_mv": -lowest * 1e3,
        "write_read_errors": errors,
        "read1_min_v": read1,
        "sense_trip_v": sense_trip(waves),
        "margin_mv": write_read_margin(waves, edges) * 1e3,
        "cpu_s": cpu_seconds(folder),
    }


def active_power_figures(folder, vdd):
    schedule = pattern.active_power()
    waves = load(Path(folder) / "active_power.dat")
    accesses = [cycle for cycle in schedule.timed() if cycle.ce]
    start = accesses[0].edge
    end = start + len(accesses) * pattern.PERIOD
    power = vdd * (waves.average("ivdd", start, end) + waves.average("ivddr", start, end))
    errors, _ = readback(schedule, waves, vdd)
    return {"power_uw": power * 1e6, "read_errors": errors, "cpu_s": cpu_seconds(folder)}


def loop_response(waves):
    """Frequency, magnitude and phase in degrees, unwrapped from zero, of the loop gain loop_re + j loop_im."""
    magnitude = [math.hypot(re, im) for re, im in zip(waves["loop_re"], waves["loop_im"])]
    phase, previous = [], 0.0
    for re, im in zip(waves["loop_re"], waves["loop_im"]):
        angle = math.degrees(math.atan2(im, re))
        angle += 360 * round((previous - angle) / 360)
        phase.append(angle)
        previous = angle
    return waves.time, magnitude, phase


def stability_figures(folder, vdd):
    """Phase margin of the loop gain that the deck writes as loop_re and loop_im over frequency."""
    waves = load(Path(folder) / "stability_ac.dat")
    operating = read_params(folder, "stability", ("dc_level_v", "level_v", "pass_current_na", "tail_drain_v"))
    frequency, magnitude, phase = loop_response(waves)
    if abs(phase[0]) > 90:
        raise MeasureError(f"{waves.path}: the loop gain starts at {phase[0]:.0f} degrees, so the feedback is not negative")
    if magnitude[0] <= 1:
        raise MeasureError(f"{waves.path}: the loop gain is {magnitude[0]:.3g} at the lowest frequency, below one")
    for index in range(1, len(frequency)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
            unity = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            break
    else:
        raise MeasureError(f"{waves.path}: the loop gain never falls to one")
    return {
        "phase_margin_deg": 180 + crossing,
        "unity_gain_hz": unity,
        "dc_gain_db": 20 * math.log10(magnitude[0]),
        "dc_level_v": operating["dc_level_v"],
        "level_error_mv": (operating["dc_level_v"] - operating["level_v"]) * 1e3,
        "pass_current_na": operating["pass_current_na"],
        "tail_drain_v": operating["tail_drain_v"],
    }


FIGURES = {"stability": stability_figures, "function": function_figures, "retention": retention_figures, "retention_low": retention_low_figures,
           "wake": wake_figures, "read_access": read_access_figures, "sleep_current": sleep_current_figures,
           "active_power": active_power_figures, "discharge": discharge_figures, "array_read": array_read_figures,
           "array_write_read": array_write_read_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    if not arguments.folder or arguments.vdd is None:
        parser.error("give the run folder and vdd, or run under signoff")
    try:
        figures = FIGURES[arguments.bench](arguments.folder, float(arguments.vdd))
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
