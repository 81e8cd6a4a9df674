# Waveform and log reader tests

import os
import sys
import unittest

import numpy as np

from measure.waves import MeasureError, crossings, read_figures, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


class ReadTable(unittest.TestCase):
    def test_columns_by_either_name(self):
        say("reading v(a), b and c by bare and full names")
        table = read_table(case("wave_good.dat"), ["time", "a", "b", "v(c)"])
        np.testing.assert_allclose(table["time"], [0, 1e-9, 2e-9, 3e-9])
        np.testing.assert_allclose(table["a"], [0, 0.4, 0.8, 1.2])
        np.testing.assert_allclose(table["b"], [1.0, 0.8, 0.6, 0.4])
        np.testing.assert_allclose(table["v(c)"], [0.5] * 4)

    def test_missing_column(self):
        say("missing column must fail")
        with self.assertRaisesRegex(MeasureError, "no column d"):
            read_table(case("wave_good.dat"), ["time", "d"])

    def test_garbled_files(self):
        for name, pattern in [
            ("wave_no_header.dat", "header"),
            ("wave_short_row.dat", r":3: 2 values"),
            ("wave_bad_token.dat", r":3: '4.000000#e-01'"),
            ("wave_nan.dat", "not finite"),
            ("wave_header_only.dat", "no data rows"),
            ("wave_time_back.dat", r":4: time runs back"),
        ]:
            say(f"{name} must fail")
            with self.subTest(name=name):
                with self.assertRaisesRegex(MeasureError, pattern):
                    read_table(case(name), ["time", "a"])

    def test_time_tie(self):
        say("two time points printed alike are kept")
        table = read_table(case("wave_time_tie.dat"), ["time", "a"])
        self.assertEqual(len(table["time"]), 4)
        edges = crossings(table["time"], table["a"], 0.5)
        self.assertEqual(len(edges), 1)
        self.assertAlmostEqual(edges[0], 2e-9, delta=1e-15)

    def test_missing_file(self):
        say("missing file must fail")
        with self.assertRaises(OSError):
            read_table(case("no_such_file.dat"), ["time"])


class ReadFigures(unittest.TestCase):
    def test_figures(self):
        say("reading figures from an ngspice log")
        figures = read_figures(case("figures.log"),
                               ["jitter_period_a", "jitter_slope_a", "jitter_window", "jitter_dup"])
        self.assertEqual(figures, {"jitter_period_a": 2.5e-7, "jitter_slope_a": 4e6,
                                   "jitter_window": 0.5, "jitter_dup": 1.5})

    def test_bad_figures(self):
        for name, pattern in [
            ("jitter_period_b", "not found"),
            ("jitter_failed", "not a number"),
            ("jitter_nan", "not a number"),
            ("jitter_clash", "different values"),
        ]:
            say(f"figure {name} must fail")
            with self.subTest(name=name):
                with self.assertRaisesRegex(MeasureError, pattern):
                    read_figures(case("figures.log"), ["jitter_period_a", name])


class Crossings(unittest.TestCase):
    def test_rising_and_falling(self):
        say("crossings of a triangle wave at 0.6 V")
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        v = np.array([0.0, 1.2, 0.0, 1.2, 0.0])
        np.testing.assert_allclose(crossings(t, v, 0.6), [0.5, 2.5])
        np.testing.assert_allclose(crossings(t, v, 0.6, rising=False), [1.5, 3.5])
        np.testing.assert_allclose(crossings(t, v, 0.3), [0.25, 2.25])

    def test_sample_on_level(self):
        say("a sample exactly at the level counts once")
        t = np.arange(5.0)
        v = np.array([0.0, 0.6, 1.2, 0.6, 0.0])
        np.testing.assert_allclose(crossings(t, v, 0.6), [1.0])
        np.testing.assert_allclose(crossings(t, v, 0.6, rising=False), [3.0])

    def test_sine_edges(self):
        say("rising crossings of a 4 MHz sine")
        t = np.linspace(0, 2e-6, 20001)
        v = 0.6 + 0.6 * np.sin(2 * np.pi * 4e6 * t - 0.3)
        edges = crossings(t, v, 0.6)
        expected = (0.3 / (2 * np.pi) + np.arange(8)) / 4e6
        np.testing.assert_allclose(edges, expected, rtol=0, atol=1e-13)

    def test_nan_fails(self):
        say("NaN in a signal must fail")
        with self.assertRaises(MeasureError):
            crossings([0.0, 1.0], [0.0, float("nan")], 0.5)


if __name__ == "__main__":
    unittest.main()
