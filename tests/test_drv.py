import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "drv.py"
sys.path.insert(0, str(ROOT / "benches"))
import drv  # noqa: E402
import trim  # noqa: E402

# rail from 0.5 V down to 0.02 V in 20 mV steps
RAIL = [round(0.5 - 0.02 * step, 3) for step in range(25)]


def cell_wave(bit, lost_between=None):
    """Q and QB of a cell holding bit, which flips halfway between two rail samples."""
    q, qb = [], []
    lost = False
    for rail in RAIL:
        if lost_between and rail <= lost_between[1]:
            lost = True
        high, low = (0.0, rail) if lost else (rail, 0.0)
        if lost_between and rail == lost_between[0]:
            high, low = 0.5 * rail + 0.05, 0.5 * rail - 0.05
        if lost_between and rail == lost_between[1]:
            high, low = 0.5 * rail - 0.05, 0.5 * rail + 0.05
        q.append(high if bit else low)
        qb.append(low if bit else high)
    return q, qb


def write_run(directory, well, bit, losses=None):
    """One waveform file as the bench writes it; losses maps a cell to its two rail samples."""
    losses = losses or {}
    names = ["time", "v(vcell)"]
    columns = [[0.02 * step for step in range(len(RAIL))], RAIL]
    for cell in range(drv.CELLS):
        q, qb = cell_wave(bit, losses.get(cell))
        names += [f"v(x{cell}.q)", f"v(x{cell}.qb)"]
        columns += [q, qb]
    lines = [" ".join(f"{name:>18}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:18.10e}" for value in row))
    Path(drv.run_file(directory, well, bit)).write_text("\n".join(lines) + "\n")


def write_level(directory, well, level, slope=None, dip=None, probe_dip=None, separator="."):
    """A level pass of 12 us in 0.1 us steps: the rail falls 1 mV/us from 5 mV above its level, or
    falls by slope in V/us all along; every column cell holds 1 and the array's probes hold their
    bits, all following the rail. dip gives one column cell's lowest Q, probe_dip one probe's lowest
    (Q, QB), both at 6 us. separator "_" names the probes as in the extracted array (xarray.xr0c0_q)."""
    names = ["time", "v(vcell)"] + [f"v(x{cell}.{node})" for cell in range(drv.CELLS) for node in ("q", "qb")]
    names += [f"v({probe}{separator}{node})" for probe in drv.ARRAY_PROBES for node in ("q", "qb")]
    lines = [" ".join(f"{name:>18}" for name in names)]
    for step in range(121):
        time = step * 1e-7
        if slope is None:
            rail = max(level, level + 0.005 - 1e3 * time)
        else:
            rail = level - slope * 1e6 * (time - 12e-6)
        row = [time, rail]
        for cell in range(drv.CELLS):
            high = dip[1] if dip and cell == dip[0] and step == 60 else rail
            row += [high, 0.0]
        for probe, bit in drv.ARRAY_PROBES.items():
            q, qb = (rail, 0.0) if bit else (0.0, rail)
            if probe_dip and probe == probe_dip[0] and step == 60:
                q, qb = probe_dip[1:]
            row += [q, qb]
        lines.append(" ".join(f"{value:18.10e}" for value in row))
    Path(drv.level_file(directory, well)).write_text("\n".join(lines) + "\n")


def params_text(level_108=0.4375, level_132=0.4375, nominal=0.4375, code=1, columns=(0.46, 0.47)):
    return (f"level_v = {nominal}\ntrim_code = {code}\n"
            f"column_108_v = {columns[0]}\ncolumn_132_v = {columns[1]}\n"
            f"level_108_v = {level_108}\nlevel_132_v = {level_132}\n")


def write_set(directory, losses_by_run=None, levels=(0.4375, 0.4375), params=True):
    losses_by_run = losses_by_run or {}
    for well, bit in drv.RUNS:
        write_run(directory, well, bit, losses_by_run.get((well, bit)))
    for well, level in zip(drv.WELLS, levels):
        write_level(directory, well, level)
    if params:
        Path(directory, "drv.params").write_text(params_text(*levels))


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          cwd=ROOT, env={"PATH": "/usr/bin:/bin"})


def figures(output):
    result = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            result[name.strip()] = float(value)
    return result


