"""Tests of benches/sequencer.py: the cell models' timing stripped for Icarus, and the bench's log read."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sequencer"
sys.path.insert(0, str(ROOT / "benches"))
import sequencer  # noqa: E402

# flop and gate of cells_small.v after stripping: reset, a clocked 1, an asynchronous reset
CELL_BENCH = """
`timescale 1ns/10ps
module cell_bench;
    reg clk = 0, d = 0, reset_b = 0;
    wire q, y;
    small_dffr flop (.Q(q), .CLK(clk), .D(d), .RESET_B(reset_b));
    small_nand2 gate (.Y(y), .A(q), .B(1'b1));
    initial begin
        #1 $display("reset q %b y %b", q, y);
        reset_b = 1; d = 1;
        #1 clk = 1;
        #1 $display("clocked q %b y %b", q, y);
        reset_b = 0;
        #1 $display("cleared q %b y %b", q, y);
    end
endmodule
"""


def case(name):
    return (CASES / name).read_text()


class StripTimingTest(unittest.TestCase):
    def test_blocks_removed_and_delayed_wires_tied(self):
        stripped = sequencer.strip_timing(case("cells_small.v"))
        self.assertNotIn("specify", stripped)
        self.assertNotIn("$setuphold", stripped)
        for pin in ("D", "RESET_B", "CLK"):
            self.assertEqual(stripped.count(f"assign delayed_{pin} = {pin};"), 1)
        self.assertIn("nand (Y, A, B);", stripped)
        self.assertIn("primitive small_dff_udp", stripped)

    def test_stripped_cells_simulate(self):
        with tempfile.TemporaryDirectory() as folder:
            cells = Path(folder) / "cells.v"
            bench = Path(folder) / "bench.v"
            binary = Path(folder) / "bench.vvp"
            cells.write_text(sequencer.strip_timing(case("cells_small.v")))
            bench.write_text(CELL_BENCH)
            compiled = subprocess.run(["iverilog", "-g2012", "-s", "cell_bench", "-o", str(binary), str(bench),
                                       str(cells)], capture_output=True, text=True)
            self.assertEqual(compiled.returncode, 0, compiled.stderr)
            run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        lines = [line for line in run.stdout.splitlines() if line.split(" ")[0] in ("reset", "clocked", "cleared")]
        self.assertEqual(lines, ["reset q 0 y 1", "clocked q 1 y 0", "cleared q 0 y 1"])

    def test_unterminated_block_fails(self):
        with self.assertRaisesRegex(sequencer.BenchError, "endspecify"):
            sequencer.strip_timing(case("cells_unterminated.v"))

    def test_delayed_wire_without_declaration_fails(self):
        text = case("cells_small.v").replace("wire delayed_D, delayed_RESET_B, delayed_CLK;",
                                             "wire delayed_D, delayed_CLK;")
        with self.assertRaisesRegex(sequencer.BenchError, "delayed_RESET_B"):
            sequencer.strip_timing(text)


class ParseLogTest(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(sequencer.parse_log(case("tb_clean.log")), (0, 0, []))

    def test_failures_and_unknowns(self):
        failures, unknowns, lines = sequencer.parse_log(case("tb_failures.log"))
        self.assertEqual((failures, unknowns), (5, 2))
        self.assertEqual(len(lines), 7)
        self.assertTrue(lines[0].startswith("FAIL 408.0 ns: outputs"))
        self.assertTrue(lines[-1].startswith("UNKNOWN 39.0 ns: HDR_OFF"))

    def test_missing_count_fails(self):
        with self.assertRaisesRegex(sequencer.BenchError, "failures = N"):
            sequencer.parse_log(case("tb_truncated.log"))

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(sequencer.BenchError, "unreadable failures"):
            sequencer.parse_log(case("tb_garbled.log"))

    def test_count_against_lines_fails(self):
        with self.assertRaisesRegex(sequencer.BenchError, "5 FAIL lines"):
            sequencer.parse_log(case("tb_miscount.log"))

    def test_two_counts_fail(self):
        with self.assertRaisesRegex(sequencer.BenchError, "found 2"):
            sequencer.parse_log(case("tb_twice.log"))

    def test_empty_log_fails(self):
        with self.assertRaises(sequencer.BenchError):
            sequencer.parse_log("")


class ReportTest(unittest.TestCase):
    def test_totals_of_both_runs(self):
        clean = sequencer.parse_log(case("tb_clean.log"))
        failing = sequencer.parse_log(case("tb_failures.log"))
        for results in ({"rtl": failing, "gate": clean}, {"rtl": clean, "gate": failing}):
            lines = sequencer.report(results)
            self.assertEqual(lines[-2:], ["failures = 5", "reset_unknowns = 2"])
            self.assertEqual(sum(line.startswith(("rtl: ", "gate: ")) for line in lines), 7)


class CommandTest(unittest.TestCase):
    def run_bench(self, env):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer.py")], cwd=ROOT, env=env,
                              capture_output=True, text=True)

    def test_no_run_folder_fails(self):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = self.run_bench(env)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder) / "broken.sv"
            broken.write_text("module sequencer_tb;\n    initial $display(\"failures = 0\")\nendmodule\n")
            with self.assertRaisesRegex(sequencer.BenchError, "iverilog failed"):
                sequencer.simulate("broken", [broken], Path(folder))

    def test_missing_iverilog_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            # a PATH with python alone
            os.symlink(sys.executable, Path(folder) / "python3")
            env = dict(os.environ, SIGNOFF_DIR=str(Path(folder) / "run"), PATH=folder)
            result = self.run_bench(env)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog is not installed", result.stderr)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
