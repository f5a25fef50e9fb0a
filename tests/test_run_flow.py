"""Tests of the log and report readers of flow/run_flow.py, on excerpts of a real run."""

import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sequencer"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


class RouteViolationsTest(unittest.TestCase):
    def test_last_count_before_completion(self):
        # 58 after the first iteration, 0 at the end
        self.assertEqual(run_flow.route_violations(case("route_clean.log")), 0)

    def test_violations_left_after_a_clean_iteration(self):
        self.assertEqual(run_flow.route_violations(case("route_left.log")), 3)

    def test_unfinished_route_fails(self):
        with self.assertRaisesRegex(run_flow.FlowError, "Complete detail routing"):
            run_flow.route_violations(case("route_truncated.log"))

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(run_flow.FlowError, "unreadable"):
            run_flow.route_violations(case("route_garbled.log"))

    def test_empty_log_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.route_violations("")


class SlackTest(unittest.TestCase):
    def test_one_corner(self):
        self.assertEqual(run_flow.corner_slacks(case("sta_slow.log")), {"setup": 0.1852, "hold": 0.2705})

    def test_worst_of_both_corners_in_either_order(self):
        # setup is worse at slow (0.1852 against 0.5483), hold at fast (0.1089 against 0.2705)
        slow, fast = case("sta_slow.log"), case("sta_fast.log")
        for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            worst = run_flow.worst_slacks(reports)
            self.assertEqual(worst["setup"], (0.1852, "slow"))
            self.assertEqual(worst["hold"], (0.1089, "fast"))

    def test_negative_slack_keeps_its_sign(self):
        slow, fast = case("sta_slow.log"), case("sta_fast_negative.log")
        for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            self.assertEqual(run_flow.worst_slacks(reports)["setup"], (-0.042, "fast"))

    def test_missing_hold_fails(self):
        with self.assertRaisesRegex(run_flow.FlowError, "min slack"):
            run_flow.worst_slacks({"slow": case("sta_no_hold.log"), "fast": case("sta_fast.log")})

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(run_flow.FlowError, "unreadable"):
            run_flow.corner_slacks(case("sta_garbled.log"))

    def test_unconstrained_endpoints_fail(self):
        with self.assertRaisesRegex(run_flow.FlowError, "unconstrained"):
            run_flow.corner_slacks(case("sta_unconstrained.log"))

    def test_no_report_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.worst_slacks({})


class CommandTest(unittest.TestCase):
    def test_no_run_folder_fails(self):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)
        self.assertNotIn("slack", result.stdout)


if __name__ == "__main__":
    unittest.main()
