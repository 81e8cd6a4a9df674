# Frequency and deviation tests

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure.freq import deviation, frequency
from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def square(t, frequency_hz, phase=0.0):
    return VDD * np.clip(0.5 + 4 * np.sin(2 * np.pi * frequency_hz * t + phase), 0, 1)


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


class Frequency(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 5e-6, 50001)
        self.clk0 = square(self.t, 4.0e6, 0.4)
        self.clkp = square(self.t, 4.11e6, 1.1)
        self.clkm = square(self.t, 3.89e6, 2.5)

    def test_known_frequencies(self):
        say("4.0, 4.11 and 3.89 MHz give +2.75 % and +2.75 %")
        figures = deviation(self.t, self.clk0, self.clkp, self.clkm, VDD)
        expected = {"fcenter_mhz": 4.0, "f_up_mhz": 4.11, "f_down_mhz": 3.89,
                    "dev_up_pct": 2.75, "dev_down_pct": 2.75}
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name] / value, 1, delta=1e-4, msg=name)

    def test_unequal_deviations(self):
        say("4.12 up and 3.9 down give +3.0 % and +2.5 %")
        figures = deviation(self.t, self.clk0, square(self.t, 4.12e6), square(self.t, 3.9e6), VDD)
        self.assertAlmostEqual(figures["dev_up_pct"], 3.0, delta=1e-4 * 3.0)
        self.assertAlmostEqual(figures["dev_down_pct"], 2.5, delta=1e-4 * 2.5)

    def test_swapped_outputs(self):
        say("swapped clkp and clkm give two negative deviations")
        figures = deviation(self.t, self.clk0, self.clkm, self.clkp, VDD)
        self.assertAlmostEqual(figures["dev_up_pct"], -2.75, delta=1e-4 * 2.75)
        self.assertAlmostEqual(figures["dev_down_pct"], -2.75, delta=1e-4 * 2.75)

    def test_start_up_edges_dropped(self):
        say("a slow start-up before the third edge does not count")
        t = np.linspace(0, 5e-6, 50001)
        slow = square(t, 1e6)
        start = t < 2.2e-6
        clock = np.where(start, slow, square(t - 2.2e-6, 4e6, np.pi / 2))
        self.assertAlmostEqual(frequency(t, clock, VDD) / 4e6, 1, delta=1e-4)

    def test_too_few_edges(self):
        say("seven rising edges must fail")
        t = np.linspace(0, 1.95e-6, 19501)
        with self.assertRaisesRegex(MeasureError, "7 rising edges, need 8"):
            frequency(t, square(t, 4e6, 0.4), VDD)

        say("eight rising edges are enough")
        t = np.linspace(0, 2.2e-6, 22001)
        self.assertAlmostEqual(frequency(t, square(t, 4e6, 0.4), VDD) / 4e6, 1, delta=1e-4)


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "freq.dat")
        self.t = np.linspace(0, 3e-6, 6001)
        self.columns = {"time": self.t, "v(clk0)": square(self.t, 4e6, 0.4),
                        "v(clkp)": square(self.t, 4.1e6, 0.2), "v(clkm)": square(self.t, 3.9e6)}

    def tearDown(self):
        self.folder.cleanup()

    def test_figures_printed(self):
        say("python3 -m measure.freq prints five figures")
        write_table(self.path, self.columns)
        code, figures, _ = run_module(self.folder.name)
        self.assertEqual(code, 0)
        self.assertEqual(sorted(figures), ["dev_down_pct", "dev_up_pct", "f_down_mhz",
                                           "f_up_mhz", "fcenter_mhz"])
        self.assertAlmostEqual(figures["dev_up_pct"], 2.5, delta=1e-3)
        self.assertAlmostEqual(figures["dev_down_pct"], 2.5, delta=1e-3)

    def test_missing_column(self):
        say("a file without clkm must fail")
        del self.columns["v(clkm)"]
        write_table(self.path, self.columns)
        code, figures, error = run_module(self.folder.name)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("no column clkm", error)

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
