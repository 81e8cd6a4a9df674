# Kit rule check tests

import math
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

from measure.kit_rules import KitRuleError, check_latchup, check_wide_spacing, read_gds
from tests.support import ROOT

# Kit GDS numbers, typed out here so that a wrong entry in the module shows
GDS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
       "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "TopMetal2": (134, 0)}

TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (0, 0, 1, 1))]


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def write_gds(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*GDS[layer])).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, name)
    layout.write(path)
    return path


def run_cli(*paths):
    result = subprocess.run([sys.executable, "-m", "measure.kit_rules", *paths], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout


class Base(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def shapes(self, shapes):
        return read_gds(write_gds(self.folder.name, "case.gds", shapes))

    def latchup(self, shapes):
        return check_latchup(self.shapes(shapes))

    def spacing(self, shapes):
        return check_wide_spacing(self.shapes(shapes))


class Latchup(Base):
    def test_far_corner_along_axis(self):
        for corner, count in ((22.0, 1), (20.0, 0)):
            say(f"N+ area with its far corner {corner - 1:g} um from the tie gives {count} violations")
            with self.subTest(corner=corner):
                result = self.latchup(TIE + [("Activ", (2, 0, corner, 1))])
                self.assertEqual(result.checked, 1)
                self.assertEqual(len(result.violations), count)
                if count:
                    self.assertAlmostEqual(result.violations[0].value, 21.0, delta=0.01)
                    self.assertGreater(result.violations[0].box.right, 21.9)

    def test_far_corner_on_diagonal(self):
        # Place the far corner 21 and 19 um from the tie corner along the diagonal, which a square
        # metric would read as 14.8 and 13.4 um.
        for distance, count in ((21.0, 1), (19.0, 0)):
            corner = round(1 + distance / math.sqrt(2), 3)
            say(f"N+ area with its far corner {distance:g} um away on the diagonal gives {count} violations")
            with self.subTest(distance=distance):
                result = self.latchup(TIE + [("Activ", (2, 2, corner, corner))])
                self.assertEqual(len(result.violations), count)
                if count:
                    self.assertAlmostEqual(result.violations[0].value, 21.0, delta=0.01)

    def test_worst_part_between_two_ties(self):
        # The farthest part of a bar between two ties lies at its middle, 21.5 um from both
        for order in ("left first", "right first"):
            say(f"bar between ties 44 um apart, {order}, reaches 21.5 um")
            with self.subTest(order=order):
                ties = [TIE, [("Activ", (44, 0, 45, 1)), ("pSD", (44, 0, 45, 1))]]
                if order == "right first":
                    ties.reverse()
                result = self.latchup(ties[0] + ties[1] + [("Activ", (2, 0, 43, 1))])
                self.assertEqual(len(result.violations), 1)
                self.assertAlmostEqual(result.violations[0].value, 21.5, delta=0.01)

    def test_areas_in_both_orders(self):
        near, far = ("Activ", (2, 2, 23, 3)), ("Activ", (2, -3, 25, -2))
        for order in ((near, far), (far, near)):
            say("areas 22.1 and 24.2 um out are each flagged with their own distance")
            with self.subTest(first=order[0][1]):
                result = self.latchup(TIE + list(order))
                self.assertEqual(result.checked, 2)
                values = sorted(round(violation.value, 1) for violation in result.violations)
                self.assertEqual(values, [22.1, 24.2])

    def test_wells(self):
        say("a tie inside NWell does not count and N+ inside NWell is not checked")
        well = ("NWell", (-1, -1, 2, 2))
        result = self.latchup(TIE + [well, ("Activ", (5, 0, 6, 1)), ("Activ", (-0.5, 1.2, 1.5, 1.6))])
        self.assertEqual(result.checked, 1)
        self.assertEqual(len(result.violations), 1)
        self.assertTrue(math.isinf(result.violations[0].value))

    def test_no_active(self):
        say("a file without Activ cannot be checked for LU.b")
        with self.assertRaises(KitRuleError):
            self.latchup([("Metal1", (0, 0, 1, 1))])


class WideSpacing(Base):
    def count(self, shapes, rule):
        result = self.spacing(shapes)
        return [violation.value for violation in result.violations if violation.rule == rule], result

    def test_metal1_wide_line(self):
        line = ("Metal1", (0, 0, 1, 5))
        for space, count in ((0.20, 1), (0.23, 0)):
            say(f"Metal1 neighbour {space:.2f} um beside a 1 um line over 2 um gives {count} violations")
            with self.subTest(space=space):
                values, result = self.count([line, ("Metal1", (1 + space, 1, 1.2 + space, 3))], "M1.e")
                self.assertEqual(len(result.violations), count)
                self.assertEqual(result.checked, 2)
                if count:
                    self.assertAlmostEqual(values[0], space, places=3)

    def test_metal1_narrow_line(self):
        for width, count in ((0.30, 0), (0.31, 1)):
            say(f"Metal1 line {width:.2f} um wide at 0.20 um over 2 um gives {count} violations")
            with self.subTest(width=width):
                values, result = self.count([("Metal1", (0, 0, width, 5)),
                                             ("Metal1", (width + 0.2, 1, width + 0.4, 3))], "M1.e")
                self.assertEqual(len(result.violations), count)

    def test_metal1_short_run(self):
        for run, count in ((0.8, 0), (1.0, 0), (1.2, 1)):
            say(f"Metal1 neighbour at 0.20 um over a {run:g} um run gives {count} violations")
            with self.subTest(run=run):
                shapes = [("Metal1", (0, 0, 1, 5)), ("Metal1", (1.2, 1, 1.4, 1 + run))]
                values, result = self.count(shapes, "M1.e")
                self.assertEqual(len(result.violations), count)

    def test_metal2_limit(self):
        say("0.23 um beside a 0.4 um Metal2 line breaks the 0.24 um of Metal2")
        values, result = self.count([("Metal2", (0, 0, 0.4, 5)), ("Metal2", (0.63, 1, 0.83, 3))], "M2.e")
        self.assertEqual(len(result.violations), 1)
        self.assertAlmostEqual(values[0], 0.23, places=3)

    def test_metal3_wide_tier(self):
        cases = ((12, 0.5, 12, 1), (12, 0.65, 12, 0), (12, 0.5, 8, 0), (9, 0.5, 12, 0))
        for width, space, run, count in cases:
            say(f"Metal3 line {width} um wide, neighbour at {space} um over {run} um gives {count} at 0.6 um")
            with self.subTest(width=width, space=space, run=run):
                neighbour = ("Metal3", (width + space, 2, width + space + 1, 2 + run))
                values, result = self.count([("Metal3", (0, 0, width, 20)), neighbour], "M3.f")
                self.assertEqual(len(result.violations), count)
                self.assertEqual(len(values), count)
                if count:
                    self.assertAlmostEqual(values[0], space, places=3)

    def test_top_metal2(self):
        for space, run, count in ((4.0, 55, 1), (5.5, 55, 0), (4.0, 40, 0)):
            say(f"TopMetal2 neighbour at {space} um over {run} um beside a 6 um line gives {count}")
            with self.subTest(space=space, run=run):
                values, result = self.count([("TopMetal2", (0, 0, 6, 60)),
                                             ("TopMetal2", (6 + space, 2, 9 + space, 2 + run))], "TM2.bR")
                self.assertEqual(len(result.violations), count)
                if count:
                    self.assertAlmostEqual(values[0], space, places=3)

    def test_top_metal2_inductor(self):
        say("TopMetal2 inside IND is left out")
        values, result = self.count([("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (10, 2, 13, 57)),
                                     ("IND", (-1, -1, 14, 61))], "TM2.bR")
        self.assertEqual(values, [])

    def test_no_metal(self):
        say("a file without metal cannot be checked for spacing")
        with self.assertRaises(KitRuleError):
            self.spacing(TIE)


class CommandLine(Base):
    def test_pass_and_fail(self):
        good = TIE + [("Activ", (2, 0, 10, 1)), ("Metal1", (0, 0, 1, 5)), ("Metal1", (1.3, 1, 1.5, 3))]
        bad = TIE + [("Activ", (2, 0, 22, 1)), ("Metal1", (0, 0, 1, 5)), ("Metal1", (1.2, 1, 1.4, 3))]
        good_path = write_gds(self.folder.name, "good.gds", good)
        bad_path = write_gds(self.folder.name, "bad.gds", bad)

        say("a clean file exits 0 with its counts")
        code, output = run_cli(good_path)
        self.assertEqual(code, 0, output)
        self.assertIn("LU.b: 1 N+ areas outside a well checked, 0 violations", output)
        self.assertIn("wide-line spacing: 2 metal shapes on Metal1 checked, 0 violations", output)

        say("a file that breaks both rules exits 1")
        code, output = run_cli(good_path, bad_path)
        self.assertEqual(code, 1, output)
        self.assertIn("LU.b: 1 N+ areas outside a well checked, 1 violations", output)
        self.assertIn("M1.e space 0.200 um", output)

    def test_cannot_run(self):
        good_path = write_gds(self.folder.name, "good.gds", TIE + [("Metal1", (0, 0, 1, 5))])
        garbled = os.path.join(self.folder.name, "garbled.gds")
        with open(garbled, "w") as handle:
            handle.write("not a stream file\n")
        cases = {
            "missing file": os.path.join(self.folder.name, "nokit.gds"),
            "garbled file": garbled,
            "no relevant layers": write_gds(self.folder.name, "poly.gds", [("GatPoly", (0, 0, 1, 1))]),
            "metal only": write_gds(self.folder.name, "metal.gds", [("Metal1", (0, 0, 1, 5))]),
        }
        for name, path in cases.items():
            say(f"{name} must fail")
            with self.subTest(case=name):
                code, output = run_cli(good_path, path)
                self.assertEqual(code, 2, output)
                self.assertIn("error:", output)

    def test_one_rule(self):
        say("a metal-only file passes when only the spacing rule is asked for")
        path = write_gds(self.folder.name, "metal.gds", [("Metal1", (0, 0, 1, 5))])
        code, output = run_cli("--rule", "wide_spacing", path)
        self.assertEqual(code, 0, output)
        self.assertNotIn("LU.b", output)


if __name__ == "__main__":
    unittest.main()