class KnownDrv(unittest.TestCase):
    def test_q_holding_one(self):
        # cell 5 holding 1 flips between 0.22 V and 0.20 V, midway in its margin
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory, {("108", 1): {5: (0.22, 0.20)}})
            self.assertEqual(drv.worst_drv(directory)[1:], ("108", 1, 5))
            result = run_script("--dir", directory, "--level", "0.4375")
            self.assertEqual(result.returncode, 0, result.stderr)
            values = figures(result.stdout)
            self.assertAlmostEqual(values["drv_mv"], 210.0, delta=0.5)
            self.assertAlmostEqual(values["guard_mv"], 227.5, delta=0.5)

    def test_q_holding_zero(self):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory, {("132", 0): {11: (0.32, 0.30)}})
            drv_volts, well, bit, cell = drv.worst_drv(directory)
            self.assertAlmostEqual(drv_volts, 0.310, delta=0.0005)
            self.assertEqual((well, bit, cell), ("132", 0, 11))

    def test_cells_that_hold_report_the_lowest_rail(self):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory)
            self.assertAlmostEqual(drv.worst_drv(directory)[0], RAIL[-1], delta=1e-9)

    def test_swapped_nodes_fail(self):
        # QB high while the run stores 1: the cell does not start in its state
        q, qb = cell_wave(1)
        with self.assertRaises(drv.InputError):
            drv.cell_drv(RAIL, qb, q, 1)


class WorstOfUnequal(unittest.TestCase):
    def check(self, losses, expected_volts, expected_where):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory, losses)
            drv_volts, well, bit, cell = drv.worst_drv(directory)
            self.assertAlmostEqual(drv_volts, expected_volts, delta=0.0005)
            self.assertEqual((well, bit, cell), expected_where)

    def test_cells_in_one_run_both_orders(self):
        self.check({("108", 1): {2: (0.28, 0.26), 9: (0.18, 0.16)}}, 0.270, ("108", 1, 2))
        self.check({("108", 1): {2: (0.18, 0.16), 9: (0.28, 0.26)}}, 0.270, ("108", 1, 9))

    def test_runs_both_orders(self):
        self.check({("108", 1): {3: (0.26, 0.24)}, ("132", 0): {7: (0.30, 0.28)}}, 0.290, ("132", 0, 7))
        self.check({("108", 1): {3: (0.30, 0.28)}, ("132", 0): {7: (0.26, 0.24)}}, 0.290, ("108", 1, 3))


class SampledLevel(unittest.TestCase):
    def guard(self, levels, losses=None):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory, losses, levels)
            result = run_script("--dir", directory)
            self.assertEqual(result.returncode, 0, result.stderr)
            return figures(result.stdout)

    def test_known_answer(self):
        # cell 5 holding 1 at 1.08 V flips between 0.22 V and 0.20 V, so its DRV is 210 mV
        values = self.guard((0.450, 0.470), {("108", 1): {5: (0.22, 0.20)}})
        self.assertAlmostEqual(values["level_mv"], 437.5, delta=0.05)
        self.assertAlmostEqual(values["level_108_mv"], 450.0, delta=0.05)
        self.assertAlmostEqual(values["level_132_mv"], 470.0, delta=0.05)
        self.assertAlmostEqual(values["column_level_108_mv"], 460.0, delta=0.05)
        self.assertAlmostEqual(values["column_level_132_mv"], 470.0, delta=0.05)
        self.assertAlmostEqual(values["drv_108_mv"], 210.0, delta=0.5)
        self.assertAlmostEqual(values["guard_mv"], 240.0, delta=0.5)

    def test_level_and_drv_of_the_same_supply_both_orders(self):
        # DRV 250 mV at 1.08 V and 290 mV at 1.32 V: the guard pairs each with the level at its supply
        losses = {("108", 1): {2: (0.26, 0.24)}, ("132", 0): {7: (0.30, 0.28)}}
        self.assertAlmostEqual(self.guard((0.44, 0.50), losses)["guard_mv"], 190.0, delta=0.5)
        self.assertAlmostEqual(self.guard((0.50, 0.44), losses)["guard_mv"], 150.0, delta=0.5)

    def test_trim_reads_the_supply_of_the_smallest_guard_both_orders(self):
        losses = {("108", 1): {2: (0.26, 0.24)}, ("132", 0): {7: (0.30, 0.28)}}
        for levels, supply in (((0.44, 0.50), 1.08), ((0.50, 0.44), 1.32)):
            with tempfile.TemporaryDirectory() as directory:
                write_set(directory, losses, levels)
                result = run_script("--dir", directory)
                self.assertEqual(trim.parse_drv(result.stdout)["nwell_v"], supply)

    def margin(self, **dips):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory)
            write_level(directory, "132", 0.4375, **dips)
            # the other pass names its probes as the extracted array does
            write_level(directory, "108", 0.4375, separator="_", **dips)
            result = run_script("--dir", directory)
            self.assertEqual(result.returncode, 0, result.stderr)
            return figures(result.stdout)["margin_mv"]

    def test_margin_of_the_level_pass(self):
        self.assertAlmostEqual(self.margin(dip=(4, 0.2)), 200.0, delta=0.05)

    def test_signed_margin_of_the_array_probes_both_bits(self):
        # Q 0.1 V and QB 0.25 V: a probe holding 0 keeps 150 mV, one holding 1 has flipped
        self.assertAlmostEqual(self.margin(probe_dip=("xarray.xr15c0", 0.1, 0.25)), 150.0, delta=0.05)
        self.assertAlmostEqual(self.margin(probe_dip=("xarray.xr15c15", 0.1, 0.25)), -150.0, delta=0.05)


