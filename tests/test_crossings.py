import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CORNERS = [{"name": "ss_hot"}, {"name": "ff_cold"}]


def run_folder(root, bench, logs):
    """A run folder of one bench as signoff sim leaves it, with the named case files as its logs."""
    place = Path(root, "spec", bench, "ss_hot_temp_100.0")
    place.mkdir(parents=True)
    for name, case in logs.items():
        shutil.copy(CASES / case, place / name)
    return Path(root)


class Figures(unittest.TestCase):
    def test_deck_figures(self):
        names = crossings.deck_figures((CASES / "deck.sp").read_text())
        self.assertEqual(names, ["errors", "errors_too", "settle_us", "level_error_mv"])

    def test_last_value_wins(self):
        values = crossings.read_figures((CASES / "run.log").read_text())
        self.assertEqual(values["settle_us"], 0.75)
        self.assertEqual(values["level_error_mv"], -18.4145)
        self.assertNotIn("total", values)

    def test_run_figures_of_deck_and_post(self):
        entry = {"deck": str(CASES / "deck.sp"), "post": "python3 post.py"}
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root, "rail", {"run.log": "run.log", "post.log": "post.log"})
            names, values = crossings.run_figures(folder, "rail", entry)
        self.assertEqual(names, ["errors", "errors_too", "settle_us", "level_error_mv", "phase_margin_deg", "dc_gain_db"])
        self.assertEqual((values["errors"], values["errors_too"], values["phase_margin_deg"]), (0, 1, 64.9293))
        self.assertNotIn("t_settled", names)

    def test_missing_post_log_fails(self):
        entry = {"deck": str(CASES / "deck.sp"), "post": "python3 post.py"}
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root, "rail", {"run.log": "run.log"})
            with self.assertRaises(crossings.CrossingError):
                crossings.run_figures(folder, "rail", entry)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(crossings.CrossingError):
                crossings.run_figures(Path(root), "rail", {"deck": str(CASES / "deck.sp")})


class Summary(unittest.TestCase):
    output = (CASES / "sim_output.txt").read_text()

    def test_figures_are_no_failure(self):
        said, failed = crossings.summary(self.output, "column", "ss_hot")
        self.assertFalse(failed)
        self.assertTrue(said.startswith("supply=1.08"))

    def test_stopped_run_is_a_failure(self):
        said, failed = crossings.summary(self.output, "rail", "ss_hot")
        self.assertTrue(failed)
        self.assertIn("Timestep too small", said)

    def test_run_without_figures_is_a_failure(self):
        self.assertTrue(crossings.summary(self.output, "seq", "ss_hot")[1])

    def test_row_line_is_not_a_bench(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.summary(self.output, "drv", "ss_hot")


class Bounds(unittest.TestCase):
    def test_lower_bound(self):
        self.assertTrue(crossings.judge("stability.phase_margin_deg", 45.0))
        self.assertFalse(crossings.judge("stability.phase_margin_deg", 44.9))

    def test_both_sides(self):
        self.assertFalse(crossings.judge("rail.level_error_mv", -15.1))
        self.assertFalse(crossings.judge("rail.level_error_mv", 15.1))
        self.assertTrue(crossings.judge("rail.level_error_mv", -14.9))

    def test_count_of_errors(self):
        self.assertTrue(crossings.judge("column.errors", 0))
        self.assertFalse(crossings.judge("column.errors", 1))

    def test_unbounded_figure(self):
        self.assertTrue(crossings.judge("column.access_ns", 1e9))


class Table(unittest.TestCase):
    def results(self, first, second):
        results = {(bench, corner["name"]): (["errors"], {"errors": 0}, "") for bench in crossings.BENCHES for corner in CORNERS}
        results["column", "ss_hot"], results["column", "ff_cold"] = first, second
        return results

    def column_row(self, results):
        rows, notes = crossings.results_table(CORNERS, results)
        return [row for row in rows if row.startswith("column")], notes

    def test_miss_failure_and_missing(self):
        rows, notes = self.column_row(self.results((["errors", "access_ns"], {"errors": 2}, ""),
                                                   ([], {}, "ngspice: Timestep too small")))
        self.assertRegex(rows[0], r"errors +at most 0 +2 \(miss\) +failed")
        self.assertRegex(rows[1], r"access_ns +missing +failed")
        self.assertEqual(notes, ["column at ff_cold: ngspice: Timestep too small"])

    def test_bench_failing_everywhere_keeps_a_row(self):
        rows, notes = self.column_row(self.results(([], {}, "a"), ([], {}, "b")))
        self.assertEqual(len(rows), 1)
        self.assertRegex(rows[0], r"column +failed +failed")
        self.assertEqual(len(notes), 2)


if __name__ == "__main__":
    unittest.main()
