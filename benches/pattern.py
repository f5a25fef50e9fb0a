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
RESET_RELEASE = FIRST_EDGE - PERIOD / 2
SAMPLE_BEFORE_EDGE = 0.2e-9
ROWS = 16
BITS = 16
WORD_MASK = (1 << BITS) - 1

# source impedance of every pin drive, a kit poly resistor of about 200 Ohm
DRIVE_RESISTOR = "rppd w=1u l=0.5u"

INPUTS = ["CLK", "RSTN", "SLEEP", "CE", "WE", "A0", "A1", "A2", "A3"] + [f"DIN{bit}" for bit in range(BITS)]
GROUPS = ("sleep", "ce", "we", "addr", "din")

# Both diagonals: every row and column is probed, and the checkerboard stores 0 on one diagonal
# and 1 on the other.
PROBES = [(row, row) for row in range(ROWS)] + [(row, ROWS - 1 - row) for row in range(ROWS)]

# Data bits are written for pattern 0. The deck's pattern parameter inverts every preload, and the
# DIN drives of a schedule that writes, so one stimulus file serves the checkerboard and its inverse.
DATA_HIGH = "{vin*(1-pattern)}"
DATA_LOW = "{vin*pattern}"


def checkerboard(row):
    """Cell (row, column) holds (row + column) mod 2."""
    return sum(((row + column) % 2) << column for column in range(BITS))


def cell_node(row, column, node="q"):
    """A cell net of the macro's extracted array. signoff names the extraction's nets as the
    schematic does, with each cell's hierarchy flattened (xarray/xr0c0/q is xarray.xr0c0_q)."""
    return f"xdut.xarray.xr{row}c{column}_{node}"


def pin_group(pin):
    if pin.startswith("DIN"):
        return "din"
    if pin[0] == "A" and pin[1:].isdigit():
        return "addr"
    return pin.lower()


@dataclasses.dataclass
class Cycle:
    """The pins sampled at one rising clock edge.

    Pins change just after the hold time of the edge before, so each cycle has one cluster of
    events. Groups named in at_setup change exactly one setup time before this edge instead."""

    sleep: int = 0
    ce: int = 0
    we: int = 0
    addr: int = 0
    din: int = 0
    executes: bool = True
    at_setup: tuple = ()
    stray_address: bool = False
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
    probes: bool = False
    cell_states: bool = False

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
        """A pin's level in a cycle, or None for a data pin parked at 0 V outside a write."""
        if pin.startswith("DIN"):
            return (cycle.din >> int(pin[3:])) & 1 if cycle.ce and cycle.we else None
        if pin[0] == "A" and pin[1:].isdigit():
            return (cycle.addr >> int(pin[1:])) & 1
        return getattr(cycle, pin.lower())

    def levels(self, pin):
        """(time of the 50% point, level) for each change of a pin other than CLK and RSTN."""
        cycles, group = self.timed(), pin_group(pin)
        value = self.pin_value(cycles[0], pin)
        changes = [(0.0, value)]
        for last, cycle in zip(cycles, cycles[1:]):
            for name in cycle.at_setup:
                if name not in GROUPS:
                    raise ValueError(f"{self.name}: no pin group {name}")
            if last.stray_address and group == "addr":
                # After the hold time the address moves to the previous row with CE and WE still
                # asserted, so a word line that opens or stays open late disturbs a written row.
                if "addr" not in cycle.at_setup:
                    raise ValueError(f"{self.name}: a stray address must be followed by an address at setup")
                stray = self.pin_value(dataclasses.replace(last, addr=(last.addr - 1) % ROWS), pin)
                if stray != value:
                    changes.append((last.edge + HOLD, stray))
                    value = stray
            wanted = self.pin_value(cycle, pin)
            if wanted != value:
                when = cycle.edge - SETUP if group in cycle.at_setup else last.edge + HOLD
                changes.append((when, wanted))
                value = wanted
        for (first, _), (second, _) in zip(changes, changes[1:]):
            if second - first < RAMP:
                raise ValueError(f"{self.name}: pin {pin} changes twice within one ramp at {second:.4g} s")
        return changes

    def clock_levels(self):
        changes = [(0.0, 0)]
        for cycle in self.timed():
            changes += [(cycle.edge, 1), (cycle.edge + PERIOD / 2, 0)]
        return changes

    def memory(self):
        """Every row's word for pattern 0 once the schedule has run."""
        memory = dict(self.preload)
        for cycle in self.timed():
            if cycle.writes:
                memory[cycle.addr] = cycle.din & WORD_MASK
        return memory

    def held_spans(self, row, column, start, end):
        """(from, to, bit) for each stretch of the window over which a cell holds one value.

        The cycle of each write to the cell's row is left out, because the cell flips inside it."""
        spans, bit, since = [], (self.preload[row] >> column) & 1, start
        for cycle in self.timed():
            if cycle.writes and cycle.addr == row:
                spans.append((since, min(cycle.edge, end), bit))
                bit, since = (cycle.din >> column) & 1, max(since, cycle.edge + PERIOD)
        spans.append((since, end, bit))
        return [span for span in spans if span[0] < span[1]]

    def expected(self):
        """(sample time, expected word, read) after each cycle once a read has happened, for pattern 0.

        DOUT holds the last read."""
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


