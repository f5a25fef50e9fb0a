import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pattern  # noqa: E402

PERIOD, SETUP, HOLD, RAMP = pattern.PERIOD, pattern.SETUP, pattern.HOLD, pattern.RAMP
DATA_LEVELS = {"{vin*(1-pattern)}", "{vin*pattern}"}


def pwl_words(text, pin):
    match = re.search(rf"^V{pin}_SRC \S+ 0 PWL\((.*)\)$", text, re.M)
    words = match[1].split()
    return words[0::2], words[1::2]


def pwl_points(text, pin, held=0):
    """PWL corners of a pin drive with vin = 1 and the deck's pattern parameter set to held."""
    volts = {"{vin}": 1, "0": 0, "{vin*(1-pattern)}": 1 - held, "{vin*pattern}": held}
    times, levels = pwl_words(text, pin)
    return [(float(time), volts[level]) for time, level in zip(times, levels)]


def level_at(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (when - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def word_at(text, pins, when, held=0):
    return sum(round(level_at(pwl_points(text, pin, held), when)) << bit for bit, pin in enumerate(pins))


def address_at(text, when):
    return word_at(text, [f"A{bit}" for bit in range(4)], when)


def ic_lines(text):
    return re.findall(r"^\.ic v\(xdut\.xarray\.xr(\d+)c(\d+)_(\w+)\)=(\S+)$", text, re.M)


def saved_nodes(text):
    """Every node named on a .save card, continuation lines included."""
    nodes, card = [], False
    for line in text.split("\n"):
        if line.startswith(".save"):
            card = True
            nodes += line.split()[1:]
        elif card and line.startswith("+"):
            nodes += line.split()[1:]
        else:
            card = False
    return nodes


def cell_pair(row, column):
    return [f"v(xdut.xarray.xr{row}c{column}_q)", f"v(xdut.xarray.xr{row}c{column}_qb)"]


class Checkerboard(unittest.TestCase):
    def test_known_words(self):
        self.assertEqual(pattern.checkerboard(0), 0xAAAA)
        self.assertEqual(pattern.checkerboard(1), 0x5555)
        self.assertEqual(pattern.checkerboard(14), 0xAAAA)


class Counts(unittest.TestCase):
    def test_edges_writes_and_reads(self):
        known = {"function": (34, 16, 16), "retention": (26, 1, 16), "retention_low": (12, 0, 2),
                 "read_access": (6, 0, 5)}
        for name, (edges, writes, reads) in known.items():
            with self.subTest(name):
                cycles = pattern.SCHEDULES[name]().timed()
                self.assertEqual(len(cycles), edges)
                self.assertEqual(sum(cycle.writes for cycle in cycles), writes)
                self.assertEqual(sum(cycle.reads for cycle in cycles), reads)

    def test_first_edge_enters_active_without_an_access(self):
        for name, build in pattern.SCHEDULES.items():
            with self.subTest(name):
                first = build().timed()[0]
                self.assertEqual(first.edge, pattern.FIRST_EDGE)
                self.assertEqual((first.sleep, first.ce, first.we), (0, 0, 0))


class Reset(unittest.TestCase):
    def test_rstn_low_through_the_operating_point(self):
        text = pattern.netlist(pattern.function())
        points = pwl_points(text, "RSTN")
        self.assertEqual(points[0], (0.0, 0))
        self.assertAlmostEqual(pattern.RESET_RELEASE, 5e-9)
        self.assertEqual(level_at(points, pattern.RESET_RELEASE - RAMP), 0)
        self.assertAlmostEqual(level_at(points, pattern.RESET_RELEASE), 0.5)
        self.assertEqual(level_at(points, pattern.RESET_RELEASE + RAMP), 1)
        self.assertEqual(level_at(points, 1e-6), 1)
        clock = pwl_points(text, "CLK")
        self.assertEqual(level_at(clock, pattern.RESET_RELEASE + RAMP), 0)
        self.assertAlmostEqual(level_at(clock, pattern.FIRST_EDGE), 0.5)


class Function(unittest.TestCase):
    def setUp(self):
        self.schedule = pattern.function()
        self.cycles = self.schedule.timed()
        self.text = pattern.netlist(self.schedule)

    def test_order_of_accesses(self):
        writes = [cycle.addr for cycle in self.cycles if cycle.writes]
        reads = [cycle.addr for cycle in self.cycles if cycle.reads]
        self.assertEqual(writes, list(range(1, 16)) + [0])
        self.assertEqual(reads, [1, 0] + list(range(2, 16)))
        for cycle in self.cycles:
            if cycle.writes:
                self.assertEqual(cycle.din, pattern.checkerboard(cycle.addr))

    def test_address_settles_just_after_the_hold(self):
        write = self.cycles[5]
        self.assertEqual(write.addr, 5)
        self.assertAlmostEqual(write.edge, 60e-9)
        change = self.cycles[4].edge + HOLD
        self.assertEqual(address_at(self.text, change - RAMP), 4)
        self.assertEqual(address_at(self.text, change + RAMP), 5)
        self.assertAlmostEqual(level_at(pwl_points(self.text, "A0"), change), 0.5)
        self.assertEqual(address_at(self.text, write.edge + HOLD - RAMP), 5)
        self.assertEqual(address_at(self.text, write.edge + HOLD + RAMP), 6)

    def test_stray_address_after_the_last_write(self):
        last, idle = self.cycles[15], self.cycles[16]
        self.assertTrue(last.writes and last.stray_address)
        self.assertEqual(last.addr, 15)
        self.assertAlmostEqual(last.edge, 160e-9)
        self.assertEqual(address_at(self.text, last.edge + HOLD - RAMP), 15)
        self.assertEqual(address_at(self.text, last.edge + HOLD + RAMP), 14)
        self.assertEqual(address_at(self.text, idle.edge - SETUP - RAMP), 14)
        self.assertEqual(address_at(self.text, idle.edge - SETUP + RAMP), 0)
        self.assertEqual(address_at(self.text, idle.edge + HOLD + RAMP), 1)
        # the stray row is driven with the write still enabled
        for pin in ("CE", "WE"):
            points = pwl_points(self.text, pin)
            self.assertEqual(level_at(points, idle.edge - SETUP - RAMP), 1, pin)
            self.assertEqual(level_at(points, idle.edge - SETUP + RAMP), 0, pin)
        self.assertEqual(sum(cycle.stray_address for cycle in self.cycles), 1)

    def test_data_follows_each_write_in_both_patterns(self):
        pins = [f"DIN{bit}" for bit in range(16)]
        for held in (0, 1):
            for row in (3, 0):
                write = next(cycle for cycle in self.cycles if cycle.writes and cycle.addr == row)
                word = word_at(self.text, pins, write.edge, held)
                self.assertEqual(word, pattern.checkerboard(row) ^ (0xFFFF * held), (held, row))

    def test_din_levels_are_the_pattern_expressions(self):
        for bit in range(16):
            _, levels = pwl_words(self.text, f"DIN{bit}")
            self.assertLessEqual(set(levels), DATA_LEVELS | {"0"})
            self.assertEqual(levels[:2], ["0", "0"])
        self.assertLessEqual(DATA_LEVELS, set(pwl_words(self.text, "DIN0")[1]))
        for pin in ("CLK", "RSTN", "SLEEP", "CE", "WE", "A0"):
            self.assertLessEqual(set(pwl_words(self.text, pin)[1]), {"{vin}", "0"}, pin)

    def test_clock_edges(self):
        points = pwl_points(self.text, "CLK")
        times = [time for time, _ in points]
        self.assertEqual(times, sorted(times))
        edge = self.cycles[4].edge
        self.assertAlmostEqual(level_at(points, edge), 0.5)
        self.assertEqual(level_at(points, edge + 2e-9), 1)
        self.assertEqual(level_at(points, edge + 6e-9), 0)

    def test_dout_holds_row_one_through_the_write_of_row_zero(self):
        samples = self.schedule.expected()
        self.assertEqual(len(samples), 17)
        self.assertEqual(samples[0][1:], (pattern.checkerboard(1), True))
        self.assertEqual(samples[1][1:], (pattern.checkerboard(1), False))
        self.assertEqual(samples[2][1:], (pattern.checkerboard(0), True))
        self.assertEqual([word for _, word, _ in samples[3:]], [pattern.checkerboard(row) for row in range(2, 16)])
        self.assertAlmostEqual(samples[0][0], self.cycles[17].edge + PERIOD - pattern.SAMPLE_BEFORE_EDGE)


class SetupTiming(unittest.TestCase):
    def test_read_access_address_arrives_at_setup(self):
        schedule = pattern.read_access()
        cycles = schedule.timed()
        text = pattern.netlist(schedule)
        self.assertEqual([cycle.addr for cycle in cycles[1:]], [14, 15, 14, 15, 14])
        for last, cycle in zip(cycles[1:], cycles[2:]):
            self.assertEqual(address_at(text, last.edge + HOLD + RAMP), last.addr)
            self.assertEqual(address_at(text, cycle.edge - SETUP - RAMP), last.addr)
            self.assertAlmostEqual(level_at(pwl_points(text, "A0"), cycle.edge - SETUP), 0.5)
            self.assertEqual(address_at(text, cycle.edge - SETUP + RAMP), cycle.addr)
        enable = pwl_points(text, "CE")
        self.assertEqual(level_at(enable, cycles[0].edge + HOLD + RAMP), 0)
        self.assertAlmostEqual(level_at(enable, cycles[1].edge - SETUP), 0.5)

    def test_retention_sleep_falls_a_setup_before_the_wake_edge(self):
        schedule = pattern.retention()
        cycles = schedule.timed()
        text = pattern.netlist(schedule)
        sleep = pwl_points(text, "SLEEP")
        wake_edge = cycles[8].edge
        self.assertEqual(cycles[8].gap, pattern.RETAIN_HOLD)
        self.assertAlmostEqual(wake_edge, 80e-9 + PERIOD + pattern.RETAIN_HOLD)
        self.assertAlmostEqual(level_at(sleep, cycles[0].edge + HOLD), 0.5)
        self.assertEqual(level_at(sleep, wake_edge - SETUP - RAMP), 1)
        self.assertAlmostEqual(level_at(sleep, wake_edge - SETUP), 0.5)
        self.assertEqual(level_at(sleep, wake_edge - SETUP + RAMP), 0)
        # no clock edge in the hold
        clock = pwl_points(text, "CLK")
        self.assertEqual(max(level_at(clock, cycles[7].edge + step * 1e-6) for step in range(1, 150)), 0)


class StrayAddress(unittest.TestCase):
    def schedule(self, **next_pins):
        schedule = pattern.Schedule("stray", preload={row: 0 for row in range(16)})
        schedule.idle()
        schedule.write(6, 0x1234, stray_address=True)
        schedule.read(9, **next_pins)
        return schedule

    def test_next_address_at_setup(self):
        schedule = self.schedule(at_setup=("addr",))
        write, read = schedule.timed()[1:]
        text = pattern.netlist(schedule)
        self.assertEqual(address_at(text, write.edge + HOLD + RAMP), 5)
        self.assertEqual(address_at(text, read.edge - SETUP + RAMP), 9)

    def test_next_address_after_hold_fails(self):
        schedule = self.schedule()
        with self.assertRaises(ValueError):
            schedule.levels("A0")
        with self.assertRaises(ValueError):
            pattern.netlist(schedule)

    def test_unknown_group_fails(self):
        schedule = self.schedule(at_setup=("addr", "dout"))
        with self.assertRaises(ValueError):
            schedule.levels("CE")


class Preload(unittest.TestCase):
    def test_function_preloads_the_inverse_checkerboard(self):
        lines = ic_lines(pattern.netlist(pattern.function()))
        self.assertEqual(len(lines), 256)
        self.assertEqual({node for _, _, node, _ in lines}, {"q"})
        volts = {(int(row), int(column)): level for row, column, _, level in lines}
        self.assertEqual(volts[0, 0], "{vin*(1-pattern)}")
        self.assertEqual(volts[0, 1], "{vin*pattern}")
        self.assertEqual(volts[1, 0], "{vin*pattern}")

    def test_retention_preloads_the_checkerboard(self):
        text = pattern.netlist(pattern.retention())
        self.assertIn(".ic v(xdut.xarray.xr0c0_q)={vin*pattern}\n", text)
        self.assertIn(".ic v(xdut.xarray.xr0c1_q)={vin*(1-pattern)}\n", text)
        self.assertIn(".ic v(xdut.xarray.xr15c0_q)={vin*(1-pattern)}\n", text)
        self.assertEqual(text.count(".ic "), 256)
        self.assertNotIn("_qb)=", text)

    def test_read_access_rows(self):
        lines = ic_lines(pattern.netlist(pattern.read_access()))
        rows = {row: {level for line_row, _, _, level in lines if line_row == row} for row in ("14", "15")}
        self.assertEqual(rows, {"14": {"{vin*pattern}"}, "15": {"{vin*(1-pattern)}"}})

    def test_read_before_data_fails(self):
        schedule = pattern.Schedule("bad")
        schedule.read(2)
        with self.assertRaises(ValueError):
            schedule.expected()


class Saves(unittest.TestCase):
    def test_probes_on_both_diagonals(self):
        probes = sum((cell_pair(row, row) + cell_pair(row, 15 - row) for row in range(16)), [])
        for name in ("retention", "wake", "sleep_current"):
            with self.subTest(name):
                self.assertEqual(sorted(saved_nodes(pattern.netlist(pattern.SCHEDULES[name]()))), sorted(probes))
        # the diagonals hold both values in the checkerboard
        self.assertEqual({pattern.checkerboard(row) >> column & 1 for row, column in pattern.PROBES[:16]}, {0})
        self.assertEqual({pattern.checkerboard(row) >> column & 1 for row, column in pattern.PROBES[16:]}, {1})

    def test_every_cell_saved_for_the_state_check(self):
        nodes = set(saved_nodes(pattern.netlist(pattern.retention_low())))
        self.assertEqual(len(nodes), 512)
        self.assertEqual(nodes, {node for row in range(16) for column in range(16) for node in cell_pair(row, column)})

    def test_no_saves_without_probes(self):
        for name in ("function", "read_access", "active_power"):
            self.assertEqual(saved_nodes(pattern.netlist(pattern.SCHEDULES[name]())), [], name)

    def test_cards_fit_a_line(self):
        text = pattern.netlist(pattern.retention_low())
        self.assertLessEqual(max(len(line) for line in text.split("\n") if line.startswith((".save", "+"))), 100)


class ArrayRead(unittest.TestCase):
    def setUp(self):
        self.text = pattern.array_read_preload()

    def test_read_rows_hold_zeros_over_ones(self):
        preloads = [line for line in self.text.split("\n") if line.startswith(".ic")]
        self.assertEqual(len(preloads), 256)
        self.assertIn(".ic v(xarray.xr0c7.q)=0", preloads)
        self.assertIn(".ic v(xarray.xr15c0.q)=0", preloads)
        self.assertIn(".ic v(xarray.xr1c7.q)={vdd}", preloads)
        self.assertIn(".ic v(xarray.xr14c15.q)={vdd}", preloads)
        self.assertEqual(sum(line.endswith("=0") for line in preloads), 32)

    def test_read_rows_and_diagonals_probed(self):
        nodes = set(saved_nodes(self.text))
        expected = {f"v(xarray.xr{row}c{column}.{node})" for row in (0, 15) for column in range(16) for node in ("q", "qb")}
        expected |= {f"v({pattern.array_node(row, column, node)})" for row, column in pattern.PROBES for node in ("q", "qb")}
        self.assertEqual(nodes, expected)


class WriteRead(unittest.TestCase):
    def setUp(self):
        self.text = pattern.write_read_stimulus()

    def source(self, name):
        """Words of a source card, continuation lines joined."""
        match = re.search(rf"^V{name} \S+ 0 (.*(?:\n\+.*)*)", self.text, re.M)
        return match[1].replace("\n+", "").split()

    def test_written_rows_hold_the_inverse(self):
        self.assertEqual(pattern.write_read_preload(), {row: {1: 0x5555, 0: 0xAAAA}.get(row, 0) for row in range(16)})
        self.assertEqual(pattern.write_read_words(), [0xAAAA, 0x5555, 0x5555, 0xAAAA])
        preloads = [line for line in self.text.split("\n") if line.startswith(".ic")]
        self.assertEqual(len(preloads), 256)
        self.assertIn(".ic v(xarray.xr0c1.q)={vdd}", preloads)
        self.assertIn(".ic v(xarray.xr1c1.q)=0", preloads)
        self.assertIn(".ic v(xarray.xr7c4.q)=0", preloads)

    def test_word_lines_in_their_cycles(self):
        self.assertEqual(self.source("WWL1")[:5], ["PWL(0", "0", "{t_line+0*period}", "0", "{t_line+0*period+edge}"])
        self.assertEqual(self.source("WWL0")[2], "{t_line+1*period}")
        self.assertEqual(self.source("RWL0")[2], "{t_line+2*period}")
        self.assertEqual(self.source("RWL1")[-2:], ["{t_line+t_open+3*period+edge}", "0)"])
        self.assertEqual(self.source("WWL5"), ["0"])
        self.assertEqual(self.source("RWL15"), ["0"])

    def test_precharge_released_only_in_reads(self):
        times = self.source("PCHB")[2::2]
        self.assertEqual(times, ["{t_cycle+2*period}", "{t_cycle+2*period+edge}", "{t_back+2*period}",
                                 "{t_back+2*period+edge}", "{t_cycle+3*period}", "{t_cycle+3*period+edge}",
                                 "{t_back+3*period}", "{t_back+3*period+edge}"])
        self.assertEqual(self.source("WEN").count("{vdd}"), 4)
        self.assertEqual(self.source("REN")[2], "{t_line+2*period}")

    def test_din_moves_to_the_second_word_after_the_first_edge(self):
        self.assertEqual(self.source("DIN0"), ["PWL(0", "0", "{t_data+0*period-edge/2}", "0", "{t_data+0*period+edge/2}", "{vdd})"])
        self.assertEqual(self.source("DIN1"), ["PWL(0", "{vdd}", "{t_data+0*period-edge/2}", "{vdd}", "{t_data+0*period+edge/2}", "0)"])
        self.assertIn(".param t_stop = {t_cycle + 4 * period}", self.text)

    def test_written_rows_and_diagonals_probed(self):
        nodes = set(saved_nodes(self.text))
        expected = {f"v(xarray.xr{row}c{column}.{node})" for row in (0, 1) for column in range(16) for node in ("q", "qb")}
        expected |= {f"v({pattern.array_node(row, column, node)})" for row, column in pattern.PROBES for node in ("q", "qb")}
        self.assertEqual(nodes, expected)
        self.assertEqual(len(pattern.WRITE_READ_PROBES), len(set(pattern.WRITE_READ_PROBES)))

    def test_cards_fit_a_line(self):
        self.assertLessEqual(max(len(line) for line in self.text.split("\n")), 100)


class RetentionLow(unittest.TestCase):
    def test_state_check_on_a_whole_microsecond(self):
        schedule = pattern.retention_low()
        cycles = schedule.timed()
        self.assertEqual([cycle.addr for cycle in cycles if cycle.reads], [0, 15])
        self.assertAlmostEqual(cycles[-1].edge, 150.12e-6)
        self.assertAlmostEqual(pattern.state_check_time(schedule), 151e-6, delta=1e-12)
        self.assertAlmostEqual(schedule.stop, 151.5e-6, delta=1e-12)
        self.assertIn(".param tstop=0.0001515\n", pattern.netlist(schedule))


class Wake(unittest.TestCase):
    def test_release_just_after_the_edge(self):
        schedule = pattern.wake()
        text = pattern.netlist(schedule)
        points = pwl_points(text, "SLEEP")
        cycles = schedule.timed()
        releases = [last.edge + HOLD for last, cycle in zip(cycles, cycles[1:]) if last.sleep and not cycle.sleep]
        for release, known in zip(releases, [30.3e-9, 90.3e-9, 160.3e-9, 150.2803e-6]):
            self.assertAlmostEqual(release, known, delta=1e-15)
            self.assertEqual(level_at(points, release - RAMP), 1)
            self.assertAlmostEqual(level_at(points, release), 0.5)
            self.assertEqual(level_at(points, release + RAMP), 0)
        self.assertEqual(len(releases), 4)

    def test_ignored_write_leaves_the_model(self):
        schedule = pattern.wake()
        cycles = schedule.timed()
        samples = {round(when / PERIOD): word for when, word, _ in schedule.expected()}
        ignored = [index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.executes]
        self.assertEqual(len(ignored), 4)
        for index in ignored:
            read = cycles[index + 1]
            self.assertTrue(read.reads)
            self.assertEqual(read.addr, cycles[index].addr)
            self.assertEqual(samples[round((read.edge + PERIOD) / PERIOD)], pattern.checkerboard(read.addr))


class ParkedData(unittest.TestCase):
    def test_din_at_zero_volts_outside_writes_in_both_patterns(self):
        for build in (pattern.function, pattern.retention, pattern.wake, pattern.active_power):
            schedule = build()
            text = pattern.netlist(schedule)
            cycles = schedule.timed()
            for held in (0, 1):
                for bit in (0, 7, 15):
                    points = pwl_points(text, f"DIN{bit}", held)
                    with self.subTest(build.__name__, held=held, bit=bit):
                        self.assertEqual(points[0], (0.0, 0))
                        for cycle in cycles:
                            level = level_at(points, cycle.edge)
                            if cycle.ce and cycle.we:
                                self.assertEqual(level, ((cycle.din >> bit) & 1) ^ held)
                            else:
                                self.assertEqual(level, 0)

    def test_parked_level_between_data_levels(self):
        self.assertEqual(pattern.pwl([(0.0, None), (1e-9, 1), (3e-9, None)], "H", "L"),
                         "0 0 9.25e-10 0 1.075e-09 H 2.925e-09 H 3.075e-09 0")
        self.assertEqual(pattern.pwl([(0.0, 1), (2e-9, 0)]), "0 {vin} 1.925e-09 {vin} 2.075e-09 0")

    def test_read_only_schedule_keeps_din_parked(self):
        text = pattern.netlist(pattern.read_access())
        for bit in range(16):
            self.assertEqual(pwl_words(text, f"DIN{bit}")[1], ["0"])


class SleepEdgeWrite(unittest.TestCase):
    def test_write_on_the_edge_that_samples_sleep(self):
        for build in (pattern.retention, pattern.wake):
            with self.subTest(build.__name__):
                schedule = build()
                cycles = schedule.timed()
                first_sleep = next(index for index, cycle in enumerate(cycles) if cycle.sleep)
                write = cycles[first_sleep]
                self.assertTrue(write.writes)
                self.assertEqual(write.addr, pattern.SLEEP_WRITE_ROW)
                self.assertEqual(schedule.preload[write.addr], write.din ^ pattern.WORD_MASK)
                self.assertEqual(schedule.memory()[write.addr], pattern.checkerboard(write.addr))

    def test_wake_reads_the_sleep_edge_write_back(self):
        schedule = pattern.wake()
        cycles = schedule.timed()
        write = next(index for index, cycle in enumerate(cycles) if cycle.sleep)
        later = [cycle for cycle in cycles[write + 1:] if cycle.reads and cycle.addr == pattern.SLEEP_WRITE_ROW]
        self.assertTrue(later)
        samples = {round(when / PERIOD): word for when, word, _ in schedule.expected()}
        self.assertEqual(samples[round((later[0].edge + PERIOD) / PERIOD)], pattern.checkerboard(pattern.SLEEP_WRITE_ROW))


class Memory(unittest.TestCase):
    def test_last_word_written(self):
        schedule = pattern.Schedule("memory", preload={0: 0x1234, 1: 0x0F0F})
        schedule.write(0, 0xBEEF)
        schedule.write(1, 0x1111, executes=False)
        schedule.write(0, 0x0001)
        self.assertEqual(schedule.memory(), {0: 0x0001, 1: 0x0F0F})

    def test_held_spans_leave_out_each_write_cycle(self):
        schedule = pattern.Schedule("memory", preload={0: 0b01})
        schedule.idle()
        schedule.write(0, 0b10)
        schedule.idle(3)
        edge = schedule.timed()[1].edge
        stop = schedule.stop
        self.assertEqual(schedule.held_spans(0, 0, 0.0, stop), [(0.0, edge, 1), (edge + PERIOD, stop, 0)])
        self.assertEqual(schedule.held_spans(0, 1, 0.0, stop), [(0.0, edge, 0), (edge + PERIOD, stop, 1)])
        self.assertEqual(schedule.held_spans(0, 0, edge + 2 * PERIOD, stop), [(edge + 2 * PERIOD, stop, 0)])


class ActivePower(unittest.TestCase):
    def test_every_access_toggles_din_and_dout(self):
        schedule = pattern.active_power()
        accesses = [cycle for cycle in schedule.timed() if cycle.reads or cycle.writes]
        self.assertEqual(len(accesses), pattern.ACTIVE_CYCLES)
        writes = [cycle.din for cycle in accesses if cycle.writes]
        self.assertTrue(all(after == before ^ pattern.WORD_MASK for before, after in zip(writes, writes[1:])))
        reads = [word for _, word, read in schedule.expected() if read]
        self.assertEqual(len(reads), pattern.ACTIVE_CYCLES // 2)
        self.assertTrue(all(after == before ^ pattern.WORD_MASK for before, after in zip(reads, reads[1:])))

    def test_first_write_of_each_row_flips_every_cell(self):
        schedule = pattern.active_power()
        seen = set()
        for cycle in schedule.timed():
            if cycle.writes and cycle.addr not in seen:
                seen.add(cycle.addr)
                self.assertEqual(schedule.preload[cycle.addr], cycle.din ^ pattern.WORD_MASK)
        self.assertTrue(seen)


class CommandLine(unittest.TestCase):
    def run_generator(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "benches/pattern.py"), *arguments], capture_output=True, text=True)

    def test_committed_stimuli_are_current(self):
        for name in pattern.SCHEDULES:
            done = self.run_generator(name)
            self.assertEqual(done.returncode, 0, name)
            self.assertEqual(done.stdout, (ROOT / f"benches/{name}.stim").read_text(), name)

    def test_committed_array_stimuli_are_current(self):
        for name, path in (("array_read", "benches/array_read.ic"), ("array_write_read", "benches/array_write_read.stim")):
            done = self.run_generator(name)
            self.assertEqual(done.returncode, 0, name)
            self.assertEqual(done.stdout, (ROOT / path).read_text(), name)

    def test_output_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "read_access.stim"
            self.assertEqual(self.run_generator("read_access", "-o", str(path)).returncode, 0)
            self.assertEqual(path.read_text(), pattern.netlist(pattern.read_access()))

    def test_unknown_bench_fails(self):
        done = self.run_generator("nobench")
        self.assertNotEqual(done.returncode, 0)

    def test_changes_closer_than_a_ramp_fail(self):
        def schedule(squeeze):
            schedule = pattern.Schedule("tight")
            schedule.idle(addr=1, stray_address=True)
            # the next address lands half a ramp after the stray one
            schedule.idle(addr=3, at_setup=("addr",), gap=-squeeze * (PERIOD - HOLD - SETUP - RAMP / 2))
            return schedule

        self.assertEqual(len(schedule(0).levels("A0")), 3)
        with self.assertRaises(ValueError):
            schedule(1).levels("A0")


if __name__ == "__main__":
    unittest.main()
