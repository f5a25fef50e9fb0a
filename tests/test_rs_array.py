import re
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


def capacitance_ff(lines, net):
    total = 0.0
    for words in lines:
        if len(words) >= 4 and words[3] == "cparasitic" and net in words[1:3]:
            value = re.fullmatch(r"c=([0-9.]+)f", words[4])
            total += float(value.group(1))
    return total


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

    def test_wire_capacitance(self):
        # 16 cells of 4.8 um along a row, 16 of 3.0 um along a column, at 0.15 fF/um
        self.assertAlmostEqual(capacitance_ff(self.lines, "WWL3"), 11.52, places=2)
        self.assertAlmostEqual(capacitance_ff(self.lines, "RWL12"), 11.52, places=2)
        self.assertAlmostEqual(capacitance_ff(self.lines, "RBL5"), 7.20, places=2)
        self.assertAlmostEqual(capacitance_ff(self.lines, "WBLB0"), 7.20, places=2)
        self.assertAlmostEqual(capacitance_ff(self.lines, "VCELL"), 184.32, places=2)

    def test_every_load_returns_to_vss(self):
        loads = [words for words in self.lines if len(words) > 3 and words[3] == "cparasitic"]
        self.assertEqual(len(loads), 16 * 2 + 16 * 3 + 16)
        self.assertTrue(all(words[2] == "VSS" for words in loads))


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
