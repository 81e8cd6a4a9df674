# Jitter estimate tests

import glob
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from measure.jitter import (device_totals, figure_names, jitter_figures, jitter_terms,
                            largest_devices, period)
from measure.waves import MeasureError, read_figures
from tests.support import ROOT

CASES = os.path.join(os.path.dirname(__file__), "cases")
LOG = os.path.join(CASES, "jitter_run.log")

# Hand-computed results for jitter_run.log
#   range a: T_r = 2.5 pF * 0.5 V * 2/10 uA = 250 ns, 4 t_d = 2 * 25 ns, T = 300 ns, share 5/6
#            ramp and window = 5/6 * sqrt((2e-4^2 + 4e-4^2)/2) = 5/6 * sqrt(10)e-4
#            comp = 5/6 * sqrt(4 * 1e-8 + 2 * 4e-8)/(2 * 0.5 V) = 5/6 * sqrt(12)e-4
#            total = 5/6 * sqrt(22)e-4
#   range b: T_r = 1 us, T = 1.1 us, share 10/11, window and ramp cancel exactly,
#            total = comp = 10/11 * sqrt(12)e-4
EXPECTED = {
    "jitter_a_pct": 0.0390867980,
    "jitter_a_window_pct": 0.025,
    "jitter_a_ramp_pct": 0.0377307714,
    "jitter_a_ramp_window_pct": 0.0263523138,
    "jitter_a_comp_pct": 0.0288675135,
    "jitter_a_correlation": 0.7375,
    "jitter_a_period_ns": 300.0,
    "jitter_a_share": 0.8333333333,
    "jitter_a_band_high_hz": 2e6,
    "jitter_b_pct": 0.0314918329,
    "jitter_b_window_pct": 0.0181818182,
    "jitter_b_ramp_pct": 0.0181818182,
    "jitter_b_ramp_window_pct": 0.0,
    "jitter_b_comp_pct": 0.0314918329,
    "jitter_b_correlation": 1.0,
    "jitter_b_period_ns": 1100.0,
    "jitter_b_share": 0.9090909091,
    "jitter_b_band_high_hz": 5e5,
    "jitter_band_low_hz": 1e4,
}

QUIET = dict(share=1.0, window=0.5, vn_hi=0.0, vn_lo=0.0)


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def log_figures():
    return read_figures(LOG, figure_names())


def one_state(window, ramp, error, **options):
    return jitter_terms(**dict(QUIET, **options), states={"charge": (window, ramp, error)})


