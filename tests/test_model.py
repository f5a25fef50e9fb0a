import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
import pattern  # noqa: E402
from tests.test_measure import cell_columns, extracted_array_node, linear, write_waves  # noqa: E402

VDD = 1.2
PICO = 1e-12


def steps(times, changes):
    """Piecewise constant through (time, value) changes, each change a picosecond wide. The times
    must hold every change and the picosecond after it (see with_changes)."""
    corners = [(0.0, changes[0][1])]
    for when, value in changes[1:]:
        corners += [(when, corners[-1][1]), (when + PICO, value)]
    return linear(times, corners)


def with_changes(times, changes):
    return sorted(set(times) | {when for when, _ in changes[1:]} | {when + PICO for when, _ in changes[1:]})


def grid(*spans):
    points = set()
    for start, stop, step in spans:
        count = int(round((stop - start) / step))
        points.update(start + index * step for index in range(count + 1))
    return sorted(points)


class Waves:
    """Writes a wrdata-style file in a temporary folder and loads it back."""

    def __init__(self, test, columns):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "waves.dat"
        write_waves(self.path, columns)

    def load(self):
        return measure.load(self.path)


# block runs

BLOCK_TIMING = {"t_ramp": 2e-6, "trim_code": 1, "trim_next": 2, "level_v": 0.4375}


def block_columns(level=0.4424, level_next=0.4644, drift=0.0, array_awake=9.5e-9, array_held=1.2e-9):
    times = grid((0.0, 8e-6, 10e-9))
    return {
        "time": times,
        "vcell_a": linear(times, [(0.0, VDD), (2e-6, VDD), (3e-6, 0.4375)]),
        "iarray": linear(times, [(0.0, array_awake), (2e-6, array_awake), (3e-6, array_held)]),
        "iheader": linear(times, [(0.0, -0.3e-9), (2e-6, -0.3e-9), (3e-6, 0.2e-9)]),
        "vcell1": linear(times, [(0.0, level), (6e-6, level), (8e-6, level + drift)]),
        "vcell2": [level_next] * len(times),
        "ireg1": [98.6e-9] * len(times),
        "ibias1": [10.8e-9] * len(times),
        "ireg2": [98.7e-9] * len(times),
    }


class BlockParameters(unittest.TestCase):
    def parameters(self, timing=BLOCK_TIMING, **columns):
        return model.block_parameters(Waves(self, block_columns(**columns)).load(), timing)

    def test_known_parameters(self):
        found = self.parameters()
        self.assertAlmostEqual(found["i_array_vddr_a"], 9.5e-9, delta=1e-13)
        self.assertAlmostEqual(found["i_array_ret_a"], 1.2e-9, delta=1e-13)
        self.assertAlmostEqual(found["v_array_ret_v"], 0.4375, places=9)
        self.assertAlmostEqual(found["v_array_ref_v"], VDD, places=9)
        self.assertAlmostEqual(found["i_header_a"], 0.2e-9, delta=1e-13)
        self.assertAlmostEqual(found["i_reg_vddr_a"], 87.8e-9, delta=1e-13)
        self.assertAlmostEqual(found["i_bias_a"], 10.8e-9, delta=1e-13)
        self.assertAlmostEqual(found["trim_step_v"], 0.022, places=9)
        self.assertAlmostEqual(found["v_level_offset_v"], 0.4424 - 0.45 + 0.011, places=9)

    def test_neighbour_below_the_code(self):
        timing = dict(BLOCK_TIMING, trim_code=3, trim_next=2)
        found = self.parameters(timing, level=0.4864, level_next=0.4644)
        self.assertAlmostEqual(found["trim_step_v"], 0.022, places=9)
        self.assertAlmostEqual(found["v_level_offset_v"], 0.4864 - 0.45 - 0.033, places=9)

    def test_rail_still_moving_fails(self):
        for drift in (-1.5e-3, 1.5e-3):
            with self.subTest(drift=drift), self.assertRaisesRegex(measure.MeasureError, "not settled"):
                self.parameters(drift=drift)

    def test_small_drift_passes(self):
        self.assertAlmostEqual(self.parameters(drift=0.5e-3)["v_level_v"], 0.4429, places=9)

    def test_level_falling_with_the_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.parameters(level=0.4644, level_next=0.4424)

    def test_array_that_leaks_more_at_the_level_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.parameters(array_awake=1.2e-9, array_held=9.5e-9)

    def test_current_of_the_wrong_sign_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.parameters(array_held=-1.2e-9)

    def test_same_code_twice_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.parameters(dict(BLOCK_TIMING, trim_next=1))

    def test_missing_vector_fails(self):
        columns = block_columns()
        del columns["iheader"]
        with self.assertRaises(measure.MeasureError):
            model.block_parameters(Waves(self, columns).load(), BLOCK_TIMING)


