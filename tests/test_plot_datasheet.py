# Datasheet plot measurements

import unittest

import numpy as np

from measure import plot_datasheet
from measure.waves import MeasureError


def profile_edges(centre, unit):
    """Rising edges of one profile whose step of code n runs at centre * (1 + n * unit)."""
    periods = []
    for code in plot_datasheet.PROFILE_CODES:
        periods += [1 / (centre * (1 + code * unit))] * plot_datasheet.STEP_CLOCKS
    return np.concatenate([[0.0], np.cumsum(periods)])


class StepTest(unittest.TestCase):

    def test_known_steps(self):
        print("plot: each step reads its own frequency")
        steps = plot_datasheet.step_frequencies(profile_edges(4e6, 0.004))
        expected = [4e6 * (1 + code * 0.004) for code in plot_datasheet.PROFILE_CODES]
        np.testing.assert_allclose(steps, expected, rtol=1e-9)

    def test_codes_in_order(self):
        print("plot: code +7 is the fastest and -7 the slowest")
        codes, frequencies = plot_datasheet.code_frequencies(profile_edges(4e6, 0.004))
        self.assertEqual(list(codes), list(range(-7, 8)))
        self.assertAlmostEqual(frequencies[-1] / 4e6, 1.028, places=9)
        self.assertAlmostEqual(frequencies[0] / 4e6, 0.972, places=9)

    def test_short_record(self):
        print("plot: a record shorter than a profile fails")
        with self.assertRaises(MeasureError):
            plot_datasheet.step_frequencies(profile_edges(4e6, 0.004)[:500])


if __name__ == "__main__":
    unittest.main()
