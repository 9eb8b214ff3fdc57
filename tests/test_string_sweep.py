"""Tests of the string-unit sweep's figures"""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import string_sweep  # noqa: E402
from compare_values import CompareError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
SETTLE = ["settle_fast,tt fast=1.0,11.0,us,schematic", "settle_fast,ss_hot fast=1.0,14.2,us,schematic",
          "settle_lp,tt fast=0.0,15.0,us,schematic"]
IQ = ["iq_fast,tt fast=1,0.952,mA,schematic", "iq_lp,tt fast=0,0.565,mA,schematic"]


class UnitLength(unittest.TestCase):
    def test_known_lengths(self):
        print("string_sweep: unit lengths of the drawn string and of the first string")
        self.assertEqual(string_sweep.unit_length(62), 16.59)
        self.assertEqual(string_sweep.unit_length(80), 21.79)

    def test_too_short_fails(self):
        with self.assertRaises(ValueError):
            string_sweep.unit_length(5)

    def test_every_unit_changed(self):
        netlist = ("XR1 T0 top1 SUB rsil w=2e-6 l=16.59e-6 m=1 b=0\n"
                   "XR2 top1 T1 SUB rsil w=2e-6 l=16.59e-6 m=1 b=0\n"
                   "XR3 a b SUB rhigh w=2e-6 l=64e-6 m=1 b=0\n")
        text, count = string_sweep.set_unit(netlist, 18.0)
        self.assertEqual(count, 2)
        self.assertEqual(text.count("l=18.00e-6"), 2)
        self.assertIn("rhigh w=2e-6 l=64e-6", text)


class Figures(unittest.TestCase):
    def setUp(self):
        self.paths = []

    def tearDown(self):
        for path in self.paths:
            os.unlink(path)

    def table(self, lines):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(HEADER + "".join(f"{line}\n" for line in lines))
        handle.close()
        self.paths.append(handle.name)
        return handle.name

    def test_known_figures(self):
        print("string_sweep: figures of one settle and one iq run")
        found = string_sweep.figures([self.table(SETTLE), self.table(IQ)])
        self.assertEqual(found, {"settle_tt_us": 11.0, "settle_ss_hot_us": 14.2, "iq_fast_ma": 0.952, "iq_lp_ma": 0.565})

    def test_corners_not_swapped(self):
        swapped = ["settle_fast,tt fast=1.0,14.2,us,schematic", "settle_fast,ss_hot fast=1.0,11.0,us,schematic"]
        found = string_sweep.figures([self.table(swapped), self.table(IQ)])
        self.assertEqual((found["settle_tt_us"], found["settle_ss_hot_us"]), (14.2, 11.0))

    def test_missing_row_fails(self):
        with self.assertRaises(CompareError):
            string_sweep.figures([self.table(SETTLE)])

    def test_garbled_value_fails(self):
        garbled = ["iq_fast,tt fast=1,abc,mA,schematic", "iq_lp,tt fast=0,0.565,mA,schematic"]
        with self.assertRaises(CompareError):
            string_sweep.figures([self.table(SETTLE), self.table(garbled)])

    def test_missing_table_fails(self):
        with self.assertRaises(CompareError):
            string_sweep.figures([os.path.join(HERE, "no_such_values.csv")])


if __name__ == "__main__":
    unittest.main()
