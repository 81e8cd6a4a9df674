# Model bench measurements

import math
import os
import unittest

import numpy as np

from measure import model
from measure.waves import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def square_clock(frequency, periods, vdd=1.2, points=40):
    time = np.arange(periods * points) / (frequency * points)
    clock = np.where((time * frequency) % 1.0 < 0.5, vdd, 0.0)
    return time, clock


class EffectiveCurrentTest(unittest.TestCase):

    def test_equal_currents(self):
        print("model: a flat current is its own effective current")
        self.assertAlmostEqual(model.effective_current(2e-6, 2e-6, 2e-6), 2e-6, delta=1e-15)

    def test_simpson_on_inverse(self):
        # 1 / ((1/1 + 4/2 + 1/4) / 6) = 6 / 3.25
        print("model: uneven currents weight the inverse by Simpson's rule")
        self.assertAlmostEqual(model.effective_current(1.0, 2.0, 4.0), 6 / 3.25, places=12)
        self.assertAlmostEqual(model.effective_current(4.0, 2.0, 1.0), 6 / 3.25, places=12)

    def test_bad_current(self):
        print("model: a zero or negative current fails")
        with self.assertRaises(MeasureError):
            model.effective_current(1.0, 0.0, 1.0)
        with self.assertRaises(MeasureError):
            model.effective_current(-1.0, -1.0, -1.0)


class CapacitanceTest(unittest.TestCase):

    def test_one_picofarad(self):
        print("model: 1 pF at 1 MHz from its source current")
        current = complex(0.0, -2 * math.pi * 1e6 * 1e-12)
        self.assertAlmostEqual(model.capacitance(current, 1e6) / 1e-12, 1.0, places=9)
        self.assertAlmostEqual(model.capacitance(current, 2e6) / 1e-12, 0.5, places=9)

    def test_wrong_sign(self):
        print("model: an inductive reading fails")
        with self.assertRaises(MeasureError):
            model.capacitance(complex(0.0, 2 * math.pi * 1e6 * 1e-12), 1e6)

    def test_file(self):
        print("model: reading a one-point AC file")
        frequency, current = model.admittance(os.path.join(CASES, "model_ac_good.dat"))
        self.assertEqual(frequency, 1e6)
        self.assertAlmostEqual(model.capacitance(current, frequency) / 1e-12,
                               2.1785885781e-05 / (2 * math.pi * 1e6) / 1e-12, places=9)

    def test_bad_files(self):
        print("model: garbled, real-only and missing AC files fail")
        for name in ("model_ac_garbled.dat", "model_ac_real_only.dat"):
            with self.assertRaises(MeasureError):
                model.admittance(os.path.join(CASES, name))
        with self.assertRaises(OSError):
            model.admittance(os.path.join(CASES, "model_ac_missing.dat"))


class SweepTest(unittest.TestCase):

    def test_charge_sweep(self):
        print("model: a charge sweep reads positive per code")
        current = model.sweep_currents(os.path.join(CASES, "model_sweep_charge.dat"), 1.0)
        self.assertEqual(len(current), 8)
        self.assertAlmostEqual(current[7] - current[0], 7 * 5e-8, delta=1e-15)

    def test_swapped_direction(self):
        print("model: a sweep read with the wrong direction fails")
        with self.assertRaises(MeasureError):
            model.sweep_currents(os.path.join(CASES, "model_sweep_charge.dat"), -1.0)

    def test_short_sweep(self):
        print("model: a sweep without all eight codes fails")
        with self.assertRaises(MeasureError):
            model.sweep_currents(os.path.join(CASES, "model_sweep_short.dat"), 1.0)


class ClockTest(unittest.TestCase):

    def test_known_frequency(self):
        print("model: a 4 MHz clock reads 4 MHz")
        time, clock = square_clock(4e6, 20)
        self.assertAlmostEqual(model.clock_frequency(time, clock, 1.2, 8, "test") / 4e6, 1.0, places=6)

    def test_last_periods(self):
        print("model: only the last periods count")
        slow_time, slow = square_clock(2e6, 10)
        fast_time, fast = square_clock(4e6, 12)
        time = np.concatenate([slow_time, slow_time[-1] + 1 / 80e6 + fast_time])
        clock = np.concatenate([slow, fast])
        self.assertAlmostEqual(model.clock_frequency(time, clock, 1.2, 8, "test") / 4e6, 1.0, places=6)

    def test_few_edges(self):
        print("model: a clock far off its range is measured over the periods it has")
        slow_time, slow = square_clock(2e6, 1)
        fast_time, fast = square_clock(1e6, 3)
        time = np.concatenate([slow_time, slow_time[-1] + 1 / 40e6 + fast_time])
        clock = np.concatenate([slow, fast])
        self.assertAlmostEqual(model.clock_frequency(time, clock, 1.2, 8, "test") / 1e6, 1.0,
                               places=6)

    def test_too_few_edges(self):
        print("model: a clock with fewer than three rising edges fails")
        time, clock = square_clock(4e6, 2)
        with self.assertRaises(MeasureError):
            model.clock_frequency(time, clock, 1.2, 8, "test")


