import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_levels  # noqa: E402

TEMPERATURES = [0.0, 100.0]


def write_run(folder, process, temperature, code, level, nominal=None):
    run = Path(folder) / "spec" / "stability" / f"{process}_temp_{temperature:g}_trim_code_{code}.0"
    run.mkdir(parents=True)
    nominal = trim_levels.nominal(code) if nominal is None else nominal
    (run / "stability.params").write_text(f"phase_margin_deg = 60\ndc_level_v = {level}\nlevel_v = {nominal}\n")
    return run


def write_all(folder, step_mv=25.0, odd=None):
    """Every corner and temperature with an even step, and odd[(process, temperature)] = (code, level)."""
    odd = odd or {}
    for process in trim_levels.PROCESSES:
        for temperature in TEMPERATURES:
            for code in trim_levels.CODES:
                level = 0.4 + step_mv * 1e-3 * code
                if odd.get((process, temperature), (None,))[0] == code:
                    level = odd[(process, temperature)][1]
                write_run(folder, process, temperature, code, level)


class TrimLevels(unittest.TestCase):
    def test_known_steps(self):
        with tempfile.TemporaryDirectory() as folder:
            write_all(folder, step_mv=20.0)
            text, least, greatest = trim_levels.table(trim_levels.collect([folder]), TEMPERATURES)
        self.assertAlmostEqual(least, 20.0, places=6)
        self.assertAlmostEqual(greatest, 20.0, places=6)
        self.assertIn("0.4600", text)

    def test_markdown_row(self):
        with tempfile.TemporaryDirectory() as folder:
            write_all(folder, step_mv=20.0)
            text, _, _ = trim_levels.table(trim_levels.collect([folder]), TEMPERATURES, markdown=True)
        self.assertIn("| ss | 100 C | 0.4000 | 0.4200 | 0.4400 | 0.4600 | 20.0 | 20.0 |", text)

    def test_smallest_and_largest_step_in_either_place(self):
        for process, code in (("tt", 1), ("fs", 2)):
            with tempfile.TemporaryDirectory() as folder:
                write_all(folder, odd={(process, 100.0): (code, 0.4 + 0.025 * code + 0.004)})
                _, least, greatest = trim_levels.table(trim_levels.collect([folder]), TEMPERATURES)
            self.assertAlmostEqual(least, 21.0, places=6)
            self.assertAlmostEqual(greatest, 29.0, places=6)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_all(folder)
            levels = trim_levels.collect([folder])
            del levels[("sf", 0.0, 3)]
            with self.assertRaises(trim_levels.InputError):
                trim_levels.table(levels, TEMPERATURES)

    def test_garbled_or_missing_figures_fail(self):
        for text in ("dc_level_v = high\nlevel_v = 0.4125\n", "level_v = 0.4125\n", "dc_level_v 0.41\n"):
            with tempfile.TemporaryDirectory() as folder:
                run = write_run(folder, "tt", 0.0, 0, 0.41)
                (run / "stability.params").write_text(text)
                with self.assertRaises(trim_levels.InputError):
                    trim_levels.collect([folder])

    def test_run_of_another_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt", 0.0, 2, 0.46, nominal=trim_levels.nominal(1))
            with self.assertRaises(trim_levels.InputError):
                trim_levels.collect([folder])

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(trim_levels.main([folder]), 1)


if __name__ == "__main__":
    unittest.main()
