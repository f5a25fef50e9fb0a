import subprocess
import sys
import tempfile
import unittest
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decouple"
SCRIPT = ROOT / "scripts" / "decouple.py"
sys.path.insert(0, str(ROOT / "scripts"))
import decouple  # noqa: E402


def capacitors(text):
    """Capacitance between each pair of nets, in fF, and the device lines."""
    pairs, devices = defaultdict(float), []
    for line in text.split("\n"):
        words = line.split()
        if line[:1] == "C":
            pairs[tuple(sorted(words[1:3]))] += decouple.farads(words[3], "test") * 1e15
        elif line[:1] == "X":
            devices.append(line)
    return dict(pairs), devices


def run(case, *extra):
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "out.spice"
        result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), "-o", str(output), *extra],
                                capture_output=True, text=True)
        return result, output.read_text() if output.exists() else None


class Decouple(unittest.TestCase):
    def test_known_ground_capacitance_in_both_orders(self):
        for case in ("small.spice", "swapped.spice"):
            with self.subTest(case):
                result, text = run(case)
                self.assertEqual(result.returncode, 0, result.stderr)
                pairs, devices = capacitors(text)
                totals = defaultdict(float)
                for (first, second), value in pairs.items():
                    self.assertIn("VSS", (first, second), "a coupling capacitor is left")
                    totals[first if second == "VSS" else second] += value
                self.assertAlmostEqual(totals["A"], 3.5, delta=1e-9)
                self.assertAlmostEqual(totals["B"], 5.0, delta=1e-9)
                self.assertAlmostEqual(totals["Q"], 0.5, delta=1e-9)
                self.assertEqual(len(devices), 2)
                self.assertIn("2 coupling capacitors", text.split("\n")[0])
                self.assertIn("6.5 fF", text.split("\n")[0])

    def test_other_ground_net(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "gnd.spice"
            source.write_text((CASES / "small.spice").read_text().replace("VSS", "GND"))
            text, moved, total = decouple.decouple(source.read_text(), "GND")
        self.assertEqual(moved, 2)
        self.assertAlmostEqual(total, 6.5e-15, delta=1e-21)
        self.assertIn("Cdecoupled0 A GND 2.5e-15", text)

    def test_bad_inputs_fail(self):
        for case in ("missing.spice", "garbled.spice", "no_ground.spice", "no_caps.spice", "two_subckts.spice"):
            with self.subTest(case):
                result, text = run(case)
                self.assertEqual(result.returncode, 1)
                self.assertIn("decouple.py:", result.stderr)
                self.assertIsNone(text)


if __name__ == "__main__":
    unittest.main()
