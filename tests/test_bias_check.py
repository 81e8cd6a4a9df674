# Bias line post step tests

import sys
import unittest

from tests.support import run_measure


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def check(text):
    return run_measure("measure.bias_check", "run.log", text, vdd="1.08")


class BiasCheck(unittest.TestCase):
    def test_inside(self):
        say("three lines inside 0 to 1.08 V pass and are counted")
        code, stdout, _ = check("pm_deg = 70\nbias_pbf_v = 0.55\nbias_vsrc_v = 0.8\nbias_vsnk_v = 0.2\n")
        self.assertEqual((code, stdout), (0, "bias_lines_checked = 3\n"))

    def test_outside(self):
        for line in ["bias_vsrc_v = 2.1e13", "bias_vsnk_v = -0.2", "bias_pbf_v = 1.1"]:
            say(f"{line} with vdd at 1.08 V must fail")
            with self.subTest(line=line):
                self.assertEqual(check(f"bias_pbf_v = 0.55\n{line}\n")[0], 1)

    def test_garbled_or_missing(self):
        say("a garbled value, no bias line or no log must fail")
        self.assertEqual(check("bias_vsrc_v = 0.8x\n")[0], 1)
        self.assertEqual(check("pm_deg = 70\n")[0], 1)
        self.assertEqual(check(None)[0], 2)


if __name__ == "__main__":
    unittest.main()