class Sum(unittest.TestCase):
    def test_equal_correlated_cancel(self):
        say("equal window and ramp terms that move together cancel in the one output")
        terms = one_state(1e-4, 1e-4, 0.0)
        self.assertEqual(terms["total"], 0.0)
        self.assertAlmostEqual(terms["correlation"], 1.0, delta=1e-12)
        self.assertAlmostEqual(terms["window"], 1e-4, delta=1e-15)
        self.assertAlmostEqual(terms["ramp"], 1e-4, delta=1e-15)

    def test_equal_correlated_add(self):
        say("equal terms of opposite sign add in amplitude")
        terms = one_state(1e-4, 1e-4, 2e-4)
        self.assertAlmostEqual(terms["total"], 2e-4, delta=1e-15)
        self.assertAlmostEqual(terms["correlation"], -1.0, delta=1e-12)

    def test_unequal_both_orders(self):
        say("unequal window and ramp terms give the same sum in both orders")
        first = one_state(3e-4, 1e-4, 2e-4, share=0.5)
        second = one_state(1e-4, 3e-4, 2e-4, share=0.5)
        for terms in (first, second):
            self.assertAlmostEqual(terms["total"], 1e-4, delta=1e-15)
            self.assertAlmostEqual(terms["correlation"], 1.0, delta=1e-12)
        self.assertAlmostEqual(first["window"], 1.5e-4, delta=1e-15)
        self.assertAlmostEqual(second["ramp"], 1.5e-4, delta=1e-15)

    def test_uncorrelated(self):
        say("independent terms of 3 and 4 add in power to 5")
        terms = one_state(3e-4, 4e-4, 5e-4)
        self.assertAlmostEqual(terms["total"], 5e-4, delta=1e-15)
        self.assertAlmostEqual(terms["correlation"], 0.0, delta=1e-12)

    def test_states_both_orders(self):
        say("charge and discharge states enter as a mean square, in either order")
        forward = {"charge": (0.0, 3e-4, 3e-4), "discharge": (0.0, 4e-4, 4e-4)}
        backward = {"charge": (0.0, 4e-4, 4e-4), "discharge": (0.0, 3e-4, 3e-4)}
        for states in (forward, backward):
            terms = jitter_terms(**QUIET, states=states)
            self.assertAlmostEqual(terms["total"], 3.5355339e-4, delta=1e-11)

    def test_comparators(self):
        say("comparators add in power, the upper one weighted twice, scaled by the share")
        self.assertAlmostEqual(one_state(0, 0, 0, vn_hi=1e-4)["total"], 2e-4, delta=1e-15)
        self.assertAlmostEqual(one_state(0, 0, 0, vn_lo=1e-4)["total"], 1.4142136e-4, delta=1e-11)
        self.assertAlmostEqual(one_state(0, 0, 0, vn_hi=1e-4, share=0.5)["total"], 1e-4,
                               delta=1e-15)
        both = one_state(3e-4, 4e-4, 5e-4, vn_hi=1e-4)
        self.assertAlmostEqual(both["total"], 5.3851648e-4, delta=1e-11)

    def test_outside_triangle(self):
        say("a one output outside |w - r| to w + r must fail")
        with self.assertRaisesRegex(MeasureError, "not of one circuit"):
            one_state(1e-4, 1e-4, 3e-4)
        with self.assertRaisesRegex(MeasureError, "not of one circuit"):
            one_state(1e-4, 4e-4, 2e-4)

    def test_bad_values(self):
        say("negative noise, a share above 1 and no state must fail")
        with self.assertRaisesRegex(MeasureError, "window noise"):
            one_state(-1e-4, 1e-4, 0.0)
        with self.assertRaisesRegex(MeasureError, "share"):
            one_state(1e-4, 1e-4, 0.0, share=1.2)
        with self.assertRaisesRegex(MeasureError, "no noise state"):
            jitter_terms(**QUIET, states={})


class Period(unittest.TestCase):
    def test_four_delays(self):
        say("the period holds the ramp time and four delays")
        ramp_time, whole, share = period(2.5e-12, 0.5, 1e-5, -1e-5, 1e-8, 1.5e-8)
        self.assertAlmostEqual(ramp_time, 250e-9, delta=1e-18)
        self.assertAlmostEqual(whole, 300e-9, delta=1e-18)
        self.assertAlmostEqual(share, 5 / 6, delta=1e-12)

    def test_unequal_currents_both_orders(self):
        say("unequal charge and discharge currents give the same ramp time in either order")
        first = period(1e-12, 0.5, 1e-5, -2e-5, 1e-9, 1e-9)[0]
        second = period(1e-12, 0.5, 2e-5, -1e-5, 1e-9, 1e-9)[0]
        self.assertAlmostEqual(first, 75e-9, delta=1e-18)
        self.assertAlmostEqual(second, 75e-9, delta=1e-18)

    def test_wrong_sign(self):
        say("a discharge current into the ramp must fail")
        with self.assertRaisesRegex(MeasureError, "discharge current"):
            period(1e-12, 0.5, 1e-5, 1e-5, 1e-9, 1e-9)


class Devices(unittest.TestCase):
    def test_parts_summed(self):
        say("device parts add in power, and the device's own printed total is ignored")
        entries = [("n.xcore.xmpd.nsg13_lv_pmos", 9e-4),
                   ("n.xcore.xmpd.nsg13_lv_pmos_flicker", 0.72e-4),
                   ("n.xcore.xmpd.nsg13_lv_pmos_idid", 0.96e-4),
                   ("n.xbias.xrf.nr1", 1.6e-4),
                   ("n.xbias.xrf.nr1_body thermal noise", 1.6e-4)]
        devices = device_totals(entries, 2e-4, "test")
        self.assertAlmostEqual(devices["xcore.xmpd"], 1.2e-4, delta=1e-15)
        self.assertAlmostEqual(devices["xbias.xrf"], 1.6e-4, delta=1e-15)
        with self.assertRaisesRegex(MeasureError, "sum to"):
            device_totals(entries, 4e-4, "test")

    def test_largest_both_orders(self):
        say("the largest device leads in either order of the states")
        small = {"xcore.xmpd": 1e-4, "xbias.xrf": 3e-4}
        large = {"xcore.xmpd": 2e-4, "xbias.xrf": 1e-4}
        for per_state in ([small, large], [large, small]):
            ranked = largest_devices(per_state, 1.0)
            self.assertEqual([name for name, _ in ranked], ["xbias.xrf", "xcore.xmpd"])
            self.assertAlmostEqual(ranked[0][1], 2.2360680e-4, delta=1e-11)


