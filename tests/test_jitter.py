# Jitter estimate tests

import os
import sys
import unittest

from measure.jitter import figure_names, jitter_figures, jitter_terms
from measure.waves import MeasureError, read_figures
from tests.support import run_measure

LOG = os.path.join(os.path.dirname(__file__), "cases", "jitter_run.log")

# Hand-computed results for jitter_run.log
#   range a: ramp time 0.5/4e6 = 125 ns, ramp = hypot(3e-4, 4e-4)*125 ns/250 ns = 2.5e-4
#            comp = sqrt(4*1e-10 + 2*4e-10)/(4e6*250 ns) = sqrt(12)*1e-5
#            thr = 1e-4/0.5 = 2e-4, total = sqrt(6.25e-8 + 1.2e-9 + 4e-8)
#   range b: ramp time 0.5/1.25e6 = 400 ns, ramp = hypot(4e-4, 4e-4)*400 ns/1 us = 2.2627417e-4
#            comp = sqrt(12)*1e-5/(1.25e6*1 us) = 2.7712813e-5, thr = 2e-4
EXPECTED = {
    "jitter_a_pct": 0.0322024844,
    "jitter_b_pct": 0.0303262263,
    "jitter_a_ramp_pct": 0.025,
    "jitter_a_comp_pct": 0.0034641016,
    "jitter_a_thr_pct": 0.02,
    "jitter_b_ramp_pct": 0.0226274170,
    "jitter_b_comp_pct": 0.0027712813,
    "jitter_b_thr_pct": 0.02,
}


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def log_figures():
    return read_figures(LOG, figure_names())


class Terms(unittest.TestCase):
    def test_hand_computed(self):
        say("figures from jitter_run.log match the hand-computed values")
        results = jitter_figures(log_figures())
        self.assertEqual(sorted(results), sorted(EXPECTED))
        for name, value in EXPECTED.items():
            self.assertAlmostEqual(results[name], value, delta=1e-9, msg=name)

    def test_comparators_swapped(self):
        # comp = sqrt(4*4e-10 + 2*1e-10)/1 V = sqrt(18)*1e-5, total = sqrt(6.25e-8 + 1.8e-9 + 4e-8)
        say("swapping vn_hi and vn_lo gives comp = sqrt(18)*1e-5")
        figures = log_figures()
        figures["jitter_vn_hi"], figures["jitter_vn_lo"] = 2e-5, 1e-5
        results = jitter_figures(figures)
        self.assertAlmostEqual(results["jitter_a_comp_pct"], 0.0042426407, delta=1e-9)
        self.assertAlmostEqual(results["jitter_a_pct"], 0.0322955105, delta=1e-9)

    def test_single_terms(self):
        say("one source at a time gives its own term")
        quiet = dict(period=250e-9, slope=4e6, iosc=10e-6, in_charge=0.0, in_discharge=0.0,
                     vn_hi=0.0, vn_lo=0.0, vn_window=0.0, window=0.5)
        self.assertEqual(jitter_terms(**quiet)["total"], 0.0)
        self.assertAlmostEqual(jitter_terms(**dict(quiet, in_charge=4e-9))["total"], 2e-4,
                               delta=1e-15)
        self.assertAlmostEqual(jitter_terms(**dict(quiet, vn_hi=1e-5))["total"], 2e-5, delta=1e-15)
        self.assertAlmostEqual(jitter_terms(**dict(quiet, vn_lo=1e-5))["total"], 1.4142136e-5,
                               delta=1e-12)
        self.assertAlmostEqual(jitter_terms(**dict(quiet, vn_window=1e-4))["total"], 2e-4,
                               delta=1e-15)

    def test_bad_values(self):
        say("zero slope and negative noise must fail")
        figures = log_figures()
        with self.assertRaisesRegex(MeasureError, "slope"):
            jitter_figures(dict(figures, jitter_slope_b=0.0))
        with self.assertRaisesRegex(MeasureError, "vn_lo"):
            jitter_figures(dict(figures, jitter_vn_lo=-1e-5))


class Command(unittest.TestCase):
    def run_module(self, text):
        return run_measure("measure.jitter", "run.log", text)

    def test_figures_printed(self):
        say("python3 -m measure.jitter prints eight figures and the estimate note")
        with open(LOG) as handle:
            code, stdout, stderr = self.run_module(handle.read())
        self.assertEqual(code, 0)
        printed = dict(line.split(" = ") for line in stdout.splitlines())
        self.assertEqual(sorted(printed), sorted(EXPECTED))
        self.assertAlmostEqual(float(printed["jitter_a_pct"]), EXPECTED["jitter_a_pct"], delta=1e-9)
        self.assertIn("estimates from .noise", stderr)

    def test_missing_and_garbled(self):
        say("missing log, missing figure or non-numeric figure must fail")
        with open(LOG) as handle:
            text = handle.read()
        self.assertEqual(self.run_module(None)[:2], (2, ""))
        missing = text.replace("jitter_vn_window", "jitter_vn_ladder")
        self.assertEqual(self.run_module(missing)[:2], (1, ""))
        garbled = text.replace("jitter_iosc_b = 2.500000e-06", "jitter_iosc_b = 2.5u")
        code, stdout, stderr = self.run_module(garbled)
        self.assertEqual((code, stdout), (1, ""))
        self.assertIn("jitter_iosc_b = 2.5u is not a number", stderr)


if __name__ == "__main__":
    unittest.main()
