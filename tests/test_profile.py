# Dither profile tests

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure.profile import COLUMNS, profile_figures
from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
EDGE = 1e-9
CLOCKS_PER_STEP = 4
UP = list(range(0, 8)) + list(range(6, 0, -1))
TRIANGLE = UP + [-code for code in UP]


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def law(code):
    return 4e6 * (1 + 0.004 * code)


def inverted(code):
    return 4e6 * (1 - 0.004 * code)


def pwl(transitions, start=0.0):
    points = [(0.0, start)]
    level = start
    for time, new in transitions:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
        level = new
    return points


class Profile:
    """Synthetic oscillator whose period follows the steering code"""

    def __init__(self, steps=36, frequency=law, disturbed=None, missed_tick=None):
        disturbed = disturbed or {}
        codes = [TRIANGLE[step % len(TRIANGLE)] for step in range(steps)]
        self.codes = codes

        # Lay out the rising edges, four periods per step
        edges = [300e-9]
        for step, code in enumerate(codes):
            for _ in range(CLOCKS_PER_STEP):
                edges.append(edges[-1] + 1 / frequency(code + disturbed.get(step, 0)))
        self.edges = np.array(edges)
        self.end = edges[-1] + 100e-9

        # Draw clock, tick and enable
        clock = []
        for rise, next_rise in zip(edges[:-1], edges[1:]):
            clock += [(rise, VDD), ((rise + next_rise) / 2, 0.0)]
        clock.append((edges[-1], VDD))
        ticks = []
        level = 0.0
        for index, rise in enumerate(edges):
            if index != missed_tick:
                level = VDD - level
                ticks.append((rise + 3e-9, level))
        waves = {"clk_out": pwl(clock), "tick": pwl(ticks), "en": pwl([(100e-9, VDD)])}

        # Change the code 5 ns after the first rising edge of each step
        for prefix, sign in [("src", 1), ("snk", -1)]:
            for bit in range(3):
                changes = []
                for step, code in enumerate(codes):
                    level = VDD * ((max(sign * code, 0) >> bit) & 1)
                    changes.append((edges[step * CLOCKS_PER_STEP] + 5e-9, level))
                waves[f"{prefix}{bit}"] = pwl(changes)
        self.waves = waves

        # Sample every wave on the union of breakpoints
        grid = {0.0, self.end}
        for points in waves.values():
            grid.update(time for time, _ in points)
        self.t = np.array(sorted(grid))
        self.columns = {"time": self.t}
        for name in COLUMNS[1:]:
            times, values = zip(*waves[name], (self.end, waves[name][-1][1]))
            self.columns[name] = np.interp(self.t, times, values)

    def cut(self, end):
        keep = self.t <= end
        self.t = self.t[keep]
        self.columns = {name: values[keep] for name, values in self.columns.items()}

    def measure(self):
        columns = self.columns
        return profile_figures(self.t, columns["en"], columns["clk_out"], columns["tick"],
                               [columns[f"src{bit}"] for bit in range(3)],
                               [columns[f"snk{bit}"] for bit in range(3)], VDD)

    def write(self, path, drop=None):
        names = [name for name in self.columns if name != drop]
        with open(path, "w") as handle:
            header = [name if name == "time" else f"v({name})" for name in names]
            handle.write(" " + " ".join(header) + "\n")
            for row in np.column_stack([self.columns[name] for name in names]):
                handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