class Command(unittest.TestCase):
    def run_module(self, text, drop=None, listing=None):
        """Run the module on a run folder with the log and the four device listings."""
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "run.log"), "w") as handle:
                    handle.write(text)
            for path in glob.glob(os.path.join(CASES, "jitter_noise_devices_*.txt")):
                name = os.path.basename(path)[len("jitter_"):]
                if name != drop:
                    shutil.copy(path, os.path.join(folder, name))
            if listing is not None:
                with open(os.path.join(folder, listing[0]), "w") as handle:
                    handle.write(listing[1])
            env = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, "-m", "measure.jitter"], cwd=ROOT, env=env,
                                    capture_output=True, text=True, timeout=60)
        return result.returncode, result.stdout, result.stderr

    def read_log(self):
        with open(LOG) as handle:
            return handle.read()

    def test_hand_computed(self):
        say("python3 -m measure.jitter on jitter_run.log matches the hand-computed values")
        results = jitter_figures(log_figures())
        self.assertEqual(sorted(results), sorted(EXPECTED))
        for name, value in EXPECTED.items():
            self.assertAlmostEqual(results[name], value, delta=1e-7 * max(1.0, value), msg=name)
        code, stdout, stderr = self.run_module(self.read_log())
        self.assertEqual(code, 0, stderr)
        printed = dict(line.split(" = ") for line in stdout.splitlines())
        self.assertEqual(sorted(printed), sorted(EXPECTED))
        self.assertAlmostEqual(float(printed["jitter_a_pct"]), EXPECTED["jitter_a_pct"], delta=1e-9)
        self.assertIn("estimates from .noise", stderr)
        self.assertIn("largest devices in the ramp and window output: xbias.xrf 0.0211%, "
                      "xcore.xmpd 0.0158%", stderr)
        self.assertIn("band 1e+04 Hz to 2e+06 Hz", stderr)

    def test_missing_and_garbled(self):
        say("missing log, figure or listing, non-numeric figure or empty listing must fail")
        text = self.read_log()
        self.assertEqual(self.run_module(None)[:2], (2, ""))
        missing = text.replace("jitter_td_lo_b", "jitter_td_lo_x")
        self.assertEqual(self.run_module(missing)[:2], (1, ""))
        garbled = text.replace("jitter_c_b = 1.000000e-11", "jitter_c_b = 10p")
        code, stdout, stderr = self.run_module(garbled)
        self.assertEqual((code, stdout), (1, ""))
        self.assertIn("jitter_c_b = 10p is not a number", stderr)
        empty = text.replace("jitter_td_hi_a = 1.000000e-08", "jitter_td_hi_a = ")
        self.assertEqual(self.run_module(empty)[:2], (1, ""))
        code, stdout, stderr = self.run_module(text, drop="noise_devices_discharge_a.txt")
        self.assertEqual((code, stdout), (2, ""))
        self.assertIn("noise_devices_discharge_a.txt not found", stderr)
        code, stdout, stderr = self.run_module(text, listing=("noise_devices_charge_b.txt",
                                                              "onoise_total = 0.0\n"))
        self.assertEqual((code, stdout), (1, ""))
        self.assertIn("no device noise figures", stderr)
        other = text.replace("jitter_err_charge_a = 2.000000e-04", "jitter_err_charge_a = 2.5e-04")
        self.assertEqual(self.run_module(other)[:2], (1, ""))


if __name__ == "__main__":
    unittest.main()
