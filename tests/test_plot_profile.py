# Profile plot input tests

import os
import subprocess
import sys
import tempfile
import unittest

from measure.plot_profile import read_steps
from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")
BLOCKED = ("import sys; sys.modules['matplotlib'] = None; "
           "from measure.plot_profile import main; sys.exit(main(sys.argv[1:]))")


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


class PlotProfile(unittest.TestCase):
    def test_read_steps(self):
        say("reading a steps file")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "profile_steps.csv")
            with open(path, "w") as handle:
                handle.write("step,code,freq_mhz,right\n1,4,4.064,1\n2,5,4.06,0\n")
            step, code, frequency, right = read_steps(path)
        self.assertEqual(step.tolist(), [1, 2])
        self.assertEqual(code.tolist(), [4, 5])
        self.assertEqual(frequency.tolist(), [4.064, 4.06])
        self.assertEqual(right.tolist(), [True, False])

    def test_garbled_steps(self):
        say("a garbled steps file must fail")
        with self.assertRaisesRegex(MeasureError, ":3: cannot read"):
            read_steps(os.path.join(CASES, "profile_steps_bad.csv"))

    def test_without_matplotlib(self):
        say("a missing matplotlib must stop the plot with an error")
        with tempfile.TemporaryDirectory() as folder:
            png = os.path.join(folder, "profile.png")
            result = subprocess.run(
                [sys.executable, "-c", BLOCKED, os.path.join(CASES, "profile_steps_bad.csv"), png],
                cwd=ROOT, capture_output=True, text=True, timeout=60)
            self.assertEqual(result.returncode, 1)
            self.assertIn("matplotlib is not installed", result.stderr)
            self.assertFalse(os.path.exists(png))


if __name__ == "__main__":
    unittest.main()