# reference sleep

T_BLOCK = 2.0003e-6
T_DISCHARGE = T_BLOCK + 20e-9
T_RETAIN = T_BLOCK + 60e-9
T_WAKE = T_BLOCK + 100e-6
T_STOP = T_WAKE + 1e-6
WINDOW = 10e-6
SLEEP_TIMING = {"t_block": T_BLOCK, "t_discharge": T_DISCHARGE, "t_retain": T_RETAIN, "t_wake": T_WAKE,
                "t_stop": T_STOP, "window": WINDOW}

EDGE = 150e-12
TAU_DISCHARGE = 10e-9
CLAMP = 0.57
SLOPE = 2000.0
LEVEL = 0.4423
TAU_RESTORE = 1.6e-9
RESTORE_PULSE = (1e-3, 10e-9)
AWAKE, SETTLING, HELD, TIMER = 11.5e-9, 66.7e-9, 88.9e-9, 12.6e-6
BIAS = 10.78e-9


def crossing(start):
    """Where a 150 ps edge that starts at start passes half supply."""
    return start + EDGE / 2


DIS_RISE = crossing(T_DISCHARGE)
DIS_FALL = crossing(T_RETAIN)
HEADER_ON = crossing(T_WAKE)
LANDING = CLAMP + (VDD - CLAMP) * math.exp(-(DIS_FALL - DIS_RISE) / TAU_DISCHARGE)


def rail(time, slope=SLOPE, settle_to=LEVEL):
    if time < DIS_RISE:
        return VDD
    if time < DIS_FALL:
        return CLAMP + (VDD - CLAMP) * math.exp(-(time - DIS_RISE) / TAU_DISCHARGE)
    if time < HEADER_ON:
        return max(settle_to, LANDING - slope * (time - DIS_FALL))
    start = max(settle_to, LANDING - slope * (HEADER_ON - DIS_FALL))
    return VDD - (VDD - start) * math.exp(-(time - HEADER_ON) / TAU_RESTORE)


def settled_at(slope=SLOPE):
    return DIS_FALL + (LANDING - LEVEL) / slope


def sleep_columns(slope=SLOPE, settle_to=LEVEL, header_falls=True, margins=None):
    times = grid((0.0, T_STOP, 100e-9), (T_DISCHARGE - 1e-9, T_RETAIN + 1e-9, 0.02e-9),
                 (T_WAKE - 1e-9, T_WAKE + 40e-9, 0.01e-9))
    settled = DIS_FALL + (LANDING - settle_to) / slope
    current = [(0.0, AWAKE), (DIS_RISE, TIMER), (DIS_FALL, SETTLING), (settled, HELD),
               (HEADER_ON, RESTORE_PULSE[0]), (HEADER_ON + RESTORE_PULSE[1], AWAKE)]
    current = [change for change in current if change[0] < HEADER_ON or change[1] != HELD]
    edges = [T_DISCHARGE + EDGE, T_RETAIN + EDGE, T_WAKE + EDGE, DIS_RISE, DIS_FALL, HEADER_ON, T_STOP]
    times = with_changes(sorted(set(times) | set(edges)), current)
    hdr_off = [(0.0, 0.0), (T_BLOCK + 10e-9, 0.0), (T_BLOCK + 10e-9 + EDGE, VDD)]
    if header_falls:
        hdr_off += [(T_WAKE, VDD), (T_WAKE + EDGE, 0.0)]
    schedule = pattern.Schedule("model", preload={row: pattern.checkerboard(row) for row in range(pattern.ROWS)})
    columns = {
        "time": times,
        "vcell": [rail(time, slope, settle_to) for time in times],
        "dis": linear(times, [(0.0, 0.0), (T_DISCHARGE, 0.0), (T_DISCHARGE + EDGE, VDD), (T_RETAIN, VDD),
                              (T_RETAIN + EDGE, 0.0)]),
        "hdr_off": linear(times, hdr_off),
        "ivddr": steps(times, current),
        "ibias": [BIAS] * len(times),
    }
    columns.update(cell_columns(schedule, times, 0, pattern.PROBES, margins, extracted_array_node))
    return columns


