import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402


class DatasheetTable(unittest.TestCase):
    def test_rows_in_file_order_with_limit_source_and_status(self):
        lines = datasheet_table.table(CASES / "config.toml", CASES / "run")
        self.assertEqual(lines, [
            ("wake_time", "tt", "12.35", "ns", "at most 30 ns", "extracted array", "met on the extracted layout"),
            ("wake_time", "ss", "19.99", "ns", "at most 30 ns", "extracted array", "met on the extracted layout"),
            ("break_even", "tt temp=100", "180.5", "us", "at most 100 us (stretch)", "model", "missed (stretch)"),
        ])

    def test_written_table(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "table.rst"
            code = datasheet_table.main(["--run", "a test", f"{CASES / 'config.toml'}={CASES / 'run'}", "-o", str(output)])
            self.assertEqual(code, 0)
            text = output.read_text()
        self.assertIn("Every figure below was printed by a test.", text)
        self.assertIn("     - 180.5\n", text)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(datasheet_table.TableError, "not a number"):
            datasheet_table.table(CASES / "config.toml", CASES / "garbled")

    def test_missing_folder_fails(self):
        with self.assertRaisesRegex(datasheet_table.TableError, "missing"):
            datasheet_table.table(CASES / "config.toml", CASES / "nothing")

    def test_row_outside_the_configuration_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "config.toml"
            config.write_text((CASES / "config.toml").read_text().split("[[spec]]\nname = \"break_even\"")[0])
            with self.assertRaisesRegex(datasheet_table.TableError, "break_even is not in"):
                datasheet_table.table(config, CASES / "run")


if __name__ == "__main__":
    unittest.main()
