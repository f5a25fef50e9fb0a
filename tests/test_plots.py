import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
RUN = CASES / "run"
ERRORS = (plots.PlotError, plots.measure.MeasureError)


class Copy:
    """A copy of the hand-written run folder that a test may spoil."""

    def __enter__(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name) / "run"
        shutil.copytree(RUN, self.folder)
        return self.folder

    def __exit__(self, *exception):
        self.temporary.cleanup()


def replace(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


class RunFolders(unittest.TestCase):
    def test_point_folder(self):
        self.assertEqual(plots.point_folder("ss temp=0 sample 3"), "ss_temp_0_sample_3")
        self.assertEqual(plots.point_folder("ff temp=100.0"), "ff_temp_100.0")

    def test_conditions_from_the_header(self):
        run = plots.one_run([RUN], "stability", "ff", 100)
        self.assertEqual((run.temp, run.vdd), (100.0, 1.32))
        run = plots.one_run([RUN], "wake", "tt")
        self.assertEqual((run.temp, run.vdd, run.sample, run.changes), (27.0, 1.2, None, ""))

    def test_missing_run_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "no run of the wake bench at ss"):
            plots.one_run([RUN], "wake", "ss")
        with self.assertRaises(plots.PlotError):
            plots.one_run([RUN], "stability", "ff", 0)

    def test_missing_or_foreign_folder_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.check_folders([CASES / "nothing"])
        with self.assertRaisesRegex(plots.PlotError, "no spec folder"):
            plots.check_folders([CASES])

    def test_same_run_in_two_folders_fails(self):
        with Copy() as folder:
            with self.assertRaisesRegex(plots.PlotError, "in both"):
                plots.one_run([RUN, folder], "wake", "tt")

    def test_corner_own_run_beside_another_temperature(self):
        with Copy() as folder:
            hot = folder / "spec" / "wake" / "tt_temp_100"
            shutil.copytree(folder / "spec" / "wake" / "tt", hot)
            header = hot / "run.sp"
            header.write_text(header.read_text().replace(".temp 27", ".temp 100"))
            self.assertEqual(plots.one_run([folder], "wake", "tt").folder.name, "tt")
            self.assertEqual(plots.one_run([folder], "wake", "tt", 100).folder.name, "tt_temp_100")
            shutil.rmtree(folder / "spec" / "wake" / "tt")
            with self.assertRaisesRegex(plots.PlotError, "no run"):
                plots.one_run([folder], "wake", "tt", 27)

    def test_run_without_header_fails(self):
        with Copy() as folder:
            (folder / "spec" / "wake" / "tt" / "run.sp").unlink()
            with self.assertRaises(plots.PlotError):
                plots.one_run([folder], "wake", "tt")

    def test_netlist_source(self):
        run = plots.one_run([RUN], "wake", "tt")
        self.assertEqual(plots.netlist_source([run]), "extracted")
        with Copy() as folder:
            replace(folder / "spec" / "wake" / "tt" / "cells.spice", "* rs_array, extracted by the project\n", "* rs_array\n")
            schematic = plots.one_run([folder], "wake", "tt")
            self.assertEqual(plots.netlist_source([schematic]), "schematic")
            self.assertEqual(plots.netlist_source([run, schematic]), "extracted and schematic")


