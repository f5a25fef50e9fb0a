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


def write_waves(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    Path(path).write_text(text)


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count)] + [stop]


def ramp(times, changes, low=0.0, high=VDD, width=50e-12):
    """A logic wave that starts at changes[0][1] and moves at each (time, level) over width."""
    values = []
    for time in times:
        level = changes[0][1]
        value = high if level else low
        for when, wanted in changes[1:]:
            target = high if wanted else low
            if time >= when + width:
                value = target
            elif time > when:
                value = value + (target - value) * (time - when) / width
        values.append(value)
    return values


def dout_columns(schedule, times, delay=2e-9, override=None):
    """DOUT waves that take each read word at edge + delay. override(bit, when, value) may change a bit."""
    offset = pattern.SAMPLE_BEFORE_EDGE - pattern.PERIOD + delay
    reads = [(when + offset, word) for when, word, read in schedule.expected() if read]
    columns = {}
    for bit in range(16):
        changes = [(0.0, 0)] + [(when, (word >> bit) & 1) for when, word in reads]
        values = ramp(times, changes)
        if override:
            values = [override(bit, time, value) for time, value in zip(times, values)]
        columns[f"v(dout{bit})"] = values
    return columns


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


class Function(unittest.TestCase):
    def setUp(self):
        self.schedule = pattern.function()
        self.times = grid(self.schedule.stop, 0.1e-9)
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_with(self, columns):
        write_waves(Path(self.folder.name) / "function.dat", {"time": self.times} | columns)
        return measure.function_figures(self.folder.name, VDD)

    def test_clean_readback(self):
        figures = self.run_with(dout_columns(self.schedule, self.times))
        self.assertEqual(figures, {"errors": 0, "reads_checked": 32})

    def test_one_wrong_bit_in_one_read(self):
        read = [cycle for cycle in self.schedule.timed() if cycle.reads][5]

        def flip(bit, time, value):
            inside = read.edge + 2.1e-9 < time < read.edge + pattern.PERIOD + 1e-9
            return VDD - value if bit == 3 and inside else value

        self.assertEqual(self.run_with(dout_columns(self.schedule, self.times, override=flip))["errors"], 1)

    def test_swapped_bits(self):
        columns = dout_columns(self.schedule, self.times)
        columns["v(dout0)"], columns["v(dout1)"] = columns["v(dout1)"], columns["v(dout0)"]
        samples = len(self.schedule.expected())
        self.assertEqual(self.run_with(columns)["errors"], 2 * samples)

    def test_half_level_is_wrong(self):
        def middle(bit, time, value):
            return VDD / 2 if bit == 7 else value

        samples = len(self.schedule.expected())
        self.assertEqual(self.run_with(dout_columns(self.schedule, self.times, override=middle))["errors"], samples)

    def test_missing_vector_fails(self):
        columns = dout_columns(self.schedule, self.times)
        del columns["v(dout15)"]
        with self.assertRaises(measure.MeasureError):
            self.run_with(columns)

    def test_command_line_fails_without_waves(self):
        done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "function", "--folder", self.folder.name, "--vdd", "1.2"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("no such waveform file", done.stderr)


