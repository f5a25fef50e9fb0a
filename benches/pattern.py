#!/usr/bin/env python3
"""Cycle schedules of the macro benches, written out as PWL pin drives and .ic preloads."""

import argparse
import dataclasses
import sys

PERIOD = 10e-9
RAMP = 150e-12
SETUP = 1.0e-9
HOLD = 0.3e-9
FIRST_EDGE = 10e-9
SAMPLE_BEFORE_EDGE = 0.2e-9
ROWS = 16
BITS = 16
WORD_MASK = (1 << BITS) - 1

# source impedance of every pin drive, a kit poly resistor of about 200 Ohm
DRIVE_RESISTOR = "rppd w=1u l=0.5u"

INPUTS = ["CLK", "RSTN", "SLEEP", "CE", "WE", "A0", "A1", "A2", "A3"] + [f"DIN{bit}" for bit in range(BITS)]


def checkerboard(row):
    """Cell (row, column) holds (row + column) mod 2."""
    return sum(((row + column) % 2) << column for column in range(BITS))


@dataclasses.dataclass
class Cycle:
    """The pins sampled at one rising clock edge."""

    rstn: int = 1
    sleep: int = 0
    ce: int = 0
    we: int = 0
    addr: int = 0
    din: int = 0
    executes: bool = True
    junk_address: bool = True
    at_hold: tuple = ()
    gap: float = 0.0
    edge: float = 0.0

    @property
    def reads(self):
        return self.ce == 1 and self.we == 0 and self.executes

    @property
    def writes(self):
        return self.ce == 1 and self.we == 1 and self.executes


@dataclasses.dataclass
class Schedule:
    name: str
    cycles: list = dataclasses.field(default_factory=list)
    preload: dict = dataclasses.field(default_factory=dict)
    tail: float = PERIOD

    def add(self, count=1, **pins):
        for _ in range(count):
            self.cycles.append(Cycle(**pins))

    def idle(self, count=1, **pins):
        self.add(count, **pins)

    def write(self, row, word, **pins):
        self.add(ce=1, we=1, addr=row, din=word, **pins)

    def read(self, row, **pins):
        self.add(ce=1, we=0, addr=row, **pins)

    def timed(self):
        """Give every cycle its edge time. A gap stops the clock low before that cycle's edge."""
        time = FIRST_EDGE
        for index, cycle in enumerate(self.cycles):
            if index:
                time += PERIOD + cycle.gap
            cycle.edge = time
        return self.cycles

    @property
    def stop(self):
        return self.timed()[-1].edge + self.tail

    def pin_value(self, cycle, pin):
        if pin.startswith("DIN"):
            return (cycle.din >> int(pin[3:])) & 1
        if pin[0] == "A" and pin[1:].isdigit():
            return (cycle.addr >> int(pin[1:])) & 1
        return getattr(cycle, pin.lower())

    def levels(self, pin):
        """(time of the 50% point, level) for each change of a pin other than CLK."""
        cycles, changes = self.timed(), []
        value = self.pin_value(cycles[0], pin)
        changes.append((0.0, value))
        for index, cycle in enumerate(cycles):
            wanted = self.pin_value(cycle, pin)
            if index and pin.lower() in cycle.at_hold:
                when = cycles[index - 1].edge + HOLD
            else:
                when = cycle.edge - SETUP
            if wanted != value:
                changes.append((when, wanted))
                value = wanted
            if pin[0] == "A" and pin[1:].isdigit() and cycle.junk_address and index + 1 < len(cycles):
                # After the hold time the address moves to the previous row, so a word line that
                # opens or stays open late would disturb a row that is already written.
                junk = self.pin_value(dataclasses.replace(cycle, addr=(cycle.addr - 1) % ROWS), pin)
                if junk != value:
                    changes.append((cycle.edge + HOLD, junk))
                    value = junk
        for (first, _), (second, _) in zip(changes, changes[1:]):
            if second - first < RAMP:
                raise ValueError(f"{self.name}: pin {pin} changes twice within one ramp at {second:.4g} s")
        return changes

    def clock_levels(self):
        changes = [(0.0, 0)]
        for cycle in self.timed():
            changes += [(cycle.edge, 1), (cycle.edge + PERIOD / 2, 0)]
        return changes

    def expected(self):
        """(sample time, expected word) after each cycle once a read has happened. DOUT holds the last read."""
        memory = dict(self.preload)
        last, samples = None, []
        for cycle in self.timed():
            if cycle.reads:
                if cycle.addr not in memory:
                    raise ValueError(f"{self.name}: row {cycle.addr} is read before it holds data")
                last = memory[cycle.addr]
            elif cycle.writes:
                memory[cycle.addr] = cycle.din & WORD_MASK
            if last is not None:
                samples.append((cycle.edge + PERIOD - SAMPLE_BEFORE_EDGE, last, cycle.reads))
        return samples


def pwl(changes, high="vin"):
    points = []
    for time, level in changes:
        volts = f"{{{high}}}" if level else "0"
        if time <= 0:
            points.append(f"0 {volts}")
            continue
        start, end = time - RAMP / 2, time + RAMP / 2
        before = "0" if level else f"{{{high}}}"
        points.append(f"{start:.10g} {before} {end:.10g} {volts}")
    return " ".join(points)


