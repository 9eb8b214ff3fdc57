"""Tests of the real-number model and the model bench's measurements"""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import humlad_measure as measure  # noqa: E402
import model as bench  # noqa: E402


def recovery_wave(dip, load_tau, loop_tau, direction, step=5e-6, stop=40e-6, points=8000):
    """Drive point behind R parallel L, loaded by a decaying current step."""
    a, b = 1.0 / load_tau, 1.0 / loop_tau
    time = [stop * k / points for k in range(points + 1)]
    values = []
    for t in time:
        x = t - step
        deviation = 0.0 if x < 0 else dip / (b - a) * (b * math.exp(-b * x) - a * math.exp(-a * x))
        values.append(1.5 - direction * deviation)
    return time, values


def run_model(**parameters):
    """Settle sequence of the model in Icarus, returning its printed figures."""
    folder = tempfile.mkdtemp()
    try:
        binary = os.path.join(folder, "settle.vvp")
        command = ["iverilog", "-g2012", "-o", binary, "-s", bench.MODEL_TOP]
        command += [f"-P{bench.MODEL_TOP}.{key}={value!r}" for key, value in parameters.items()]
        command += [os.path.join(ROOT, name) for name in bench.MODEL_FILES]
        subprocess.run(command, check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    finally:
        shutil.rmtree(folder)
    return {name: bench.figure(result.stdout, name) for name in ["ts_rise_us", "ts_fall_us", "ts_us"]}


class DriveRecovery(unittest.TestCase):
    def test_known_turning_point(self):
        # The turning point of this response lies at 2 ln(b/a) / (b - a)
        load_tau, loop_tau = 1.5e-6, 1.0e-6
        expected = 2 * math.log(load_tau / loop_tau) / (1 / loop_tau - 1 / load_tau)
        for direction in (1, -1):
            time, values = recovery_wave(0.2, load_tau, loop_tau, direction)
            dip, turn = measure.drive_recovery(time, values, 5e-6, direction)
            print(f"direction {direction:+d}: dip {dip * 1e3:.1f} mV, turning point {turn * 1e6:.3f} us")
            self.assertAlmostEqual(dip, 0.2, delta=0.002)
            self.assertAlmostEqual(turn, expected, delta=0.01e-6)

    def test_wrong_direction_fails(self):
        time, values = recovery_wave(0.2, 1.5e-6, 1.0e-6, 1)
        with self.assertRaises(measure.MeasurementError):
            measure.drive_recovery(time, values, 5e-6, -1)

    def test_no_return_fails(self):
        time = [k * 1e-8 for k in range(2000)]
        values = [1.5 if t < 5e-6 else 1.3 for t in time]
        with self.assertRaises(measure.MeasurementError):
            measure.drive_recovery(time, values, 5e-6, 1)

    def test_step_outside_run_fails(self):
        time, values = recovery_wave(0.2, 1.5e-6, 1.0e-6, 1)
        with self.assertRaises(measure.MeasurementError):
            measure.drive_recovery(time, values, 0.0, 1)


class BenchFigures(unittest.TestCase):
    def test_figure_read(self):
        self.assertEqual(bench.figure("x\n r_on = 5.7e+03\n", "r_on"), 5.7e3)

    def test_missing_figure_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench.figure("r_unit = 80\n", "r_on")

    def test_repeated_figure_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench.figure("r_on = 1\nr_on = 2\n", "r_on")

    def test_row_current_shares(self):
        # T37 lies 10 units below T32 and 12 above T43, so T32 takes 12/22 of the row
        upper, lower, tau = bench.row_current(-1.35, 10, 12, 80.0, 83.0)
        total = 1.35 / (80.0 * 120 / 22 + 83.0)
        self.assertAlmostEqual(upper, total * 12 / 22, places=9)
        self.assertAlmostEqual(lower, total * 10 / 22, places=9)
        self.assertAlmostEqual(tau, (80.0 * 120 / 22 + 83.0) * 132 * 20e-12, places=15)


class ModelSettling(unittest.TestCase):
    def test_rc_row_is_6_21_tau(self):
        # No delay and a stiff drive point leave tau ln 500
        figures = run_model(T_DELAY=0.0, R_ON=6000.0, R_OUT_FAST=1e-6, SLEW_FAST=1e6)
        tau = (480.0 + (6000.0 + 5000.0) / 132) * 132 * 20e-12
        print(f"model rise {figures['ts_rise_us']:.3f} us against {tau * math.log(500) * 1e6:.3f} us")
        self.assertAlmostEqual(figures["ts_rise_us"] * 1e-6, tau * math.log(500), delta=0.02e-6)

    def test_slew_recovery_adds(self):
        # T_SR = I_dp R_out / SR, with half the row current in each drive point of T26
        stiff = run_model(T_DELAY=0.0, R_ON=6000.0, R_OUT_FAST=1e-6, SLEW_FAST=1e6)
        slow = run_model(T_DELAY=0.0, R_ON=6000.0, R_OUT_FAST=100.0, SLEW_FAST=1e5, I_REF_FAST=1.0)
        current = 0.5 * 1.325 / (480.0 + (6000.0 + 5000.0) / 132)
        print(f"model rise {stiff['ts_rise_us']:.3f} us stiff, {slow['ts_rise_us']:.3f} us slewing")
        self.assertAlmostEqual((slow["ts_rise_us"] - stiff["ts_rise_us"]) * 1e-6, current * 100.0 / 1e5, delta=0.02e-6)

    def test_dip_held_above_reference_current(self):
        # Half the reference current halves the recovery time of T26's drive points
        full = run_model(T_DELAY=0.0, R_ON=6000.0, R_OUT_FAST=100.0, SLEW_FAST=1e5, I_REF_FAST=1.0)
        held = run_model(T_DELAY=0.0, R_ON=6000.0, R_OUT_FAST=100.0, SLEW_FAST=1e5, I_REF_FAST=0.588e-3)
        current = 0.5 * 1.325 / (480.0 + (6000.0 + 5000.0) / 132)
        expected = (current - 0.588e-3) * 100.0 / 1e5
        self.assertAlmostEqual((full["ts_rise_us"] - held["ts_rise_us"]) * 1e-6, expected, delta=0.02e-6)

    def test_delay_adds(self):
        base = run_model(T_DELAY=0.0, R_OUT_FAST=1e-6, SLEW_FAST=1e6)
        late = run_model(T_DELAY=1e-6, R_OUT_FAST=1e-6, SLEW_FAST=1e6)
        self.assertAlmostEqual(late["ts_fall_us"] - base["ts_fall_us"], 1.0, delta=0.02)


if __name__ == "__main__":
    unittest.main(verbosity=2)
