# Jitter estimate tests

import glob
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from measure.jitter import (check_combination, check_resistor_noise, combine_states,
                            comparator_terms, largest_devices, own_parts, period, period_sum)
from measure.waves import MeasureError
from tests.support import ROOT

CASES = os.path.join(os.path.dirname(__file__), "cases")
LOG = os.path.join(CASES, "jitter_run.log")

# Hand-computed results for jitter_run.log and the twelve jitter_noise_*.txt listings
#   range a: T_c = 2 pF * 0.5 V / 10 uA = 100 ns, T_d = 50 ns, 4 t_d = 50 ns, T = 200 ns,
#            weights 0.5 and 0.25 for the charge and discharge halves, share 0.75
#            one output per generator: xrb thermal 0.5*2 + 0.25*2 = 1.5, xrb 1/f 0.75,
#            xmpd 0.5*4 = 2, xmdn 0.25*2 = 0.5, so ramp and window = sqrt(7.0625)e-4
#            comp_hi = 0.75 * 1e-4 / 0.5 V, comp_lo = 0.75 * sqrt(2) * 2e-4 / 1 V
#            total = sqrt(7.0625 + 6.75)e-4
#   range b: T_c = 400 ns, T_d = 200 ns, T = 700 ns, share 6/7, window and ramp cancel exactly,
#            so the total is the comparators' 6/7 * sqrt(12)e-4
EXPECTED = {
    "jitter_a_pct": 0.0371651719,
    "jitter_a_window_pct": 0.0237170825,
    "jitter_a_ramp_pct": 0.0219374110,
    "jitter_a_ramp_window_pct": 0.0265753645,
    "jitter_a_comp_hi_pct": 0.015,
    "jitter_a_comp_lo_pct": 0.0212132034,
    "jitter_a_comp_pct": 0.0259807621,
    "jitter_a_period_ns": 200.0,
    "jitter_a_share": 0.75,
    "jitter_a_band_high_hz": 3.333333e6,
    "jitter_b_pct": 0.0296922996,
    "jitter_b_window_pct": 0.0191662969,
    "jitter_b_ramp_pct": 0.0191662969,
    "jitter_b_ramp_window_pct": 0.0,
    "jitter_b_comp_hi_pct": 0.0171428571,
    "jitter_b_comp_lo_pct": 0.0242436611,
    "jitter_b_comp_pct": 0.0296922996,
    "jitter_b_period_ns": 700.0,
    "jitter_b_share": 0.8571428571,
    "jitter_b_band_high_hz": 8.333333e5,
    "jitter_band_low_hz": 1e4,
}


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


class Sum(unittest.TestCase):
    def test_equal_correlated_cancel(self):
        say("two equal contributions of one source with opposite signs cancel")
        self.assertEqual(period_sum({"xrf": [1e-4, -1e-4]}), 0.0)

    def test_equal_correlated_add(self):
        say("two equal contributions of one source with one sign add in amplitude")
        self.assertAlmostEqual(period_sum({"xrf": [1e-4, 1e-4]}), 2e-4, delta=1e-15)

    def test_unequal_both_orders(self):
        say("unequal contributions of one source give the same sum in both orders")
        for amplitudes in ([3e-4, -1e-4], [-1e-4, 3e-4]):
            self.assertAlmostEqual(period_sum({"xrf": amplitudes}), 2e-4, delta=1e-15)
        for amplitudes in ([3e-4, 1e-4], [1e-4, 3e-4]):
            self.assertAlmostEqual(period_sum({"xrf": amplitudes}), 4e-4, delta=1e-15)

    def test_sources_in_power(self):
        say("independent sources of 3 and 4 add in power to 5")
        total = period_sum({"xmlad": [3e-4], "xmosc": [4e-4]})
        self.assertAlmostEqual(total, 5e-4, delta=1e-15)

    def test_bad_input(self):
        say("no source, an empty source or a non-finite amplitude must fail")
        for contributions in ({}, {"xrf": []}, {"xrf": [float("nan")]}):
            with self.subTest(contributions=contributions):
                with self.assertRaises(MeasureError):
                    period_sum(contributions)