def pwl(changes, high="{vin}", low="0"):
    """PWL points of a pin's changes. A level of None is a data pin parked at 0 V."""
    points, before = [], None
    for time, level in changes:
        volts = "0" if level is None else high if level else low
        if time <= 0:
            points.append(f"0 {volts}")
        else:
            start, end = time - RAMP / 2, time + RAMP / 2
            points.append(f"{start:.10g} {before} {end:.10g} {volts}")
        before = volts
    return " ".join(points)


def netlist(schedule):
    lines = [f"* Generated by benches/pattern.py {schedule.name}; edit the schedule there, not this file.",
             f".param tstop={schedule.stop:.10g}"]
    # DIN carries its data level, which the pattern sets, only from the hold time before a write to
    # the hold time after it, and is parked at 0 V otherwise. All high at ss 1.32 V, it took the
    # operating point into source stepping, and a clock edge into "timestep too small".
    for pin in INPUTS:
        high, low = "{vin}", "0"
        if pin == "CLK":
            changes = schedule.clock_levels()
        elif pin == "RSTN":
            changes = [(0.0, 0), (RESET_RELEASE, 1)]
        else:
            changes = schedule.levels(pin)
        if pin.startswith("DIN"):
            high, low = DATA_HIGH, DATA_LOW
        lines.append(f"V{pin}_SRC {pin.lower()}_src 0 PWL({pwl(changes, high, low)})")
        lines.append(f"XR{pin} {pin.lower()}_src {pin} 0 {DRIVE_RESISTOR}")

    # Q alone is preloaded. The operating point then sets QB, and takes a third less time than
    # with both nodes held.
    for row, word in sorted(schedule.preload.items()):
        for column in range(BITS):
            volts = DATA_HIGH if (word >> column) & 1 else DATA_LOW
            lines.append(f".ic v({cell_node(row, column)})={volts}")

    if schedule.probes:
        nodes = [f"v({cell_node(row, column, node)})" for row, column in PROBES for node in ("q", "qb")]
        lines += wrap(".save", nodes)
    if schedule.cell_states:
        nodes = [f"v({cell_node(row, column, node)})" for row in range(ROWS) for column in range(BITS) for node in ("q", "qb")]
        lines += wrap(".save", nodes)
    return "\n".join(lines) + "\n"


def wrap(card, words, width=100):
    lines, line = [], card
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}"
    return lines + [line]


def start(schedule):
    """RSTN is low through the operating point and rises half a period before the first edge,
    which enters ACTIVE. Accesses are taken from the next edge on."""
    schedule.idle()


# sleep entry, as the sequencer counts it: the edge that samples SLEEP=1 enters BLOCK, the next
# enters OPEN, the next DISCHARGE, which lasts four cycles, and the edge after it enters RETAIN
ENTRY = {"block": 0, "open": 1, "discharge": 2, "retain": 6}
RETAIN_HOLD = 150e-6


