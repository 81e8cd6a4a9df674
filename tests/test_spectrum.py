# Receiver reading tests

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure.spectrum import level_db, peak_reading, peak_reduction_db, read_edges, tuning_sweep
from measure.waves import InputMissing, MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
START = 1.7e-7


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def db(value):
    return 20 * math.log10(value)


def bessel(order, x, terms=40):
    # Sum the power series of J_n
    return sum((-1) ** m * (x / 2) ** (2 * m + order) / (math.factorial(m) *
               math.factorial(m + order)) for m in range(terms))


def pieces_edges(pieces, count):
    # Repeat (duration, frequency) pieces and put an edge at every whole cycle of their phase
    durations = np.array([duration for duration, _ in pieces])
    cycles = np.array([duration * frequency for duration, frequency in pieces])
    repeats = int(math.ceil(count / cycles.sum())) + 1
    times = START + np.concatenate([[0], np.cumsum(np.tile(durations, repeats))])
    phase = np.concatenate([[0], np.cumsum(np.tile(cycles, repeats))])
    return np.interp(np.arange(count), phase, times)


def steady(frequency, count):
    return pieces_edges([(1 / frequency, frequency)], count)


def triangle(centre, deviation, count, clocks=32):
    # Walk the 28 steps 0, +1 .. +7 .. +1, 0, -1 .. -7 .. -1
    steps = list(range(8)) + list(range(6, -8, -1)) + list(range(-6, 0))
    frequencies = [centre * (1 + deviation * step / 7) for step in steps]
    return pieces_edges([(clocks / frequency, frequency) for frequency in frequencies], count)


def sine_fm(centre, rate, beta, count):
    # Solve centre t + beta / (2 pi) sin(2 pi rate t) = k by Newton steps
    cycles = np.arange(count, dtype=float)
    t = cycles / centre
    for _ in range(8):
        phase = centre * t + beta / (2 * np.pi) * np.sin(2 * np.pi * rate * t)
        t -= (phase - cycles) / (centre + beta * rate * np.cos(2 * np.pi * rate * t))
    return START + t


def two_tones(centre, sign, periods):
    # Dwell 10 us at -300 kHz and 30 us at +100 kHz, 37 and 123 whole cycles
    # The lines at -300 and +100 kHz are 0.25 and 0.75, and the others lie 25 kHz apart.
    return [(10e-6, centre - sign * 300e3), (30e-6, centre + sign * 100e3)] * periods


def even_tones(centre, periods):
    # Dwell 20 us at -50 kHz and 20 us at +50 kHz, lines of 0.5 at both
    return [(20e-6, centre - 50e3), (20e-6, centre + 50e3)] * periods


def write_edges(path, edges):
    with open(path, "w") as handle:
        handle.write("# rising edges, s\n")
        handle.writelines(f"{time:.15e}\n" for time in edges)


class Tone(unittest.TestCase):
    def test_unmodulated(self):
        for frequency in (4.0e6, 3.913217e6):
            say(f"a steady {frequency / 1e6} MHz clock reads 0 dB at its own frequency")
            reading = peak_reading(steady(frequency, 4000))
            self.assertAlmostEqual(reading["peak_reduction_db"], 0, delta=0.02)
            self.assertAlmostEqual(reading["spectrum_centre_mhz"] * 1e6, frequency, delta=1)
            self.assertAlmostEqual(reading["peak_tuning_mhz"] * 1e6, frequency, delta=30)

    def test_bandwidth_at_6_db(self):
        say("a tone 4.5 kHz off the tuning reads -6.0 dB on either side")
        edges = steady(4.0045e6, 4000)
        below, above = level_db(edges, [4.0e6, 4.009e6])
        self.assertAlmostEqual(below, -6.02, delta=0.1)
        self.assertAlmostEqual(above, -6.02, delta=0.1)

        say("an 18 kHz filter reads the same tone at -1.5 dB")
        self.assertAlmostEqual(level_db(edges, [4.0e6], rbw_hz=18e3)[0], -1.51, delta=0.1)

        say("an 18 kHz filter reads a stepped triangle at least 1.5 dB less reduced")
        edges = triangle(4.0e6, 0.025, 5000)
        self.assertGreater(peak_reduction_db(edges) - peak_reduction_db(edges, rbw_hz=18e3), 1.5)


class Modulated(unittest.TestCase):
    def test_sine_bessel_lines(self):
        # The largest line of FM by beta is max |J_n(beta)|, J_0 for beta 1 and J_1 for beta 2.
        for beta, order in ((1.0, 0), (2.0, 1)):
            expected = -db(abs(bessel(order, beta)))
            say(f"60 kHz FM of beta {beta} reads J_{order}, {expected:.3f} dB")
            reading = peak_reading(sine_fm(4.0e6, 60e3, beta, 4000))
            self.assertAlmostEqual(reading["peak_reduction_db"], expected, delta=0.01)
            offset = reading["peak_tuning_mhz"] * 1e6 - 4.0e6
            self.assertAlmostEqual(abs(offset), order * 60e3, delta=100)

    def test_sweep_lines(self):
        say("the sweep of 60 kHz FM of beta 2 reads J_0, J_1 and J_2 at their lines")
        edges = sine_fm(4.0e6, 60e3, 2.0, 4000)
        tunings, levels = tuning_sweep(edges)
        self.assertLessEqual(np.max(np.diff(tunings)), 9e3 / 20)
        self.assertLess(tunings[0], 4.0e6 - 130e3)
        self.assertGreater(tunings[-1], 4.0e6 + 130e3)
        for line in range(-2, 3):
            nearest = np.argmin(np.abs(tunings - (4.0e6 + line * 60e3)))
            self.assertAlmostEqual(levels[nearest], db(abs(bessel(abs(line), 2.0))), delta=0.05)

    def test_stepped_triangle(self):
        # The design's figures for a 9 kHz Gaussian filter with a peak detector
        for deviation, expected in ((0.020, 7.1), (0.025, 8.0), (0.030, 8.7)):
            say(f"the 28-step triangle of +/-{100 * deviation:.1f} % at 4.00 MHz reads "
                f"{expected} dB")
            reading = peak_reduction_db(triangle(4.0e6, deviation, 5000))
            self.assertAlmostEqual(reading, expected, delta=0.3)


