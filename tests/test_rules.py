# Tests of the layout rule measurement

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "check_rules.py")
LAYER = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0),
         "Metal2": (10, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write(folder, name, shapes):
    """Write a GDS with one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def tie(x, y):
    """A contacted substrate tie, 1 um square, with its left edge at x."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def lines(layer, wide, narrow, space, run, wide_first=True):
    """A wide line of width wide and a narrow one beside it, facing over run um."""
    left, right = (wide, narrow) if wide_first else (narrow, wide)
    length = run + 20
    shapes = [(layer, 0, 0, left, length)]
    start = 10 if wide_first else 0
    first = (layer, left + space, start, left + space + right, start + (run if wide_first else length))
    if not wide_first:
        shapes = [(layer, 0, 10, left, 10 + run)]
        first = (layer, left + space, 0, left + space + right, length)
    return shapes + [first]


class RuleTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="rules_")

    def run_script(self, *paths):
        result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    def assert_verdict(self, name, shapes, violations, rule=None):
        print(f"case {name}: expecting {violations} violations", flush=True)
        code, output = self.run_script(write(self.folder, name, shapes))
        self.assertEqual(code, 1 if violations else 0, output)
        self.assertIn(f"{violations} violations", output)
        if rule:
            self.assertIn(rule, output)

    # LU.b
    def test_tie_just_inside(self):
        self.assert_verdict("lub_inside", tie(0, 0) + [("Activ", 3, 0, 20.9, 1)], 0)

    def test_tie_just_outside(self):
        self.assert_verdict("lub_outside", tie(0, 0) + [("Activ", 3, 0, 21.1, 1)], 1, "LU.b")

    def test_far_part_of_near_area(self):
        # One end within reach does not excuse the far end of the same area
        self.assert_verdict("lub_long", tie(0, 0) + [("Activ", 1.5, 0, 30, 1)], 1, "LU.b")

    def test_tie_inside_well_does_not_count(self):
        shapes = tie(0, 0) + [("NWell", -1, -1, 2, 2), ("Activ", 5, 0, 6, 1)]
        self.assert_verdict("lub_welltie", shapes, 1, "LU.b")

    def test_nplus_inside_well_is_exempt(self):
        self.assert_verdict("lub_inwell", [("NWell", 0, 0, 10, 10), ("Activ", 2, 2, 4, 4)], 0)

    def test_tie_without_contact_does_not_count(self):
        shapes = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2), ("Activ", 3, 0, 4, 1)]
        self.assert_verdict("lub_nocontact", shapes, 1, "LU.b")

    def test_diagonal_reach_is_round(self):
        # 13 um by 13 um away is 18.4 um, inside; 15 by 15 is 21.2 um, outside
        self.assert_verdict("lub_diag_in", tie(0, 0) + [("Activ", 14, 14, 15, 15)], 0)
        self.assert_verdict("lub_diag_out", tie(0, 0) + [("Activ", 16, 16, 17, 17)], 1, "LU.b")

    # Metal1, wider than 0.3 um over a run above 1 um
    def test_metal1_just_inside(self):
        self.assert_verdict("m1_inside", lines("Metal1", 0.31, 0.2, 0.22, 1.1), 0)

    def test_metal1_just_outside(self):
        self.assert_verdict("m1_outside", lines("Metal1", 0.31, 0.2, 0.21, 1.1), 1, "M1.e")

    def test_metal1_narrow_line_is_exempt(self):
        self.assert_verdict("m1_narrow", lines("Metal1", 0.29, 0.2, 0.19, 1.1), 0)

    def test_metal1_short_run_is_exempt(self):
        self.assert_verdict("m1_short", lines("Metal1", 0.31, 0.2, 0.21, 0.9), 0)

    def test_metal1_width_and_run_not_swapped(self):
        # 1.1 um wide, 0.31 um run: wide enough, but the run is too short
        shapes = [("Metal1", 0, 0, 1.1, 0.31), ("Metal1", 1.31, -5, 1.51, 5)]
        self.assert_verdict("m1_swapped", shapes, 0)

    def test_metal1_both_orders(self):
        self.assert_verdict("m1_wide_left", lines("Metal1", 0.5, 0.2, 0.2, 3, True), 1, "M1.e")
        self.assert_verdict("m1_wide_right", lines("Metal1", 0.5, 0.2, 0.2, 3, False), 1, "M1.e")

    # Metal2 to Metal5, wider than 0.39 um over a run above 1 um
    def test_metal2_just_inside(self):
        self.assert_verdict("m2_inside", lines("Metal2", 0.4, 0.2, 0.24, 1.1), 0)

    def test_metal2_just_outside(self):
        self.assert_verdict("m2_outside", lines("Metal2", 0.4, 0.2, 0.23, 1.1), 1, "M2.e")

    def test_metal2_narrow_line_is_exempt(self):
        self.assert_verdict("m2_narrow", lines("Metal2", 0.38, 0.2, 0.22, 3), 0)

    def test_metal5_just_outside(self):
        self.assert_verdict("m5_outside", lines("Metal5", 0.4, 0.2, 0.23, 1.1), 1, "M5.e")

    def test_metal2_both_orders(self):
        self.assert_verdict("m2_wide_left", lines("Metal2", 1, 0.2, 0.23, 3, True), 1, "M2.e")
        self.assert_verdict("m2_wide_right", lines("Metal2", 1, 0.2, 0.23, 3, False), 1, "M2.e")

    # Wider than 10 um over a run above 10 um
    def test_metal2_very_wide_just_inside(self):
        self.assert_verdict("m2f_inside", lines("Metal2", 10.1, 0.5, 0.6, 10.1), 0)

    def test_metal2_very_wide_just_outside(self):
        self.assert_verdict("m2f_outside", lines("Metal2", 10.1, 0.5, 0.59, 10.1), 1, "M2.f")

    def test_metal2_very_wide_short_run(self):
        self.assert_verdict("m2f_short", lines("Metal2", 10.1, 0.5, 0.5, 9.9), 0)

    def test_metal2_very_wide_narrower_line(self):
        self.assert_verdict("m2f_narrow", lines("Metal2", 9.9, 0.5, 0.5, 10.1), 0)

    def test_metal1_very_wide_both_orders(self):
        self.assert_verdict("m1f_left", lines("Metal1", 11, 0.5, 0.5, 12, True), 1, "M1.f")
        self.assert_verdict("m1f_right", lines("Metal1", 11, 0.5, 0.5, 12, False), 1, "M1.f")

    # TopMetal2, wider than 5 um over a run above 50 um
    def test_topmetal2_just_inside(self):
        self.assert_verdict("tm2_inside", lines("TopMetal2", 5.1, 2, 5.0, 50.1), 0)

    def test_topmetal2_just_outside(self):
        self.assert_verdict("tm2_outside", lines("TopMetal2", 5.1, 2, 4.9, 50.1), 1, "TM2.bR")

    def test_topmetal2_short_run(self):
        self.assert_verdict("tm2_short", lines("TopMetal2", 5.1, 2, 4.9, 49.9), 0)

    def test_topmetal2_narrower_line(self):
        self.assert_verdict("tm2_narrow", lines("TopMetal2", 4.9, 2, 4.9, 60), 0)

    def test_topmetal2_both_orders(self):
        self.assert_verdict("tm2_left", lines("TopMetal2", 6, 2, 3, 60, True), 1, "TM2.bR")
        self.assert_verdict("tm2_right", lines("TopMetal2", 6, 2, 3, 60, False), 1, "TM2.bR")

    # Inputs that cannot be checked
    def test_missing_file_fails(self):
        code, output = self.run_script(os.path.join(self.folder, "absent.gds"))
        self.assertEqual(code, 2, output)

    def test_garbled_gds_fails(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(bytes(range(256)) * 8)
        code, output = self.run_script(path)
        self.assertEqual(code, 2, output)

    def test_empty_layout_fails(self):
        code, output = self.run_script(write(self.folder, "empty", []))
        self.assertEqual(code, 2, output)

    def test_no_argument_fails(self):
        code, output = self.run_script()
        self.assertEqual(code, 2, output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
