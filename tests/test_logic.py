"""Tests of the logic bench's figure lines"""

import os
import stat
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "bench", "logic.sh")

# Stand-ins for Icarus: the compiler touches its output, the simulator prints a canned log
FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then touch "$2"; fi
    shift
done
"""

FAKE_VVP = """#!/bin/sh
for arg; do bench=$arg; done
cat "$FAKE_LOGS/$(basename "$bench" .vvp).txt"
"""

CLEAN = {
    "humlad_ctrl_tb": "fast sweep done\nfailures = 0\n",
    "humlad_ctrl_reset_tb": "reset asserted\nunknown_outputs = 0\n",
}


def install(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)


def run_bench(logs):
    """Run the script against canned testbench logs and return its exit code and output."""
    with tempfile.TemporaryDirectory() as folder:
        tools = os.path.join(folder, "bin")
        os.makedirs(tools)
        install(tools, "iverilog", FAKE_IVERILOG)
        install(tools, "vvp", FAKE_VVP)
        for bench, text in logs.items():
            with open(os.path.join(folder, bench + ".txt"), "w") as handle:
                handle.write(text)
        env = dict(os.environ, PATH=tools + os.pathsep + os.environ["PATH"],
                   SIGNOFF_DIR=os.path.join(folder, "work"), FAKE_LOGS=folder)
        result = subprocess.run([SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)
        return result.returncode, result.stdout


class FigureLines(unittest.TestCase):
    def test_clean_logs_pass_both_figures(self):
        code, out = run_bench(CLEAN)
        self.assertEqual(code, 0)
        self.assertEqual(out.splitlines(), ["failures = 0", "unknown_outputs = 0"])

    def test_missing_figure_fails(self):
        code, out = run_bench(dict(CLEAN, humlad_ctrl_tb="fast sweep done\n"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", out)

    def test_malformed_figure_fails(self):
        code, out = run_bench(dict(CLEAN, humlad_ctrl_reset_tb="unknown_outputs = x\n"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("unknown_outputs", out)


if __name__ == "__main__":
    unittest.main()
