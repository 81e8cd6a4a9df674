# Comparator offset and ramp ratio tests

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure.match import match_figures, period_error, ratio_figures, trip_figures
from measure.waves import MeasureError, read_table
from tests.support import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
TRIP = os.path.join(CASES, "match_trip.dat")
RATIO = os.path.join(CASES, "match_ratio.dat")
LINES = ["xbias.pbf", "vsrc", "vsnk", "xbias.vsrcd", "xbias.vsnkd"]
VDD = 1.2


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def trip_table():
    return read_table(TRIP, ["cin", "hi", "lo", "vh", "vl", "i_lad"] + LINES)


def ratio_table():
    return read_table(RATIO, ["tap", "charge", "i_lad", "i_osc", "i_ramp"] + LINES)


class Trip(unittest.TestCase):
    def test_offsets(self):
        say("trips at 0.662 and 0.349 V on taps at 0.66 and 0.35 V give +2 and -1 mV")
        figures = trip_figures(trip_table(), VDD)
        self.assertAlmostEqual(figures["offset_hi_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["offset_lo_mv"], -1.0, delta=0.01)
        self.assertAlmostEqual(figures["window_mv"], 313.0, delta=0.01)
        self.assertAlmostEqual(figures["window_error_pct"], 100 * (313 / 310 - 1), delta=0.005)
        self.assertAlmostEqual(figures["r_w_kohm"], 31.0, delta=1e-9)

    def test_swapped_outputs(self):
        say("swapped comparator outputs must fail, because each edge runs the other way")
        table = trip_table()
        table["hi"], table["lo"] = table["lo"], table["hi"]
        with self.assertRaisesRegex(MeasureError, "crosses mid-supply 0 times"):
            trip_figures(table, VDD)

    def test_no_trip(self):
        say("a comparator stuck low must fail")
        table = trip_table()
        table["hi"] = np.zeros_like(table["hi"])
        with self.assertRaisesRegex(MeasureError, "comp_hi"):
            trip_figures(table, VDD)

    def test_falling_sweep(self):
        say("a sweep that runs back must fail")
        table = {name: values[::-1].copy() for name, values in trip_table().items()}
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            trip_figures(table, VDD)


class Ratio(unittest.TestCase):
    def test_ratios(self):
        say("discharge 10.1 and 9.9 uA, charge 10.3 and 10.1 uA against 10 and 10.1 uA")
        figures = ratio_figures(ratio_table())
        self.assertAlmostEqual(figures["osc_error_pct"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["discharge_error_pct"], 100 * (10.0 / 10.1 - 1), delta=1e-6)
        self.assertAlmostEqual(figures["charge_error_pct"], 100 * (10.2 / 10.1 - 1), delta=1e-6)
        ramp = 2 / (1 / 10.2 + 1 / 10.0)
        self.assertAlmostEqual(figures["ramp_error_pct"], 100 * (ramp / 10 - 1), delta=1e-6)
        self.assertAlmostEqual(figures["i_lad_ua"], 10.0, delta=1e-9)

    def test_directions_swapped(self):
        say("charge and discharge swapped give the wrong sign and must fail")
        table = ratio_table()
        table["charge"] = 1 - table["charge"]
        with self.assertRaisesRegex(MeasureError, "wrong sign"):
            ratio_figures(table)

    def test_any_order(self):
        say("rows in another order give the same figures")
        table = ratio_table()
        order = np.array([3, 1, 0, 2])
        shuffled = {name: values[order] for name, values in table.items()}
        self.assertEqual(ratio_figures(shuffled), ratio_figures(table))

    def test_missing_state(self):
        say("a missing selector state must fail")
        table = {name: values[:3] for name, values in ratio_table().items()}
        with self.assertRaisesRegex(MeasureError, "once each"):
            ratio_figures(table)


class Period(unittest.TestCase):
    def test_period(self):
        say("a wider window lengthens the ramp time, a larger current shortens it")
        self.assertAlmostEqual(period_error(1.0, 1.0), 0.0, delta=1e-12)
        self.assertAlmostEqual(period_error(2.0, 0.0), 2.0, delta=1e-12)
        self.assertAlmostEqual(period_error(0.0, 2.0), 100 * (1 / 1.02 - 1), delta=1e-12)

    def test_false_line(self):
        say("a bias line far beyond vdd must fail")
        trip = trip_table()
        trip["vsrc"][10] = 2.1e13
        with self.assertRaisesRegex(MeasureError, "outside the rails"):
            match_figures(trip, ratio_table(), VDD)


class Command(unittest.TestCase):
    def run_module(self, names, vdd="1.2"):
        with tempfile.TemporaryDirectory() as folder:
            for name, source in names.items():
                if source is not None:
                    shutil.copy(source, os.path.join(folder, name))
            env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=vdd)
            result = subprocess.run([sys.executable, "-m", "measure.match"], cwd=ROOT, env=env,
                                    capture_output=True, text=True, timeout=60)
        return result.returncode, result.stdout

    def test_figures_printed(self):
        say("python3 -m measure.match prints the bias lines, offsets, ratios and period")
        code, stdout = self.run_module({"trip.dat": TRIP, "ratio.dat": RATIO})
        self.assertEqual(code, 0)
        self.assertIn("bias_vsrc_v = 0.755\n", stdout)
        self.assertIn("period_error_pct = ", stdout)
        self.assertEqual(len(stdout.splitlines()), 19)

    def test_missing_or_garbled(self):
        say("a missing ratio file must fail")
        self.assertEqual(self.run_module({"trip.dat": TRIP})[0], 2)
        say("a garbled trip file must fail")
        self.assertEqual(self.run_module({"trip.dat": os.path.join(CASES, "wave_bad_token.dat"),
                                          "ratio.dat": RATIO})[0], 1)
        say("a supply below the bias lines must fail")
        self.assertEqual(self.run_module({"trip.dat": TRIP, "ratio.dat": RATIO}, vdd="0.5")[0], 1)


if __name__ == "__main__":
    unittest.main()