class Wake(unittest.TestCase):
    def test_known_episode(self):
        run = plots.one_run([RUN], "wake", "tt")
        found, hold, wake = plots.rail_trace(run)
        self.assertAlmostEqual(found.sleep_rise * 1e9, 15.1, places=6)
        self.assertAlmostEqual(found.sleep_fall * 1e9, 10005.1, places=6)
        self.assertAlmostEqual(found.wake_ns, 25.0, places=6)
        self.assertAlmostEqual(found.held_v, 0.44, places=9)
        self.assertAlmostEqual(found.lowest_v, 0.44, places=9)
        self.assertGreater(hold[0][0], 0)
        self.assertAlmostEqual(hold[-1][0] * 1e9, 9990.0, places=3)
        self.assertAlmostEqual(wake[0][0] * 1e9, -10.0, places=6)
        self.assertAlmostEqual(wake[-1][0] * 1e9, 45.0, places=6)

    def test_known_state_edges(self):
        found, traces, marks = plots.timing(plots.one_run([RUN], "wake", "tt"))
        entry = {state: round(when * 1e9, 6) for state, when in marks["entry"].items()}
        self.assertEqual(entry, {"BLOCK": 5.0, "OPEN": 15.0, "DISCHARGE": 25.0, "RETAIN": 65.0})
        wake = {state: round(when * 1e9, 6) for state, when in marks["wake"].items()}
        self.assertEqual(wake, {"WAKE": 15.0, "ACTIVE": 25.0})
        self.assertEqual(list(traces["entry"]), [name for name, _ in plots.TIMING_SIGNALS])
        sleep = traces["wake"]["SLEEP"]
        self.assertAlmostEqual(sleep[0][0] * 1e9, -5.0, places=6)
        self.assertAlmostEqual(sleep[0][1], 1.2, places=9)
        self.assertAlmostEqual(sleep[-1][1], 0.0, places=9)

    def test_garbled_waveform_fails(self):
        with Copy() as folder:
            path = folder / "spec" / "wake" / "tt" / "wake.dat"
            lines = path.read_text().split("\n")
            lines[5] = lines[5].replace("e", "x", 1)
            path.write_text("\n".join(lines))
            with self.assertRaises(ERRORS):
                plots.rail_trace(plots.one_run([folder], "wake", "tt"))

    def test_missing_sequencer_column_fails(self):
        with Copy() as folder:
            replace(folder / "spec" / "wake" / "tt" / "wake.dat", "v(xdut.dis)", "v(xdut.other)")
            with self.assertRaises(ERRORS):
                plots.timing(plots.one_run([folder], "wake", "tt"))

    def test_run_without_a_hold_fails(self):
        with Copy() as folder:
            path = folder / "spec" / "wake" / "tt" / "wake.dat"
            lines = path.read_text().strip().split("\n")
            kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 5e-6]
            path.write_text("\n".join(kept) + "\n")
            with self.assertRaisesRegex(plots.PlotError, "clock stopped"):
                plots.rail_trace(plots.one_run([folder], "wake", "tt"))


class Loop(unittest.TestCase):
    def test_known_two_pole_loop(self):
        frequency, magnitude, phase, figures = plots.loop_gain(plots.one_run([RUN], "stability", "ff", 100))
        self.assertAlmostEqual(magnitude[0], 40.0, delta=0.01)
        self.assertAlmostEqual(phase[0], 0.0, delta=0.1)
        # 100 / ((1 + j f / 1 kHz)(1 + j f / 200 kHz)) falls to one at 91.0 kHz with 66.2 degrees left
        self.assertAlmostEqual(figures["unity_gain_hz"] / 91.0e3, 1.0, delta=0.01)
        self.assertAlmostEqual(figures["phase_margin_deg"], 66.2, delta=0.5)
        index = min(range(len(frequency)), key=lambda number: abs(frequency[number] - 1e6))
        self.assertLess(phase[index], -150)

    def test_missing_column_fails(self):
        with Copy() as folder:
            replace(folder / "spec" / "stability" / "ff_temp_100" / "stability_ac.dat", "loop_im", "loop_x")
            with self.assertRaises(ERRORS):
                plots.loop_gain(plots.one_run([folder], "stability", "ff", 100))


