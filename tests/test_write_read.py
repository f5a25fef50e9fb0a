import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "array_write_read"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import measure  # noqa: E402
import pattern  # noqa: E402
from test_measure import linear, write_all, write_log  # noqa: E402

VDD = 1.2
NS = 1e-9
STEP = 0.05
STOP = 21.0
TRIP = 0.66


def control_lines():
    """Corners of each control vector in the case file, in seconds and volts."""
    lines = {}
    for text in (CASES / "control.txt").read_text().splitlines():
        words = text.split("#")[0].split()
        if words:
            corners = [word.split(":") for word in words[1:]]
            lines[words[0]] = [(float(time) * NS, float(volts)) for time, volts in corners]
    return lines


def cycle_time(cycle, offset):
    """A time in the cycle of the given index, offset in ns from its edge at 1 + 5 * cycle ns."""
    return (1.0 + 5.0 * cycle + offset) * NS


def step(low, high, at, width=0.1):
    return [(0.0, low), (at * NS, low), ((at + width) * NS, high)]


class Run:
    """A synthetic run of the write-then-read bench at 1.2 V.

    Written rows switch during their word line, read 0s fall 0.3 ns after the word line opens and
    come back with LE, DOUT takes the word 1 ns after the word line, and the trip column's sense
    inverter has a gain of 30 around TRIP."""

    def __init__(self, trip=TRIP):
        self.trip = trip
        self.times = [index * STEP * NS for index in range(round(STOP / STEP) + 1)]
        self.corners = control_lines()
        words = pattern.write_read_words()
        writes = {}
        for column in range(16):
            rbl = [(0.0, VDD)]
            wbl, wblb, dout = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
            for cycle, ((kind, row, _), word) in enumerate(zip(pattern.WRITE_READ_CYCLES, words)):
                bit = (word >> column) & 1
                if kind == "write":
                    rising = wbl if bit else wblb
                    rising += [(cycle_time(cycle, 0.6), 0.0), (cycle_time(cycle, 0.7), VDD),
                               (cycle_time(cycle, 3.6), VDD), (cycle_time(cycle, 3.7), 0.0)]
                    writes.setdefault(row, []).append((cycle, word))
                else:
                    if not bit:
                        rbl += [(cycle_time(cycle, 0.8), VDD), (cycle_time(cycle, 0.9), 0.0),
                                (cycle_time(cycle, 4.0), 0.0), (cycle_time(cycle, 4.15), VDD)]
                    dout += [(cycle_time(cycle, 1.5), dout[-1][1]), (cycle_time(cycle, 1.6), VDD * bit)]
            self.corners |= {f"rbl{column}": rbl, f"wbl{column}": wbl, f"wblb{column}": wblb, f"dout{column}": dout}
        preload = pattern.write_read_preload()
        for row, column in pattern.WRITE_READ_PROBES:
            q = [(0.0, VDD * ((preload[row] >> column) & 1))]
            for cycle, word in writes.get(row, []):
                q += [(cycle_time(cycle, 1.0), q[-1][1]), (cycle_time(cycle, 1.1), VDD * ((word >> column) & 1))]
            self.corners[pattern.array_node(row, column, "q")] = q
            self.corners[pattern.array_node(row, column, "qb")] = [(time, VDD - volts) for time, volts in q]
        self.bumps = {}

    def bump(self, vector, at, volts):
        """A spike of the vector to the given level at a time in ns, 0.1 ns wide at its foot."""
        self.bumps.setdefault(vector, []).append((at * NS, volts))

    def column(self, vector):
        values = linear(self.times, self.corners[vector])
        for at, volts in self.bumps.get(vector, []):
            base = linear([at], self.corners[vector])[0]
            for index, time in enumerate(self.times):
                share = 1 - abs(time - at) / (0.1 * NS)
                if share > 0:
                    values[index] += share * (volts - base)
        return values

    def write(self, folder, seconds=88.5):
        columns = {"time": self.times} | {vector: self.column(vector) for vector in self.corners}
        rbl = columns["rbl_trip"]
        columns["xtrip.sense"] = [min(VDD, max(0.0, self.trip + 30 * (self.trip - volts))) for volts in rbl]
        write_all(Path(folder) / "array_write_read.dat", columns)
        write_log(folder, seconds)


