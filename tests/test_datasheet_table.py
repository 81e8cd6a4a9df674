# Datasheet table writer

import importlib.util
import os
import tomllib
import unittest

from tests.support import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
SPEC = importlib.util.spec_from_file_location("datasheet_table",
                                              os.path.join(ROOT, "scripts", "datasheet_table.py"))
datasheet_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet_table)


def limits():
    with open(os.path.join(CASES, "table_limits.toml"), "rb") as handle:
        return tomllib.load(handle)


class WorstTest(unittest.TestCase):

    def test_each_limit_kind(self):
        print("datasheet_table: the worst reading lies toward the limit, in both orders")
        rows = {row["name"]: row for row in limits()["spec"]}
        self.assertEqual(datasheet_table.worst(rows["emi_reduction"], [8.5, 7.9]), 7.9)
        self.assertEqual(datasheet_table.worst(rows["emi_reduction"], [7.9, 8.5]), 7.9)
        self.assertEqual(datasheet_table.worst(rows["jitter_a"], [0.05, 0.07]), 0.07)
        self.assertEqual(datasheet_table.worst(rows["jitter_a"], [0.07, 0.05]), 0.07)
        self.assertEqual(datasheet_table.worst(rows["fcenter_a"], [3.3, 4.0]), 3.3)
        self.assertEqual(datasheet_table.worst(rows["fcenter_a"], [4.0, 4.75]), 4.75)


class TableTest(unittest.TestCase):

    def test_table(self):
        print("datasheet_table: a table with every corner and its source")
        values = datasheet_table.read_values(os.path.join(CASES, "table_values.csv"))
        block = datasheet_table.table(limits(), values, "a test run")
        self.assertIn("     - 6.74", block)
        self.assertIn("     - model", block)
        self.assertIn("     - estimate from .noise", block)
        self.assertIn("3.2 to 4.8 MHz", block)
        self.assertIn("   * - Step DNL\n     - at most 0.5 LSB\n     - 0.21\n     - 0.02\n", block)
        text = f"Intro\n\n{datasheet_table.BEGIN}\nstale rows\n{datasheet_table.END}\n\nAfter\n"
        rewritten = datasheet_table.replace_block(text, block)
        self.assertNotIn("stale rows", rewritten)
        self.assertTrue(rewritten.endswith("\n\nAfter\n"))

    def test_missing_row(self):
        print("datasheet_table: a row without a figure fails")
        values = datasheet_table.read_values(os.path.join(CASES, "table_values.csv"))
        del values["jitter_a"]
        with self.assertRaises(ValueError):
            datasheet_table.table(limits(), values, "a test run")

    def test_garbled(self):
        print("datasheet_table: a value that is not a number fails, and so does a missing marker")
        with self.assertRaises(ValueError):
            datasheet_table.read_values(os.path.join(CASES, "table_values_garbled.csv"))
        with self.assertRaises(ValueError):
            datasheet_table.replace_block("no markers\n", "table")


if __name__ == "__main__":
    unittest.main()