def expected_energy():
    """The same integral as cycle_energy, worked out by pieces of constant current."""
    standby = HELD + BIAS
    awake = AWAKE + BIAS
    asleep = [(T_BLOCK, DIS_RISE, AWAKE), (DIS_RISE, DIS_FALL, TIMER), (DIS_FALL, settled_at(), SETTLING),
              (settled_at(), HEADER_ON, HELD)]
    woken = [(HEADER_ON, HEADER_ON + RESTORE_PULSE[1], RESTORE_PULSE[0]), (HEADER_ON + RESTORE_PULSE[1], T_STOP, AWAKE)]
    return (sum(VDD * (current + BIAS - standby) * (end - start) for start, end, current in asleep)
            + sum(VDD * (current + BIAS - awake) * (end - start) for start, end, current in woken))


class SleepFigures(unittest.TestCase):
    def figures(self, timing=SLEEP_TIMING, **columns):
        return model.sleep_figures(Waves(self, sleep_columns(**columns)).load(), timing, VDD)

    def test_known_figures(self):
        found = self.figures()
        self.assertAlmostEqual(found["standby_a"], HELD + BIAS, delta=1e-13)
        self.assertAlmostEqual(found["awake_a"], AWAKE + BIAS, delta=1e-13)
        self.assertAlmostEqual(found["rail_drift_mv"], 0.0, places=9)
        self.assertAlmostEqual(found["v_settled_v"], LEVEL, places=9)
        self.assertAlmostEqual(found["v_landing_v"], LANDING, places=6)
        self.assertAlmostEqual(found["settle_slope_v_per_s"], SLOPE, delta=SLOPE * 1e-4)
        self.assertAlmostEqual(found["tau_restore_s"], TAU_RESTORE, delta=TAU_RESTORE * 2e-3)
        self.assertAlmostEqual(found["e_sleep_wake_j"], expected_energy(), delta=abs(expected_energy()) * 1e-3)
        self.assertAlmostEqual(found["margin_mv"], VDD * 1e3, places=6)

    def test_discharge_time_constant(self):
        # the rail falls 1 - 1/e of its way to where it lands when DIS falls, not to the clamp
        target = LANDING + (VDD - LANDING) / math.e
        expected = -TAU_DISCHARGE * math.log((target - CLAMP) / (VDD - CLAMP))
        self.assertAlmostEqual(self.figures()["tau_discharge_s"], expected, delta=expected * 2e-3)

    def test_energy_is_about_the_restore_charge(self):
        # the restore pulse alone gives 12 pJ, less what the rail's own charge fed while settling
        energy = self.figures()["e_sleep_wake_j"]
        self.assertGreater(energy, 9e-12)
        self.assertLess(energy, 12.6e-12)

    def test_rail_still_falling_drifts_negative(self):
        found = self.figures(slope=400.0)
        self.assertAlmostEqual(found["rail_drift_mv"], -400.0 * WINDOW * 1e3, places=6)

    def test_rail_still_rising_drifts_positive(self):
        columns = sleep_columns()
        times = columns["time"]
        rise = [50.0 * (min(time, T_WAKE) - (T_WAKE - WINDOW)) if T_WAKE - WINDOW < time < HEADER_ON else 0.0
                for time in times]
        columns["vcell"] = [value + extra for value, extra in zip(columns["vcell"], rise)]
        found = model.sleep_figures(Waves(self, columns).load(), SLEEP_TIMING, VDD)
        self.assertAlmostEqual(found["rail_drift_mv"], 50.0 * WINDOW * 1e3, places=3)

    def test_landing_inside_the_band(self):
        found = self.figures(settle_to=LANDING - 0.01)
        self.assertAlmostEqual(found["settle_slope_v_per_s"], SLOPE, delta=SLOPE * 1e-4)

    def test_worst_probe_first_or_last(self):
        for cell in (pattern.PROBES[0], pattern.PROBES[-1]):
            with self.subTest(cell=cell):
                dip = [(0.0, VDD), (50e-6, VDD), (51e-6, 0.3), (52e-6, VDD)]
                found = self.figures(margins={cell: dip, pattern.PROBES[5]: [(0.0, VDD), (50e-6, 0.5), (60e-6, VDD)]})
                self.assertAlmostEqual(found["margin_mv"], 300.0, places=3)

    def test_flipped_probe_is_negative(self):
        found = self.figures(margins={pattern.PROBES[3]: [(0.0, VDD), (40e-6, VDD), (41e-6, -0.8)]})
        self.assertAlmostEqual(found["margin_mv"], -800.0, places=3)

    def test_header_that_never_turns_on_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "hdr_off"):
            self.figures(header_falls=False)

    def test_times_out_of_order_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(dict(SLEEP_TIMING, t_retain=T_DISCHARGE - 1e-9))
        with self.assertRaises(measure.MeasureError):
            self.figures(dict(SLEEP_TIMING, window=T_WAKE))

    def test_missing_vector_fails(self):
        columns = sleep_columns()
        del columns["ibias"]
        with self.assertRaises(measure.MeasureError):
            model.sleep_figures(Waves(self, columns).load(), SLEEP_TIMING, VDD)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.load("/nonexistent/model_sleep.dat")