def function():
    """Every cell preloaded with the opposite of the checkerboard, so that each write flips it.

    The last write moves the address to the previous row after the hold time, DOUT must hold row
    1 through the write of row 0, and every row is read back."""
    schedule = Schedule("function", preload={row: checkerboard(row) ^ WORD_MASK for row in range(ROWS)})
    start(schedule)
    for row in range(1, ROWS):
        schedule.write(row, checkerboard(row), stray_address=row == ROWS - 1)
    schedule.idle(at_setup=GROUPS)
    schedule.read(1)
    schedule.write(0, checkerboard(0))
    schedule.read(0)
    for row in range(2, ROWS):
        schedule.read(row)
    return schedule


def sleep_and_hold(schedule, write_row=None):
    """Sleep entry, then the clock stops in RETAIN. SLEEP falls a setup time before the edge that
    enters WAKE, and the next edge enters ACTIVE.

    With write_row, the edge that samples SLEEP=1 writes the checkerboard into that row, which
    must complete."""
    entry = ENTRY["retain"] + 1
    if write_row is not None:
        schedule.write(write_row, checkerboard(write_row), sleep=1)
        entry -= 1
    schedule.idle(entry, sleep=1)
    schedule.idle(gap=RETAIN_HOLD, at_setup=("sleep",))
    schedule.idle()


# Row written on the edge that samples SLEEP=1. It is preloaded with its inverse, so every bit of
# the write flips its cell.
SLEEP_WRITE_ROW = 5


def retention():
    """Checkerboard held through sleep, a long hold with the clock stopped, wake and read every row.

    The row written on the sleep edge starts as its inverse, so the hold starts from the whole
    checkerboard only if that write completes."""
    preload = {row: checkerboard(row) for row in range(ROWS)}
    preload[SLEEP_WRITE_ROW] ^= WORD_MASK
    schedule = Schedule("retention", preload=preload, probes=True)
    start(schedule)
    sleep_and_hold(schedule, write_row=SLEEP_WRITE_ROW)
    for row in range(ROWS):
        schedule.read(row)
    return schedule


STATE_GRID = 1e-6


def retention_low():
    """As retention, but only the first and last rows are read back. Every cell's state is saved
    and taken at the first whole microsecond after the last read, on the deck's linearized grid."""
    schedule = Schedule("retention_low", preload={row: checkerboard(row) for row in range(ROWS)},
                        probes=True, cell_states=True)
    start(schedule)
    sleep_and_hold(schedule)
    schedule.read(0)
    schedule.read(ROWS - 1)
    check = state_check_time(schedule)
    schedule.tail = check + STATE_GRID / 2 - schedule.timed()[-1].edge
    return schedule


def state_check_time(schedule):
    """First point of the STATE_GRID grid a whole period after the last edge."""
    ready = schedule.timed()[-1].edge + PERIOD
    steps = int(ready / STATE_GRID) + 1
    return steps * STATE_GRID


def wake():
    """SLEEP released just after the edge that enters each state of the sleep entry.

    The edge that enters ACTIVE carries a write, which must be ignored because READY is still low,
    and the first access after READY reads that row back. The first sleep edge carries a write,
    which must complete, and that row is read back after the first wake."""
    preload = {row: checkerboard(row) for row in range(ROWS)}
    preload[SLEEP_WRITE_ROW] ^= WORD_MASK
    schedule = Schedule("wake", preload=preload, probes=True)
    start(schedule)
    schedule.read(0)
    for episode, state in enumerate(ENTRY):
        row = 3 * episode + 1
        entry = ENTRY[state] + 1
        if not episode:
            schedule.write(SLEEP_WRITE_ROW, checkerboard(SLEEP_WRITE_ROW), sleep=1)
            entry -= 1
        schedule.idle(entry, sleep=1)
        if state == "retain":
            schedule.idle(sleep=1, gap=RETAIN_HOLD)
        schedule.idle()
        schedule.write(row, checkerboard(row) ^ WORD_MASK, executes=False)
        schedule.read(row)
        if episode:
            schedule.idle()
        else:
            schedule.read(SLEEP_WRITE_ROW)
    return schedule