class Retention(unittest.TestCase):
    LEVEL = 0.4375

    def setUp(self):
        self.schedule = pattern.retention()
        cycles = self.schedule.timed()
        self.wake_edge = next(cycle.edge for cycle in cycles if cycle.gap)
        # DIS is high from the edge that enters DISCHARGE for four cycles
        self.dis_fall = cycles[2 + pattern.ENTRY["retain"]].edge + 0.5e-9
        fine = grid(self.wake_edge + 30e-9, 0.5e-9)
        dense = [time for time in fine if time < self.dis_fall + 20e-9 or time > self.wake_edge - 20e-9]
        self.times = sorted(set(dense + grid(self.wake_edge, 0.1e-6))) + grid(self.schedule.stop, 0.1e-9)[int((self.wake_edge + 30e-9) / 0.1e-9) + 1:]
        self.folder = tempfile.TemporaryDirectory()
        Path(self.folder.name, "retention.params").write_text(f"level_v = {self.LEVEL}\n")

    def tearDown(self):
        self.folder.cleanup()

    def rail(self, start, slope):
        """VCELL from start at the end of DISCHARGE down at slope (V/s) to the level, then flat."""
        values = []
        for time in self.times:
            if time < self.dis_fall:
                values.append(VDD)
            elif time < self.wake_edge + 1e-9:
                values.append(max(self.LEVEL, start - slope * (time - self.dis_fall)))
            else:
                values.append(VDD)
        return values

    def write(self, invert, start, slope):
        schedule = self.schedule
        columns = dout_columns(schedule, self.times, override=(lambda bit, time, value: VDD - value) if invert else None)
        columns["vcell"] = self.rail(start, slope)
        columns["dis"] = ramp(self.times, [(0, 0), (self.dis_fall - 40e-9, 1), (self.dis_fall, 0)])
        write_waves(Path(self.folder.name) / f"retention_{invert}.dat", {"time": self.times} | columns)

    def expected_hold(self, start, slope):
        return (self.wake_edge - (self.dis_fall + (start - self.LEVEL - measure.BAND) / slope)) * 1e6

    def test_known_hold_and_worst_of_both_passes(self):
        fast, slow = (0.50, 2e3), (0.52, 1e3)
        for first, second in ((fast, slow), (slow, fast)):
            self.write(0, *first)
            self.write(1, *second)
            figures = measure.retention_figures(self.folder.name, VDD)
            self.assertEqual(figures["errors"], 0)
            self.assertAlmostEqual(figures["settled_hold_us"], self.expected_hold(*slow), delta=0.15)
            self.assertAlmostEqual(figures["rail_after_discharge_v"], 0.50, delta=1e-3)
            self.assertAlmostEqual(figures["rail_min_v"], self.LEVEL, delta=1e-4)
            self.assertAlmostEqual(figures["level_error_mv"], 0, delta=0.1)

    def test_rail_that_never_settles(self):
        self.write(0, 0.50, 2e3)
        self.write(1, 0.70, 1e2)
        figures = measure.retention_figures(self.folder.name, VDD)
        self.assertEqual(figures["settled_hold_us"], 0)
        self.assertGreater(figures["level_error_mv"], 200)

    def test_missing_second_pass_fails(self):
        self.write(0, 0.50, 2e3)
        with self.assertRaises(measure.MeasureError):
            measure.retention_figures(self.folder.name, VDD)

    def test_garbled_parameters_fail(self):
        self.write(0, 0.50, 2e3)
        self.write(1, 0.50, 2e3)
        Path(self.folder.name, "retention.params").write_text("level_v = $&level_v\n")
        with self.assertRaises(measure.MeasureError):
            measure.retention_figures(self.folder.name, VDD)


class RetentionLow(unittest.TestCase):
    """The low-trim bench holds one pattern a run and names it in its parameter file."""

    LEVEL = Retention.LEVEL
    setUp, tearDown, rail, write, expected_hold = (Retention.setUp, Retention.tearDown, Retention.rail, Retention.write,
                                                   Retention.expected_hold)

    def hold(self, declared, invert):
        self.write(invert, 0.50, 2e3)
        Path(self.folder.name, f"retention_{invert}.dat").rename(Path(self.folder.name, "retention_low.dat"))
        Path(self.folder.name, "retention_low.params").write_text(f"level_v = {self.LEVEL}\npattern = {declared}\n")

    def test_inverse_read_as_declared(self):
        self.hold(1, 1)
        figures = measure.retention_low_figures(self.folder.name, VDD)
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["settled_hold_us"], self.expected_hold(0.50, 2e3), delta=0.15)

    def test_wrong_pattern_counts_every_bit(self):
        for declared, held in ((0, 1), (1, 0)):
            self.hold(declared, held)
            self.assertEqual(measure.retention_low_figures(self.folder.name, VDD)["errors"], 256)

    def test_missing_or_odd_pattern_fails(self):
        self.hold(0, 0)
        for text in (f"level_v = {self.LEVEL}\n", f"level_v = {self.LEVEL}\npattern = 2\n"):
            Path(self.folder.name, "retention_low.params").write_text(text)
            with self.assertRaises(measure.MeasureError):
                measure.retention_low_figures(self.folder.name, VDD)
        Path(self.folder.name, "retention_low.dat").unlink()
        Path(self.folder.name, "retention_low.params").write_text(f"level_v = {self.LEVEL}\npattern = 0\n")
        with self.assertRaises(measure.MeasureError):
            measure.retention_low_figures(self.folder.name, VDD)


class Wake(unittest.TestCase):
    def setUp(self):
        self.schedule = pattern.wake()
        cycles = self.schedule.timed()
        self.releases = [cycles[index - 1].edge + pattern.HOLD for index, cycle in enumerate(cycles) if "sleep" in cycle.at_hold]
        fine = set()
        for release in self.releases:
            fine.update(release - 40e-9 + step for step in grid(80e-9, 0.1e-9))
        times = set(grid(self.schedule.stop, 1e-9)) | fine
        self.times = sorted(time for time in times if time <= self.schedule.stop)
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, delays):
        columns = dout_columns(self.schedule, self.times)
        columns["v(sleep)"] = ramp(self.times, [(0, 0)] + [(release - 39e-9, 1) for release in self.releases[:1]]
                                   + sum(([(release, 0), (release + 45e-9, 1)] for release in self.releases[:-1]), [])
                                   + [(self.releases[-1], 0)])
        ready = [(0, 1)]
        for release, delay in zip(self.releases, delays):
            ready += [(release - 30e-9, 0), (release + delay, 1)]
        columns["v(ready)"] = ramp(self.times, ready)
        write_waves(Path(self.folder.name) / "wake.dat", {"time": self.times} | columns)

    def test_worst_release_in_either_order(self):
        for delays in ([19e-9, 12e-9, 12e-9, 12e-9], [12e-9, 12e-9, 12e-9, 21e-9]):
            self.write(delays)
            figures = measure.wake_figures(self.folder.name, VDD)
            self.assertAlmostEqual(figures["wake_ns"], max(delays) * 1e9, delta=0.1)
            self.assertEqual(figures["releases"], 4)