class Steps(unittest.TestCase):
    def test_whole_profile(self):
        say("frequency following the code gives 28 of 28")
        synthetic = Profile()
        figures, rows = synthetic.measure()
        self.assertEqual(figures, {"steps_right": 28, "steps_scored": 28, "first_scored_clock": 16,
                                   "clk_edges": 36 * 4 + 1, "ctrl_edges": 36 * 4 + 1})

        say("scored steps start at code 4 and walk the triangle")
        self.assertEqual([row[1] for row in rows], (TRIANGLE * 2)[4:32])
        self.assertEqual(rows[0][0], 1)
        self.assertAlmostEqual(rows[0][2], 4.064, delta=1e-7)
        self.assertAlmostEqual(rows[10][2], 4.0, delta=1e-7)

    def test_inverted_law(self):
        say("frequency against the code gives 0 of 28")
        figures, _ = Profile(frequency=inverted).measure()
        self.assertEqual((figures["steps_right"], figures["steps_scored"]), (0, 28))

    def test_one_step_disturbed(self):
        say("step 6 (code 5 to 6) pulled below code 5 gives 27 of 28")
        figures, rows = Profile(disturbed={6: -1.5}).measure()
        self.assertEqual((figures["steps_right"], figures["steps_scored"]), (27, 28))
        self.assertEqual([row[0] for row in rows if not row[3]], [3])

        say("step 24 (code -5 to -4) pulled below code -5 gives 27 of 28")
        figures, rows = Profile(disturbed={24: -1.5}).measure()
        self.assertEqual(figures["steps_right"], 27)
        self.assertEqual([row[0] for row in rows if not row[3]], [21])

    def test_reference_step_disturbed(self):
        say("a disturbed reference step costs the first scored step")
        figures, rows = Profile(disturbed={3: 1.5}).measure()
        self.assertEqual(figures["steps_right"], 27)
        self.assertEqual(rows[0][3], 0)

    def test_short_run(self):
        say("27 steps leave 22 complete ones to score")
        figures, rows = Profile(steps=27).measure()
        self.assertEqual((figures["steps_right"], figures["steps_scored"]), (22, 22))
        self.assertEqual(rows[-1][1], (TRIANGLE * 2)[25])

    def test_run_ended_after_window(self):
        say("a run cut two periods after code 4 returns still scores 28 of 28")
        synthetic = Profile(steps=33)
        synthetic.cut(synthetic.edges[32 * CLOCKS_PER_STEP + 2] + 10e-9)
        figures, rows = synthetic.measure()
        self.assertEqual(figures, {"steps_right": 28, "steps_scored": 28, "first_scored_clock": 16,
                                   "clk_edges": 131, "ctrl_edges": 131})
        self.assertEqual(rows[-1][1], 3)

        say("a run cut as code 4 returns loses the last step")
        synthetic = Profile(steps=33)
        synthetic.cut(synthetic.edges[32 * CLOCKS_PER_STEP] + 10e-9)
        figures, _ = synthetic.measure()
        self.assertEqual((figures["steps_right"], figures["steps_scored"]), (27, 27))

    def test_missed_tick(self):
        say("a missed controller tick shows in ctrl_edges")
        figures, _ = Profile(missed_tick=40).measure()
        self.assertEqual((figures["clk_edges"], figures["ctrl_edges"]), (145, 144))

    def test_both_arrays_on(self):
        say("source and sink on together must fail")
        synthetic = Profile()
        columns = synthetic.columns
        window = (synthetic.t > synthetic.edges[50]) & (synthetic.t < synthetic.edges[51])
        columns["snk1"] = np.where(window, VDD, columns["snk1"])
        with self.assertRaisesRegex(MeasureError, "both on in period 50"):
            synthetic.measure()

    def test_no_enable(self):
        say("an enable that never rises must fail")
        synthetic = Profile(steps=8)
        synthetic.columns["en"] = np.zeros_like(synthetic.t)
        with self.assertRaisesRegex(MeasureError, "en never rises"):
            synthetic.measure()

    def test_no_code_change(self):
        say("a code that stops before clock 16 must fail")
        with self.assertRaisesRegex(MeasureError, "no code change"):
            Profile(steps=4).measure()

        say("a last step that never ends is not scored")
        figures, _ = Profile(steps=5).measure()
        self.assertEqual((figures["steps_right"], figures["steps_scored"]), (0, 0))


class Command(unittest.TestCase):
    def run_module(self, synthetic, drop=None):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(os.path.join(folder, "profile.dat"), drop)
            env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
            result = subprocess.run([sys.executable, "-m", "measure.profile"], cwd=ROOT, env=env,
                                    capture_output=True, text=True, timeout=60)
            steps_path = os.path.join(folder, "profile_steps.csv")
            steps = None
            if os.path.exists(steps_path):
                with open(steps_path) as handle:
                    steps = handle.read()
        return result.returncode, result.stdout, steps

    def test_figures_and_steps_file(self):
        say("python3 -m measure.profile prints five figures and writes the steps")
        code, stdout, steps = self.run_module(Profile())
        self.assertEqual(code, 0)
        self.assertEqual(stdout.splitlines(), ["steps_right = 28", "steps_scored = 28",
                                               "first_scored_clock = 16", "clk_edges = 145",
                                               "ctrl_edges = 145"])
        lines = steps.splitlines()
        self.assertEqual(lines[0], "step,code,freq_mhz,right")
        self.assertEqual(len(lines), 29)
        step, code_value, frequency, right = lines[1].split(",")
        self.assertEqual((step, code_value, right), ("1", "4", "1"))
        self.assertAlmostEqual(float(frequency), 4.064, delta=1e-6)

    def test_missing_column(self):
        say("a file without snk2 must fail")
        code, stdout, steps = self.run_module(Profile(steps=8), drop="snk2")
        self.assertEqual((code, stdout, steps), (1, "", None))


if __name__ == "__main__":
    unittest.main()