class Worst(unittest.TestCase):
    def test_larger_tone_in_both_orders(self):
        for sign in (1, -1):
            say(f"lines of 0.75 at {sign * 100:+d} kHz and 0.25 at {-sign * 300:+d} kHz read "
                "2.50 dB at the larger")
            edges = pieces_edges(two_tones(4.0e6, sign, 1), 5000)
            reading = peak_reading(edges)
            self.assertAlmostEqual(reading["peak_reduction_db"], -db(0.75), delta=0.02)
            offset = reading["peak_tuning_mhz"] * 1e6 - 4.0e6
            self.assertAlmostEqual(offset, sign * 100e3, delta=100)
            self.assertAlmostEqual(level_db(edges, [4.0e6 - sign * 300e3])[0], db(0.25),
                                   delta=0.05)

    def test_larger_part_in_both_orders(self):
        say("1 ms of lines of 0.75 and 1 ms of lines of 0.5 read 2.50 dB in either order")
        strong = two_tones(4.0e6, 1, 25)
        weak = even_tones(4.0e6, 25)
        for pieces in (strong + weak, weak + strong):
            reading = peak_reduction_db(pieces_edges(pieces, 8000))
            self.assertAlmostEqual(reading, -db(0.75), delta=0.02)

        say("the weaker part alone reads 6.02 dB")
        self.assertAlmostEqual(peak_reduction_db(pieces_edges(weak, 4000)), -db(0.5), delta=0.02)


def run_module(*arguments):
    result = subprocess.run([sys.executable, "-m", "measure.spectrum", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


class Inputs(unittest.TestCase):
    def test_bad_files(self):
        for name, pattern in [
            ("edges_bad_token.txt", r":5: '7,5e-7' is not a time"),
            ("edges_backwards.txt", r":5: time 4.9e-07 s does not follow"),
            ("edges_tie.txt", r":4: time 2.5e-07 s does not follow"),
            ("edges_nan.txt", r":4: 'nan' is not finite"),
            ("edges_inf.txt", r":5: 'inf' is not finite"),
            ("edges_comments_only.txt", "no edge times"),
        ]:
            say(f"{name} must fail")
            with self.assertRaisesRegex(MeasureError, pattern):
                read_edges(os.path.join(CASES, name))

    def test_missing_file(self):
        say("a missing file must fail")
        with self.assertRaises(InputMissing):
            read_edges(os.path.join(CASES, "edges_none.txt"))

    def test_short_record(self):
        say("400 edges at 4 MHz, shorter than three windows, must fail")
        edges = read_edges(os.path.join(CASES, "edges_short.txt"))
        with self.assertRaisesRegex(MeasureError, "need 624.6 us"):
            peak_reading(edges)

    def test_bad_arrays(self):
        say("NaN, a step back and a single edge must fail")
        edges = steady(4.0e6, 4000)
        for bad in (np.where(np.arange(4000) == 9, np.nan, edges), edges[::-1], edges[:1]):
            with self.assertRaises(MeasureError):
                peak_reading(bad)


class Command(unittest.TestCase):
    def test_reading_and_sweep(self):
        say("python3 -m measure.spectrum reads 7,000 edges of the triangle and writes the sweep")
        with tempfile.TemporaryDirectory() as folder:
            edges_path = os.path.join(folder, "edges.txt")
            csv_path = os.path.join(folder, "sweep.csv")
            edges = triangle(4.0e6, 0.025, 7000)
            write_edges(edges_path, edges)
            code, figures, error = run_module(edges_path, "--csv", csv_path)
            self.assertEqual(code, 0, error)
            self.assertEqual(sorted(figures), ["peak_reduction_db", "peak_tuning_mhz",
                                               "spectrum_centre_mhz"])
            self.assertAlmostEqual(figures["peak_reduction_db"], 8.0, delta=0.3)
            self.assertAlmostEqual(figures["spectrum_centre_mhz"], 4.0, delta=0.002)
            with open(csv_path) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(lines[0], "tuning_mhz,offset_khz,level_db")
        table = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
        self.assertGreater(len(table), 400)
        self.assertAlmostEqual(-table[:, 2].max(), figures["peak_reduction_db"], delta=0.02)

    def test_bad_inputs(self):
        for name, code in [("edges_none.txt", 2), ("edges_comments_only.txt", 1),
                           ("edges_bad_token.txt", 1), ("edges_backwards.txt", 1),
                           ("edges_nan.txt", 1), ("edges_inf.txt", 1), ("edges_short.txt", 1)]:
            say(f"python3 -m measure.spectrum on {name} must exit {code}")
            result, figures, error = run_module(os.path.join(CASES, name))
            self.assertEqual(result, code)
            self.assertEqual(figures, {})
            self.assertIn("error", error)


if __name__ == "__main__":
    unittest.main()
