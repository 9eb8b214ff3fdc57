"""Tests of the flow figures"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import flow_post  # noqa: E402


def case(name):
    return flow_post.read_metrics(os.path.join(CASES, name))


def make_work(folder, report="flow_finish.json", route="flow_route.json", layout=True):
    """A flow work folder holding the given stage metrics."""
    logs = os.path.join(folder, "logs", flow_post.STAGE)
    results = os.path.join(folder, "results", flow_post.STAGE)
    os.makedirs(logs)
    os.makedirs(results)
    if report:
        shutil.copy(os.path.join(CASES, report), os.path.join(logs, "6_report.json"))
    if route:
        shutil.copy(os.path.join(CASES, route), os.path.join(logs, "5_2_route.json"))
    if layout:
        with open(os.path.join(results, "6_final.gds"), "wb") as handle:
            handle.write(b"\0\6\0\2\2X")


def run_post(work):
    """Run the script on a work folder and return its exit code, output lines and errors."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "flow_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=work), capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines(), result.stderr


class Slacks(unittest.TestCase):
    def test_known_answer(self):
        setup, hold = flow_post.worst_slacks(case("flow_finish.json"), "flow_finish.json")
        self.assertEqual(setup, 8.5)
        self.assertEqual(hold, -0.125)

    def test_worst_corner_in_either_order(self):
        for name in ("flow_finish.json", "flow_finish_swapped.json"):
            with self.subTest(name=name):
                self.assertEqual(flow_post.worst_slacks(case(name), name), (8.5, -0.125))

    def test_garbled_field_fails(self):
        with self.assertRaisesRegex(flow_post.FlowError, "hold__ws__corner:fast"):
            flow_post.worst_slacks(case("flow_finish_garbled.json"), "flow_finish_garbled.json")

    def test_missing_corner_fails(self):
        metrics = case("flow_finish.json")
        del metrics["finish__timing__setup__ws__corner:fast"]
        with self.assertRaisesRegex(flow_post.FlowError, "no field"):
            flow_post.worst_slacks(metrics, "flow_finish.json")

    def test_uncounted_corner_fails(self):
        metrics = case("flow_finish.json")
        metrics["finish__timing__setup__ws"] = 7.0
        with self.assertRaises(flow_post.FlowError):
            flow_post.worst_slacks(metrics, "flow_finish.json")


class Violations(unittest.TestCase):
    def test_known_count(self):
        metrics = {"5_2_route.json": case("flow_route.json"), "6_report.json": case("flow_finish.json")}
        self.assertEqual(flow_post.violations(metrics), 7)

    def test_fractional_count_fails(self):
        metrics = {"5_2_route.json": case("flow_route.json"), "6_report.json": case("flow_finish.json")}
        metrics["5_2_route.json"]["detailedroute__route__drc_errors"] = 0.5
        with self.assertRaisesRegex(flow_post.FlowError, "not a count"):
            flow_post.violations(metrics)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(flow_post.FlowError, "cannot read"):
            flow_post.read_metrics(os.path.join(CASES, "flow_absent.json"))


class Script(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.work)

    def test_prints_three_figures(self):
        make_work(self.work)
        code, lines, errors = run_post(self.work)
        self.assertEqual(code, 0, errors)
        self.assertEqual(lines, ["setup_slack_ns = 8.5000", "hold_slack_ns = -0.1250", "violations = 7"])

    def test_missing_route_metrics_fail(self):
        make_work(self.work, route=None)
        code, lines, errors = run_post(self.work)
        self.assertNotEqual(code, 0)
        self.assertEqual(lines, [])
        self.assertIn("5_2_route.json", errors)

    def test_garbled_report_fails(self):
        make_work(self.work, report="flow_finish_garbled.json")
        code, lines, errors = run_post(self.work)
        self.assertNotEqual(code, 0)
        self.assertEqual(lines, [])
        self.assertIn("not a number", errors)

    def test_unfinished_flow_fails(self):
        make_work(self.work, layout=False)
        code, lines, errors = run_post(self.work)
        self.assertNotEqual(code, 0)
        self.assertEqual(lines, [])
        self.assertIn("did not finish", errors)


if __name__ == "__main__":
    unittest.main(verbosity=2)
