# Bias line rail check tests

import sys
import unittest

from measure.rails import check_rails
from measure.waves import MeasureError


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


class Rails(unittest.TestCase):
    def test_inside(self):
        say("lines inside 0 to 1.2 V give their extremes")
        extremes = check_rails({"vsrc": [0.7, 0.9], "vsnk": [0.2]}, 1.2)
        self.assertEqual(extremes, {"vsrc": (0.7, 0.9), "vsnk": (0.2, 0.2)})

    def test_outside(self):
        for name, values in [("above vdd", [0.7, 1.3]), ("below vss", [-0.1, 0.5]),
                             ("runaway", [2.1e13]), ("not finite", [float("nan")]), ("empty", [])]:
            say(f"a line {name} must fail")
            with self.subTest(name=name):
                with self.assertRaises(MeasureError):
                    check_rails({"vsrc": values}, 1.2)

    def test_nothing(self):
        say("no lines at all must fail")
        with self.assertRaises(MeasureError):
            check_rails({}, 1.2)


if __name__ == "__main__":
    unittest.main()