class RestoreTimeConstant(unittest.TestCase):
    def test_rail_already_restored_fails(self):
        times = grid((0.0, 20e-9, 0.01e-9))
        columns = {"time": times, "vcell": [VDD - 0.01] * len(times),
                   "hdr_off": linear(times, [(0.0, VDD), (5e-9, VDD), (5e-9 + EDGE, 0.0)])}
        with self.assertRaisesRegex(measure.MeasureError, "within"):
            model.restore_time_constant(Waves(self, columns).load(), VDD, 1e-9, 20e-9)

    def test_rail_that_never_restores_fails(self):
        times = grid((0.0, 20e-9, 0.01e-9))
        columns = {"time": times, "vcell": [0.6] * len(times),
                   "hdr_off": linear(times, [(0.0, VDD), (5e-9, VDD), (5e-9 + EDGE, 0.0)])}
        with self.assertRaisesRegex(measure.MeasureError, "vcell"):
            model.restore_time_constant(Waves(self, columns).load(), VDD, 1e-9, 20e-9)


class CycleEnergy(unittest.TestCase):
    def energy(self, changes, bias, *times):
        grid_times = with_changes(grid((0.0, 5e-6, 0.5e-6)), changes)
        columns = {"time": grid_times, "ivddr": steps(grid_times, changes), "ibias": [bias] * len(grid_times)}
        return model.cycle_energy(Waves(self, columns).load(), VDD, *times)

    def test_known_energy(self):
        # asleep from 1 us: 1.5 uA over the standby for 1 us; awake from 3 us: 0.5 uA under it for 1 us
        changes = [(0.0, 2e-6), (1e-6, 1e-6), (2e-6, 2.5e-6), (3e-6, 3e-6), (4e-6, 2.5e-6)]
        energy = self.energy(changes, 0.0, 1e-6, 3e-6, 5e-6, 1e-6, 3e-6)
        self.assertAlmostEqual(energy, VDD * (1.5e-6 - 0.5e-6) * 1e-6, delta=1e-17)

    def test_bias_counts_in_both_states(self):
        changes = [(0.0, 2e-6), (1e-6, 1e-6), (2e-6, 2.5e-6), (3e-6, 3e-6), (4e-6, 2.5e-6)]
        energy = self.energy(changes, 0.25e-6, 1e-6, 3e-6, 5e-6, 1.25e-6, 3.25e-6)
        self.assertAlmostEqual(energy, VDD * (1.5e-6 - 0.5e-6) * 1e-6, delta=1e-17)

    def test_rail_charge_spent_while_settling_is_negative(self):
        changes = [(0.0, 1e-6), (2e-6, 0.5e-6), (3e-6, 1e-6)]
        energy = self.energy(changes, 0.0, 0.0, 4e-6, 5e-6, 1e-6, 1e-6)
        self.assertAlmostEqual(energy, -VDD * 0.5e-6 * 1e-6, delta=1e-17)


