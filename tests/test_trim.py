import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402


def search_log(process_id, temp, sample, guards):
    """What one search prints, for guards {code: guard_mv}."""
    lines = [f"* trim search at {trim.CORNERS[process_id]}, {temp:g} C, sample {sample}",
             f"process_id = {process_id}", f"temp_c = {temp:g}", f"sample = {sample}"]
    for code, guard in guards.items():
        lines += [f"code{code}_nwell_v = 1.08", f"code{code}_level_mv = {412.5 + 25 * code}",
                  f"code{code}_guard_mv = {guard}"]
    return "\n".join(lines) + "\n"


def run(process_id, temp, sample, guards):
    return trim.parse_run(search_log(process_id, temp, sample, guards), f"{process_id}/{temp}/{sample}")


def fake_drv(guards):
    """A run_code for search that answers from {code: guard_mv} and notes the codes asked."""
    asked = []

    def run_code(code):
        asked.append(code)
        return {"guard_mv": guards[code]}

    return run_code, asked


class DrvOutput(unittest.TestCase):
    def test_known_answer(self):
        figures = trim.parse_drv((CASES / "drv_output.txt").read_text())
        self.assertEqual(figures["guard_mv"], 263.6)
        self.assertEqual(figures["level_mv"], 437.5)
        self.assertEqual(figures["drv_mv"], 173.9)
        self.assertEqual(figures["nwell_v"], 1.32)

    def test_garbled_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_drv((CASES / "drv_garbled.txt").read_text())

    def test_missing_guard_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_drv((CASES / "drv_no_guard.txt").read_text())

    def test_empty_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_drv("")

    def test_failed_simulation_fails(self):
        deck = "* undefined subcircuit\nX1 a 0 no_such_cell\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(trim.TrimError, "ngspice failed"):
                trim.run_drv(Path(folder), deck)

    def test_drv_script_without_waveforms_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(trim.TrimError):
                trim.measure_drv(Path(folder))


class Search(unittest.TestCase):
    def test_stops_at_first_holding_code(self):
        run_code, asked = fake_drv({1: 85.4, 2: 110.4, 3: 135.4})
        tried = trim.search(run_code)
        self.assertEqual(asked, [1, 2])
        self.assertEqual(trim.lowest_holding({code: f["guard_mv"] for code, f in tried.items()}), 2)

    def test_code_one_holds(self):
        run_code, asked = fake_drv({1: 100.0, 2: 125.0, 3: 150.0})
        trim.search(run_code)
        self.assertEqual(asked, [1])

    def test_no_code_holds(self):
        run_code, asked = fake_drv({1: 40.0, 2: 65.0, 3: 90.0})
        tried = trim.search(run_code)
        self.assertEqual(asked, [1, 2, 3])
        self.assertIsNone(trim.lowest_holding({code: f["guard_mv"] for code, f in tried.items()}))


class SearchLog(unittest.TestCase):
    def test_known_answer(self):
        found = trim.parse_run((CASES / "search_two_codes.log").read_text())
        self.assertEqual((found.process_id, found.temp, found.sample), (1, 100.0, 7))
        self.assertEqual(found.guard(1), 85.4)
        self.assertEqual(found.guard(2), 110.4)
        self.assertEqual(found.tried[2]["nwell_v"], 1.08)

    def test_truncated_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_run((CASES / "search_truncated.log").read_text())

    def test_garbled_line_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_run(search_log(1, 0, 3, {1: 120.0}).replace("code1_guard_mv = 120", "code1_guard_mv = 1z0"))

    def test_missing_sample_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_run(search_log(1, 0, 3, {1: 120.0}).replace("sample = 3\n", ""))

    def test_run_past_holding_code_fails(self):
        with self.assertRaises(trim.TrimError):
            run(1, 0, 3, {1: 120.0, 2: 145.0})

    def test_falling_guard_fails(self):
        with self.assertRaises(trim.TrimError):
            run(1, 0, 3, {1: 90.0, 2: 80.0, 3: 130.0})

    def test_search_not_from_code_one_fails(self):
        with self.assertRaises(trim.TrimError):
            run(1, 0, 3, {2: 120.0})