class BadParams(unittest.TestCase):
    def check_fails(self, params=None):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory, params=False)
            if params is not None:
                Path(directory, "drv.params").write_text(params)
            result = run_script("--dir", directory)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("guard_mv", result.stdout)
            self.assertIn("drv.py:", result.stderr)

    def test_missing_params_fails(self):
        self.check_fails()

    def test_params_without_level_fails(self):
        self.check_fails("trim_code = 2\nlevel_108_v = 0.47\nlevel_132_v = 0.47\n")

    def test_params_without_sampled_level_fails(self):
        self.check_fails("level_v = 0.4625\ntrim_code = 2\ncolumn_108_v = 0.48\ncolumn_132_v = 0.48\n"
                         "level_108_v = 0.47\n")

    def test_params_without_column_level_fails(self):
        self.check_fails("level_v = 0.4625\ntrim_code = 2\ncolumn_108_v = 0.48\n"
                         "level_108_v = 0.47\nlevel_132_v = 0.47\n")

    def test_column_level_out_of_range_fails(self):
        self.check_fails(params_text(columns=(0.48, 0.048)))

    def test_garbled_sampled_level_fails(self):
        self.check_fails("level_v = 0.4625\ntrim_code = 2\nlevel_108_v = 0.47\nlevel_132_v = 0.4 7\n")

    def test_garbled_params_fails(self):
        self.check_fails((CASES / "drv_params_garbled.txt").read_text())

    def test_level_out_of_range_fails(self):
        self.check_fails(params_text(0.47, 4.7))


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory)
            Path(drv.run_file(directory, "132", 0)).unlink()
            result = run_script("--dir", directory, "--level", "0.4375")
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("guard_mv", result.stdout)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory)
            shutil.copy(CASES / "drv_garbled.txt", drv.run_file(directory, "108", 0))
            result = run_script("--dir", directory, "--level", "0.4375")
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("guard_mv", result.stdout)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory)
            path = Path(drv.run_file(directory, "108", 1))
            path.write_text(path.read_text().replace("v(x15.qb)", "v(x15.qc)"))
            result = run_script("--dir", directory, "--level", "0.4375")
            self.assertNotEqual(result.returncode, 0)

    def test_missing_level_file_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory)
            Path(drv.level_file(directory, "108")).unlink()
            result = run_script("--dir", directory)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("guard_mv", result.stdout)

    def drift(self, slope):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory)
            write_level(directory, "132", 0.4375, slope=slope)
            return run_script("--dir", directory)

    def test_unsettled_level_fails(self):
        # 60 uV/us moves the rail 0.3 mV over the last 5 us, above the 0.25 mV allowed
        result = self.drift(60e-6)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not settled", result.stderr)
        self.assertNotIn("guard_mv", result.stdout)

    def test_rising_level_fails(self):
        self.assertIn("not settled", self.drift(-60e-6).stderr)

    def test_slow_drift_within_the_limit_passes(self):
        result = self.drift(40e-6)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_missing_probe_column_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            write_set(directory)
            path = Path(drv.level_file(directory, "108"))
            path.write_text(path.read_text().replace("v(xarray.xr0c1.qb)", "v(xarray.xr0c1.qc)"))
            result = run_script("--dir", directory)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("xarray.xr0c1.qb", result.stderr)

    def test_no_folder_fails(self):
        self.assertNotEqual(run_script("--level", "0.4375").returncode, 0)


if __name__ == "__main__":
    unittest.main()
