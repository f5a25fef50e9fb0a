"""Tests of scripts/seq_spice.py on small hand-written gate netlists."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "seq_spice.py")
CASES = os.path.join("tests", "cases")


def run(netlist, output, *extra):
    return subprocess.run([sys.executable, SCRIPT, netlist, "-o", output, *extra],
                          cwd=ROOT, capture_output=True, text=True)


class SeqSpiceTest(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.output = os.path.join(self.directory.name, "out.spice")

    def tearDown(self):
        self.directory.cleanup()

    def assertFails(self, netlist, message):
        result = run(netlist, self.output)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertFalse(os.path.exists(self.output), "a failed run left a netlist")

    def test_known_answer(self):
        # pins in kit order, supplies last, wire load 1f + 0.5f per pin
        result = run(os.path.join(CASES, "seq_small.v"), self.output)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.output) as handle:
            produced = handle.read()
        with open(os.path.join(ROOT, CASES, "seq_small.spice")) as handle:
            expected = handle.read()
        self.assertEqual(produced, expected)

    def test_wire_load_option(self):
        result = run(os.path.join(CASES, "seq_small.v"), self.output,
                     "--wire-base", "3f", "--wire-per-pin", "0")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.output) as handle:
            loads = [line.split()[-1] for line in handle if line.startswith("XCW")]
        self.assertEqual(loads, ["c=3e-15", "c=3e-15"])

    def test_missing_netlist(self):
        self.assertFails(os.path.join(CASES, "seq_absent.v"), "cannot read netlist")

    def test_missing_library(self):
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "seq_small.v"),
                                 os.path.join(CASES, "seq_absent.spice"), "-o", self.output],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read cell library", result.stderr)
        self.assertFalse(os.path.exists(self.output))

    def test_unknown_cell(self):
        self.assertFails(os.path.join(CASES, "seq_unknown_cell.v"), "unknown cell sg13g2_inv_3")

    def test_garbled_line(self):
        self.assertFails(os.path.join(CASES, "seq_garbled.v"), "seq_garbled.v:5")

    def test_empty_pin(self):
        self.assertFails(os.path.join(CASES, "seq_unconnected.v"), "pin B of g0")

    def test_missing_pin(self):
        self.assertFails(os.path.join(CASES, "seq_missing_pin.v"), "pin B of g0")


if __name__ == "__main__":
    unittest.main()