def netlist(schedule):
    lines = [f"* Generated by benches/pattern.py {schedule.name}; edit the schedule there, not this file.",
             f".param tstop={schedule.stop:.10g}"]
    for pin in INPUTS:
        changes = schedule.clock_levels() if pin == "CLK" else schedule.levels(pin)
        lines.append(f"V{pin}_SRC {pin.lower()}_src 0 PWL({pwl(changes)})")
        lines.append(f"XR{pin} {pin.lower()}_src {pin} 0 {DRIVE_RESISTOR}")
    for row, word in sorted(schedule.preload.items()):
        for column in range(BITS):
            bit = (word >> column) & 1
            # pattern=1 loads the inverse, for a second run after alterparam and reset
            high = f"{{(pattern == {1 - bit}) ? vin : 0}}"
            low = f"{{(pattern == {bit}) ? vin : 0}}"
            lines.append(f".ic v(xdut.xarray.xr{row}c{column}.q)={high} v(xdut.xarray.xr{row}c{column}.qb)={low}")
    return "\n".join(lines) + "\n"


def reset(schedule):
    """RSTN is low for the first edge and released a setup time before the second, which enters ACTIVE."""
    schedule.idle(rstn=0)
    schedule.idle()


# sleep entry, as the sequencer counts it: the edge that samples SLEEP=1 enters BLOCK, the next
# enters OPEN, the next DISCHARGE, which lasts four cycles, and the edge after it enters RETAIN
ENTRY = {"block": 0, "open": 1, "discharge": 2, "retain": 6}
RETAIN_HOLD = 150e-6


def function():
    schedule = Schedule("function")
    reset(schedule)
    for inverse in (0, 1):
        words = [checkerboard(row) ^ (WORD_MASK * inverse) for row in range(ROWS)]
        for row in range(ROWS):
            schedule.write(row, words[row])
        # CE falls a setup time before this edge while the address has already moved after the
        # hold time, so a word line that follows the decode after CLK falls would hit row 14
        schedule.idle()
        for row in range(ROWS):
            schedule.read(row)
    return schedule


def retention():
    """Checkerboard preloaded, sleep, a long hold with the clock stopped, wake and read every row."""
    schedule = Schedule("retention", preload={row: checkerboard(row) for row in range(ROWS)})
    reset(schedule)
    schedule.idle(ENTRY["retain"] + 2, sleep=1)
    # SLEEP falls while the clock is stopped, a setup time before the edge that enters WAKE
    schedule.idle(gap=RETAIN_HOLD)
    schedule.idle()
    for row in range(ROWS):
        schedule.read(row)
    return schedule


def wake():
    """SLEEP released just after the edge that enters each state of the sleep entry.

    The edge that enters ACTIVE carries a write, which must be ignored because READY is still low,
    and the first access after READY reads that row back."""
    schedule = Schedule("wake", preload={row: checkerboard(row) for row in range(ROWS)})
    reset(schedule)
    schedule.read(0)
    for episode, state in enumerate(ENTRY):
        row = 3 * episode + 1
        schedule.idle(ENTRY[state] + 1, sleep=1)
        if state == "retain":
            schedule.idle(sleep=1, gap=RETAIN_HOLD)
        schedule.idle(at_hold=("sleep",))
        schedule.write(row, checkerboard(row) ^ WORD_MASK, executes=False)
        schedule.read(row)
        schedule.idle()
    return schedule


def read_access():
    """Row 15 holds ones over a column of zeros, row 14 zeros, read in turn so every DOUT toggles."""
    preload = {row: 0 for row in range(ROWS)} | {ROWS - 1: WORD_MASK}
    schedule = Schedule("read_access", preload=preload)
    reset(schedule)
    for row in (14, 15, 14, 15, 14):
        schedule.read(row)
    return schedule


AWAKE_IDLE = 3e-6
SLEEP_SETTLE = 40e-6


def sleep_current():
    """Idle awake with the clock stopped, then sleep and a settle with the clock stopped."""
    schedule = Schedule("sleep_current", preload={row: checkerboard(row) for row in range(ROWS)})
    reset(schedule)
    schedule.idle()
    schedule.idle(sleep=1, gap=AWAKE_IDLE)
    schedule.idle(ENTRY["retain"] + 1, sleep=1)
    schedule.tail = SLEEP_SETTLE
    return schedule


ACTIVE_CYCLES = 20


def active_power():
    """Alternating writes and reads of the inverse checkerboard."""
    schedule = Schedule("active_power", preload={row: checkerboard(row) for row in range(ROWS)})
    reset(schedule)
    for cycle in range(ACTIVE_CYCLES):
        row = cycle % ROWS
        if cycle % 2:
            schedule.read(row)
        else:
            schedule.write(row, checkerboard(row) ^ WORD_MASK)
    return schedule


SCHEDULES = {"function": function, "retention": retention, "wake": wake, "read_access": read_access,
             "sleep_current": sleep_current, "active_power": active_power}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(SCHEDULES))
    parser.add_argument("-o", "--output", help="file to write, default standard output")
    arguments = parser.parse_args(argv)
    text = netlist(SCHEDULES[arguments.bench]())
    if arguments.output:
        with open(arguments.output, "w") as stream:
            stream.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
