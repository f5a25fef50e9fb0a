#!/usr/bin/env python3
"""Run the project's own tests and close with a count of passes and failures."""

import sys
import unittest
from pathlib import Path

here = Path(__file__).resolve().parent
suite = unittest.defaultTestLoader.discover(str(here), top_level_dir=str(here.parent))
result = unittest.TextTestRunner(verbosity=1, stream=sys.stdout).run(suite)

failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
if not result.testsRun:
    failed += 1
    print("no test was found")
misses = len(result.expectedFailures)
passed = result.testsRun - failed - misses - len(result.skipped)
if result.skipped:
    print(f"{len(result.skipped)} skipped:")
    for test, reason in result.skipped:
        print(f"  {test.id()}: {reason}")
if misses:
    print(f"{misses} listed misses, each marked as an expected failure beside its reason:")
    for test, _ in result.expectedFailures:
        print(f"  {test.id()}")
print(f"{passed} passed, {failed + len(result.skipped)} failed")
sys.exit(1 if failed or result.skipped else 0)
