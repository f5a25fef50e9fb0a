import bisect
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import pattern  # noqa: E402

VDD = 1.2
BAND = 0.020
LEVEL = 0.4375


def write_waves(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    Path(path).write_text(text)


def write_all(path, columns):
    """As 'wrdata file all' writes: bare vector names, and the scale once more among the vectors."""
    bare = {(name[2:-1] if name.startswith("v(") else name): values for name, values in columns.items()}
    names = list(bare) + ["time"]
    rows = zip(*(bare[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    Path(path).write_text(text)


def write_log(folder, *seconds):
    lines = ["Note: transient run", "Reference value :  1.00000e-07"]
    for value in seconds:
        lines += [f"Total analysis time (seconds) = {value}", "Total elapsed time (seconds) = 99.5"]
    Path(folder, "run.log").write_text("\n".join(lines) + "\n")


def write_params(folder, name, **values):
    Path(folder, f"{name}.params").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count)] + [stop]


def picoseconds(time):
    return round(time * 1e12)


def timeline(spans, corners=()):
    """Sorted times on a picosecond grid: (start, stop, step) spans plus single corner points."""
    points = {picoseconds(time) for time in corners}
    for start, stop, step in spans:
        points.update(range(picoseconds(start), picoseconds(stop) + 1, picoseconds(step)))
        points.add(picoseconds(stop))
    return [point * 1e-12 for point in sorted(points)]


def linear(times, corners):
    """Piecewise linear through (time, value) corners, flat outside them."""
    starts = [time for time, _ in corners]
    values = []
    for time in times:
        index = bisect.bisect_right(starts, time)
        if index == 0:
            values.append(corners[0][1])
        elif index == len(corners):
            values.append(corners[-1][1])
        else:
            (t0, v0), (t1, v1) = corners[index - 1], corners[index]
            values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def ramp(times, changes, low=0.0, high=VDD, width=50e-12):
    """A logic wave that starts at changes[0][1] and moves over width from each later (time, level)."""
    corners = [(0.0, high if changes[0][1] else low)]
    for when, wanted in changes[1:]:
        corners += [(when, corners[-1][1]), (when + width, high if wanted else low)]
    return linear(times, corners)


def dout_columns(schedule, times, held=0, delay=2e-9, override=None):
    """DOUT waves that take each read word at edge + delay. override(bit, when, value) may change a bit."""
    offset = pattern.SAMPLE_BEFORE_EDGE - pattern.PERIOD + delay
    reads = [(when + offset, word ^ (0xFFFF * held)) for when, word, read in schedule.expected() if read]
    columns = {}
    for bit in range(16):
        changes = [(0.0, 0)] + [(when, (word >> bit) & 1) for when, word in reads]
        values = ramp(times, changes)
        if override:
            values = [override(bit, time, value) for time, value in zip(times, values)]
        columns[f"v(dout{bit})"] = values
    return columns


def cell_columns(schedule, times, held, cells, margins=None, node=pattern.cell_node):
    """Q and QB of each cell around VDD / 2. margins maps a cell to (time, signed margin) corners,
    positive while the cell holds its preload or the word last written to its row, and the others
    hold a full VDD. A written cell flips half a period after its write's clock edge."""
    margins = margins or {}
    columns = {}
    writes = [cycle for cycle in schedule.timed() if cycle.writes]
    for row, column in cells:
        flips = [(cycle.edge + pattern.PERIOD / 2, (cycle.din >> column) & 1) for cycle in writes if cycle.addr == row]
        stored = [(schedule.preload[row] >> column) & 1] * len(times)
        for index, time in enumerate(times):
            for edge, bit in flips:
                if time >= edge:
                    stored[index] = bit
        track = linear(times, margins[row, column]) if (row, column) in margins else [VDD] * len(times)
        signs = [1 if bit ^ held else -1 for bit in stored]
        columns[node(row, column, "q")] = [VDD / 2 + sign * margin / 2 for sign, margin in zip(signs, track)]
        columns[node(row, column, "qb")] = [VDD / 2 - sign * margin / 2 for sign, margin in zip(signs, track)]
    return columns


def write_corners(schedule):
    """Times around each write, so that a coarse grid still draws its cells' flips."""
    return [cycle.edge + step * pattern.PERIOD / 2 for cycle in schedule.timed() if cycle.writes for step in range(3)]


def extracted_array_node(row, column, node="q"):
    return measure.extracted_name(pattern.array_node(row, column, node))


def dip(low, at, width=10e-6):
    return [(0.0, VDD), (at - width, VDD), (at, low), (at + width, VDD)]


def flip(at, low=-0.8):
    return [(0.0, VDD), (at, VDD), (at + 0.1e-6, low)]


EVERY_CELL = [(row, column) for row in range(16) for column in range(16)]


class Load(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.load("/nonexistent/function.dat")

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bad.dat"
            path.write_text("time v(a)\n0 1\n1e-9 x\n")
            with self.assertRaises(measure.MeasureError):
                measure.load(path)
            path.write_text("time v(a)\n0 1\n1e-9\n")
            with self.assertRaises(measure.MeasureError):
                measure.load(path)
            path.write_text("v(a) time\n0 1\n1e-9 2\n")
            with self.assertRaises(measure.MeasureError):
                measure.load(path)

    def test_interpolation_and_average(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.dat"
            write_waves(path, {"time": [0, 1e-9, 3e-9], "v(a)": [0, 1, 3]})
            waves = measure.load(path)
            self.assertAlmostEqual(waves.at("v(a)", 2e-9), 2)
            self.assertAlmostEqual(waves.average("v(a)", 1e-9, 3e-9), 2)
            self.assertEqual(waves.crossings("v(a)", 0.5), [(0.5e-9, 1)])
            with self.assertRaises(measure.MeasureError):
                waves.at("v(a)", 4e-9)
            with self.assertRaises(measure.MeasureError):
                waves.at("v(b)", 1e-9)

    def test_bare_and_probed_names_are_one_vector(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "all.dat"
            write_all(path, {"time": [0, 2e-9], "v(Dout3)": [0, 1.2], "xdut.xarray.xr2c5.qb": [1.2, 0], "ivdd": [1e-6, 3e-6]})
            waves = measure.load(path)
            for name in ("v(dout3)", "dout3", "DOUT3"):
                self.assertAlmostEqual(waves.at(name, 1e-9), 0.6, msg=name)
            self.assertAlmostEqual(waves.at("v(xdut.xarray.xr2c5.qb)", 0.5e-9), 0.9)
            self.assertAlmostEqual(waves.at("ivdd", 1e-9), 2e-6)


class Params(unittest.TestCase):
    def test_held_pattern(self):
        with tempfile.TemporaryDirectory() as folder:
            for held in (0, 1):
                write_params(folder, "function", pattern=held)
                self.assertEqual(measure.held_pattern(folder, "function"), held)

    def test_missing_or_odd_pattern_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.held_pattern(folder, "function")
            for text in ("level_v = 0.44\n", "pattern = 2\n", "pattern = 0.5\n", "pattern = -1\n", "pattern = $&pattern_run\n",
                         "pattern\n"):
                Path(folder, "function.params").write_text(text)
                with self.assertRaises(measure.MeasureError, msg=text):
                    measure.held_pattern(folder, "function")


class CpuSeconds(unittest.TestCase):
    def test_known_sum_of_two_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, 61.25, 8.5)
            self.assertAlmostEqual(measure.cpu_seconds(folder), 69.75, places=9)
            write_log(folder, 0.125)
            self.assertAlmostEqual(measure.cpu_seconds(folder), 0.125, places=9)

    def test_missing_or_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.cpu_seconds(folder)
            texts = ["Note: transient run\nTotal elapsed time (seconds) = 99.5\n",
                     "Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 3.1.4\n",
                     "Total analysis time (seconds) = \n",
                     "Total analysis time (seconds) = 12.5 s\n",
                     "Total analysis time (seconds) = nan\n",
                     "Total analysis time (seconds) = -4.0\n"]
            for text in texts:
                Path(folder, "run.log").write_text(text)
                with self.assertRaises(measure.MeasureError, msg=text):
                    measure.cpu_seconds(folder)


class Function(unittest.TestCase):
    SAMPLES = 17

    def setUp(self):
        self.schedule = pattern.function()
        self.times = grid(self.schedule.stop, 0.1e-9)
        self.folder = tempfile.TemporaryDirectory()
        write_params(self.folder.name, "function", pattern=0)
        write_log(self.folder.name, 42.5)

    def tearDown(self):
        self.folder.cleanup()

    def run_with(self, columns):
        write_waves(Path(self.folder.name) / "function.dat", {"time": self.times} | columns)
        return measure.function_figures(self.folder.name, VDD)

    def test_clean_readback(self):
        self.assertEqual(len(self.schedule.expected()), self.SAMPLES)
        figures = self.run_with(dout_columns(self.schedule, self.times))
        self.assertEqual(figures, {"errors": 0, "reads_checked": 16, "cpu_s": 42.5})

    def test_inverse_read_as_declared(self):
        write_params(self.folder.name, "function", pattern=1)
        self.assertEqual(self.run_with(dout_columns(self.schedule, self.times, held=1))["errors"], 0)

    def test_wrong_pattern_counts_every_sample(self):
        for declared, held in ((0, 1), (1, 0)):
            with self.subTest(declared=declared):
                write_params(self.folder.name, "function", pattern=declared)
                self.assertEqual(self.run_with(dout_columns(self.schedule, self.times, held=held))["errors"], 16 * self.SAMPLES)

    def test_dout_holds_row_one_through_the_write_of_row_zero(self):
        cycles = self.schedule.timed()
        write = cycles[18]
        self.assertTrue(write.writes and write.addr == 0)

        # DOUT that shows the written word right after the write edge
        def follow(bit, time, value):
            inside = write.edge + 2e-9 < time < write.edge + pattern.PERIOD + 2e-9
            return VDD * ((pattern.checkerboard(0) >> bit) & 1) if inside else value

        self.assertEqual(self.run_with(dout_columns(self.schedule, self.times, override=follow))["errors"], 16)

    def test_one_wrong_bit_in_one_read(self):
        read = [cycle for cycle in self.schedule.timed() if cycle.reads][5]

        def flip_bit(bit, time, value):
            inside = read.edge + 2.1e-9 < time < read.edge + pattern.PERIOD + 1e-9
            return VDD - value if bit == 3 and inside else value

        self.assertEqual(self.run_with(dout_columns(self.schedule, self.times, override=flip_bit))["errors"], 1)

    def test_swapped_bits(self):
        columns = dout_columns(self.schedule, self.times)
        columns["v(dout0)"], columns["v(dout1)"] = columns["v(dout1)"], columns["v(dout0)"]
        self.assertEqual(self.run_with(columns)["errors"], 2 * self.SAMPLES)

    def test_half_level_is_wrong(self):
        def middle(bit, time, value):
            return VDD / 2 if bit == 7 else value

        self.assertEqual(self.run_with(dout_columns(self.schedule, self.times, override=middle))["errors"], self.SAMPLES)

    def test_missing_vector_fails(self):
        columns = dout_columns(self.schedule, self.times)
        del columns["v(dout15)"]
        with self.assertRaises(measure.MeasureError):
            self.run_with(columns)

    def test_missing_or_garbled_inputs_fail(self):
        columns = dout_columns(self.schedule, self.times)
        breakages = {
            "no parameters": lambda: Path(self.folder.name, "function.params").unlink(),
            "pattern 2": lambda: write_params(self.folder.name, "function", pattern=2),
            "no log": lambda: Path(self.folder.name, "run.log").unlink(),
            "no analysis time": lambda: Path(self.folder.name, "run.log").write_text("Note: transient run\n"),
            "garbled analysis time": lambda: Path(self.folder.name, "run.log").write_text("Total analysis time (seconds) = 4x2\n"),
        }
        for name, damage in breakages.items():
            with self.subTest(name):
                write_params(self.folder.name, "function", pattern=0)
                write_log(self.folder.name, 42.5)
                damage()
                with self.assertRaises(measure.MeasureError):
                    self.run_with(columns)

    def test_command_line(self):
        command = [sys.executable, str(ROOT / "benches/measure.py"), "function", "--folder", self.folder.name, "--vdd", "1.2"]
        done = subprocess.run(command, capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("no such waveform file", done.stderr)
        write_waves(Path(self.folder.name) / "function.dat", {"time": self.times} | dout_columns(self.schedule, self.times))
        done = subprocess.run(command, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.split("\n"), ["errors = 0", "reads_checked = 16", "cpu_s = 42.5", ""])


class HoldBench:
    """A sleep, a rail held at LEVEL through the stopped clock, and a wake, written as the deck would."""

    name = "retention"

    def setUp(self):
        self.schedule = pattern.SCHEDULES[self.name]()
        cycles = self.schedule.timed()
        self.wake_edge = cycles[8].edge
        # DIS is high from the edge that enters DISCHARGE to the one that enters RETAIN
        self.dis_rise = cycles[3].edge + 0.5e-9
        self.dis_fall = cycles[7].edge + 0.5e-9
        self.spans = [(0, 120e-9, 0.1e-9), (0, self.schedule.stop, 0.1e-6),
                      (self.wake_edge - 40e-9, cycles[-1].edge + pattern.PERIOD, 0.1e-9)]
        self.folder = tempfile.TemporaryDirectory()
        write_params(self.folder.name, self.name, level_v=LEVEL, pattern=0)
        write_log(self.folder.name, 812.5)

    def tearDown(self):
        self.folder.cleanup()

    def settling(self, start=0.50, slope=2e3, low=LEVEL - 0.010, final=LEVEL + 0.002):
        """VCELL from start at the end of DISCHARGE down at slope (V/s) to low, then up to final."""
        bottom = self.dis_fall + (start - low) / slope
        return [(0.0, VDD), (self.dis_rise, VDD), (self.dis_fall, start), (bottom, low), (bottom + 10e-6, final),
                (self.wake_edge, final), (self.wake_edge + 20e-9, VDD)]

    def entry(self, start=0.50, slope=2e3):
        return self.dis_fall + (start - LEVEL - BAND) / slope

    def rail_columns(self, times, rail):
        dis = [(0.0, 0.0), (self.dis_rise - 25e-12, 0.0), (self.dis_rise + 25e-12, VDD),
               (self.dis_fall - 25e-12, VDD), (self.dis_fall + 25e-12, 0.0)]
        return {"vcell": linear(times, rail), "dis": linear(times, dis)}

    def check_rail(self, figures, start=0.50, slope=2e3):
        self.assertAlmostEqual(figures["settled_hold_us"], (self.wake_edge - self.entry(start, slope)) * 1e6, delta=1e-6)
        self.assertAlmostEqual(figures["rail_after_discharge_v"], start, delta=1e-9)
        self.assertAlmostEqual(figures["rail_min_v"], LEVEL - 0.010, delta=1e-9)
        self.assertAlmostEqual(figures["level_error_mv"], 2.0, delta=1e-6)
        self.assertAlmostEqual(figures["overshoot_mv"], 12.0, delta=1e-6)
        self.assertEqual(figures["level_v"], LEVEL)

    def write_params(self, **values):
        write_params(self.folder.name, self.name, **({"level_v": LEVEL, "pattern": 0} | values))


class Retention(HoldBench, unittest.TestCase):
    def write(self, held=0, rail=None, margins=None, override=None):
        margins = margins or {}
        corners = [time for track in margins.values() for time, _ in track] + [time for time, _ in rail or self.settling()]
        times = timeline(self.spans, corners + write_corners(self.schedule))
        columns = {"time": times} | dout_columns(self.schedule, times, held, override=override)
        columns |= self.rail_columns(times, rail or self.settling())
        columns |= cell_columns(self.schedule, times, held, pattern.PROBES, margins)
        write_all(Path(self.folder.name) / "retention.dat", columns)

    def figures(self):
        return measure.retention_figures(self.folder.name, VDD)

    def test_known_figures_in_either_pattern(self):
        for held in (0, 1):
            with self.subTest(held=held):
                self.write_params(pattern=held)
                self.write(held, margins={(4, 4): dip(0.35, 100e-6)})
                figures = self.figures()
                self.assertEqual(figures["errors"], 0)
                self.check_rail(figures)
                self.assertAlmostEqual(figures["margin_mv"], 350, delta=1e-6)
                self.assertEqual(figures["cpu_s"], 812.5)

    def test_worst_probe_first_or_last(self):
        first, last = pattern.PROBES[0], pattern.PROBES[-1]
        for worse, better in ((first, last), (last, first)):
            with self.subTest(worse=worse):
                self.write(margins={worse: dip(0.15, 60e-6), better: dip(0.25, 120e-6)})
                self.assertAlmostEqual(self.figures()["margin_mv"], 150, delta=1e-6)

    def test_flipped_probe_is_negative(self):
        # (5, 5) holds 0 and (5, 10) holds 1
        for cell in ((5, 5), (5, 10)):
            with self.subTest(cell=cell):
                self.write(margins={cell: flip(100e-6)})
                figures = self.figures()
                self.assertAlmostEqual(figures["margin_mv"], -800, delta=1e-6)
                self.assertEqual(figures["errors"], 0)

    def test_wrong_pattern_counts_every_bit(self):
        for declared, held in ((0, 1), (1, 0)):
            with self.subTest(declared=declared):
                self.write_params(pattern=declared)
                self.write(held)
                figures = self.figures()
                self.assertEqual(figures["errors"], 16 * 16)
                self.assertAlmostEqual(figures["margin_mv"], -1200, delta=1e-6)

    def test_one_wrong_bit(self):
        read = [cycle for cycle in self.schedule.timed() if cycle.reads][9]

        def wrong(bit, time, value):
            inside = read.edge + 2.1e-9 < time < read.edge + pattern.PERIOD + 1e-9
            return VDD - value if bit == 12 and inside else value

        self.write(override=wrong)
        self.assertEqual(self.figures()["errors"], 1)

    def test_hold_counts_from_the_last_entry(self):
        # the rail leaves the band at 60 us and comes back 1 us later
        rail = self.settling()[:4] + [(self.settling()[3][0] + 10e-6, LEVEL), (60e-6, LEVEL), (60.5e-6, LEVEL + 0.05),
                                       (61.5e-6, LEVEL), (self.wake_edge, LEVEL), (self.wake_edge + 20e-9, VDD)]
        self.write(rail=rail)
        figures = self.figures()
        back = 60.5e-6 + 1e-6 * 0.03 / 0.05
        self.assertAlmostEqual(figures["settled_hold_us"], (self.wake_edge - back) * 1e6, delta=1e-6)
        self.assertAlmostEqual(figures["overshoot_mv"], 60, delta=1e-6)

    def test_rail_that_never_settles(self):
        self.write(rail=[(0.0, VDD), (self.dis_rise, VDD), (self.dis_fall, 0.70), (self.wake_edge, 0.70),
                         (self.wake_edge + 20e-9, VDD)])
        figures = self.figures()
        self.assertEqual(figures["settled_hold_us"], 0)
        self.assertAlmostEqual(figures["level_error_mv"], 262.5, delta=1e-6)

    def test_missing_or_garbled_inputs_fail(self):
        self.write()
        breakages = {
            "no parameters": lambda: Path(self.folder.name, "retention.params").unlink(),
            "no pattern": lambda: write_params(self.folder.name, "retention", level_v=LEVEL),
            "pattern 2": lambda: self.write_params(pattern=2),
            "garbled level": lambda: Path(self.folder.name, "retention.params").write_text("level_v = $&level_v\npattern = 0\n"),
            "no log": lambda: Path(self.folder.name, "run.log").unlink(),
            "no analysis time": lambda: Path(self.folder.name, "run.log").write_text("Note: transient run\n"),
            "garbled analysis time": lambda: Path(self.folder.name, "run.log").write_text("Total analysis time (seconds) = ?\n"),
            "no waves": lambda: Path(self.folder.name, "retention.dat").rename(Path(self.folder.name, "retention_0.dat")),
        }
        for name, damage in breakages.items():
            with self.subTest(name):
                self.write_params()
                write_log(self.folder.name, 812.5)
                if not Path(self.folder.name, "retention.dat").exists():
                    Path(self.folder.name, "retention_0.dat").rename(Path(self.folder.name, "retention.dat"))
                damage()
                with self.assertRaises(measure.MeasureError):
                    self.figures()

    # every bad input is a MeasureError, which the command line prints as one line
    def test_missing_level_fails_cleanly(self):
        self.write()
        write_params(self.folder.name, "retention", pattern=0)
        with self.assertRaises(measure.MeasureError):
            self.figures()


class RetentionLow(HoldBench, unittest.TestCase):
    name = "retention_low"
    CHECK = 151e-6

    def write(self, held=0, margins=None, cell_times=None):
        times = timeline(self.spans, [time for time, _ in self.settling()])
        columns = {"time": times} | dout_columns(self.schedule, times, held)
        columns |= self.rail_columns(times, self.settling())
        write_waves(Path(self.folder.name) / "retention_low.dat", columns)
        # the deck's linearized grid runs half a microsecond past the state check
        cell_times = cell_times or grid(self.CHECK + 0.5e-6, 1e-6)
        write_all(Path(self.folder.name) / "retention_low_cells.dat",
                  {"time": cell_times} | cell_columns(self.schedule, cell_times, held, EVERY_CELL, margins))

    def figures(self):
        return measure.retention_low_figures(self.folder.name, VDD)

    def test_state_check_time(self):
        self.assertAlmostEqual(pattern.state_check_time(self.schedule), self.CHECK, delta=1e-12)

    def test_clean_hold_in_either_pattern(self):
        for held in (0, 1):
            with self.subTest(held=held):
                self.write_params(pattern=held)
                self.write(held, margins={(7, 3): dip(0.30, 100e-6)})
                figures = self.figures()
                self.assertEqual((figures["errors"], figures["lost_cells"], figures["read_errors"]), (0, 0, 0))
                self.check_rail(figures)
                self.assertAlmostEqual(figures["margin_mv"], 300, delta=1e-6)
                self.assertEqual(figures["cpu_s"], 812.5)

    def test_worst_cell_first_or_last(self):
        for worse, better in (((0, 0), (15, 15)), ((15, 15), (0, 0))):
            with self.subTest(worse=worse):
                self.write(margins={worse: dip(0.20, 50e-6), better: dip(0.40, 90e-6)})
                self.assertAlmostEqual(self.figures()["margin_mv"], 200, delta=1e-6)

    def test_one_flipped_cell(self):
        # (9, 2) holds 1 and (9, 3) holds 0
        for cell in ((9, 2), (9, 3)):
            with self.subTest(cell=cell):
                self.write(margins={cell: flip(140e-6)})
                figures = self.figures()
                self.assertEqual((figures["lost_cells"], figures["read_errors"], figures["errors"]), (1, 0, 1))
                self.assertAlmostEqual(figures["margin_mv"], -800, delta=1e-6)

    def test_cells_are_judged_at_the_state_check(self):
        # a cell that recovers before the check is kept, one held but weak at the check is lost, and
        # one that flips after the check is kept
        margins = {(2, 2): [(0.0, VDD), (120e-6, VDD), (121e-6, -0.5), (130e-6, VDD)],
                   (3, 8): [(0.0, VDD), (145e-6, VDD), (150e-6, 0.55)],
                   (4, 8): [(0.0, VDD), (145e-6, VDD), (150e-6, 0.65)],
                   (5, 8): [(0.0, VDD), (self.CHECK, VDD), (self.CHECK + 0.5e-6, -0.9)]}
        self.write(margins=margins)
        figures = self.figures()
        self.assertEqual(figures["lost_cells"], 1)
        self.assertAlmostEqual(figures["margin_mv"], -500, delta=1e-6)

    def test_wrong_pattern_counts_every_cell_and_bit(self):
        for declared, held in ((0, 1), (1, 0)):
            with self.subTest(declared=declared):
                self.write_params(pattern=declared)
                self.write(held)
                figures = self.figures()
                self.assertEqual((figures["lost_cells"], figures["read_errors"], figures["errors"]), (256, 32, 288))

    def test_missing_or_garbled_inputs_fail(self):
        folder = Path(self.folder.name)
        breakages = {
            "no cells file": lambda: (folder / "retention_low_cells.dat").unlink(),
            "no point at the check": lambda: self.write(cell_times=[time + 0.5e-6 for time in grid(self.CHECK - 1e-6, 1e-6)]),
            "no parameters": lambda: (folder / "retention_low.params").unlink(),
            "pattern 2": lambda: self.write_params(pattern=2),
            "no log": lambda: (folder / "run.log").unlink(),
            "no analysis time": lambda: (folder / "run.log").write_text("Note: transient run\n"),
        }
        for name, damage in breakages.items():
            with self.subTest(name):
                self.write()
                self.write_params()
                write_log(self.folder.name, 812.5)
                damage()
                with self.assertRaises(measure.MeasureError):
                    self.figures()


class Wake(unittest.TestCase):
    RELEASES = [30.3e-9, 90.3e-9, 160.3e-9, 150.2803e-6]

    def setUp(self):
        self.schedule = pattern.wake()
        self.cycles = self.schedule.timed()
        self.releases = measure.releases(self.schedule)
        # the edge after each release turns the header on
        self.wake_edges = [next(cycle.edge for cycle in self.cycles if cycle.edge > release) for release in self.releases]
        self.times = timeline([(0, 300e-9, 0.1e-9), (0, self.schedule.stop, 0.1e-6),
                               (self.cycles[-5].edge - 20e-9, self.schedule.stop, 0.1e-9)])
        self.folder = tempfile.TemporaryDirectory()
        write_log(self.folder.name, 455.0)

    def tearDown(self):
        self.folder.cleanup()

    def rail(self, restores):
        """VCELL at LEVEL from a nanosecond after each sleep entry, crossing VDD - 30 mV restore after its wake edge."""
        entries = [cycle.edge for last, cycle in zip(self.cycles, self.cycles[1:]) if cycle.sleep and not last.sleep]
        corners = [(0.0, VDD)]
        for entry, wake_edge, restore in zip(entries, self.wake_edges, restores):
            if restore is None:
                continue
            corners += [(entry + 1e-9, VDD), (entry + 2e-9, LEVEL), (wake_edge + 0.5e-9, LEVEL),
                        (wake_edge + restore - 1e-9, VDD - 0.06), (wake_edge + restore + 1e-9, VDD)]
        return corners

    def write(self, delays, override=None, margins=None, ready=True, restores=None, rail=None):
        restores = restores or [6e-9] * 4
        columns = {"time": self.times} | dout_columns(self.schedule, self.times, override=override)
        columns["v(sleep)"] = ramp(self.times, [(when - 25e-12, level) for when, level in self.schedule.levels("SLEEP")])
        columns["v(clk)"] = ramp(self.times, [(when - 25e-12, level) for when, level in self.schedule.clock_levels()])
        columns["vcell"] = linear(self.times, rail or self.rail(restores))
        # READY falls a nanosecond after the edge that samples SLEEP and rises delay after the release
        entries = [cycle.edge + 1e-9 for last, cycle in zip(self.cycles, self.cycles[1:]) if cycle.sleep and not last.sleep]
        changes = [(0, 1)]
        for entry, release, delay in zip(entries, self.releases, delays):
            changes += [(entry, 0), (release + delay - 25e-12, 1)]
        columns["v(ready)"] = ramp(self.times, sorted(changes)) if ready else [0.0] * len(self.times)
        columns |= cell_columns(self.schedule, self.times, 0, pattern.PROBES, margins)
        write_all(Path(self.folder.name) / "wake.dat", columns)
        return measure.wake_figures(self.folder.name, VDD)

    def test_releases_from_the_schedule(self):
        self.assertEqual(len(self.releases), 4)
        for found, known in zip(self.releases, self.RELEASES):
            self.assertAlmostEqual(found, known, delta=1e-15)
        retention = pattern.retention()
        self.assertEqual(len(measure.releases(retention)), 1)
        self.assertAlmostEqual(measure.releases(retention)[0], 150.089e-6, delta=1e-15)
        self.assertEqual(measure.releases(pattern.sleep_current()), [])

    def test_worst_release_in_either_order(self):
        for delays in ([19e-9, 12e-9, 13e-9, 14e-9], [12e-9, 13e-9, 14e-9, 21e-9]):
            with self.subTest(delays=delays):
                figures = self.write(delays)
                self.assertAlmostEqual(figures["wake_ns"], max(delays) * 1e9, delta=0.06)
                self.assertEqual(figures["releases"], 4)
                self.assertEqual((figures["first_read_errors"], figures["dout_errors"]), (0, 0))
                self.assertAlmostEqual(figures["margin_mv"], 1200, delta=1e-6)
                self.assertEqual(figures["cpu_s"], 455.0)

    def test_known_restore_and_margin(self):
        # READY rises 20.2 ns after each release, half a nanosecond after the second edge
        figures = self.write([20.2e-9] * 4, restores=[7e-9, 5e-9, 6e-9, 4e-9])
        self.assertAlmostEqual(figures["restore_ns"], 7.0, delta=0.01)
        self.assertAlmostEqual(figures["restore_margin_ns"], 3.0, delta=0.01)

    def test_worst_restore_in_either_order(self):
        for restores in ([7.5e-9, 4e-9, 5e-9, 4e-9], [4e-9, 5e-9, 4e-9, 7.5e-9]):
            with self.subTest(restores=restores):
                figures = self.write([20.2e-9] * 4, restores=restores)
                self.assertAlmostEqual(figures["restore_ns"], 7.5, delta=0.01)
                self.assertAlmostEqual(figures["restore_margin_ns"], 2.5, delta=0.01)

    def test_margin_to_the_edge_that_raises_ready(self):
        # READY one cycle later on the last release leaves that rail a cycle more
        figures = self.write([20.2e-9, 20.2e-9, 20.2e-9, 30.2e-9], restores=[6e-9, 6e-9, 6e-9, 11e-9])
        self.assertAlmostEqual(figures["restore_ns"], 11.0, delta=0.01)
        self.assertAlmostEqual(figures["restore_margin_ns"], 4.0, delta=0.01)

    def test_rail_restored_after_ready_is_negative(self):
        figures = self.write([20.2e-9] * 4, restores=[6e-9, 12.5e-9, 6e-9, 6e-9])
        self.assertAlmostEqual(figures["restore_ns"], 12.5, delta=0.01)
        self.assertAlmostEqual(figures["restore_margin_ns"], -2.5, delta=0.01)

    def test_rail_that_never_left(self):
        figures = self.write([20.2e-9] * 4, restores=[None, None, 5e-9, None])
        self.assertAlmostEqual(figures["restore_ns"], 5.0, delta=0.01)
        self.assertAlmostEqual(figures["restore_margin_ns"], 5.0, delta=0.01)

    def test_rail_that_never_restores_fails(self):
        entry = self.cycles[-7].edge
        stuck = [(0.0, VDD), (entry, VDD), (entry + 1e-9, LEVEL), (self.schedule.stop, VDD - 0.04)]
        with self.assertRaises(measure.MeasureError):
            self.write([20.2e-9] * 4, rail=stuck)

    def test_write_taken_before_ready(self):
        first_read = self.cycles[11]
        self.assertTrue(first_read.reads and not self.cycles[10].executes)

        # DOUT shows the word of the write that should have been ignored
        def written(bit, time, value):
            inside = first_read.edge + 2.1e-9 < time < first_read.edge + pattern.PERIOD + 1e-9
            return VDD * ((self.cycles[10].din >> bit) & 1) if inside else value

        figures = self.write([15e-9] * 4, override=written)
        self.assertEqual((figures["first_read_errors"], figures["dout_errors"]), (16, 16))

    def test_margin_of_the_worst_probe(self):
        first, last = pattern.PROBES[0], pattern.PROBES[-1]
        for worse, better in ((first, last), (last, first)):
            with self.subTest(worse=worse):
                figures = self.write([15e-9] * 4, margins={worse: dip(0.42, 100e-6), better: dip(0.61, 50e-6)})
                self.assertAlmostEqual(figures["margin_mv"], 420, delta=1e-6)

    def test_ready_that_never_rises_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.write([15e-9] * 4, ready=False)

    def test_missing_inputs_fail(self):
        Path(self.folder.name, "run.log").unlink()
        with self.assertRaises(measure.MeasureError):
            self.write([15e-9] * 4)
        write_log(self.folder.name, 455.0)
        self.write([15e-9] * 4)
        path = Path(self.folder.name) / "wake.dat"
        lines = path.read_text().split("\n")
        names = lines[0].split()
        keep = [index for index, name in enumerate(names) if name not in ("vcell", "xdut.vcell")]
        path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines if line.strip()) + "\n")
        with self.assertRaises(measure.MeasureError):
            measure.wake_figures(self.folder.name, VDD)


class Discharge(unittest.TestCase):
    RISE, RELEASE, STOP = 40.3e-9, 20.0403e-6, 30.0403e-6

    def setUp(self):
        self.schedule = pattern.Schedule("discharge", preload={row: pattern.checkerboard(row) for row in range(16)})
        self.folder = tempfile.TemporaryDirectory()
        write_params(self.folder.name, "discharge", level_v=LEVEL)
        write_log(self.folder.name, 14.5)

    def tearDown(self):
        self.folder.cleanup()

    def rail(self, low=LEVEL - 0.008, at=5e-6, final=LEVEL - 0.002):
        """VCELL down from VDD to 0.47 V in 40 ns, to low at at, and on to final a microsecond later."""
        return [(0.0, VDD), (self.RISE, VDD), (self.RISE + 40e-9, 0.47), (at, low), (at + 1e-6, final), (self.STOP, final)]

    def write(self, rail=None, stuck=0.39e-6, settled=0.38e-6, margins=None, dis=True, release=True):
        rail = rail or self.rail()
        corners = [time for time, _ in rail] + [time for track in (margins or {}).values() for time, _ in track]
        times = timeline([(0, 1e-6, 1e-9), (0, self.STOP, 0.1e-6), (self.RELEASE - 0.1e-6, self.RELEASE + 0.1e-6, 1e-9)], corners)
        changes = [(0.0, 0)] + ([(self.RISE, 1)] if dis else []) + ([(self.RELEASE, 0)] if dis and release else [])
        # about a microamp more while the clamp pulls the rail down
        current = [(0.0, 1.2e-6), (self.RISE, 1.2e-6), (self.RISE + 1e-9, 1e-6), (1e-6, stuck), (self.RELEASE, stuck),
                   (self.RELEASE + 1e-6, settled), (self.STOP, settled)]
        columns = {"time": times, "vcell": linear(times, rail), "dis": ramp(times, changes), "ivddr": linear(times, current)}
        columns |= cell_columns(self.schedule, times, 0, pattern.PROBES, margins, pattern.array_node)
        write_all(Path(self.folder.name) / "discharge.dat", columns)
        return measure.discharge_figures(self.folder.name, VDD)

    def test_known_figures(self):
        figures = self.write()
        self.assertAlmostEqual(figures["rail_min_v"], LEVEL - 0.008, delta=1e-9)
        self.assertAlmostEqual(figures["below_level_mv"], 8.0, delta=1e-6)
        self.assertAlmostEqual(figures["ivddr_stuck_ua"], 0.39, delta=1e-6)
        self.assertAlmostEqual(figures["ivddr_settled_ua"], 0.38, delta=1e-6)
        self.assertAlmostEqual(figures["stuck_excess_na"], 10.0, delta=1e-6)
        self.assertAlmostEqual(figures["margin_mv"], 1200, delta=1e-6)
        self.assertEqual(figures["cpu_s"], 14.5)

    def test_rail_above_level_and_a_lower_stuck_current_are_negative(self):
        figures = self.write(rail=self.rail(low=LEVEL + 0.030, final=LEVEL + 0.020), stuck=0.040e-6, settled=0.045e-6)
        self.assertAlmostEqual(figures["below_level_mv"], -20.0, delta=1e-6)
        self.assertAlmostEqual(figures["stuck_excess_na"], -5.0, delta=1e-6)

    def test_current_through_a_clamp_left_on(self):
        figures = self.write(rail=self.rail(low=0.304), stuck=13.2e-6, settled=0.36e-6)
        self.assertAlmostEqual(figures["below_level_mv"], 133.5, delta=1e-6)
        self.assertAlmostEqual(figures["stuck_excess_na"], 12840, delta=1e-3)

    def test_lowest_rail_while_stuck_or_after_release(self):
        for at, low in ((3e-6, 0.420), (24e-6, 0.425)):
            with self.subTest(at=at):
                others = [(0.0, VDD), (self.RISE, VDD), (self.RISE + 40e-9, 0.47), (1e-6, LEVEL), (2e-6, LEVEL - 0.004),
                          (22e-6, LEVEL - 0.004), (self.STOP, LEVEL)]
                rail = sorted([point for point in others if abs(point[0] - at) > 1.5e-6] + [(at, low)])
                self.assertAlmostEqual(self.write(rail=rail)["rail_min_v"], low, delta=1e-9)

    def test_margin_of_the_worst_probe(self):
        first, last = pattern.PROBES[0], pattern.PROBES[-1]
        for worse, better in ((first, last), (last, first)):
            with self.subTest(worse=worse):
                figures = self.write(margins={worse: dip(0.38, 10e-6, 2e-6), better: dip(0.52, 25e-6, 2e-6)})
                self.assertAlmostEqual(figures["margin_mv"], 380, delta=1e-6)
        self.assertAlmostEqual(self.write(margins={(3, 3): flip(8e-6)})["margin_mv"], -800, delta=1e-6)

    def test_missing_or_garbled_inputs_fail(self):
        folder = Path(self.folder.name)
        breakages = {
            "no parameters": lambda: (folder / "discharge.params").unlink(),
            "no level": lambda: write_params(self.folder.name, "discharge", t_release=2e-5),
            "garbled level": lambda: (folder / "discharge.params").write_text("level_v = $&level\n"),
            "no log": lambda: (folder / "run.log").unlink(),
        }
        for name, damage in breakages.items():
            with self.subTest(name):
                write_params(self.folder.name, "discharge", level_v=LEVEL)
                write_log(self.folder.name, 14.5)
                damage()
                with self.assertRaises(measure.MeasureError):
                    self.write()
        write_params(self.folder.name, "discharge", level_v=LEVEL)
        write_log(self.folder.name, 14.5)
        for name, keywords in (("DIS never high", {"dis": False}), ("DIS never released", {"release": False})):
            with self.subTest(name):
                with self.assertRaises(measure.MeasureError):
                    self.write(**keywords)
        self.write()
        (folder / "discharge.dat").unlink()
        with self.assertRaises(measure.MeasureError):
            measure.discharge_figures(self.folder.name, VDD)


class ReadAccess(unittest.TestCase):
    def setUp(self):
        self.schedule = pattern.read_access()
        self.times = grid(self.schedule.stop, 0.02e-9)
        self.folder = tempfile.TemporaryDirectory()
        write_log(self.folder.name, 31.0)
        self.reads = [cycle for cycle in self.schedule.timed() if cycle.reads]

    def tearDown(self):
        self.folder.cleanup()

    def write(self, delay_of, edges_of=lambda index: (0.9e-9, 1.45e-9), omit=()):
        """edges_of(read) gives the precharge's lead over the word line and its lag after REN falls.

        In each read PCHB rises 0.3 ns after the clock, the word line 1.2 ns after it and both the
        word line and REN fall at the clock's fall."""
        clock = ramp(self.times, [(0, 0)] + sum(([(cycle.edge - 25e-12, 1), (cycle.edge + 5e-9 - 25e-12, 0)] for cycle in self.schedule.timed()), []))
        columns = {"v(clk)": clock}
        for bit in range(16):
            changes = [(0.0, 0)] + [(cycle.edge + delay_of(index, bit) - 25e-12, (self.schedule.preload[cycle.addr] >> bit) & 1)
                                    for index, cycle in enumerate(self.reads)]
            columns[f"v(dout{bit})"] = ramp(self.times, changes)
        precharge, enable, lines = [(0.0, 0)], [(0.0, 0)], {14: [(0.0, 0)], 15: [(0.0, 0)]}
        for index, cycle in enumerate(self.reads):
            lead, lag = edges_of(index)
            opens, closes = cycle.edge + 1.2e-9, cycle.edge + 5e-9
            precharge += [(opens - lead, 1), (closes + lag, 0)]
            enable += [(opens + 0.1e-9, 1), (closes, 0)]
            lines[cycle.addr] += [(opens, 1), (closes - 0.05e-9, 0)]
        columns["v(xdut.pchb)"] = ramp(self.times, precharge)
        columns["v(xdut.ren)"] = ramp(self.times, enable)
        for row, changes in lines.items():
            columns[f"v(xdut.rwl{row})"] = ramp(self.times, changes)
        for name in omit:
            del columns[name]
        write_waves(Path(self.folder.name) / "read_access.dat", {"time": self.times} | columns)
        return measure.read_access_figures(self.folder.name, VDD)

    def test_precharge_edges(self):
        figures = self.write(lambda index, bit: 1.5e-9)
        self.assertAlmostEqual(figures["precharge_lead_ns"], 0.9, delta=0.03)
        self.assertAlmostEqual(figures["precharge_lag_ns"], 1.45, delta=0.03)
        self.assertAlmostEqual(figures["precharge_order_ns"], 0.9, delta=0.03)

    def test_worst_precharge_edge_in_either_order(self):
        for worst in (0, 4):
            with self.subTest(read=worst):
                figures = self.write(lambda index, bit: 1.5e-9,
                                     lambda index: (0.35e-9, 1.45e-9) if index == worst else (0.9e-9, 1.45e-9))
                self.assertAlmostEqual(figures["precharge_lead_ns"], 0.35, delta=0.03)
                figures = self.write(lambda index, bit: 1.5e-9,
                                     lambda index: (0.9e-9, 0.6e-9) if index == 4 - worst else (0.9e-9, 1.45e-9))
                self.assertAlmostEqual(figures["precharge_lag_ns"], 0.6, delta=0.03)
                self.assertAlmostEqual(figures["precharge_order_ns"], 0.6, delta=0.03)

    def test_precharge_restored_while_the_latch_is_open_is_negative(self):
        figures = self.write(lambda index, bit: 1.5e-9, lambda index: (0.9e-9, -0.4e-9) if index == 2 else (0.9e-9, 1.45e-9))
        self.assertAlmostEqual(figures["precharge_lag_ns"], -0.4, delta=0.03)
        self.assertLess(figures["precharge_order_ns"], 0)

    def test_missing_precharge_or_word_line_fails(self):
        for name in ("v(xdut.pchb)", "v(xdut.ren)", "v(xdut.rwl15)"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                self.write(lambda index, bit: 1.5e-9, omit=(name,))

    def test_worst_bit_and_read(self):
        figures = self.write(lambda index, bit: 3.0e-9 if (index, bit) == (2, 9) else 1.5e-9)
        self.assertAlmostEqual(figures["access_ns"], 3.0, delta=0.02)
        self.assertEqual((figures["read_errors"], figures["late_bits"], figures["cpu_s"]), (0, 0, 31.0))
        figures = self.write(lambda index, bit: 2.2e-9 if (index, bit) == (4, 0) else 1.1e-9)
        self.assertAlmostEqual(figures["access_ns"], 2.2, delta=0.02)

    def test_bit_that_never_arrives(self):
        figures = self.write(lambda index, bit: 7.0e-9 if (index, bit) == (3, 4) else 1.5e-9)
        self.assertTrue(math.isnan(figures["access_ns"]))
        self.assertEqual(figures["late_bits"], 1)

    def test_missing_log_fails(self):
        Path(self.folder.name, "run.log").unlink()
        with self.assertRaises(measure.MeasureError):
            self.write(lambda index, bit: 1.5e-9)


class ArrayRead(unittest.TestCase):
    OPENS = {0: 2.5e-9, 15: 9.5e-9}
    CLOSE_AFTER = 3e-9
    PRECHARGE = {0: 6.0e-9, 15: 13.0e-9}

    def setUp(self):
        self.schedule = pattern.Schedule("array_read", preload={row: pattern.array_read_word(row) for row in range(16)})
        self.probes = [(row, column) for row in (0, 15) for column in range(16)] + pattern.PROBES
        self.times = grid(14e-9, 0.01e-9)
        self.folder = tempfile.TemporaryDirectory()
        write_log(self.folder.name, 26.0)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, fall_of, precharged=True, margins=None, extracted=False):
        """Word lines cross half supply 25 ps after their opening, and bitline (row, column) fall_of(row, column) later.
        extracted names the cell nets as signoff names them in a flat extracted array (xarray.xr0c0_q)."""
        columns = {"time": self.times}
        for row, opens in self.OPENS.items():
            columns[f"rwl{row}"] = ramp(self.times, [(0.0, 0), (opens, 1), (opens + self.CLOSE_AFTER, 0)])
        for column in range(16):
            corners = [(0.0, VDD)]
            for row, opens in self.OPENS.items():
                fall = fall_of(row, column)
                if fall is None:
                    continue
                half = opens + 25e-12 + fall
                low = [(half - 50e-12, VDD), (half + 50e-12, 0.0)]
                back = self.PRECHARGE[row] if precharged or row else self.PRECHARGE[15] + 0.5e-9
                corners += low + [(back, 0.0), (back + 0.1e-9, VDD)]
            columns[f"rbl{column}"] = linear(self.times, corners)
        columns |= cell_columns(self.schedule, self.times, 0, self.probes, margins,
                                extracted_array_node if extracted else pattern.array_node)
        write_all(Path(self.folder.name) / "array_read.dat", columns)
        return measure.array_read_figures(self.folder.name, VDD)

    def test_slowest_bitline_of_either_row(self):
        cases = (((15, 4), 0.55e-9, (0, 9), 0.45e-9), ((0, 11), 0.70e-9, (15, 2), 0.45e-9))
        for slow, slow_fall, other, other_fall in cases:
            with self.subTest(slow=slow):
                falls = {slow: slow_fall, other: other_fall}
                figures = self.write(lambda row, column: falls.get((row, column), 0.3e-9))
                self.assertAlmostEqual(figures["rbl_fall_ns"], slow_fall * 1e9, delta=0.005)
                self.assertAlmostEqual(figures["rbl_fall_fastest_ns"], 0.3, delta=0.005)
                self.assertEqual((figures["worst_row"], figures["worst_column"]), slow)
                self.assertEqual((figures["stuck_bitlines"], figures["cpu_s"]), (0, 26.0))
                self.assertAlmostEqual(figures["margin_mv"], 1200, delta=1e-6)

    def test_cells_of_the_extracted_array(self):
        figures = self.write(lambda row, column: 0.3e-9, margins={(15, 2): [(0.0, VDD), (10e-9, VDD), (10.5e-9, 0.45)]}, extracted=True)
        self.assertAlmostEqual(figures["margin_mv"], 450, delta=1e-6)
        self.assertEqual(measure.extracted_name("xdut.xarray.xr3c4.qb"), "xdut.xarray.xr3c4_qb")
        self.assertEqual(measure.extracted_name("xdut.vcell"), "xdut.vcell")

    def test_bitline_that_never_falls(self):
        figures = self.write(lambda row, column: None if (row, column) == (15, 7) else 0.3e-9)
        self.assertTrue(math.isnan(figures["rbl_fall_ns"]))
        self.assertEqual(figures["stuck_bitlines"], 1)

    def test_read_that_flips_a_cell(self):
        figures = self.write(lambda row, column: 0.3e-9, margins={(0, 5): [(0.0, VDD), (3e-9, VDD), (3.5e-9, -0.8)]})
        self.assertAlmostEqual(figures["margin_mv"], -800, delta=1e-6)

    def test_missing_or_garbled_inputs_fail(self):
        with self.subTest("bitline left low"):
            with self.assertRaises(measure.MeasureError):
                self.write(lambda row, column: 0.3e-9, precharged=False)
        self.write(lambda row, column: 0.3e-9)
        path = Path(self.folder.name) / "array_read.dat"
        text = path.read_text()
        breakages = {
            "no word line": lambda: path.write_text(text.replace("rwl15", "rwlx", 1)),
            "garbled value": lambda: path.write_text(text.replace("e-", "x-", 1)),
            "no waveform": path.unlink,
            "no log": lambda: Path(self.folder.name, "run.log").unlink(),
        }
        for name, damage in breakages.items():
            with self.subTest(name):
                path.write_text(text)
                write_log(self.folder.name, 26.0)
                damage()
                with self.assertRaises(measure.MeasureError):
                    measure.array_read_figures(self.folder.name, VDD)


class SleepCurrent(unittest.TestCase):
    def setUp(self):
        self.schedule = pattern.sleep_current()
        self.stopped = next(cycle for cycle in self.schedule.timed() if cycle.gap)
        self.times = timeline([(0, self.schedule.stop, 0.05e-6)], [self.schedule.stop - 10e-6])
        self.folder = tempfile.TemporaryDirectory()
        write_log(self.folder.name, 61.25, 58.5)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, awake, asleep, bias, margins=None, rail=None):
        # the supply current drops once the sleep entry has started, after the awake window
        ivddr = [awake if time < self.stopped.edge + 0.2e-6 else asleep for time in self.times]
        # VCELL rises 2 mV over the last 10 us unless the test draws its own rail
        stop = self.schedule.stop
        vcell = linear(self.times, rail or [(0.0, 0.44), (stop - 10e-6, 0.44), (stop, 0.442)])
        columns = {"time": self.times, "v(clk)": [0.0] * len(self.times), "vcell": vcell,
                   "ivdd": [0.3e-6] * len(self.times), "ivddr": ivddr, "ibias": [bias] * len(self.times)}
        write_all(Path(self.folder.name) / name, columns | cell_columns(self.schedule, self.times, 0, pattern.PROBES, margins))

    def test_known_figures(self):
        self.write("sleep_current_0.dat", 0.70e-6, 0.20e-6, 10e-9)
        self.write("sleep_current_1.dat", 0.90e-6, 0.25e-6, 11e-9)
        figures = measure.sleep_current_figures(self.folder.name, 1.32)
        self.assertAlmostEqual(figures["sleep_ratio"], (0.25 + 0.011) / 0.70, places=4)
        self.assertAlmostEqual(figures["sleep_ua"], 0.261, places=6)
        self.assertAlmostEqual(figures["awake_ua"], 0.70, places=6)
        self.assertAlmostEqual(figures["bias_ua"], 0.011, places=6)
        self.assertAlmostEqual(figures["vdd_sleep_leak_ua"], 0.3, places=4)
        self.assertAlmostEqual(figures["sleep_rail_v"], 0.442, delta=1e-6)
        self.assertAlmostEqual(figures["rail_drift_mv"], 2.0, delta=1e-3)
        self.assertAlmostEqual(figures["margin_mv"], 1200, delta=1e-6)
        self.assertAlmostEqual(figures["cpu_s"], 119.75, places=9)

    def test_drift_of_a_falling_rail_and_of_a_dip(self):
        stop = self.schedule.stop
        rails = {
            "falls 3 mV": ([(0.0, 0.50), (stop - 10e-6, 0.443), (stop, 0.440)], 3.0),
            "dips 1.5 mV and returns": ([(0.0, 0.44), (stop - 6e-6, 0.44), (stop - 5.5e-6, 0.4385), (stop - 4.5e-6, 0.4385), (stop - 4e-6, 0.44)], 1.5),
            "settled before the window": ([(0.0, 0.50), (stop - 10.5e-6, 0.44)], 0.0),
        }
        for label, (rail, drift) in rails.items():
            with self.subTest(rail=label):
                self.write("sleep_current_0.dat", 0.70e-6, 0.20e-6, 10e-9)
                self.write("sleep_current_1.dat", 0.90e-6, 0.25e-6, 11e-9, rail=rail)
                figures = measure.sleep_current_figures(self.folder.name, 1.32)
                self.assertAlmostEqual(figures["rail_drift_mv"], drift, delta=2e-3)

    def test_margin_from_either_run(self):
        for weak in ("sleep_current_0.dat", "sleep_current_1.dat"):
            with self.subTest(weak=weak):
                for name in ("sleep_current_0.dat", "sleep_current_1.dat"):
                    low = 0.27 if name == weak else 0.33
                    self.write(name, 0.70e-6, 0.20e-6, 10e-9, margins={(6, 9): dip(low, 30e-6, 2e-6)})
                self.assertAlmostEqual(measure.sleep_current_figures(self.folder.name, 1.32)["margin_mv"], 270, delta=1e-6)

    def test_no_leakage_fails(self):
        self.write("sleep_current_0.dat", 0.0, 0.20e-6, 10e-9)
        self.write("sleep_current_1.dat", 0.90e-6, 0.25e-6, 11e-9)
        with self.assertRaises(measure.MeasureError):
            measure.sleep_current_figures(self.folder.name, 1.32)

    def test_missing_run_or_log_fails(self):
        self.write("sleep_current_0.dat", 0.70e-6, 0.20e-6, 10e-9)
        with self.assertRaises(measure.MeasureError):
            measure.sleep_current_figures(self.folder.name, 1.32)
        self.write("sleep_current_1.dat", 0.90e-6, 0.25e-6, 11e-9)
        Path(self.folder.name, "run.log").unlink()
        with self.assertRaises(measure.MeasureError):
            measure.sleep_current_figures(self.folder.name, 1.32)


class ActivePower(unittest.TestCase):
    def test_known_power(self):
        schedule = pattern.active_power()
        times = grid(schedule.stop, 0.1e-9)
        start = schedule.timed()[1].edge
        with tempfile.TemporaryDirectory() as folder:
            columns = dout_columns(schedule, times)
            # reset and the first idle edge draw more, outside the access window
            columns["ivdd"] = [100e-6 if time > start - 1e-9 else 1e-3 for time in times]
            columns["ivddr"] = [10e-6 if time > start - 1e-9 else 1e-3 for time in times]
            write_waves(Path(folder) / "active_power.dat", {"time": times} | columns)
            write_log(folder, 27.0)
            figures = measure.active_power_figures(folder, 1.2)
            Path(folder, "run.log").unlink()
            with self.assertRaises(measure.MeasureError):
                measure.active_power_figures(folder, 1.2)
        self.assertAlmostEqual(figures["power_uw"], 132.0, places=3)
        self.assertEqual(figures["read_errors"], 0)
        self.assertEqual(figures["cpu_s"], 27.0)


class Stability(unittest.TestCase):
    """A loop A0 / ((1 + jf/p1)(1 + jf/p2)) with a known unity-gain frequency and phase margin."""

    A0, P1, P2 = 1000.0, 100.0, 100e3

    def loop(self, f, sign=1):
        value = self.A0 / ((1 + 1j * f / self.P1) * (1 + 1j * f / self.P2))
        return sign * value

    def exact(self):
        low, high = self.P1, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(self.loop(middle)) > 1 else (low, middle)
        phase = math.degrees(math.atan2(self.loop(low).imag, self.loop(low).real))
        return low, 180 + phase

    def write(self, folder, sign=1, params=True):
        frequencies = [10 ** (index / 40) for index in range(0, 40 * 9 + 1)]
        values = [self.loop(f, sign) for f in frequencies]
        write_waves(Path(folder) / "stability_ac.dat", {"frequency": frequencies, "loop_re": [v.real for v in values],
                                                         "loop_im": [v.imag for v in values]})
        if params:
            Path(folder, "stability.params").write_text("dc_level_v = 0.441\nlevel_v = 0.4375\npass_current_na = 25\ntail_drain_v = 0.3\n")

    def test_known_margin(self):
        unity, margin = self.exact()
        # about 51.8 degrees at about 78.6 kHz for these poles
        self.assertAlmostEqual(margin, 51.8, delta=0.2)
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder)
            figures = measure.stability_figures(folder, 1.2)
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.5)
        self.assertAlmostEqual(figures["unity_gain_hz"] / unity, 1, delta=0.01)
        self.assertAlmostEqual(figures["dc_gain_db"], 60, delta=0.01)
        self.assertAlmostEqual(figures["level_error_mv"], 3.5, places=6)

    def test_positive_feedback_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, sign=-1)
            with self.assertRaises(measure.MeasureError):
                measure.stability_figures(folder, 1.2)

    def test_missing_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, params=False)
            with self.assertRaises(measure.MeasureError):
                measure.stability_figures(folder, 1.2)


if __name__ == "__main__":
    unittest.main()
