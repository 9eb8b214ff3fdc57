"""Tests of the comparison of two sign-off runs' values"""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import compare_values  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def table(lines):
    """Write a values table and return its path."""
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write(HEADER + "".join(f"{line}\n" for line in lines))
    handle.close()
    return handle.name


class LargestChanges(unittest.TestCase):
    def setUp(self):
        self.paths = []

    def tearDown(self):
        for path in self.paths:
            os.unlink(path)

    def values(self, lines):
        path = table(lines)
        self.paths.append(path)
        return compare_values.read_values(path)[0]

    def test_known_change(self):
        before = self.values(["settle_fast,tt fast=1,12.1955,us,schematic", "settle_fast,ss_hot fast=1,16.2873,us,schematic"])
        after = self.values(["settle_fast,tt fast=1,12.1955,us,schematic", "settle_fast,ss_hot fast=1,16.3373,us,schematic"])
        change, where, old, new = compare_values.largest_changes(before, after)["settle_fast"]
        self.assertAlmostEqual(change, 0.05, places=9)
        self.assertEqual(where, "ss_hot fast=1")

    def test_sign_is_kept(self):
        before = self.values(["pm,tt,57.05,deg,schematic"])
        after = self.values(["pm,tt,56.85,deg,schematic"])
        self.assertAlmostEqual(compare_values.largest_changes(before, after)["pm"][0], -0.2, places=9)

    def test_largest_in_both_orders(self):
        for first, second in [(0.01, -0.03), (-0.03, 0.01)]:
            before = self.values(["pm,a,50,deg,x", "pm,b,60,deg,x"])
            after = self.values([f"pm,a,{50 + first},deg,x", f"pm,b,{60 + second},deg,x"])
            self.assertAlmostEqual(compare_values.largest_changes(before, after)["pm"][0], -0.03, places=9)

    def test_place_in_one_run_only_fails(self):
        before = self.values(["pm,a,50,deg,x", "pm,b,60,deg,x"])
        after = self.values(["pm,a,50,deg,x"])
        with self.assertRaises(compare_values.CompareError):
            compare_values.largest_changes(before, after)

    def test_garbled_value_fails(self):
        path = table(["pm,a,fifty,deg,x"])
        self.paths.append(path)
        with self.assertRaises(compare_values.CompareError):
            compare_values.read_values(path)

    def test_missing_file_fails(self):
        with self.assertRaises(compare_values.CompareError):
            compare_values.read_values(os.path.join(HERE, "cases", "no_such_values.csv"))

    def test_command_fails_on_a_missing_file(self):
        path = table(["pm,a,50,deg,x"])
        self.paths.append(path)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "compare_values.py"), path, path + ".missing"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