class States(unittest.TestCase):
    def test_weights_both_orders(self):
        say("each half's error is weighted by its own share, in either order of the states")
        charge = {("xmpd", 1): 4e-4, ("xrb", 1): 2e-4}
        discharge = {("xmpd", 1): 0.0, ("xrb", 1): 2e-4}
        weights = {"charge": 0.5, "discharge": 0.25}
        forward = combine_states({"charge": charge, "discharge": discharge}, weights, "test")
        backward = combine_states({"discharge": discharge, "charge": charge}, weights, "test")
        for combined in (forward, backward):
            self.assertAlmostEqual(sum(combined[("xmpd", 1)]), 2e-4, delta=1e-15)
            self.assertAlmostEqual(sum(combined[("xrb", 1)]), 1.5e-4, delta=1e-15)
        swapped = combine_states({"charge": discharge, "discharge": charge}, weights, "test")
        self.assertAlmostEqual(sum(swapped[("xmpd", 1)]), 1e-4, delta=1e-15)

    def test_other_generators(self):
        say("states that list other generators must fail")
        with self.assertRaisesRegex(MeasureError, "other noise generators"):
            combine_states({"charge": {("xmpd", 1): 1e-4}, "discharge": {("xmdn", 1): 1e-4}},
                           {"charge": 0.5, "discharge": 0.5}, "test")

    def test_outside_triangle(self):
        say("a one output outside |w - r| to w + r must fail")
        check_combination(3e-4, 4e-4, 5e-4, "test")
        for error in (0.5e-4, 7.5e-4):
            with self.assertRaisesRegex(MeasureError, "not of one circuit"):
                check_combination(3e-4, 4e-4, error, "test")


class Period(unittest.TestCase):
    def test_four_delays(self):
        say("the period holds both ramps and four delays")
        halves = period(2e-12, 0.5, 1e-5, -2e-5, 1e-8, 1.5e-8)
        self.assertAlmostEqual(halves["charge"], 100e-9, delta=1e-18)
        self.assertAlmostEqual(halves["discharge"], 50e-9, delta=1e-18)
        self.assertAlmostEqual(halves["whole"], 200e-9, delta=1e-18)

    def test_unequal_currents_both_orders(self):
        say("unequal charge and discharge currents give their own halves in either order")
        first = period(1e-12, 0.5, 1e-5, -2e-5, 1e-9, 1e-9)
        second = period(1e-12, 0.5, 2e-5, -1e-5, 1e-9, 1e-9)
        self.assertAlmostEqual(first["charge"], second["discharge"], delta=1e-18)
        self.assertAlmostEqual(first["discharge"], second["charge"], delta=1e-18)
        self.assertAlmostEqual(first["whole"], 79e-9, delta=1e-18)

    def test_wrong_sign(self):
        say("a discharge current into the ramp must fail")
        with self.assertRaisesRegex(MeasureError, "discharge current"):
            period(1e-12, 0.5, 1e-5, 1e-5, 1e-9, 1e-9)

    def test_comparators(self):
        say("the upper comparator counts twice, the lower one as two draws")
        self.assertEqual(comparator_terms(1.0, 0.5, 1e-4, 0.0), (2e-4, 0.0))
        high, low = comparator_terms(0.5, 0.5, 0.0, 1e-4)
        self.assertAlmostEqual(low, 0.70710678e-4, delta=1e-12)
        self.assertEqual(high, 0.0)