class DelayFitTest(unittest.TestCase):

    def test_known_overdrive(self):
        # 5 ns plus 3 mV at 1 and at 2 V/us reads 8 and 6.5 ns
        print("model: a delay of 5 ns and an overdrive of 3 mV come back from two slopes")
        delay, overdrive = model.delay_fit(6.5e-9, 8e-9, 2e6, 1e6, "test")
        self.assertAlmostEqual(delay / 1e-9, 5.0, places=9)
        self.assertAlmostEqual(overdrive / 1e-3, 3.0, places=9)

    def test_delay_falling_with_slope(self):
        print("model: a delay that grows with the slope gives a negative overdrive")
        delay, overdrive = model.delay_fit(8e-9, 6.5e-9, 2e6, 1e6, "test")
        self.assertAlmostEqual(overdrive / 1e-3, -3.0, places=9)
        self.assertAlmostEqual(delay / 1e-9, 9.5, places=9)

    def test_swapped_slopes(self):
        print("model: slopes given slow first fail")
        with self.assertRaises(MeasureError):
            model.delay_fit(6.5e-9, 8e-9, 1e6, 2e6, "test")

    def test_bad_delay(self):
        print("model: a negative or stale delay fails")
        with self.assertRaises(MeasureError):
            model.delay_fit(-1e-9, 8e-9, 2e6, 1e6, "test")
        with self.assertRaises(MeasureError):
            model.delay_fit(6e-9, 1.0, 2e6, 1e6, "test")


class CurrentTest(unittest.TestCase):

    def test_combination(self):
        print("model: each array's step adds to the mean code-0 current")
        currents = {("charge", "src"): np.array([1.01, 1.02, 1.03, 1.04, 1.05, 1.06, 1.07, 1.08]),
                    ("charge", "snk"): np.array([0.99, 0.98, 0.97, 0.96, 0.95, 0.94, 0.93, 0.92])}
        self.assertAlmostEqual(model.ramp_current(currents, "charge", 0, 0), 1.0, places=12)
        self.assertAlmostEqual(model.ramp_current(currents, "charge", 7, 0), 1.07, places=12)
        self.assertAlmostEqual(model.ramp_current(currents, "charge", 0, 7), 0.93, places=12)


class AgreementTest(unittest.TestCase):

    def test_both_sides(self):
        print("model: a model 1% high or 1% low reads 1%")
        self.assertAlmostEqual(model.agreement_pct(4.04, 4.0), 1.0, places=9)
        self.assertAlmostEqual(model.agreement_pct(3.96, 4.0), 1.0, places=9)
        self.assertAlmostEqual(model.agreement_pct(4.0, 3.96), 100 * 0.04 / 3.96, places=9)

    def test_bad_frequency(self):
        print("model: a zero frequency fails")
        with self.assertRaises(MeasureError):
            model.agreement_pct(0.0, 4.0)


class ParameterTest(unittest.TestCase):

    def test_every_name_once(self):
        print("model: the parameter file holds each name once")
        currents = {(direction, array): np.full(8, 1e-6)
                    for direction in model.DIRECTIONS for array in model.ARRAYS}
        delays = {"hi_a": (1e-9, 1e-3), "lo_a": (2e-9, 0.0), "hi_b": (3e-9, 0.0), "lo_b": (4e-9, 0.0)}
        lines = model.parameter_lines((0.6, 0.3), currents, {"a": 1e-12, "b": 4e-12}, delays)
        names = [line.split()[0] for line in lines if not line.startswith("#")]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(len(names), 4 + 32 + 8)
        self.assertIn("overdrive_hi_a", names)
        self.assertIn("discharge_snk7", names)


if __name__ == "__main__":
    unittest.main()
