import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

SOURCES = {"wake": "extracted array, other blocks schematic", "model": "model", "drv": "schematic column"}


def values_file(folder, lines):
    """A copy of the run case with other values.csv lines."""
    folder = Path(folder)
    (folder / "table.md").write_text((CASES / "run" / "table.md").read_text())
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder


class DatasheetTable(unittest.TestCase):
    def test_rows_in_file_order_with_limit_source_and_status(self):
        lines = datasheet_table.table(CASES / "config.toml", CASES / "run", SOURCES)
        self.assertEqual(lines[:3], [
            ("wake_time", "tt", "12.35", "ns", "at most 30 ns", "extracted array, other blocks schematic", "met on the extracted layout"),
            ("wake_time", "ss", "19.99", "ns", "at most 30 ns", "extracted array, other blocks schematic", "met on the extracted layout"),
            ("break_even", "tt temp=100", "180.5", "us", "at most 100 us (stretch)", "model", "missed (stretch)"),
        ])

    def test_sampled_row_keeps_the_worst_sample_of_each_place(self):
        lines = datasheet_table.table(CASES / "config.toml", CASES / "run", SOURCES)
        self.assertEqual([line[1:3] for line in lines[3:]], [
            ("ss temp=0, worst of 2 samples (sample 2)", "238"),
            ("ff temp=100, worst of 2 samples (sample 1)", "207.4"),
        ])

    def test_worst_sample_in_either_order(self):
        for order in ((1, 2), (2, 1)):
            with self.subTest(order=order), tempfile.TemporaryDirectory() as folder:
                guards = {1: 263.6, 2: 238.0}
                lines = [f"drv_guard,ss temp=0 sample {sample},{guards[sample]},mV,schematic" for sample in order]
                rows = datasheet_table.table(CASES / "config.toml", values_file(folder, lines), SOURCES)
                self.assertEqual(rows[0][1:3], ("ss temp=0, worst of 2 samples (sample 2)", "238"))

    def test_a_maximum_row_keeps_its_highest_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            lines = ["wake_time,ss sample 1,12.5,ns,schematic", "wake_time,ss sample 2,19.5,ns,schematic",
                     "wake_time,ss sample 3,15.0,ns,schematic"]
            rows = datasheet_table.table(CASES / "config.toml", values_file(folder, lines), SOURCES)
            self.assertEqual(rows[0][1:3], ("ss, worst of 3 samples (sample 2)", "19.5"))

    def test_drawn_layout_needs_no_source(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = datasheet_table.table(CASES / "config.toml", values_file(folder, ["wake_time,tt,1.0,ns,layout"]), {})
            self.assertEqual(rows[0][5], "drawn layout, extracted")

    def test_bench_without_a_source_fails(self):
        with self.assertRaisesRegex(datasheet_table.TableError, "no source is given for bench model"):
            datasheet_table.table(CASES / "config.toml", CASES / "run", {"wake": "x", "drv": "y"})

    def test_written_table(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "table.rst"
            sources = [f"--source={bench}={text}" for bench, text in SOURCES.items()]
            code = datasheet_table.main(["--run", "a test", *sources, f"{CASES / 'config.toml'}={CASES / 'run'}", "-o", str(output)])
            self.assertEqual(code, 0)
            text = output.read_text()
        self.assertIn("Every figure below was printed by a test.", text)
        self.assertIn("     - 180.5\n", text)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(datasheet_table.TableError, "not a number"):
            datasheet_table.table(CASES / "config.toml", CASES / "garbled", SOURCES)

    def test_missing_folder_fails(self):
        with self.assertRaisesRegex(datasheet_table.TableError, "missing"):
            datasheet_table.table(CASES / "config.toml", CASES / "nothing", SOURCES)

    def test_row_outside_the_configuration_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "config.toml"
            config.write_text((CASES / "config.toml").read_text().split("[[spec]]\nname = \"break_even\"")[0])
            with self.assertRaisesRegex(datasheet_table.TableError, "break_even is not in"):
                datasheet_table.table(config, CASES / "run", SOURCES)


if __name__ == "__main__":
    unittest.main()