# model figures

class ModelOutput(unittest.TestCase):
    def test_known_figures(self):
        found = model.parse_model((CASES / "model_output.txt").read_text())
        self.assertEqual(found["standby_a"], 1.563057e-07)
        self.assertEqual(found["awake_a"], 1.677838e-07)
        self.assertEqual(found["energy_j"], 9.517965e-12)
        self.assertEqual(found["read_errors"], 0)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "energy_j"):
            model.parse_model((CASES / "model_output_missing.txt").read_text())

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "unreadable"):
            model.parse_model((CASES / "model_output_garbled.txt").read_text())

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "twice"):
            model.parse_model((CASES / "model_output_twice.txt").read_text())

    def test_empty_output_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.parse_model("")


class Figures(unittest.TestCase):
    def test_error_either_side(self):
        self.assertAlmostEqual(model.error_pct(0.115e-6, 0.100e-6), 15.0, places=9)
        self.assertAlmostEqual(model.error_pct(0.085e-6, 0.100e-6), 15.0, places=9)
        self.assertAlmostEqual(model.error_pct(0.100e-6, 0.080e-6), 25.0, places=9)

    def test_error_without_a_transistor_current_fails(self):
        for transistors in (0.0, -1e-9):
            with self.subTest(transistors=transistors), self.assertRaises(measure.MeasureError):
                model.error_pct(1e-7, transistors)

    def test_break_even(self):
        # 9 pJ over 1.2 V x 12 nA of saving
        self.assertAlmostEqual(model.break_even_s(9e-12, 0.168e-6, 0.156e-6, VDD), 625e-6, delta=1e-9)
        self.assertAlmostEqual(model.break_even_s(9e-12, 0.180e-6, 0.156e-6, VDD), 312.5e-6, delta=1e-9)

    def test_sleep_that_saves_nothing(self):
        self.assertIsNone(model.break_even_s(9e-12, 0.156e-6, 0.168e-6, VDD))
        self.assertIsNone(model.break_even_s(9e-12, 0.156e-6, 0.156e-6, VDD))

    def test_energy_that_is_no_cost_fails(self):
        for energy in (0.0, -1e-12):
            with self.subTest(energy=energy), self.assertRaises(measure.MeasureError):
                model.break_even_s(energy, 0.168e-6, 0.156e-6, VDD)