class Devices(unittest.TestCase):
    ENTRIES = [("n.xcore.xmpd.nsg13_lv_pmos", 9e-4),
               ("n.xcore.xmpd.nsg13_lv_pmos_flicker", 0.0),
               ("n.xcore.xmpd.nsg13_lv_pmos_flicker", 0.72e-4),
               ("n.xcore.xmpd.nsg13_lv_pmos_idid", 0.96e-4),
               ("n.xbias.xrf.nr1", 1.6e-4),
               ("n.xbias.xrf.nr1_body thermal noise", 1.6e-4),
               ("n.xbias.xrf.nr1_body 1/f noise", 0.0)]

    def test_parts_kept(self):
        say("device parts add in power, and the device's own printed total is dropped")
        parts = own_parts(self.ENTRIES, 2e-4, "test")
        self.assertEqual(len(parts), 5)
        self.assertEqual(parts[("n.xcore.xmpd.nsg13_lv_pmos_flicker", 2)], 0.72e-4)
        with self.assertRaisesRegex(MeasureError, "sum to"):
            own_parts(self.ENTRIES, 4e-4, "test")

    def test_resistor_noise(self):
        say("a listing whose resistors show no 1/f noise must fail")
        parts = own_parts(self.ENTRIES, 2e-4, "test")
        with self.assertRaisesRegex(MeasureError, "1/f noise"):
            check_resistor_noise(parts, "test")
        parts[("n.xbias.xrf.nr1_body 1/f noise", 1)] = 1e-6
        check_resistor_noise(parts, "test")

    def test_largest_both_orders(self):
        say("the largest device leads in either order of the generators")
        first = {("n.xcore.xmpd.nsg13_lv_pmos_idid", 1): [1e-4, 0.0],
                 ("n.xbias.xrf.nr1_body thermal noise", 1): [1e-4, 1e-4]}
        second = dict(reversed(list(first.items())))
        for contributions in (first, second):
            ranked = largest_devices(contributions)
            self.assertEqual([name for name, _ in ranked], ["xbias.xrf", "xcore.xmpd"])
            self.assertAlmostEqual(ranked[0][1], 2e-4, delta=1e-15)


