import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import rowdec_stimulus  # noqa: E402

SCRIPT = ROOT / "benches/blocks/rowdec_stimulus.py"


class Stimulus(unittest.TestCase):
    def test_committed_sources_are_current(self):
        self.assertEqual(rowdec_stimulus.text(), (ROOT / "benches/blocks/rowdec.stim").read_text())

    def test_deck_expects_the_same_sequence(self):
        deck = (ROOT / "benches/blocks/rowdec.sp").read_text()
        lines = "".join(line + "\n" for line in deck.split("\n") if line.startswith("compose exp_"))
        self.assertEqual(lines, rowdec_stimulus.expected())

    def test_known_edges(self):
        # rows 0, 1, 15 and 14 come first: A3 falls a setup time before the first edge, and odd
        # cycles move it to its complement 0.3 ns after their edge
        start, found = rowdec_stimulus.changes("A3")
        self.assertEqual(start, 1)
        self.assertEqual(found[:3], [(9.0, 0), (20.3, 1), (40.3, 0)])
        start, found = rowdec_stimulus.changes("CE")
        self.assertEqual(found, [(369.0, 0)])

    def test_sources_are_monotonic(self):
        for name in rowdec_stimulus.INPUTS:
            text = " ".join(rowdec_stimulus.source(name)).replace("+ ", "")
            times = [float(word) for word in re.findall(r"([\d.]+)n", text)]
            self.assertEqual(times, sorted(times), name)

    def test_unknown_part_fails(self):
        done = subprocess.run([sys.executable, str(SCRIPT), "everything"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
