"""Tests of the taps bench's nodeset writer"""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))

import taps_nodesets  # noqa: E402

LOW = "* Intermediate Transient Solution\n.ic v(t26)=1.625\n.ic v(vdd)=3.0\n.ic v(xdut.xcore.xbias.vref)=1.0397\n" \
      ".ic v(xdut.xcore.xbuf0.x144.1)=2.1\n.ic v(xdut.xcore.xbias.net_3_8_81_41)=0.5\n"
FAST = LOW.replace("1.625", "1.6251")


class Nodesets(unittest.TestCase):
    def state(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".ic", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return taps_nodesets.read_state(handle.name)

    def test_known_lines(self):
        print("taps_nodesets: two ranges' states into nodesets")
        lines = taps_nodesets.nodesets(self.state(LOW), self.state(FAST))
        self.assertEqual(lines, [".nodeset v(t26)={fast ? 1.6251 : 1.6250}\n",
                                 ".nodeset v(xdut.xcore.xbias.vref)=1.0397\n"])

    def test_ranges_not_swapped(self):
        lines = taps_nodesets.nodesets(self.state(FAST), self.state(LOW))
        self.assertEqual(lines[0], ".nodeset v(t26)={fast ? 1.6250 : 1.6251}\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(taps_nodesets.NodesetError):
            self.state(LOW + ".ic v(t27=1.6\n")

    def test_empty_state_fails(self):
        with self.assertRaises(taps_nodesets.NodesetError):
            self.state("* nothing\n")

    def test_different_nodes_fail(self):
        with self.assertRaises(taps_nodesets.NodesetError):
            taps_nodesets.nodesets(self.state(LOW), self.state(LOW + ".ic v(t27)=1.6\n"))


if __name__ == "__main__":
    unittest.main()
