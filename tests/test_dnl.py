# Steering-array DNL tests

import sys
import unittest

import numpy as np

from measure.dnl import dnl_figures
from measure.waves import MeasureError
from tests.support import run_measure

CODE = np.arange(8.0)
LSB_SRC = 250e-9
LSB_SNK = 240e-9


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def ideal(lsb, offset=1e-9):
    return offset + lsb * CODE


def disturbed(lsb, code, size):
    current = ideal(lsb)
    current[code] += size * lsb
    return current


class Dnl(unittest.TestCase):
    def test_ideal(self):
        say("linear arrays give zero DNL")
        figures = dnl_figures(CODE, ideal(LSB_SRC), ideal(LSB_SNK))
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0, delta=1e-12)
        self.assertEqual(figures["steps_wrong"], 0)
        self.assertAlmostEqual(figures["lsb_src_na"], 250, delta=1e-9)
        self.assertAlmostEqual(figures["lsb_snk_na"], 240, delta=1e-9)

    def test_sink_code_4(self):
        say("+0.3 LSB on sink code 4 gives +0.3 at step 14 and -0.3 at step 15")
        figures = dnl_figures(CODE, ideal(LSB_SRC), disturbed(LSB_SNK, 4, 0.3))
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.3, delta=1e-9)
        self.assertEqual(figures["worst_step"], 14)
        self.assertAlmostEqual(figures["worst_dnl_lsb"], 0.3, delta=1e-9)
        self.assertEqual(figures["steps_wrong"], 0)

    def test_code_0_moves_lsb(self):
        # lsb = 6.7/7 of nominal, step 1 = 0.7/(6.7/7) - 1 = -0.26866, others 1/(6.7/7) - 1
        say("+0.3 LSB on source code 0 gives -0.26866 at step 1")
        figures = dnl_figures(CODE, disturbed(LSB_SRC, 0, 0.3), ideal(LSB_SNK))
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.2686567164, delta=1e-9)
        self.assertAlmostEqual(figures["worst_dnl_lsb"], -0.2686567164, delta=1e-9)
        self.assertEqual(figures["worst_step"], 1)
        self.assertAlmostEqual(figures["lsb_src_na"], 250 * 6.7 / 7, delta=1e-9)

    def test_larger_wins_in_both_orders(self):
        say("source +0.3 at code 4, sink -0.45 at code 2: sink step 12 wins")
        figures = dnl_figures(CODE, disturbed(LSB_SRC, 4, 0.3), disturbed(LSB_SNK, 2, -0.45))
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.45, delta=1e-9)
        self.assertEqual(figures["worst_step"], 12)
        self.assertAlmostEqual(figures["worst_dnl_lsb"], -0.45, delta=1e-9)

        say("source -0.45 at code 2, sink +0.3 at code 4: source step 2 wins")
        figures = dnl_figures(CODE, disturbed(LSB_SRC, 2, -0.45), disturbed(LSB_SNK, 4, 0.3))
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.45, delta=1e-9)
        self.assertEqual(figures["worst_step"], 2)

        say("source +0.3 and sink +0.2 at code 4, then swapped")
        figures = dnl_figures(CODE, disturbed(LSB_SRC, 4, 0.3), disturbed(LSB_SNK, 4, 0.2))
        self.assertEqual((figures["worst_step"], round(figures["dnl_max_lsb"], 9)), (4, 0.3))
        figures = dnl_figures(CODE, disturbed(LSB_SRC, 4, 0.2), disturbed(LSB_SNK, 4, 0.3))
        self.assertEqual((figures["worst_step"], round(figures["dnl_max_lsb"], 9)), (14, 0.3))

    def test_non_monotonic(self):
        say("sink step 3 going down counts one wrong step")
        figures = dnl_figures(CODE, ideal(LSB_SRC), disturbed(LSB_SNK, 3, -1.1))
        self.assertEqual(figures["steps_wrong"], 1)
        self.assertEqual(figures["worst_step"], 13)
        self.assertAlmostEqual(figures["worst_dnl_lsb"], -1.1, delta=1e-9)

        say("a flat source step counts as wrong too")
        figures = dnl_figures(CODE, disturbed(LSB_SRC, 5, -1.0), ideal(LSB_SNK))
        self.assertEqual(figures["steps_wrong"], 1)

    def test_shuffled_codes(self):
        say("rows in any code order give the same figures")
        order = np.array([3, 7, 0, 5, 1, 6, 2, 4])
        source = disturbed(LSB_SRC, 4, 0.3)
        sink = disturbed(LSB_SNK, 2, -0.45)
        self.assertEqual(dnl_figures(CODE[order], source[order], sink[order]),
                         dnl_figures(CODE, source, sink))

    def test_bad_codes(self):
        for name, code in [("missing code 5", np.delete(CODE, 5)),
                           ("code 5 twice", np.where(CODE == 6, 5, CODE)),
                           ("code 2.5", np.where(CODE == 2, 2.5, CODE))]:
            say(f"{name} must fail")
            with self.subTest(name=name):
                with self.assertRaisesRegex(MeasureError, "codes must be"):
                    dnl_figures(code, ideal(LSB_SRC)[:len(code)], ideal(LSB_SNK)[:len(code)])

    def test_dead_array(self):
        say("an array with no full-scale current must fail")
        with self.assertRaisesRegex(MeasureError, "i_snk"):
            dnl_figures(CODE, ideal(LSB_SRC), np.full(8, 1e-9))


class Command(unittest.TestCase):
    def run_module(self, text):
        code, stdout, _ = run_measure("measure.dnl", "dnl.dat", text, vdd="1.2")
        return code, stdout

    def table(self, rows, lines_v=(0.75, 0.23, 0.62)):
        lines = [" v-sweep  code  i_src  i_snk  vsrc  vsnk  vpbf"]
        rows = np.column_stack([rows, np.tile(lines_v, (len(rows), 1))])
        for row in rows:
            lines.append(" ".join(f"{value: .8e}" for value in row))
        return "\n".join(lines) + "\n"

    def test_figures_printed(self):
        say("python3 -m measure.dnl prints six figures")
        rows = np.column_stack([CODE, CODE, ideal(LSB_SRC), disturbed(LSB_SNK, 4, 0.3)])
        code, stdout = self.run_module(self.table(rows))
        self.assertEqual(code, 0)
        self.assertIn("steps_wrong = 0\n", stdout)
        self.assertIn("worst_step = 14\n", stdout)
        self.assertEqual(len(stdout.splitlines()), 6)

    def test_failures(self):
        say("missing file, missing code or missing column must fail")
        self.assertEqual(self.run_module(None), (2, ""))
        rows = np.column_stack([CODE, CODE, ideal(LSB_SRC), ideal(LSB_SNK)])
        self.assertEqual(self.run_module(self.table(rows[1:])), (1, ""))
        text = self.table(rows).replace("i_snk", "i_sink")
        self.assertEqual(self.run_module(text), (1, ""))

    def test_false_operating_point(self):
        rows = np.column_stack([CODE, CODE, ideal(LSB_SRC), ideal(LSB_SNK)])
        for lines_v in [(2.1e13, 0.23, 0.62), (0.75, -0.3, 0.62), (0.75, 0.23, 1.5)]:
            say(f"bias lines at {lines_v} V with vdd at 1.2 V must fail")
            with self.subTest(lines=lines_v):
                self.assertEqual(self.run_module(self.table(rows, lines_v)), (1, ""))

        say("bias lines inside the rails pass")
        self.assertEqual(self.run_module(self.table(rows, (1.19, 0.01, 0.62)))[0], 0)


if __name__ == "__main__":
    unittest.main()
