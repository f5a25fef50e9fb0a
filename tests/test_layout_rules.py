import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout_rules"
sys.path.insert(0, str(ROOT / "scripts"))
import layout_rules  # noqa: E402


def write_gds(case, folder, reverse=False, nested=False):
    """GDS of a case file, its shapes in the order drawn or reversed, in top or in a cell below it."""
    rows = []
    for line in (CASES / case).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            rows.append(fields)
    if reverse:
        rows.reverse()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    holder = top
    if nested:
        holder = layout.create_cell("inner")
        middle = layout.create_cell("middle")
        middle.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
        top.insert(db.CellInstArray(middle.cell_index(), db.Trans()))
    for name, *box in rows:
        layer, datatype = layout_rules.LAYERS[name] if name in layout_rules.LAYERS else map(int, name.split("/"))
        holder.shapes(layout.layer(layer, datatype)).insert(db.DBox(*map(float, box)))

    path = Path(folder) / "case.gds"
    layout.write(str(path))
    return path


def measure(case, reverse=False, nested=False):
    with tempfile.TemporaryDirectory() as folder:
        return layout_rules.Layout(write_gds(case, folder, reverse, nested))


def run_main(arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = layout_rules.main([str(argument) for argument in arguments])
    return code, out.getvalue(), err.getvalue()


class TieDistance(unittest.TestCase):
    def test_strip_beyond_a_short_tie(self):
        distance, (x, y) = layout_rules.tie_distance(measure("lu_strip.txt"))
        self.assertAlmostEqual(distance, 32.0156, delta=0.01)
        self.assertAlmostEqual(x, 31.0, delta=0.02)
        self.assertAlmostEqual(y, 10.0, delta=0.02)

    def test_farthest_point_mid_edge(self):
        distance, (x, y) = layout_rules.tie_distance(measure("lu_l_shape.txt"))
        self.assertAlmostEqual(distance, 12.1875, delta=0.01)
        self.assertAlmostEqual(max(x, y), 9.8125, delta=0.02)
        self.assertAlmostEqual(min(x, y), 1.0, delta=0.02)

    def test_wells_as_the_kit_defines_them(self):
        distance, _ = layout_rules.tie_distance(measure("lu_wells.txt"))
        self.assertAlmostEqual(distance, 11.0, delta=0.005)

    def test_farthest_strip_in_either_order(self):
        for reverse in (False, True):
            distance, (x, _) = layout_rules.tie_distance(measure("lu_two_strips.txt", reverse=reverse))
            self.assertAlmostEqual(distance, 31.0, delta=0.005)
            self.assertAlmostEqual(x, 31.0, delta=0.02)

    def test_cells_below_the_top_are_flattened(self):
        distance, _ = layout_rules.tie_distance(measure("lu_strip.txt", nested=True))
        self.assertAlmostEqual(distance, 32.0156, delta=0.01)


class WideSpacing(unittest.TestCase):
    def check(self, case, expected, reverse=False):
        """Violations of a case, against expected (layer, rules, x, y, space, required)."""
        found = layout_rules.wide_spacing(measure(case, reverse=reverse))
        self.assertEqual(len(found), len(expected), found)
        for violation, (layer, rules, x, y, space, required) in zip(found, expected):
            self.assertEqual(violation.layer, layer)
            self.assertEqual(violation.rules, rules)
            self.assertAlmostEqual(violation.x, x, places=3)
            self.assertAlmostEqual(violation.y, y, places=3)
            self.assertAlmostEqual(violation.space, space, places=4)
            self.assertAlmostEqual(violation.required, required, places=4)

    def test_metal1(self):
        self.check("m1_wide.txt", [("Metal1", ["M1.e"], 2.5, 0.5, 0.2, 0.22)])

    def test_two_wide_lines(self):
        self.check("m1_both_wide.txt", [("Metal1", ["M1.e"], 2.5, 0.5, 0.2, 0.22)])

    def test_metal1_at_the_limits(self):
        self.check("m1_clear.txt", [])

    def test_metal1_one_step_inside_the_limits(self):
        self.check("m1_over.txt", [("Metal1", ["M1.e"], 2.5, 0.5095, 0.219, 0.22),
                                   ("Metal1", ["M1.e"], 4.4995, 10.5, 0.2, 0.22),
                                   ("Metal1", ["M1.e"], 2.5, 20.401, 0.2, 0.22)])

    def test_run_of_the_wide_part_alone(self):
        self.check("m1_partly_wide.txt", [("Metal1", ["M1.e"], 2.5, 9.9, 0.2, 0.22)])

    def test_metal2(self):
        self.check("m2_wide.txt", [("Metal2", ["M2.e"], 2.5, 0.515, 0.23, 0.24)])

    def test_metal2_at_the_limits(self):
        self.check("m2_clear.txt", [])

    def test_ten_micron_class(self):
        self.check("wide_10um.txt", [("Metal1", ["M1.f"], 10.0, 12.25, 0.5, 0.6),
                                     ("Metal5", ["M5.e", "M5.f"], 10.0, 12.1, 0.2, 0.6)])

    def test_topmetal2(self):
        self.check("topmetal2.txt", [("TopMetal2", ["TM2.bR"], 30.0, 8.0, 4.0, 5.0)])

    def test_two_gaps_in_either_order(self):
        for reverse in (False, True):
            self.check("two_gaps.txt", [("Metal1", ["M1.e"], 2.5, -0.1, 0.2, 0.22),
                                        ("Metal1", ["M1.e"], 2.5, 0.505, 0.21, 0.22)], reverse=reverse)


class Command(unittest.TestCase):
    def test_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out, _ = run_main([write_gds("full.txt", folder), "--top", "top"])
        self.assertEqual(code, 0)
        lines = out.splitlines()
        name, _, value = lines[0].partition(" = ")
        self.assertEqual(name, "lu_b_distance_um")
        self.assertAlmostEqual(float(value), 32.0156, delta=0.005)
        self.assertEqual(lines[1], "wide_spacing_violations = 1")
        self.assertIn("Metal1 M1.e: at (2.500, 0.500) um, space 0.200 um, required 0.220 um", out)

    def assert_fails(self, arguments, message):
        code, out, err = run_main(arguments)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn(message, err)

    def test_missing_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails([Path(folder) / "rs_array.gds"], "no such file")

    def test_garbled_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "rs_array.gds"
            path.write_text("rs_array drawn later\n")
            self.assert_fails([path], "not a readable GDS")

    def test_truncated_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds("full.txt", folder)
            path.write_bytes(path.read_bytes()[:300])
            self.assert_fails([path], "not a readable GDS")

    def test_missing_top_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails([write_gds("full.txt", folder), "--top", "rs_array"], "no cell rs_array")

    def test_no_tie_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails([write_gds("no_tie.txt", folder)], "no substrate tie")

    def test_no_active_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails([write_gds("metal_only.txt", folder)], "no N+ active")

    def test_empty_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            layout = db.Layout()
            layout.create_cell("rs_array")
            path = Path(folder) / "empty.gds"
            layout.write(str(path))
            self.assert_fails([path, "--top", "rs_array"], "nothing to measure")