class ParamsFile(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.params"
            path.write_text("i_array_vddr_a = 9.50162e-09\ntau_restore_s = 1.65822e-09\n")
            self.assertEqual(model.read_params_file(path), {"i_array_vddr_a": 9.50162e-09, "tau_restore_s": 1.65822e-09})

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.read_params_file(CASES / "model_garbled.params")

    def test_missing_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.read_params_file(CASES / "no_such.params")


# runs

class Runs(unittest.TestCase):
    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* tt\n.param vdd=1.2\n")
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("* no cells\n")
            with self.assertRaisesRegex(model.BenchError, "ngspice failed"):
                model.run_ngspice(Path(folder) / "run", CASES / "failing_deck.sp", header, netlist)

    def test_corner_deck_keeps_the_corner_last(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* ff\n.param vdd=1.32\n.param process_id=2\n")
            text = model.corner_deck(ROOT / "benches" / "model_sleep.sp", header, "/cells.spice")
        lines = text.split("\n")
        self.assertTrue(lines[0].startswith("Model reference"))
        self.assertIn(f'.include "{ROOT / "design" / "trim.spice"}"', lines)
        self.assertGreater(lines.index(".param vdd=1.32"), lines.index(".param vdd=1.2"))
        self.assertEqual(lines[-2], ".end")

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": ""}):
            with self.assertRaises(model.BenchError):
                model.environment("DIR")

    def test_missing_icarus_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PATH": folder}):
            with self.assertRaisesRegex(model.BenchError, "iverilog"):
                model.run_model(Path(folder), {}, VDD, 1)


# the model in Icarus

def require_icarus(test):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            test.fail(f"{tool} is not installed, so the model cannot be run")


TYPICAL = {"i_array_vddr_a": 9.5e-9, "i_array_ret_a": 1.2e-9, "v_array_ret_v": 0.4375, "v_array_ref_v": 1.2,
           "i_reg_vddr_a": 87.8e-9, "i_bias_a": 10.8e-9, "i_header_a": 0.2e-9, "v_level_offset_v": 0.0034,
           "trim_step_v": 0.022, "v_landing_v": 0.577, "tau_discharge_s": 10.6e-9, "settle_slope_v_per_s": 2000.0,
           "tau_restore_s": 1.66e-9, "e_sleep_wake_j": 9e-12}


class ModelInIcarus(unittest.TestCase):
    def run_model(self, **changes):
        require_icarus(self)
        with tempfile.TemporaryDirectory() as folder:
            figures, _ = model.run_model(Path(folder), dict(TYPICAL, **changes), VDD, 1)
        return figures

    def run_bench(self, name):
        require_icarus(self)
        sources = [CASES / name, ROOT / "model" / "rsram.sv", ROOT / "rtl" / "rsram_seq.sv"]
        with tempfile.TemporaryDirectory() as folder:
            compiled = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *map(str, sources)], cwd=folder,
                                      capture_output=True, text=True)
            self.assertEqual(compiled.returncode, 0, compiled.stderr)
            ran = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True)
        self.assertEqual(ran.returncode, 0, ran.stderr)
        return ran.stdout

    def test_write_and_read_back(self):
        output = self.run_bench("write_read_tb.sv")
        self.assertIn("before = 0", output)
        self.assertIn("after = 1", output)
        self.assertIn("held = 1", output)
        for line in ("first_access_current = 1", "second_access_current = 1", "idle_current = 1"):
            self.assertIn(line, output)

    def test_accesses_around_sleep(self):
        output = self.run_bench("sleep_edge_tb.sv")
        for line in ("reset_dout_known = 1", "read_at_sleep = 1", "write_while_not_ready_ignored = 1", "vcell_restored = 1"):
            self.assertIn(line, output)

    def test_sleep_holds_the_data(self):
        found = self.run_model()
        self.assertEqual(found["read_errors"], 0)
        level = 0.45 + 0.022 * (1 - 1.5) + 0.0034
        self.assertAlmostEqual(found["vcell_v"], level, places=9)
        self.assertAlmostEqual(found["drift_v"], 0.0, places=9)

    def test_known_currents_and_energy(self):
        found = self.run_model()
        level = 0.45 + 0.022 * (1 - 1.5) + 0.0034
        array = 1.2e-9 * (9.5e-9 / 1.2e-9) ** ((level - 0.4375) / (1.2 - 0.4375))
        self.assertAlmostEqual(found["standby_a"], 87.8e-9 + 10.8e-9 + array, delta=1e-13)
        self.assertAlmostEqual(found["awake_a"], 9.5e-9, delta=1e-13)
        self.assertAlmostEqual(found["energy_j"], 9e-12, delta=0.1e-12)

    def test_energy_follows_its_parameter(self):
        self.assertAlmostEqual(self.run_model(e_sleep_wake_j=18e-12)["energy_j"], 18e-12, delta=0.1e-12)

    def test_rail_below_drv_loses_the_data(self):
        found = self.run_model(v_landing_v=0.2)
        self.assertEqual(found["read_errors"], 16)


if __name__ == "__main__":
    unittest.main()