class Drv(unittest.TestCase):
    WANTED = [("ss", 0.0), ("ff", 100.0)]

    def test_known_samples(self):
        found = plots.drv_samples([RUN], self.WANTED)
        self.assertEqual(list(found), self.WANTED)
        ss = found["ss", 0.0]
        self.assertEqual([sample.sample for sample in ss], [1, 2])
        # the lower VDDR end is 1.08 V in sample 1 and 1.32 V in sample 2
        self.assertEqual([sample.level_mv for sample in ss], [441.0, 439.0])
        self.assertEqual([sample.drv_mv for sample in ss], [200.0, 210.0])
        self.assertEqual([sample.guard_mv for sample in ss], [241.0, 229.0])
        self.assertEqual([sample.nominal_mv for sample in ss], [437.5, 437.5])
        self.assertEqual([sample.level_mv for sample in found["ff", 100.0]], [430.0, 433.0])

    def test_missing_condition_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "ff 0 C"):
            plots.drv_samples([RUN], [("ss", 0.0), ("ff", 0.0)])

    def test_run_named_in_values_but_missing_fails(self):
        with Copy() as folder:
            shutil.rmtree(folder / "spec" / "drv" / "ff_temp_100_sample_2")
            with self.assertRaises(plots.PlotError):
                plots.drv_samples([folder], self.WANTED)

    def test_skipped_sample_fails(self):
        with Copy() as folder:
            shutil.move(folder / "spec" / "drv" / "ss_temp_0_sample_2", folder / "spec" / "drv" / "ss_temp_0_sample_3")
            with self.assertRaisesRegex(plots.PlotError, "skip"):
                plots.drv_samples([folder], [("ss", 0.0)])

    def test_garbled_or_missing_figure_fails(self):
        for old, new in (("drv_mv = 210.0", "drv_mv = 210.0.1"), ("drv_mv = 210.0\n", ""), ("guard_mv = 229.0", "guard_mv = 231.0"),
                         ("level_132_mv = 439.0", "level_132_mv = nan")):
            with self.subTest(old=old), Copy() as folder:
                replace(folder / "spec" / "drv" / "ss_temp_0_sample_2" / "post.log", old, new)
                with self.assertRaises(plots.PlotError):
                    plots.drv_samples([folder], self.WANTED)

    def test_values_without_where_column_fails(self):
        with Copy() as folder:
            replace(folder / "spec" / "values.csv", "row,where,", "row,place,")
            with self.assertRaisesRegex(plots.PlotError, "no column where"):
                plots.drv_samples([folder], self.WANTED)


class Model(unittest.TestCase):
    def test_known_points(self):
        points = plots.model_points([RUN], [27.0, 100.0])
        self.assertEqual([point.temp for point in points], [27.0, 100.0])
        self.assertEqual([point.sleep_ratio for point in points], [3.97, 0.631])
        self.assertFalse(points[0].pays)
        self.assertTrue(points[1].pays)
        self.assertIsNone(points[0].break_even_us)
        self.assertEqual(points[1].break_even_us, 182.5)
        self.assertEqual((points[1].standby_model_ua, points[1].awake_ua), (0.113, 0.179))

    def test_missing_temperature_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "tt 0 C"):
            plots.model_points([RUN], [0.0, 100.0])

    def test_garbled_or_missing_figure_fails(self):
        for old, new in (("sleep_ratio = 0.631", "sleep_ratio = low"), ("awake_ua = 0.179\n", ""),
                         ("break_even_us = 182.5", "break_even_us = nan"), ("break_even_us = 182.5", "break_even_us = -182.5"),
                         ("break_even_us = 182.5\n", ""), ("sleep_ratio = 0.631", "sleep_ratio = -0.631")):
            with self.subTest(old=old), Copy() as folder:
                replace(folder / "spec" / "model" / "tt_temp_100" / "command.log", old, new)
                with self.assertRaises(plots.PlotError):
                    plots.model_points([folder], [27.0, 100.0])

    def test_break_even_where_sleep_saves_nothing_fails(self):
        with Copy() as folder:
            path = folder / "spec" / "model" / "tt" / "command.log"
            path.write_text(path.read_text() + "break_even_us = 90\n")
            with self.assertRaises(plots.PlotError):
                plots.model_points([folder], [27.0, 100.0])

    def test_figure_printed_twice_differently_fails(self):
        with Copy() as folder:
            path = folder / "spec" / "model" / "tt" / "command.log"
            path.write_text(path.read_text() + "sleep_ratio = 2.5\n")
            with self.assertRaisesRegex(plots.PlotError, "twice"):
                plots.model_points([folder], [27.0, 100.0])


