import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pattern  # noqa: E402


def pwl_points(text, pin):
    match = re.search(rf"^V{pin}_SRC \S+ 0 PWL\((.*)\)$", text, re.M)
    words = match[1].replace("{vin}", "1").split()
    return [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]


def level_at(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (when - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


class Checkerboard(unittest.TestCase):
    def test_known_words(self):
        self.assertEqual(pattern.checkerboard(0), 0xAAAA)
        self.assertEqual(pattern.checkerboard(1), 0x5555)
        self.assertEqual(pattern.checkerboard(14), 0xAAAA)


class Function(unittest.TestCase):
    def setUp(self):
        self.schedule = pattern.function()
        self.text = pattern.netlist(self.schedule)

    def test_counts(self):
        cycles = self.schedule.timed()
        self.assertEqual(sum(cycle.writes for cycle in cycles), 32)
        self.assertEqual(sum(cycle.reads for cycle in cycles), 32)
        self.assertEqual(cycles[0].rstn, 0)

    def test_address_is_set_up_and_moves_after_hold(self):
        cycles = self.schedule.timed()
        write = next(cycle for cycle in cycles if cycle.writes and cycle.addr == 5)
        for bit in range(4):
            points = pwl_points(self.text, f"A{bit}")
            # settled a little after the setup point, and still there just before the hold time
            self.assertEqual(level_at(points, write.edge - pattern.SETUP + pattern.RAMP), (5 >> bit) & 1)
            self.assertEqual(level_at(points, write.edge + pattern.HOLD - pattern.RAMP), (5 >> bit) & 1)
            self.assertEqual(level_at(points, write.edge + pattern.HOLD + pattern.RAMP), (4 >> bit) & 1)

    def test_data_follows_each_write(self):
        cycles = self.schedule.timed()
        write = next(cycle for cycle in cycles if cycle.writes and cycle.addr == 3)
        word = sum(int(level_at(pwl_points(self.text, f"DIN{bit}"), write.edge)) << bit for bit in range(16))
        self.assertEqual(word, pattern.checkerboard(3))

    def test_clock_edges(self):
        points = pwl_points(self.text, "CLK")
        times = [time for time, _ in points]
        self.assertEqual(times, sorted(times))
        edge = self.schedule.timed()[4].edge
        self.assertAlmostEqual(level_at(points, edge), 0.5)
        self.assertEqual(level_at(points, edge + 2e-9), 1)
        self.assertEqual(level_at(points, edge + 6e-9), 0)

    def test_expected_words_hold_between_reads(self):
        samples = self.schedule.expected()
        reads = [word for _, word, read in samples if read]
        self.assertEqual(reads[:2], [pattern.checkerboard(0), pattern.checkerboard(1)])
        self.assertEqual(reads[16], pattern.checkerboard(0) ^ 0xFFFF)
        first_read = next(index for index, (_, _, read) in enumerate(samples) if read)
        self.assertEqual(samples[first_read + 16][1], pattern.checkerboard(15))


class Preload(unittest.TestCase):
    def test_ic_polarity(self):
        text = pattern.netlist(pattern.retention())
        # row 0, column 0 holds 0 and column 1 holds 1 in the checkerboard
        self.assertIn(".ic v(xdut.xarray.xr0c0.q)={(pattern == 1) ? vin : 0} v(xdut.xarray.xr0c0.qb)={(pattern == 0) ? vin : 0}", text)
        self.assertIn(".ic v(xdut.xarray.xr0c1.q)={(pattern == 0) ? vin : 0}", text)
        self.assertEqual(text.count(".ic "), 256)

    def test_read_before_data_fails(self):
        schedule = pattern.Schedule("bad")
        schedule.read(2)
        with self.assertRaises(ValueError):
            schedule.expected()


class Wake(unittest.TestCase):
    def test_release_just_after_the_edge(self):
        schedule = pattern.wake()
        text = pattern.netlist(schedule)
        points = pwl_points(text, "SLEEP")
        cycles = schedule.timed()
        releases = [cycles[index - 1].edge for index, cycle in enumerate(cycles) if "sleep" in cycle.at_hold]
        self.assertEqual(len(releases), 4)
        for release in releases:
            self.assertAlmostEqual(level_at(points, release + pattern.HOLD), 0.5)

    def test_ignored_write_leaves_the_model(self):
        schedule = pattern.wake()
        cycles = schedule.timed()
        samples = {round(when / pattern.PERIOD): word for when, word, _ in schedule.expected()}
        ignored = [index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.executes]
        self.assertEqual(len(ignored), 4)
        for index in ignored:
            read = cycles[index + 1]
            self.assertTrue(read.reads)
            self.assertEqual(read.addr, cycles[index].addr)
            self.assertEqual(samples[round((read.edge + pattern.PERIOD) / pattern.PERIOD)], pattern.checkerboard(read.addr))


class CommandLine(unittest.TestCase):
    def test_committed_stimuli_are_current(self):
        for name in pattern.SCHEDULES:
            done = subprocess.run([sys.executable, str(ROOT / "benches/pattern.py"), name], capture_output=True, text=True, check=True)
            self.assertEqual(done.stdout, (ROOT / f"benches/{name}.stim").read_text(), name)

    def test_unknown_bench_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "benches/pattern.py"), "nobench"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_changes_closer_than_a_ramp_fail(self):
        schedule = pattern.Schedule("tight")
        schedule.idle(addr=1)
        # the next setup point lands half a ramp after the previous hold point
        schedule.idle(addr=3, gap=-(pattern.PERIOD - pattern.HOLD - pattern.SETUP - pattern.RAMP / 2))
        with self.assertRaises(ValueError):
            schedule.levels("A0")


if __name__ == "__main__":
    unittest.main()