def read_access():
    """Row 15 holds ones over a column of zeros, row 14 zeros, read in turn so every DOUT toggles.

    Each address arrives exactly one setup time before its edge."""
    preload = {row: 0 for row in range(ROWS)} | {ROWS - 1: WORD_MASK}
    schedule = Schedule("read_access", preload=preload)
    start(schedule)
    for row in (14, 15, 14, 15, 14):
        schedule.read(row, at_setup=GROUPS)
    return schedule


AWAKE_IDLE = 3e-6
SLEEP_SETTLE = 150e-6


def sleep_current():
    """Idle awake with the clock stopped, then sleep and a settle with the clock stopped."""
    schedule = Schedule("sleep_current", preload={row: checkerboard(row) for row in range(ROWS)}, probes=True)
    start(schedule)
    schedule.idle(sleep=1, gap=AWAKE_IDLE, at_setup=("sleep",))
    schedule.idle(ENTRY["retain"], sleep=1)
    schedule.tail = SLEEP_SETTLE
    return schedule


ACTIVE_CYCLES = 20


ACTIVE_WORDS = (0x5555, 0xAAAA)


def active_power():
    """Alternating writes and reads, whose words alternate too, so that DIN, the write bitlines and
    DOUT toggle at every access. The first write of each row flips every cell of it."""
    accesses = [(cycle % ROWS, ACTIVE_WORDS[cycle // 2 % 2]) for cycle in range(ACTIVE_CYCLES)]
    preload = {row: ACTIVE_WORDS[0] for row in range(ROWS)}
    for cycle, (row, word) in enumerate(accesses):
        if cycle < ROWS:
            preload[row] = word ^ WORD_MASK if cycle % 2 == 0 else word
    schedule = Schedule("active_power", preload=preload)
    start(schedule)
    for cycle, (row, word) in enumerate(accesses):
        if cycle % 2:
            schedule.read(row)
        else:
            schedule.write(row, word)
    return schedule


# The array bench reads these rows, which hold zeros, over columns of ones, so that no unselected
# read stack helps a bitline fall.
ARRAY_READ_ROWS = (0, 15)


def array_read_word(row):
    return 0 if row in ARRAY_READ_ROWS else WORD_MASK


# every cell of both read rows, and both diagonals
ARRAY_READ_PROBES = [(row, column) for row in ARRAY_READ_ROWS for column in range(BITS)] + PROBES


def array_node(row, column, node="q"):
    """A cell node of the block benches, which place the array as XARRAY at their top level."""
    return f"xarray.xr{row}c{column}.{node}"


def array_read_preload():
    lines = ["* Generated by benches/pattern.py array_read; edit it there, not this file."]
    for row in range(ROWS):
        for column in range(BITS):
            volts = "{vdd}" if (array_read_word(row) >> column) & 1 else "0"
            lines.append(f".ic v({array_node(row, column)})={volts}")
    nodes = [f"v({array_node(row, column, node)})" for row, column in ARRAY_READ_PROBES for node in ("q", "qb")]
    return "\n".join(lines + wrap(".save", nodes)) + "\n"


# The write-then-read bench of the array takes one access a cycle. It writes two rows over their
# inverse and reads both back. The words alternate, so each column raises one write bitline beside
# neighbours that raise the other, and every read 1 lies between read 0s.
WRITE_READ_CYCLES = (("write", 1, 0xAAAA), ("write", 0, 0x5555), ("read", 0, None), ("read", 1, None))

# the written rows, and both diagonals
WRITE_READ_PROBES = [(row, column) for row in (0, 1) for column in range(BITS)]
WRITE_READ_PROBES += [cell for cell in PROBES if cell not in WRITE_READ_PROBES]

# source impedance of a word line, about the pull-up of its driver in rs_rowdec
WORD_LINE_RESISTOR = "rppd w=0.5u l=2.5u"


def write_read_preload():
    """Each written row holds the inverse of its first word. The other rows hold zeros, whose read
    stacks leak most against a read 1."""
    preload = {row: 0 for row in range(ROWS)}
    for kind, row, word in reversed(WRITE_READ_CYCLES):
        if kind == "write":
            preload[row] = word ^ WORD_MASK
    return preload


def write_read_words():
    """The word that each cycle writes or reads back."""
    memory, words = write_read_preload(), []
    for kind, row, word in WRITE_READ_CYCLES:
        if kind == "write":
            memory[row] = word
        words.append(memory[row])
    return words


def cycle_pulses(cycles, start, stop):
    """PWL of a line that is high from start to stop (deck expressions) in each of the given cycles."""
    points = ["PWL(0", "0"]
    for cycle in cycles:
        rise, fall = f"{start}+{cycle}*period", f"{stop}+{cycle}*period"
        points += [f"{{{rise}}}", "0", f"{{{rise}+edge}}", "{vdd}", f"{{{fall}}}", "{vdd}", f"{{{fall}+edge}}", "0"]
    return points[:-1] + [points[-1] + ")"]


def write_read_stimulus():
    """Word lines, column bus, DIN, preloads and probes of the write-then-read bench.

    Each word line and the write and read enables are high from the deck's t_line for t_open. The
    precharge is released at the edge of a read and restored at t_back, once the word line and REN
    have closed. DIN moves to the next word at t_data of the write before it, while the DIN latch
    is shut."""
    lines = ["* Generated by benches/pattern.py array_write_read; edit it there, not this file.",
             f".param t_stop = {{t_cycle + {len(WRITE_READ_CYCLES)} * period}}"]

    def cycles_of(kind, row=None):
        return [index for index, (access, line, _) in enumerate(WRITE_READ_CYCLES)
                if access == kind and (row is None or line == row)]

    for kind, prefix in (("write", "WWL"), ("read", "RWL")):
        for row in range(ROWS):
            cycles = cycles_of(kind, row)
            source = cycle_pulses(cycles, "t_line", "t_line+t_open") if cycles else ["0"]
            net = f"{prefix.lower()}{row}"
            lines += wrap(f"V{prefix}{row} {net}_src 0", source)
            lines.append(f"XR{prefix}{row} {net}_src {net} 0 {WORD_LINE_RESISTOR}")
    lines += wrap("VWEN wen_src 0", cycle_pulses(cycles_of("write"), "t_line", "t_line+t_open"))
    lines += wrap("VREN ren_src 0", cycle_pulses(cycles_of("read"), "t_line", "t_line+t_open"))
    lines += wrap("VPCHB pchb_src 0", cycle_pulses(cycles_of("read"), "t_cycle", "t_back"))

    writes = [(index, word) for index, (kind, _, word) in enumerate(WRITE_READ_CYCLES) if kind == "write"]
    for column in range(BITS):
        levels = [(index, "{vdd}" if (word >> column) & 1 else "0") for index, word in writes]
        points = ["PWL(0", levels[0][1]]
        for (previous, before), (_, after) in zip(levels, levels[1:]):
            if before != after:
                moved = f"t_data+{previous}*period"
                points += [f"{{{moved}-edge/2}}", before, f"{{{moved}+edge/2}}", after]
        points[-1] += ")"
        lines += wrap(f"VDIN{column} din{column}_src 0", points)
        lines.append(f"XRDIN{column} din{column}_src din{column} 0 {DRIVE_RESISTOR}")

    for row, word in sorted(write_read_preload().items()):
        for column in range(BITS):
            volts = "{vdd}" if (word >> column) & 1 else "0"
            lines.append(f".ic v({array_node(row, column)})={volts}")
    nodes = [f"v({array_node(row, column, node)})" for row, column in WRITE_READ_PROBES for node in ("q", "qb")]
    return "\n".join(lines + wrap(".save", nodes)) + "\n"


SCHEDULES = {"function": function, "retention": retention, "retention_low": retention_low, "wake": wake,
             "read_access": read_access, "sleep_current": sleep_current, "active_power": active_power}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(SCHEDULES) + ["array_read", "array_write_read"])
    parser.add_argument("-o", "--output", help="file to write, default standard output")
    arguments = parser.parse_args(argv)
    if arguments.bench == "array_read":
        text = array_read_preload()
    elif arguments.bench == "array_write_read":
        text = write_read_stimulus()
    else:
        text = netlist(SCHEDULES[arguments.bench]())
    if arguments.output:
        with open(arguments.output, "w") as stream:
            stream.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
