# Frequency and deviation tests

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure.freq import deviation
from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
UP = 5.2e-6
DOWN = 7.8e-6
STOP = 10.4e-6


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def clock(t, pieces, phase=0.3):
    # Integrate a stepwise frequency, so that the phase runs on across each change
    f = np.zeros_like(t)
    for start, value in pieces:
        f[t >= start] = value
    cycles = np.concatenate([[0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    return VDD * np.clip(0.5 + 4 * np.sin(2 * np.pi * cycles + phase), 0, 1)


def drive(t, start, end):
    return VDD * np.clip((t - start) / 1e-9, 0, 1) * np.clip((end - t) / 1e-9 + 1, 0, 1)


def bench(f0, f_up, f_down, t=None, up=UP, down=DOWN, extra=()):
    if t is None:
        t = np.arange(0, STOP, 0.1e-9)
    pieces = [(0, 1e6), (2e-6, f0), (up, f_up), (down, f_down)] + list(extra)
    pieces.sort()
    return t, clock(t, pieces), drive(t, up, down), drive(t, down, 1)


class Deviation(unittest.TestCase):
    def check(self, figures, expected):
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name] / value, 1, delta=1e-4, msg=name)

    def test_known_frequencies(self):
        say("4.0, 4.11 and 3.89 MHz give +2.75 % and +2.75 %")
        figures = deviation(*bench(4.0e6, 4.11e6, 3.89e6), VDD)
        self.check(figures, {"fcenter_mhz": 4.0, "f_up_mhz": 4.11, "f_down_mhz": 3.89,
                             "dev_up_pct": 2.75, "dev_down_pct": 2.75})

    def test_unequal_in_both_orders(self):
        say("4.12 up and 3.9 down give 3.0 % and 2.5 %")
        self.check(deviation(*bench(4.0e6, 4.12e6, 3.9e6), VDD),
                   {"dev_up_pct": 3.0, "dev_down_pct": 2.5})
        say("4.1 up and 3.88 down give 2.5 % and 3.0 %")
        self.check(deviation(*bench(4.0e6, 4.1e6, 3.88e6), VDD),
                   {"dev_up_pct": 2.5, "dev_down_pct": 3.0})

    def test_swapped_codes(self):
        say("a slower +7 and a faster -7 give two negative deviations")
        self.check(deviation(*bench(4.0e6, 3.89e6, 4.11e6), VDD),
                   {"dev_up_pct": -2.75, "dev_down_pct": -2.75})

    def test_range_b(self):
        say("1.0, 1.028 and 0.972 MHz over 33 us give 2.8 % and 2.8 %")
        t = np.arange(0, 33e-6, 0.4e-9)
        figures = deviation(*bench(1.0e6, 1.028e6, 0.972e6, t, 13e-6, 23e-6), VDD)
        self.check(figures, {"fcenter_mhz": 1.0, "dev_up_pct": 2.8, "dev_down_pct": 2.8})

    def test_settling_skipped(self):
        say("two periods 10 % off after each change do not count")
        pieces = [(UP, 4.5e6), (UP + 2 / 4.5e6, 4.11e6), (DOWN, 3.5e6), (DOWN + 2 / 3.5e6, 3.89e6)]
        figures = deviation(*bench(4.0e6, 4.11e6, 3.89e6, extra=pieces), VDD)
        self.check(figures, {"dev_up_pct": 2.75, "dev_down_pct": 2.75})

        say("three periods 10 % off just before the change to -7 do count")
        pieces = [(DOWN - 3.3 / 4.5e6, 4.5e6)]
        figures = deviation(*bench(4.0e6, 4.11e6, 3.89e6, extra=pieces), VDD)
        self.assertGreater(figures["dev_up_pct"], 3.0)

        say("a code 0 that is 5 % fast in its last periods reads 5 % high")
        pieces = [(UP - 4.5 / 4.2e6, 4.2e6)]
        figures = deviation(*bench(4.0e6, 4.11e6, 3.89e6, extra=pieces), VDD)
        self.check(figures, {"fcenter_mhz": 4.2})

    def test_start_up_skipped(self):
        say("three slow periods after the first edge do not count")
        pieces = [(2e-6, 3.0e6), (2e-6 + 3.2 / 3.0e6, 4.0e6)]
        figures = deviation(*bench(4.0e6, 4.11e6, 3.89e6, extra=pieces), VDD)
        self.check(figures, {"fcenter_mhz": 4.0, "dev_up_pct": 2.75})

        say("a start-up that settles over six periods does not count")
        pieces = [(2e-6, 3.0e6), (2e-6 + 3 / 3.0e6, 3.6e6), (2e-6 + 3 / 3.0e6 + 3 / 3.6e6, 4.0e6)]
        figures = deviation(*bench(4.0e6, 4.11e6, 3.89e6, extra=pieces), VDD)
        self.check(figures, {"fcenter_mhz": 4.0, "dev_up_pct": 2.75})

    def test_too_few_periods(self):
        say("six rising edges after the change to +7 must fail")
        with self.assertRaisesRegex(MeasureError, "code \\+7: 6 rising edges, need 7"):
            deviation(*bench(4.0e6, 4.11e6, 3.89e6, up=DOWN - 1.5e-6), VDD)

        say("a clock that stops must fail")
        t, clk, srcs, snks = bench(4.0e6, 4.11e6, 3.89e6)
        clk[t > DOWN + 0.6e-6] = 0
        with self.assertRaisesRegex(MeasureError, "code -7"):
            deviation(t, clk, srcs, snks, VDD)

    def test_wrong_code_order(self):
        say("-7 before +7 must fail")
        t, clk, srcs, snks = bench(4.0e6, 4.11e6, 3.89e6)
        with self.assertRaisesRegex(MeasureError, "code drive"):
            deviation(t, clk, drive(t, DOWN, STOP + 1), drive(t, UP, DOWN), VDD)

        say("source bits that never rise must fail")
        with self.assertRaisesRegex(MeasureError, "code drive"):
            deviation(t, clk, 0 * srcs, snks, VDD)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .9e}" for value in row) + "\n")