class WriteRead(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = Run()

    def tearDown(self):
        self.folder.cleanup()

    def figures(self):
        self.run.write(self.folder.name)
        return measure.array_write_read_figures(self.folder.name, VDD)

    def test_clean_run(self):
        figures = self.figures()
        self.assertAlmostEqual(figures["bitline_overshoot_mv"], 0.0, delta=1e-6)
        self.assertAlmostEqual(figures["bitline_undershoot_mv"], 0.0, delta=1e-6)
        self.assertEqual(figures["write_read_errors"], 0)
        self.assertAlmostEqual(figures["read1_min_v"], VDD, delta=1e-9)
        self.assertAlmostEqual(figures["sense_trip_v"], TRIP, delta=1e-6)
        self.assertAlmostEqual(figures["margin_mv"], 1200, delta=1e-6)
        self.assertEqual(figures["cpu_s"], 88.5)

    def test_lines_inside_the_rails_read_negative(self):
        # every line tops out 20 mV below VDD and bottoms out 15 mV above VSS
        for column in range(16):
            for name in ("rbl", "wbl", "wblb"):
                corners = self.run.corners[f"{name}{column}"]
                self.run.corners[f"{name}{column}"] = [(time, min(max(volts, 0.015), VDD - 0.020)) for time, volts in corners]
        figures = self.figures()
        self.assertAlmostEqual(figures["bitline_overshoot_mv"], -20.0, delta=1e-6)
        self.assertAlmostEqual(figures["bitline_undershoot_mv"], -15.0, delta=1e-6)

    def test_highest_and_lowest_line_in_either_order(self):
        cases = ((("rbl0", 2.3, 1.26), ("wblb15", 7.4, 1.23), ("wbl2", 4.75, -0.045), ("rbl14", 14.8, -0.02)),
                 (("rbl0", 2.3, 1.23), ("wblb15", 7.4, 1.26), ("wbl2", 4.75, -0.02), ("rbl14", 14.8, -0.045)))
        for bumps in cases:
            with self.subTest(bumps=bumps):
                self.run = Run()
                for vector, at, volts in bumps:
                    self.run.bump(vector, at, volts)
                figures = self.figures()
                self.assertAlmostEqual(figures["bitline_overshoot_mv"], 60.0, delta=1e-6)
                self.assertAlmostEqual(figures["bitline_undershoot_mv"], 45.0, delta=1e-6)
                self.assertEqual(figures["write_read_errors"], 0)

    def test_read_one_low_point_inside_the_window(self):
        # Row 0 reads 0x5555 in cycle 2 and row 1 0xaaaa in cycle 3. Dips in a write, before the
        # word line and after REN closes are left out.
        self.run.bump("rbl4", 3.0, 0.60)
        self.run.bump("rbl4", 11.3, 0.70)
        self.run.bump("rbl4", 14.8, 0.75)
        self.run.bump("rbl6", 13.0, 1.02)
        self.run.bump("rbl9", 18.0, 1.05)
        self.assertAlmostEqual(self.figures()["read1_min_v"], 1.02, delta=1e-9)

    def test_read_one_worst_of_either_read(self):
        for first, second in ((0.95, 1.10), (1.10, 0.95)):
            with self.subTest(first=first):
                self.run = Run()
                self.run.bump("rbl0", 12.0, first)
                self.run.bump("rbl15", 19.0, second)
                self.assertAlmostEqual(self.figures()["read1_min_v"], 0.95, delta=1e-9)

    def test_trip_of_the_spare_column(self):
        for trip in (0.58, 0.71):
            with self.subTest(trip=trip):
                self.run = Run(trip)
                self.assertAlmostEqual(self.figures()["sense_trip_v"], trip, delta=1e-6)

    def test_cell_that_misses_its_write(self):
        # cell (1, 3) keeps its preload through the write of row 1
        self.run.corners[pattern.array_node(1, 3, "q")] = [(0.0, 0.0)]
        self.run.corners[pattern.array_node(1, 3, "qb")] = [(0.0, VDD)]
        figures = self.figures()
        self.assertEqual(figures["write_read_errors"], 1)
        self.assertAlmostEqual(figures["margin_mv"], -1200, delta=1e-6)

    def test_wrong_and_half_level_read_bits(self):
        # DOUT7 rises in the read of row 0, which holds 0 there, and DOUT2 sits at half supply in
        # the read of row 1, which holds 0 there too.
        self.run.corners["dout7"] = step(0.0, VDD, 12.5)
        self.run.corners["dout2"] = step(0.0, VDD, 12.5)[:2] + [(12.6 * NS, VDD), (17.5 * NS, VDD), (17.6 * NS, 0.6)]
        self.assertEqual(self.figures()["write_read_errors"], 2)

    def test_margin_leaves_out_the_write_of_its_own_row(self):
        # Cell (0, 6) holds 0, so its margin is QB - Q. A dip of QB in the write of row 0 is left
        # out, one in the write of row 1 counts.
        qb = pattern.array_node(0, 6, "qb")
        self.run.bump(qb, 7.0, 0.3)
        self.assertAlmostEqual(self.figures()["margin_mv"], 1200, delta=1e-6)
        self.run = Run()
        self.run.bump(qb, 3.0, 0.3)
        self.assertAlmostEqual(self.figures()["margin_mv"], 300, delta=1e-6)

    def test_worst_margin_in_either_order(self):
        # cell (0, 6) in the first write, cell (15, 0) of the diagonal in the last read
        for first, second in ((0.4, 0.7), (0.7, 0.4)):
            with self.subTest(first=first):
                self.run = Run()
                self.run.bump(pattern.array_node(0, 6, "qb"), 3.0, first)
                self.run.bump(pattern.array_node(15, 0, "qb"), 18.0, second)
                self.assertAlmostEqual(self.figures()["margin_mv"], 400, delta=1e-6)

    def test_stored_sign_of_the_margin(self):
        # Cell (0, 0) holds 0 before the write of row 0 and 1 after it, so a rise of Q before the
        # write and a fall after it each narrow the margin.
        for at, volts, margin in ((3.0, 0.5, 700), (12.0, 0.9, 900)):
            with self.subTest(at=at):
                self.run = Run()
                self.run.bump(pattern.array_node(0, 0), at, volts)
                self.assertAlmostEqual(self.figures()["margin_mv"], margin, delta=1e-6)

    def test_missing_or_garbled_inputs_fail(self):
        self.run.write(self.folder.name)
        folder = Path(self.folder.name)
        path = folder / "array_write_read.dat"
        text = path.read_text()
        breakages = {
            "no waveform": path.unlink,
            "garbled waveform": lambda: shutil.copy(CASES / "garbled.dat", path),
            "garbled value": lambda: path.write_text(text.replace("e-", "x-", 1)),
            "no trip column": lambda: path.write_text(text.replace("xtrip.sense", "xtrip.out", 1)),
            "no read word line": lambda: path.write_text(text.replace("rwl1 ", "rwlx ", 1)),
            "no cell": lambda: path.write_text(text.replace("xarray.xr1c15.q ", "xarray.xr1c15.n ", 1)),
            "no log": lambda: (folder / "run.log").unlink(),
            "log without a time": lambda: shutil.copy(CASES / "no_analysis_time.log", folder / "run.log"),
        }
        for name, damage in breakages.items():
            with self.subTest(name):
                path.write_text(text)
                write_log(folder, 88.5)
                damage()
                with self.assertRaises(measure.MeasureError):
                    measure.array_write_read_figures(folder, VDD)

    def test_wrong_count_of_cycles_fails(self):
        # LE stays high through the last edge
        self.run.corners["le"] = [corner for corner in self.run.corners["le"] if corner[0] < 15.5 * NS]
        with self.assertRaises(measure.MeasureError):
            self.figures()

    def test_word_line_that_never_opens_fails(self):
        self.run.corners["wwl0"] = [(0.0, 0.0)]
        with self.assertRaises(measure.MeasureError):
            self.figures()

    def test_trip_never_crossed_fails(self):
        self.run.corners["rbl_trip"] = [(0.0, 0.9)]
        with self.assertRaises(measure.MeasureError):
            self.figures()


if __name__ == "__main__":
    unittest.main()