class ReadAccess(unittest.TestCase):
    def setUp(self):
        self.schedule = pattern.read_access()
        self.times = grid(self.schedule.stop, 0.02e-9)
        self.folder = tempfile.TemporaryDirectory()
        self.reads = [cycle for cycle in self.schedule.timed() if cycle.reads]

    def tearDown(self):
        self.folder.cleanup()

    def write(self, delay_of):
        clock = ramp(self.times, [(0, 0)] + sum(([(cycle.edge - 25e-12, 1), (cycle.edge + 5e-9 - 25e-12, 0)] for cycle in self.schedule.timed()), []))
        columns = {"v(clk)": clock}
        for bit in range(16):
            changes = [(0.0, 0)] + [(cycle.edge + delay_of(index, bit) - 25e-12, (self.schedule.preload[cycle.addr] >> bit) & 1)
                                    for index, cycle in enumerate(self.reads)]
            columns[f"v(dout{bit})"] = ramp(self.times, changes)
        write_waves(Path(self.folder.name) / "read_access.dat", {"time": self.times} | columns)
        return measure.read_access_figures(self.folder.name, VDD)

    def test_worst_bit_and_read(self):
        figures = self.write(lambda index, bit: 3.0e-9 if (index, bit) == (2, 9) else 1.5e-9)
        self.assertAlmostEqual(figures["access_ns"], 3.0, delta=0.02)
        self.assertEqual(figures["read_errors"], 0)
        figures = self.write(lambda index, bit: 2.2e-9 if (index, bit) == (4, 0) else 1.1e-9)
        self.assertAlmostEqual(figures["access_ns"], 2.2, delta=0.02)

    def test_bit_that_never_arrives(self):
        figures = self.write(lambda index, bit: 7.0e-9 if (index, bit) == (3, 4) else 1.5e-9)
        self.assertTrue(math.isnan(figures["access_ns"]))
        self.assertEqual(figures["late_bits"], 1)


class SleepCurrent(unittest.TestCase):
    def setUp(self):
        self.schedule = pattern.sleep_current()
        self.times = grid(self.schedule.stop, 0.05e-6)
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, awake, asleep, bias):
        stopped = next(cycle for cycle in self.schedule.timed() if cycle.gap)
        # the supply current drops once the sleep entry has started, after the awake window
        ivddr = [awake if time < stopped.edge + 0.2e-6 else asleep for time in self.times]
        write_waves(Path(self.folder.name) / name, {"time": self.times, "v(clk)": [0.0] * len(self.times), "vcell": [0.44] * len(self.times),
                                                    "ivdd": [0.3e-6] * len(self.times), "ivddr": ivddr, "ibias": [bias] * len(self.times)})

    def test_known_ratio(self):
        self.write("sleep_current_0.dat", 0.70e-6, 0.20e-6, 10e-9)
        self.write("sleep_current_1.dat", 0.90e-6, 0.25e-6, 11e-9)
        figures = measure.sleep_current_figures(self.folder.name, 1.32)
        self.assertAlmostEqual(figures["sleep_ratio"], (0.25 + 0.011) / 0.70, places=4)
        self.assertAlmostEqual(figures["vdd_sleep_leak_ua"], 0.3, places=4)

    def test_no_leakage_fails(self):
        self.write("sleep_current_0.dat", 0.0, 0.20e-6, 10e-9)
        self.write("sleep_current_1.dat", 0.90e-6, 0.25e-6, 11e-9)
        with self.assertRaises(measure.MeasureError):
            measure.sleep_current_figures(self.folder.name, 1.32)


class ActivePower(unittest.TestCase):
    def test_known_power(self):
        schedule = pattern.active_power()
        times = grid(schedule.stop, 0.1e-9)
        with tempfile.TemporaryDirectory() as folder:
            columns = dout_columns(schedule, times)
            columns["ivdd"] = [100e-6] * len(times)
            columns["ivddr"] = [10e-6] * len(times)
            write_waves(Path(folder) / "active_power.dat", {"time": times} | columns)
            figures = measure.active_power_figures(folder, 1.2)
        self.assertAlmostEqual(figures["power_uw"], 132.0, places=3)
        self.assertEqual(figures["read_errors"], 0)


if __name__ == "__main__":
    unittest.main()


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