class Decision(unittest.TestCase):
    def test_failing_sample_moves_code_up(self):
        holding = run(1, 0, 1, {1: 140.0})
        failing = run(1, 100, 2, {1: 95.0, 2: 120.0})
        self.assertEqual(trim.choose([holding, failing]), {1: 2})
        self.assertEqual(trim.choose([failing, holding]), {1: 2})

    def test_corners_are_separate(self):
        runs = [run(0, 0, 1, {1: 140.0}), run(1, 0, 1, {1: 60.0, 2: 85.0, 3: 110.0})]
        self.assertEqual(trim.choose(runs), {0: 1, 1: 3})

    def test_no_code_in_one_sample(self):
        runs = [run(2, 0, 1, {1: 30.0, 2: 55.0, 3: 80.0}), run(2, 0, 2, {1: 130.0})]
        self.assertEqual(trim.choose(runs), {2: None})
        self.assertEqual(trim.choose(runs[::-1]), {2: None})

    def test_worst_in_both_orders(self):
        high, low = run(1, 0, 4, {1: 150.0}), run(1, 0, 9, {1: 120.0})
        for runs in ([high, low], [low, high]):
            found, count = trim.worst(runs, 1, 1, 0.0)
            self.assertEqual((found.sample, found.guard(1), count), (9, 120.0, 2))

    def test_worst_keeps_temperatures_apart(self):
        runs = [run(1, 0, 4, {1: 150.0}), run(1, 100, 9, {1: 120.0})]
        self.assertEqual(trim.worst(runs, 1, 1, 0.0)[0].sample, 4)
        self.assertEqual(trim.worst(runs, 1, 2, 0.0), (None, 0))


class Completeness(unittest.TestCase):
    def full(self, samples):
        return [run(pid, temp, sample, {1: 150.0}) for pid in trim.CORNERS for temp in trim.TEMPERATURES
                for sample in range(1, samples + 1)]

    def test_full_set_passes(self):
        trim.check_complete(self.full(2), 2)

    def test_missing_run_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.check_complete(self.full(2)[1:], 2)

    def test_repeated_run_fails(self):
        runs = self.full(2)
        with self.assertRaises(trim.TrimError):
            trim.check_complete(runs + runs[:1], 2)


class TrimFile(unittest.TestCase):
    def test_two_codes(self):
        self.assertEqual(trim.trim_expression({0: 1, 1: 2, 2: 1, 3: 2, 4: 2}),
                         "{process_id == 0 || process_id == 2 ? 1 : 2}")

    def test_three_codes(self):
        self.assertEqual(trim.trim_expression({0: 1, 1: 3, 2: 1, 3: 2, 4: 1}),
                         "{process_id == 1 ? 3 : (process_id == 3 ? 2 : 1)}")

    def test_one_code(self):
        self.assertEqual(trim.trim_expression(dict.fromkeys(trim.CORNERS, 1)), "1")

    def test_first_line_names_make_trim(self):
        text = trim.trim_file({0: 1, 1: 2, 2: 1, 3: 2, 4: 2}, 32)
        self.assertIn("make trim", text.split("\n")[0])
        self.assertIn(".param trim_code = {process_id == 0 || process_id == 2 ? 1 : 2}", text)


class Collect(unittest.TestCase):
    def write_runs(self, folder, samples, guards_of):
        for pid in trim.CORNERS:
            for temp in trim.TEMPERATURES:
                for sample in range(1, samples + 1):
                    place = Path(folder, "spec", "trim", f"{pid}_{temp:g}_{sample}")
                    place.mkdir(parents=True)
                    (place / "command.log").write_text(search_log(pid, temp, sample, guards_of(pid, temp, sample)))

    def collect(self, folder):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return trim.main(["collect", folder, "--samples", "2", "--trim", f"{folder}/trim.spice",
                              "--record", f"{folder}/trim.rst", "--command", "make trim TRIM_SAMPLES=2"])

    def test_writes_codes_and_record(self):
        def guards(pid, temp, sample):
            return {1: 90.0, 2: 115.0} if pid == 1 and temp == 100 and sample == 2 else {1: 130.0}

        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, 2, guards)
            self.assertEqual(self.collect(folder), 0)
            self.assertIn("{process_id == 1 ? 2 : 1}", Path(folder, "trim.spice").read_text())
            record = Path(folder, "trim.rst").read_text()
            self.assertIn("make trim TRIM_SAMPLES=2", record)
            self.assertRegex(record, r"ss +2 +100 C +1 +115\.0 +2 +1\.08 +yes")
            self.assertRegex(record, r"ss +1 +100 C +2 +90\.0 +2 +1\.08 +no")

    def test_no_code_leaves_trim_file(self):
        def guards(pid, temp, sample):
            return {1: 20.0, 2: 45.0, 3: 70.0} if pid == 4 and sample == 1 else {1: 130.0}

        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, 2, guards)
            self.assertEqual(self.collect(folder), 1)
            self.assertFalse(Path(folder, "trim.spice").exists())

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, 2, lambda *_: {1: 130.0})
            next(Path(folder).glob("spec/trim/*/command.log")).unlink()
            self.assertEqual(self.collect(folder), 1)
            self.assertFalse(Path(folder, "trim.spice").exists())

    def test_no_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.collect(folder), 1)


if __name__ == "__main__":
    unittest.main()