class Command(unittest.TestCase):
    def run_module(self, text, drop=None, listing=None, vdd="1.2"):
        """Run the module on a run folder with the log and the twelve listings."""
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "run.log"), "w") as handle:
                    handle.write(text)
            for path in glob.glob(os.path.join(CASES, "jitter_noise_*.txt")):
                name = os.path.basename(path)[len("jitter_"):]
                if name != drop:
                    shutil.copy(path, os.path.join(folder, name))
            if listing is not None:
                with open(os.path.join(folder, listing[0]), "w") as handle:
                    handle.write(listing[1])
            env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=vdd)
            result = subprocess.run([sys.executable, "-m", "measure.jitter"], cwd=ROOT, env=env,
                                    capture_output=True, text=True, timeout=60)
        return result.returncode, result.stdout, result.stderr

    def read_log(self):
        with open(LOG) as handle:
            return handle.read()

    def read_case(self, name):
        with open(os.path.join(CASES, f"jitter_{name}")) as handle:
            return handle.read()

    def test_hand_computed(self):
        say("python3 -m measure.jitter on the cases matches the hand-computed values")
        code, stdout, stderr = self.run_module(self.read_log())
        self.assertEqual(code, 0, stderr)
        printed = {name: float(value) for name, value in
                   (line.split(" = ") for line in stdout.splitlines())}
        self.assertEqual(sorted(printed), sorted(EXPECTED))
        for name, value in EXPECTED.items():
            self.assertAlmostEqual(printed[name], value, delta=1e-7 * max(1.0, value), msg=name)
        self.assertIn("estimates from .noise", stderr)
        self.assertIn("largest devices in the ramp and window output: xcore.xmpd 0.0200%, "
                      "xlad.xrb 0.0168%, xcore.xmdn 0.0050%", stderr)
        self.assertIn("range A estimate, band 1e+04 Hz to 3.33e+06 Hz", stderr)
        self.assertIn("bias_vsnk_discharge_v = 0.2252 V", stderr)

    def test_false_operating_point(self):
        say("a bias line outside the rails or no bias line at all must fail")
        text = self.read_log()
        runaway = text.replace("bias_vsrc_discharge_v = 0.755514", "bias_vsrc_discharge_v = 2.1e13")
        code, stdout, stderr = self.run_module(runaway)
        self.assertEqual((code, stdout), (1, ""))
        self.assertIn("operating point is false", stderr)
        below = text.replace("bias_pbf_charge_v = 0.610431", "bias_pbf_charge_v = -0.2")
        self.assertEqual(self.run_module(below)[:2], (1, ""))
        bare = "\n".join(line for line in text.splitlines() if not line.startswith("bias_"))
        self.assertEqual(self.run_module(bare)[:2], (1, ""))
        self.assertEqual(self.run_module(text, vdd="")[:2], (2, ""))

    def test_missing_and_garbled(self):
        say("missing log, figure or listing, non-numeric figure or empty listing must fail")
        text = self.read_log()
        self.assertEqual(self.run_module(None)[:2], (2, ""))
        missing = text.replace("jitter_td_lo_b", "jitter_td_lo_x")
        self.assertEqual(self.run_module(missing)[:2], (1, ""))
        garbled = text.replace("jitter_c_b = 8.000000e-12", "jitter_c_b = 8p")
        code, stdout, stderr = self.run_module(garbled)
        self.assertEqual((code, stdout), (1, ""))
        self.assertIn("jitter_c_b = 8p is not a number", stderr)
        empty = text.replace("jitter_td_hi_a = 1.000000e-08", "jitter_td_hi_a = ")
        self.assertEqual(self.run_module(empty)[:2], (1, ""))
        code, stdout, stderr = self.run_module(text, drop="noise_err_discharge_a.txt")
        self.assertEqual((code, stdout), (2, ""))
        self.assertIn("noise_err_discharge_a.txt not found", stderr)
        code, stdout, stderr = self.run_module(text, listing=("noise_ramp_charge_b.txt",
                                                              "onoise_total = 0.0\n"))
        self.assertEqual((code, stdout), (1, ""))
        self.assertIn("no device noise figures", stderr)

    def test_listing_against_log(self):
        say("a listing whose total differs from the log, or one of another circuit, must fail")
        text = self.read_log()
        other = text.replace("jitter_err_charge_a = 4.582576e-04", "jitter_err_charge_a = 5e-04")
        code, stdout, stderr = self.run_module(other)
        self.assertEqual((code, stdout), (1, ""))
        self.assertIn("differs from", stderr)
        listing = self.read_case("noise_win_charge_a.txt").replace(
            "nr1_body 1/f noise = 1.0000000000e-04", "nr1_body 1/f noise = 0.0000000000e+00")
        listing = listing.replace("onoise_total = 3.1622776602e-04", "onoise_total = 3e-04")
        log = text.replace("jitter_win_charge_a = 3.162278e-04", "jitter_win_charge_a = 3e-04")
        code, stdout, stderr = self.run_module(log, listing=("noise_win_charge_a.txt", listing))
        self.assertEqual((code, stdout), (1, ""))
        self.assertIn("1/f noise", stderr)
        # Window 3e-4 and ramp 4.123e-4 cannot make a one output of 9e-4
        too_large = text.replace("jitter_err_charge_a = 4.582576e-04", "jitter_err_charge_a = 9e-04")
        listing = self.read_case("noise_err_charge_a.txt").replace(
            "onoise_total = 4.5825756950e-04", "onoise_total = 9e-04").replace(
            "pmos_flicker = 4.0000000000e-04", "pmos_flicker = 8.7177978871e-04")
        code, stdout, stderr = self.run_module(too_large, listing=("noise_err_charge_a.txt", listing))
        self.assertEqual((code, stdout), (1, ""))
        self.assertIn("not of one circuit", stderr)


if __name__ == "__main__":
    unittest.main()
