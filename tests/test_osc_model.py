# Oscillator model tests

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

from tests.support import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, "model", "osc_model.sv"), os.path.join(ROOT, "model", "dither_model.sv"),
           os.path.join(ROOT, "model", "model_run.sv"),
           os.path.join(ROOT, "rtl", "ctrl.sv")]
PROFILE = 28 * 32
TRIANGLE = list(range(8)) + list(range(6, 0, -1))
# Signed code of each step, source steps positive
STEPS = TRIANGLE + [-code for code in TRIANGLE]


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


class ModelRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # Build once, and fail rather than skip without the simulator
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} not found, the model cannot be tested")
        cls.folder = tempfile.TemporaryDirectory()
        cls.program = os.path.join(cls.folder.name, "model_run.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_run",
                        "-o", cls.program] + SOURCES, check=True, timeout=60)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, params, profiles=1):
        edges = os.path.join(self.folder.name, "edges.txt")
        if os.path.exists(edges):
            os.remove(edges)
        command = ["vvp", "-n", self.program, f"+edges={edges}"]
        if params is not None:
            command.append(f"+params={params}")
        if profiles is not None:
            command.append(f"+profiles={profiles}")
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
        return result, edges

    def figures(self, case, profiles=1):
        result, edges = self.run_model(os.path.join(CASES, case), profiles)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = dict(re.findall(r"^(model_\w+) = ([0-9.]+)$", result.stdout, re.MULTILINE))
        return {name: float(value) for name, value in found.items()}, edges

    def check_fcenter(self, case, fcenter_a, fcenter_b):
        figures, _ = self.figures(case)
        self.assertAlmostEqual(figures["model_fcenter_a_mhz"] / fcenter_a, 1, delta=1e-4)
        self.assertAlmostEqual(figures["model_fcenter_b_mhz"] / fcenter_b, 1, delta=1e-4)

    def test_round_values(self):
        say("1 pF, 0.3 V, 1 uA, 5 and 5 ns give 620 ns, 4 pF with 8 and 12 ns give 2440 ns")
        self.check_fcenter("osc_round.txt", 1e3 / 620, 1e3 / 2440)

    def test_charge_slower(self):
        say("charge 1 uA, discharge 2 uA, 4 and 6 ns: 316 + 158 = 474 ns, 1845 ns in B")
        self.check_fcenter("osc_charge_slow.txt", 1e3 / 474, 1e3 / 1845)

    def test_charge_faster(self):
        say("charge 2 uA, discharge 1 uA, 4 and 6 ns: 157 + 314 = 471 ns, 1845 ns in B")
        self.check_fcenter("osc_charge_fast.txt", 1e3 / 471, 1e3 / 1845)

    def test_overdrive(self):
        say("overdrives of 3 and 1 mV at 1 V/us add 4 ns a turn pair: 628 ns, 2456 ns in B")
        self.check_fcenter("osc_overdrive.txt", 1e3 / 628, 1e3 / 2456)

    def test_negative_turn_delay(self):
        say("an overdrive that leaves a negative delay stops the run")
        result, _ = self.run_model(os.path.join(CASES, "osc_negative_overdrive.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("negative", result.stdout)

    def test_profile_edges(self):
        say("six profiles of 1% units start at code 0, with the overshoot of the old code first")
        figures, edges = self.figures("osc_round.txt", profiles=None)
        with open(edges) as handle:
            times = [float(line) for line in handle]
        self.assertEqual(figures["model_clocks"], 6 * PROFILE)
        self.assertEqual(len(times), 6 * PROFILE + 1)

        # Each step: 2WC/I + 20 ns, and its first clock starts below V_L by the old code's
        # 5 ns of discharge, which is 5 ns times I_old/I_new instead of 5 ns.
        capacitance, window, delay = 1e-12, 0.3, 5e-9
        expected = []
        previous = 0
        for _ in range(6):
            for code in STEPS:
                current = 1e-6 * (1 + 0.01 * code)
                steady = 2 * window * capacitance / current + 4 * delay
                first = steady - delay + delay * (1 + 0.01 * previous) / (1 + 0.01 * code)
                expected += [first] + [steady] * 31
                previous = code
        periods = [later - earlier for earlier, later in zip(times, times[1:])]
        worst = max(abs(period / want - 1) for period, want in zip(periods, expected))
        self.assertLess(worst, 1e-7)

    def test_garbled_value(self):
        say("a current written as 0.97e-6uA stops the run")
        result, _ = self.run_model(os.path.join(CASES, "osc_garbled.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("charge_snk3", result.stdout)

    def test_missing_name(self):
        say("a file without delay_lo_b stops the run")
        result, _ = self.run_model(os.path.join(CASES, "osc_missing_name.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("delay_lo_b", result.stdout)

    def test_bad_names_and_values(self):
        for case, word in (("osc_repeated_name.txt", "cap_a"), ("osc_unknown_name.txt", "v_mid"),
                           ("osc_negative_delay.txt", "delay_lo_a")):
            with self.subTest(case=case):
                say(f"{case} stops the run")
                result, _ = self.run_model(os.path.join(CASES, case))
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(word, result.stdout)

    def test_missing_file(self):
        say("a parameter file that does not exist, or none named, stops the run")
        result, _ = self.run_model(os.path.join(CASES, "osc_absent.txt"))
        self.assertNotEqual(result.returncode, 0)
        result, _ = self.run_model(None)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