class TrimLevels(unittest.TestCase):
    def test_known_table(self):
        levels, made = plots.trim_table_rst(CASES / "trim_levels.rst")
        self.assertEqual(sorted(levels), [("ff", 0.0), ("ff", 100.0), ("tt", 0.0), ("tt", 100.0)])
        self.assertEqual(levels["ff", 100.0], [0.4088, 0.4357, 0.4625, 0.4894])
        self.assertIn("commit f4e4f24", made)

    def test_garbled_table_fails(self):
        text = (CASES / "trim_levels.rst").read_text()
        for old, new in (("     - 0.4357\n", ""), ("     - 0.4357", "     - high"), ("Operating points", "Levels"),
                         ("     - Code 3 (V)", "     - Code 4 (V)"), ("   * - ff\n     - 100 C", "   * - xx\n     - 100 C")):
            with self.subTest(old=old), tempfile.TemporaryDirectory() as folder:
                self.assertIn(old, text)
                path = Path(folder) / "trim_levels.rst"
                path.write_text(text.replace(old, new, 1))
                with self.assertRaises(plots.PlotError):
                    plots.trim_table_rst(path)

    def test_missing_table_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.trim_table_rst(CASES / "nothing.rst")

    def write_runs(self, folder, codes):
        for code in codes:
            run = Path(folder) / "spec" / "stability" / f"sf_temp_100.0_trim_code_{code}.0"
            run.mkdir(parents=True)
            nominal = plots.trim_levels.nominal(code)
            (run / "stability.params").write_text(f"dc_level_v = {nominal + 0.01}\nlevel_v = {nominal}\n")

    def test_known_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, (0, 1, 2, 3))
            levels = plots.trim_table_runs(folder)
        self.assertEqual(list(levels), [("sf", 100.0)])
        self.assertEqual([round(level, 6) for level in levels["sf", 100.0]], [0.4225, 0.4475, 0.4725, 0.4975])

    def test_runs_missing_a_code_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, (0, 1, 3))
            with self.assertRaisesRegex(plots.PlotError, "code 2"):
                plots.trim_table_runs(folder)


class CommandLine(unittest.TestCase):
    def test_conditions(self):
        self.assertEqual(plots.conditions_list("ss:0,ff:100"), [("ss", 0.0), ("ff", 100.0)])
        self.assertEqual(plots.condition("ff:100"), ("ff", 100.0))
        for text in ("ss", "xx:0", "ss:cold"):
            with self.subTest(text=text), self.assertRaises(plots.argparse.ArgumentTypeError):
                plots.conditions_list(text)

    def test_missing_folder_fails_before_drawing(self):
        with tempfile.TemporaryDirectory() as out:
            self.assertEqual(plots.main([str(CASES / "nothing"), "--label", "test", "--out", out]), 1)
            self.assertEqual(list(Path(out).iterdir()), [])

    def test_missing_run_fails_before_drawing(self):
        for only in ("rail", "trim,model"):
            with self.subTest(only=only), tempfile.TemporaryDirectory() as out:
                self.assertEqual(plots.main([str(RUN), "--label", "test", "--out", out, "--only", only, "--model-temps", "0,100",
                                             "--trim-levels", str(CASES / "trim_levels.rst")]), 1)
                self.assertEqual(list(Path(out).iterdir()), [])

    def test_every_plot_reads_the_case(self):
        arguments = plots.command_line().parse_args([str(RUN), "--label", "CI of 0000000", "--rail-corners", "tt", "--drv-at", "ss:0,ff:100",
                                                     "--trim-levels", str(CASES / "trim_levels.rst")])
        work = plots.read_all(arguments)
        self.assertEqual([plot for plot, *_ in work], list(plots.PLOTS))
        for plot, drawer, *data in work:
            self.assertIn("CI of 0000000" if plot != "trim" else "commit f4e4f24", data[-1])


if __name__ == "__main__":
    unittest.main()