def run_module(folder, vdd="1.2"):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = folder
    env["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, "-m", "measure.freq"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "freq.dat")
        t, clk, srcs, snks = bench(4.0e6, 4.1e6, 3.9e6, np.arange(0, STOP, 1e-9))
        self.columns = {"time": t, "v(clk)": clk, "v(srcs)": srcs, "v(snks)": snks}

    def tearDown(self):
        self.folder.cleanup()

    def test_figures_printed(self):
        say("python3 -m measure.freq prints five figures")
        write_table(self.path, self.columns)
        code, figures, _ = run_module(self.folder.name)
        self.assertEqual(code, 0)
        self.assertEqual(sorted(figures), ["dev_down_pct", "dev_up_pct", "f_down_mhz",
                                           "f_up_mhz", "fcenter_mhz"])
        self.assertAlmostEqual(figures["dev_up_pct"], 2.5, delta=2e-3)
        self.assertAlmostEqual(figures["dev_down_pct"], 2.5, delta=2e-3)

    def test_missing_column(self):
        say("a file without snks must fail")
        del self.columns["v(snks)"]
        write_table(self.path, self.columns)
        code, figures, error = run_module(self.folder.name)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("no column snks", error)

    def test_garbled_row(self):
        say("a garbled row must fail")
        write_table(self.path, self.columns)
        with open(self.path) as handle:
            lines = handle.readlines()
        lines[100] = lines[100].replace("e", "x", 1)
        with open(self.path, "w") as handle:
            handle.writelines(lines)
        code, figures, error = run_module(self.folder.name)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn(":101:", error)

    def test_missing_inputs(self):
        say("missing SIGNOFF_DIR, file or SIGNOFF_VDD must fail")
        self.assertEqual(run_module(None)[0], 2)
        self.assertEqual(run_module(self.folder.name)[0], 2)
        write_table(self.path, self.columns)
        self.assertEqual(run_module(self.folder.name, vdd="")[0], 2)
        self.assertEqual(run_module(self.folder.name, vdd="high")[0], 1)


if __name__ == "__main__":
    unittest.main()
