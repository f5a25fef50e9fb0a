import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "design" / "rs_array.py"
COMMITTED = ROOT / "design" / "rs_array.spice"

PORTS = ([f"WWL{row}" for row in range(16)] + [f"RWL{row}" for row in range(16)]
         + [f"WBL{column}" for column in range(16)] + [f"WBLB{column}" for column in range(16)]
         + [f"RBL{column}" for column in range(16)] + ["VCELL", "VDDR", "VSS"])


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def statements(text):
    """Netlist lines with continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


class Netlist(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        result = run_script()
        assert result.returncode == 0, result.stderr
        cls.text = result.stdout
        cls.lines = statements(cls.text)

    def test_matches_committed_output(self):
        self.assertEqual(self.text, COMMITTED.read_text())

    def test_first_line_says_generated(self):
        self.assertIn("rs_array.py", self.text.splitlines()[0])
        self.assertIn("Generated", self.text.splitlines()[0])

    def test_port_order(self):
        self.assertEqual(self.lines[0][:2], [".subckt", "rs_array"])
        self.assertEqual(self.lines[0][2:], PORTS)

    def test_instance_count(self):
        cells = [words for words in self.lines if words[-1] == "rs_bitcell"]
        self.assertEqual(len(cells), 256)
        self.assertEqual(len({words[0] for words in cells}), 256)

    def test_cell_nets(self):
        cell = [words for words in self.lines if words[0] == "Xr3c5"]
        self.assertEqual(len(cell), 1)
        self.assertEqual(cell[0][1:], ["WWL3", "RWL3", "WBL5", "WBLB5", "RBL5",
                                       "VCELL", "VDDR", "VSS", "rs_bitcell"])

    def test_cells_only(self):
        # The extracted layout supplies the wires, so the netlist holds no loads of its own.
        body = self.lines[1:-1]
        self.assertEqual(self.lines[-1], [".ends", "rs_array"])
        self.assertTrue(all(words[-1] == "rs_bitcell" for words in body))
        self.assertNotIn("cparasitic", self.text)


class Arguments(unittest.TestCase):
    def test_output_path(self):
        with tempfile.TemporaryDirectory() as directory:
            path = Path(directory) / "array.spice"
            self.assertEqual(run_script(str(path)).returncode, 0)
            self.assertEqual(path.read_text(), COMMITTED.read_text())

    def test_extra_argument_fails(self):
        self.assertNotEqual(run_script("one.spice", "two.spice").returncode, 0)

    def test_unknown_option_fails(self):
        self.assertNotEqual(run_script("--rows", "8").returncode, 0)

    def test_unwritable_output_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            path = Path(directory) / "missing" / "array.spice"
            self.assertNotEqual(run_script(str(path)).returncode, 0)


if __name__ == "__main__":
    unittest.main()
