"""Tests of the finger merge of extracted netlists"""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import merge_fingers  # noqa: E402

CELL = """* cell, extracted by Magic
.subckt cell VDD VSS OUT IN
X0 OUT IN VSS VSS sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=1u pre_layout=0
X1 VSS IN OUT VSS sg13_hv_nmos ad=3p pd=15u as=1p ps=5u w=5u l=1u pre_layout=0
X2 OUT IN VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=1u pre_layout=0
X4 OUT IN VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=2u pre_layout=0
.ends cell
Cw0 OUT VSS 1.5e-15
"""


def devices(lines):
    found = {}
    for line in lines:
        device = merge_fingers.parse_device(line)
        if device:
            name, nets, model, parameters = device
            found[name] = (nets, parameters)
    return found


class Merge(unittest.TestCase):
    def test_two_fingers_make_one_device(self):
        merged = devices(merge_fingers.merge(CELL.splitlines(True)))
        nets, parameters = merged["X0"]
        self.assertEqual(nets, ["OUT", "IN", "VSS", "VSS"])
        self.assertAlmostEqual(merge_fingers.number(parameters["w"]), 10e-6)
        self.assertEqual(parameters["ng"], "2")
        # The second finger is turned round: its source area is on OUT
        self.assertAlmostEqual(merge_fingers.number(parameters["ad"]), 2e-12)
        self.assertAlmostEqual(merge_fingers.number(parameters["as"]), 5e-12)

    def test_other_length_and_dummy(self):
        merged = devices(merge_fingers.merge(CELL.splitlines(True)))
        self.assertIn("X4", merged)
        self.assertNotIn("X3", merged)
        self.assertEqual(sorted(merged), ["X0", "X2", "X4"])

    def test_capacitors_pass(self):
        lines = merge_fingers.merge(CELL.splitlines(True))
        self.assertIn("Cw0 OUT VSS 1.5e-15", lines)
        self.assertIn(".ends cell", lines)

    def test_garbled_parameter_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 OUT IN VSS VSS sg13_hv_nmos w=5u l=1u ad\n"])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 OUT IN VSS VSS sg13_hv_nmos w=five l=1u\n"])

    def test_command_fails_without_transistors_or_file(self):
        folder = tempfile.mkdtemp()
        empty = os.path.join(folder, "empty.spice")
        with open(empty, "w") as handle:
            handle.write(".subckt cell A B\nR1 A B 1k\n.ends cell\n")
        for source in [empty, os.path.join(folder, "missing.spice")]:
            result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "merge_fingers.py"), source,
                                     os.path.join(folder, "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
