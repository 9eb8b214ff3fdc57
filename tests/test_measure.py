"""Tests of the Humlad measurements and bench post scripts"""

import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import humlad_measure as measure  # noqa: E402


def exponential(start, final, tau, t0, stop, points=4000):
    """Sampled first-order step from start to final at t0."""
    time = [stop * k / points for k in range(points + 1)]
    values = [start if t < t0 else final + (start - final) * math.exp(-(t - t0) / tau) for t in time]
    return time, values


def run_post(script, files, environment=None):
    """Run a bench post script on a folder holding the given files."""
    folder = tempfile.mkdtemp()
    try:
        for name, source in files.items():
            if callable(source):
                source(os.path.join(folder, name))
            else:
                shutil.copy(source, os.path.join(folder, name))
        result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", script)],
                                env=dict(os.environ, SIGNOFF_DIR=folder, **(environment or {})), capture_output=True, text=True)
    finally:
        shutil.rmtree(folder)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and " " not in name:
            figures[name] = float(value)
    return result.returncode, figures


DELAY = 0.2e-6


def write_settle(path, rise_tau, fall_tau, row=40e-6, t0=2e-6, first_tau=1e-6):
    """A settle table whose rising and falling rows are first-order steps."""
    design = measure.design_voltages()
    edges = [t0 + k * row for k in range(4)]
    codes = [63, 26, 0, 37]
    taus = [first_tau, rise_tau, 0.5e-6, fall_tau]
    points = 2000
    with open(path, "w") as handle:
        handle.write(" time v(clk) v(colfar) v(t26) v(t37)\n")
        level = design[0]
        for k in range(points * 4 + 1):
            t = t0 * 0.5 + (edges[-1] + row - t0 * 0.5) * k / (points * 4)
            clock = 1.2 if any(e <= t < e + 50e-9 for e in edges) else 0.0
            value = level
            for edge, code, tau in zip(edges, codes, taus):
                # Move the column 0.2 us after the clock edge, as the logic and mux delay it
                if t >= edge + DELAY:
                    start = value if edge == edges[0] else design[codes[codes.index(code) - 1]]
                    value = design[code] + (start - design[code]) * math.exp(-(t - edge - DELAY) / tau)
            handle.write(f" {t:.9e} {clock:.6e} {value:.9e} {design[26]:.9e} {design[37]:.9e}\n")
    return edges


class DesignVoltages(unittest.TestCase):
    def test_known_taps(self):
        design = measure.design_voltages()
        self.assertEqual(len(design), 64)
        for tap, volts in {0: 2.7, 4: 2.275, 14: 1.925, 26: 1.625, 32: 1.475, 37: 1.35, 49: 1.05, 59: 0.7, 63: 0.3}.items():
            self.assertAlmostEqual(design[tap], volts, places=9, msg=f"T{tap}")

    def test_falls_monotonically(self):
        design = measure.design_voltages()
        self.assertTrue(all(a > b for a, b in zip(design, design[1:])))


class Settling(unittest.TestCase):
    def test_rc_step_is_6_21_tau(self):
        tau = 1.5e-6
        time, values = exponential(0.3, 1.625, tau, 2e-6, 42e-6)
        seconds, valid = measure.settling(time, values, 2e-6, 42e-6, 0.3, 1.625)
        self.assertTrue(valid)
        self.assertAlmostEqual(seconds / tau, math.log(500), delta=0.02)

    def test_falling_step(self):
        tau = 1.0e-6
        time, values = exponential(2.7, 1.35, tau, 2e-6, 42e-6)
        seconds, valid = measure.settling(time, values, 2e-6, 42e-6, 2.7, 1.35)
        self.assertTrue(valid)
        self.assertAlmostEqual(seconds / tau, math.log(500), delta=0.02)

    def test_flat_column_fails(self):
        time = [k * 1e-7 for k in range(401)]
        values = [0.3] * len(time)
        seconds, valid = measure.settling(time, values, 0.0, time[-1], 0.3, 1.625)
        self.assertFalse(valid)
        self.assertAlmostEqual(seconds, time[-1])

    def test_wrong_final_level_fails(self):
        time, values = exponential(0.3, 1.6, 1e-6, 0.0, 40e-6)
        seconds, valid = measure.settling(time, values, 0.0, 40e-6, 0.3, 1.625)
        self.assertFalse(valid)
        self.assertAlmostEqual(seconds, 40e-6)

    def test_short_move_fails(self):
        time, values = exponential(1.5, 1.625, 1e-6, 0.0, 40e-6)
        seconds, valid = measure.settling(time, values, 0.0, 40e-6, 0.3, 1.625)
        self.assertFalse(valid)


class StartUp(unittest.TestCase):
    def ramp(self, tau, current):
        time = [k * 0.05e-6 for k in range(1201)]
        supply = [min(3.3, t / 1e-6 * 3.3) for t in time]
        crossing = 2.7 / 3.3 * 1e-6
        legs = {"n0": [0.0 if t < crossing else current * (1 - math.exp(-(t - crossing) / tau)) for t in time]}
        return time, supply, legs, crossing

    def test_exponential_start_is_ln20_tau(self):
        tau = 2e-6
        time, supply, legs, _ = self.ramp(tau, 2.5e-6)
        seconds, valid = measure.startup(time, supply, legs, {"n0": 2.5e-6})
        self.assertTrue(valid)
        self.assertAlmostEqual(seconds / tau, math.log(20), delta=0.03)

    def test_zero_current_fails(self):
        time, supply, legs, crossing = self.ramp(1e-6, 0.0)
        seconds, valid = measure.startup(time, supply, legs, {"n0": 2.5e-6})
        self.assertFalse(valid)
        self.assertAlmostEqual(seconds, time[-1] - crossing, delta=1e-9)

    def test_half_current_fails(self):
        time, supply, legs, _ = self.ramp(1e-6, 1.2e-6)
        _, valid = measure.startup(time, supply, legs, {"n0": 2.5e-6})
        self.assertFalse(valid)

    def test_supply_never_crossing_fails(self):
        time = [k * 1e-7 for k in range(100)]
        with self.assertRaises(measure.MeasurementError):
            measure.startup(time, [2.5] * 100, {"n0": [2.5e-6] * 100}, {"n0": 2.5e-6})


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst([1e-3, -3e-3]), -3e-3)
        self.assertEqual(measure.worst([-3e-3, 1e-3]), -3e-3)
        self.assertEqual(measure.worst([2e-3, 5e-3]), 5e-3)
        self.assertEqual(measure.worst([5e-3, 2e-3]), 5e-3)

    def test_empty_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.worst([])


class SettledState(unittest.TestCase):
    def table(self, waveforms, stop=100e-6, points=1000):
        time = [stop * k / points for k in range(points + 1)]
        table = {"time": time}
        for name, shape in waveforms.items():
            table[name] = [shape(t) for t in time]
        return table

    def test_known_drift(self):
        # A ramp of 1 mV/ms drifts 10 uV over the last 10 us
        table = self.table({"a": lambda t: 1.0 + t, "b": lambda t: 0.5})
        final, drift, name = measure.settled_state(table, ["a", "b"], limit=20e-6)
        self.assertAlmostEqual(drift, 10e-6, delta=0.1e-6)
        self.assertEqual(name, "a")
        self.assertAlmostEqual(final["a"], 1.0001, delta=1e-9)
        self.assertAlmostEqual(final["b"], 0.5, delta=1e-12)

    def test_worst_drift_in_both_orders(self):
        for slopes in [(0.2, -0.5), (-0.5, 0.2)]:
            table = self.table({"a": lambda t: slopes[0] * t, "b": lambda t: slopes[1] * t})
            final, drift, name = measure.settled_state(table, ["a", "b"])
            self.assertAlmostEqual(drift, 5e-6, delta=0.1e-6)
            self.assertEqual(name, "a" if abs(slopes[0]) > abs(slopes[1]) else "b")

    def test_drifting_waveform_fails(self):
        # A tap still 1 mV from its final value with a 20 us time constant
        table = self.table({"a": lambda t: 1.0 + 1e-3 * math.exp(-(t - 100e-6) / 20e-6)})
        with self.assertRaises(measure.MeasurementError):
            measure.settled_state(table, ["a"])

    def test_short_run_fails(self):
        table = self.table({"a": lambda t: 1.0}, stop=5e-6)
        with self.assertRaises(measure.MeasurementError):
            measure.settled_state(table, ["a"])


class LargestDifference(unittest.TestCase):
    def test_both_orders(self):
        reference = {"a": 1.0, "b": 2.0}
        for point, expected in [({"a": 1.0003, "b": 1.9999}, ("a", 0.3e-3)), ({"a": 0.9999, "b": 2.0003}, ("b", 0.3e-3))]:
            difference, name = measure.largest_difference(point, reference)
            self.assertEqual(name, expected[0])
            self.assertAlmostEqual(difference, expected[1], delta=1e-9)

    def test_sign_is_kept(self):
        difference, name = measure.largest_difference({"a": 0.9995}, {"a": 1.0})
        self.assertAlmostEqual(difference, -0.5e-3, delta=1e-9)

    def test_missing_value_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.largest_difference({"a": 1.0}, {"a": 1.0, "b": 2.0})


class PhaseMargin(unittest.TestCase):
    def loop(self, gain, pole1, pole2):
        frequency = [10 ** (1 + k / 40) for k in range(241)]
        return frequency, [gain / (1 + 1j * f / pole1) / (1 + 1j * f / pole2) for f in frequency]

    def test_two_pole_known_answer(self):
        frequency, loop = self.loop(1000, 100, 100e3)
        margin, unity = measure.phase_margin(frequency, loop)
        # |T| = 1 at 78.6 kHz, where the phase is -90 - atan(0.786) degrees
        self.assertAlmostEqual(unity, 78.6e3, delta=0.5e3)
        self.assertAlmostEqual(margin, 90 - math.degrees(math.atan(0.786)), delta=0.3)

    def test_inverted_loop_fails(self):
        frequency, loop = self.loop(1000, 100, 100e3)
        with self.assertRaises(measure.MeasurementError):
            measure.phase_margin(frequency, [-value for value in loop])

    def test_no_crossing_fails(self):
        frequency, loop = self.loop(1000, 100, 100e3)
        with self.assertRaises(measure.MeasurementError):
            measure.phase_margin(frequency[:40], loop[:40])

    def test_three_poles_phase_past_180(self):
        frequency = [10 ** (1 + k / 40) for k in range(241)]
        loop = [1000 / (1 + 1j * f / 100) / (1 + 1j * f / 20e3) ** 2 for f in frequency]
        margin, _ = measure.phase_margin(frequency, loop)
        self.assertLess(margin, 0)


class Files(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(os.path.join(CASES, "no_such_file.txt"), ["time"])

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(os.path.join(CASES, "settle_garbled.txt"), ["time", "v(clk)", "v(colfar)"])

    def test_missing_column_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(os.path.join(CASES, "settle_flat.txt"), ["time", "v(nothing)"])


class SettlePost(unittest.TestCase):
    def test_rise_and_fall_in_both_orders(self):
        for rise, fall in [(1.0e-6, 2.0e-6), (2.0e-6, 1.0e-6)]:
            code, figures = run_post("settle_post.py", {"settle.txt": lambda path: write_settle(path, rise, fall)})
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["ts_rise_us"], (rise * math.log(500) + DELAY) * 1e6, delta=0.1)
            self.assertAlmostEqual(figures["ts_fall_us"], (fall * math.log(500) + DELAY) * 1e6, delta=0.1)
            self.assertAlmostEqual(figures["ts_us"], (2e-6 * math.log(500) + DELAY) * 1e6, delta=0.1)
            self.assertLess(figures["level_error_mv"], 0.1)

    def test_column_still_moving_before_row_1_fails(self):
        # Row 0 from 2.7 V with a 4 us time constant still moves 1.3 mV over its last 10 us
        code, figures = run_post("settle_post.py", {"settle.txt": lambda path: write_settle(path, 1e-6, 1e-6, first_tau=4e-6)})
        self.assertNotEqual(code, 0)
        self.assertNotIn("ts_us", figures)

    def test_column_moving_less_than_a_tenth_of_the_band_passes(self):
        # A 3 us time constant in row 0 leaves 0.11 mV of drift, under the 0.265 mV limit
        code, figures = run_post("settle_post.py", {"settle.txt": lambda path: write_settle(path, 1e-6, 1e-6, first_tau=3e-6)})
        self.assertEqual(code, 0)
        self.assertIn("ts_us", figures)

    def test_flat_column_fails(self):
        code, figures = run_post("settle_post.py", {"settle.txt": os.path.join(CASES, "settle_flat.txt")})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["ts_us"], 40.0, delta=0.01)
        self.assertGreater(figures["ts_us"], 20)
        self.assertAlmostEqual(figures["level_error_mv"], 2400.0, delta=0.1)

    def test_garbled_table_fails(self):
        code, figures = run_post("settle_post.py", {"settle.txt": os.path.join(CASES, "settle_garbled.txt")})
        self.assertNotEqual(code, 0)
        self.assertNotIn("ts_us", figures)

    def test_missing_table_fails(self):
        code, figures = run_post("settle_post.py", {})
        self.assertNotEqual(code, 0)
        self.assertNotIn("ts_us", figures)


class StartupPost(unittest.TestCase):
    def test_dead_bias_fails(self):
        code, figures = run_post("startup_post.py", {"startup.txt": os.path.join(CASES, "startup_dead.txt")})
        self.assertEqual(code, 0)
        self.assertGreater(figures["time_us"], 20)

    def test_missing_table_fails(self):
        code, figures = run_post("startup_post.py", {})
        self.assertNotEqual(code, 0)


class TapsPost(unittest.TestCase):
    def write(self, path, offsets, drift=0.0, stop=100e-6):
        """A taps table of 101 points whose taps approach design plus offsets, moving by drift over its last 10 us."""
        design = measure.design_voltages()
        names = ["time"] + [f"v(t{k})" for k in range(64)]
        with open(path, "w") as handle:
            handle.write(" ".join(names) + "\n")
            for step in range(101):
                t = stop * step / 100
                tail = drift * (t - stop) / 10e-6
                values = [t] + [design[k] + offsets.get(k, 0.0) + tail for k in range(64)]
                handle.write(" ".join(f"{v:.9e}" for v in values) + "\n")

    def test_worst_tap_in_both_orders(self):
        for offsets in [{10: 4e-3, 40: -7e-3}, {10: -7e-3, 40: 4e-3}]:
            code, figures = run_post("taps_post.py", {"taps.txt": lambda path: self.write(path, offsets)})
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["error_mv"], 7.0, delta=1e-3)

    def test_drifting_taps_fail(self):
        code, figures = run_post("taps_post.py", {"taps.txt": lambda path: self.write(path, {}, drift=0.1e-3)})
        self.assertNotEqual(code, 0)
        self.assertNotIn("error_mv", figures)

    def test_missing_tap_fails(self):
        def write(path):
            with open(path, "w") as handle:
                handle.write("time v(t0)\n0 2.7\n1e-4 2.7\n")
        code, figures = run_post("taps_post.py", {"taps.txt": write})
        self.assertNotEqual(code, 0)

    def test_missing_table_fails(self):
        code, figures = run_post("taps_post.py", {})
        self.assertNotEqual(code, 0)


DRIVE_TAPS = [0, 1, 4, 8, 14, 20, 32, 43, 49, 55, 59, 62, 63]


def write_settled(path, drift=0.0):
    """Drive points at their design voltages for 100 us, moving by drift over the last 10 us."""
    design = measure.design_voltages()
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v(t{tap})" for tap in DRIVE_TAPS]) + "\n")
        for step in range(101):
            t = step * 1e-6
            handle.write(" ".join(f"{v:.9e}" for v in [t] + [design[tap] + drift * (t - 100e-6) / 10e-6 for tap in DRIVE_TAPS]) + "\n")


def write_point(offset=0.0, where=63, column=63, column_offset=0.0):
    """An operating point of the drive points, one of them off by offset, and the column on its tap."""
    def write(path):
        design = measure.design_voltages()
        values = [design[tap] + (offset if tap == where else 0.0) for tap in DRIVE_TAPS]
        values.append(design[column] + column_offset)
        with open(path, "w") as handle:
            handle.write(" ".join(f"v(t{tap})" for tap in DRIVE_TAPS) + " v(colfar)\n")
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    return write


def write_loop(pole2):
    def write(path):
        frequency = [10 ** (1 + k / 40) for k in range(241)]
        with open(path, "w") as handle:
            handle.write(" frequency loop loop\n")
            for f in frequency:
                value = 1000 / (1 + 1j * f / 100) / (1 + 1j * f / pole2)
                handle.write(f" {f:.9e} {value.real:.9e} {value.imag:.9e}\n")
    return write


def write_load(capacitance):
    """Admittance of a capacitance seen through 3 kOhm, from 10 Hz."""
    def write(path):
        with open(path, "w") as handle:
            handle.write(" frequency load load\n")
            for k in range(241):
                f = 10 ** (1 + k / 40)
                value = 1 / (3e3 + 1 / (2j * math.pi * f * capacitance))
                handle.write(f" {f:.9e} {value.real:.9e} {value.imag:.9e}\n")
    return write


def stability_files(columns=132):
    files = {f"loop{tap}.txt": write_loop(100e3) for tap in DRIVE_TAPS}
    files.update({f"load{tap}.txt": write_load(columns * 20e-12) for tap in DRIVE_TAPS})
    files.update({f"op{tap}.txt": write_point(column=tap) for tap in DRIVE_TAPS})
    files["settled.txt"] = write_settled
    return files


def run_stability(files, columns=132):
    return run_post("stability_post.py", files, {"SIGNOFF_NCOL": str(columns)})


class ColumnLoad(unittest.TestCase):
    def test_known_capacitance(self):
        frequency = [10.0, 100.0]
        admittance = [2j * math.pi * f * 2.64e-9 for f in frequency]
        self.assertAlmostEqual(measure.column_load(frequency, admittance), 2.64e-9, delta=1e-12)

    def test_inductive_load_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.column_load([10.0], [-2j * math.pi * 10 * 2.64e-9])


class StabilityPost(unittest.TestCase):
    def test_smallest_margin_in_both_orders(self):
        for first, second in [(100e3, 50e3), (50e3, 100e3)]:
            files = stability_files()
            files["loop0.txt"] = write_loop(first)
            files["loop63.txt"] = write_loop(second)
            code, figures = run_stability(files)
            self.assertEqual(code, 0)
            frequency = [10 ** (1 + k / 40) for k in range(241)]
            expected, _ = measure.phase_margin(frequency, [1000 / (1 + 1j * f / 100) / (1 + 1j * f / 50e3) for f in frequency])
            self.assertAlmostEqual(figures["pm_deg"], expected, delta=0.01)

    def test_unsettled_operating_point_fails(self):
        # The first circuit's ss_cold low-power state: T63 at 0.438 V instead of 0.303 V
        files = stability_files()
        files["op63.txt"] = write_point(0.138)
        code, figures = run_stability(files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)

    def test_operating_point_just_off_fails(self):
        files = stability_files()
        files["op20.txt"] = write_point(-0.2e-3, where=20, column=20)
        code, figures = run_stability(files)
        self.assertNotEqual(code, 0)

    def test_drifting_settled_state_fails(self):
        files = stability_files()
        files["settled.txt"] = lambda path: write_settled(path, drift=0.1e-3)
        code, figures = run_stability(files)
        self.assertNotEqual(code, 0)

    def test_missing_operating_point_fails(self):
        files = stability_files()
        del files["op43.txt"]
        code, figures = run_stability(files)
        self.assertNotEqual(code, 0)

    def test_column_load_of_each_count_passes(self):
        for columns in [1, 12, 132]:
            code, figures = run_stability(stability_files(columns), columns)
            self.assertEqual(code, 0, columns)

    def test_column_load_twice_too_large_fails(self):
        # The lumped load of the other columns counted twice
        files = stability_files(12)
        files["load8.txt"] = write_load(24 * 20e-12)
        code, figures = run_stability(files, 12)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)

    def test_column_load_just_off_fails(self):
        files = stability_files(132)
        files["load63.txt"] = write_load(132 * 20e-12 * 1.06)
        code, figures = run_stability(files, 132)
        self.assertNotEqual(code, 0)

    def test_column_on_the_next_tap_fails(self):
        # The channel of the buffer on T32 selecting T33, 25 mV lower
        files = stability_files()
        files["op32.txt"] = write_point(column=33)
        code, figures = run_stability(files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)

    def test_column_within_newton_tolerance_passes(self):
        for offset in [2e-3, -2e-3]:
            files = stability_files()
            files["op8.txt"] = write_point(column=8, column_offset=offset)
            code, figures = run_stability(files)
            self.assertEqual(code, 0, offset)

    def test_column_count_as_a_real_number_passes(self):
        # signoff sim --at ncol=132 gives the count as 132.0
        code, figures = run_post("stability_post.py", stability_files(), {"SIGNOFF_NCOL": "132.0"})
        self.assertEqual(code, 0)

    def test_fractional_column_count_fails(self):
        code, figures = run_post("stability_post.py", stability_files(), {"SIGNOFF_NCOL": "131.5"})
        self.assertNotEqual(code, 0)

    def test_missing_column_count_fails(self):
        code, figures = run_post("stability_post.py", stability_files())
        self.assertNotEqual(code, 0)

    def test_missing_load_fails(self):
        files = stability_files()
        del files["load20.txt"]
        code, figures = run_stability(files)
        self.assertNotEqual(code, 0)

    def test_missing_loop_fails(self):
        code, figures = run_stability({})
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)


def follower_files(level=2.7003):
    def settled(path):
        with open(path, "w") as handle:
            handle.write("time v(tap)\n")
            for step in range(21):
                handle.write(f"{step * 1e-6:.9e} {level}\n")

    def point(path):
        with open(path, "w") as handle:
            handle.write(f"v(tap)\n{level}\n")

    return {"settled.txt": settled, "op.txt": point, "loop.txt": write_loop(100e3), "load.txt": write_load(132 * 20e-12)}


class FollowerPost(unittest.TestCase):
    def test_known_margin(self):
        code, figures = run_post("follower_post.py", follower_files())
        self.assertEqual(code, 0)
        frequency = [10 ** (1 + k / 40) for k in range(241)]
        expected, _ = measure.phase_margin(frequency, [1000 / (1 + 1j * f / 100) / (1 + 1j * f / 100e3) for f in frequency])
        self.assertAlmostEqual(figures["pm_deg"], expected, delta=0.01)

    def test_known_margin_of_the_pmos_input_buffer(self):
        code, figures = run_post("follower_post.py", follower_files(0.2998), {"SIGNOFF_PMOS_INPUT": "1"})
        self.assertEqual(code, 0)
        frequency = [10 ** (1 + k / 40) for k in range(241)]
        expected, _ = measure.phase_margin(frequency, [1000 / (1 + 1j * f / 100) / (1 + 1j * f / 100e3) for f in frequency])
        self.assertAlmostEqual(figures["pm_deg"], expected, delta=0.01)

    def test_one_column_fails(self):
        files = follower_files()
        files["load.txt"] = write_load(20e-12)
        code, figures = run_post("follower_post.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)

    def test_missing_loop_fails(self):
        files = follower_files()
        del files["loop.txt"]
        code, figures = run_post("follower_post.py", files)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)


class Integral(unittest.TestCase):
    def test_ramp_known_answer(self):
        time = [k * 1e-6 for k in range(11)]
        values = [2.0 * t for t in time]
        # Half a microsecond in from each end: the ramp's integral from 0.5 to 9.5 us
        self.assertAlmostEqual(measure.integral(time, values, 0.5e-6, 9.5e-6), (9.5e-6 ** 2 - 0.5e-6 ** 2), delta=1e-15)
        self.assertAlmostEqual(measure.mean(time, values, 2e-6, 4e-6), 6e-6, delta=1e-12)

    def test_reversed_window_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.integral([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)

    def test_window_outside_waveform_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.integral([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


SHARE_ROWS = [22e-6] * 7 + [30e-6] * 6
SHARE_CLOCK = 100e-9
SHARE_CLOCKS = 8
SHARE_CODES = [63, 63, 0, 37, 0, 63, 26, 63, 0, 37, 0, 63, 26]
SHARE_ON = [False, True, False, True, False, True, True,
            False, False, True, False, True, True]
SHARE_TAU = 0.1e-6
QUIESCENT = 1e-3


def write_share(path, taus, charges, dead=False, rows=len(SHARE_CODES)):
    """A share table whose columns share to their mean and then settle as first-order steps.

    taus gives each row's settling time constant after the channel connects, charges
    each row's supply charge above the quiescent current, drawn with a 1 us time constant.
    """
    design = measure.design_voltages()
    starts = [sum(SHARE_ROWS[:k]) for k in range(rows)]
    step = 20e-9
    level_a, level_b = design[63], design[0]
    lines = [" time v(clk) v(load) v(share) v(colfar) v(col) v(bcolfar) v(csh) i(vdd)"]
    row = -1
    total = int((starts[-1] + SHARE_ROWS[rows - 1]) / step)
    for k in range(total + 1):
        t = k * step
        while row + 1 < rows and t >= starts[row + 1]:
            row += 1
            begin_a, begin_b = level_a, level_b
        clock = load = share = 0.0
        for index, start in enumerate(starts):
            if index == 0:
                continue
            pulses = SHARE_CLOCKS + 3 if SHARE_ON[index] else 1
            if any(start + j * SHARE_CLOCK <= t < start + j * SHARE_CLOCK + 50e-9 for j in range(pulses)):
                clock = 1.2
            if start - 40e-9 <= t < start + 40e-9:
                load = 1.2
            if SHARE_ON[index] and start + SHARE_CLOCK <= t < start + (SHARE_CLOCKS + 1) * SHARE_CLOCK:
                share = 1.2
        current = QUIESCENT
        if row >= 0:
            start = starts[row]
            code = SHARE_CODES[row]
            connect = start + ((SHARE_CLOCKS + 2) * SHARE_CLOCK if SHARE_ON[row] else 0.0) + 0.2e-6
            mean = 0.5 * (begin_a + begin_b)
            if SHARE_ON[row]:
                shared = min(max(t - start - SHARE_CLOCK, 0.0), SHARE_CLOCKS * SHARE_CLOCK)
                from_a = mean + (begin_a - mean) * math.exp(-shared / SHARE_TAU)
                from_b = mean + (begin_b - mean) * math.exp(-shared / SHARE_TAU)
            else:
                from_a, from_b = begin_a, begin_b
            if t >= connect:
                decay = math.exp(-(t - connect) / taus[row])
                level_a = design[code] + (from_a - design[code]) * decay
                level_b = design[63 - code] + (from_b - design[63 - code]) * decay
                if dead:
                    level_a = from_a
            else:
                level_a, level_b = from_a, from_b
            if t >= start:
                current += charges[row] / 1e-6 * math.exp(-(t - start) / 1e-6)
        lines.append(f" {t:.9e} {clock:.3e} {load:.3e} {share:.3e} {level_a:.9e} {level_a:.9e} {level_b:.9e} "
                     f"{0.5 * (level_a + level_b):.9e} {-current:.9e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def share_settling(taus, row):
    """Expected settling of a step row of write_share: share phase, delay, then the exponential."""
    design = measure.design_voltages()
    before, code = SHARE_CODES[row - 1], SHARE_CODES[row]
    mean = 0.5 * (design[before] + design[63 - before])
    start_level = mean + (design[before] - mean) * math.exp(-SHARE_CLOCKS * SHARE_CLOCK / SHARE_TAU)
    band = measure.SETTLE_BAND * abs(design[code] - design[before])
    return (SHARE_CLOCKS + 2) * SHARE_CLOCK + 0.2e-6 + taus[row] * math.log(abs(start_level - design[code]) / band)


class SharePost(unittest.TestCase):
    # Row charges: row 1 shares with no flip (cost), rows 2 and 5 flip without and with a
    # share in the fast range, rows 8 and 11 in the low-power range
    CHARGES = [0.0, 1.6e-9, 3.0e-9, 1.0e-9, 1.0e-9, 1.5e-9, 1.0e-9,
               1.0e-9, 3.0e-9, 1.0e-9, 1.0e-9, 2.1e-9, 1.0e-9]
    STEPS = {"fast": (6, 3), "lp": (12, 9)}

    def test_known_figures_with_steps_in_both_orders(self):
        for order in (0, 1):
            taus = [0.5e-6] * len(SHARE_CODES)
            for (name, steps), (slow_tau, fast_tau) in zip(self.STEPS.items(), [(1.5e-6, 1.0e-6), (2.5e-6, 2.0e-6)]):
                slow, fast = steps if order == 0 else steps[::-1]
                taus[slow], taus[fast] = slow_tau, fast_tau
            code, figures = run_post("share_post.py", {"share.txt": lambda path: write_share(path, taus, self.CHARGES)})
            self.assertEqual(code, 0)
            slow_fast = max(self.STEPS["fast"], key=lambda row: taus[row])
            slow_lp = max(self.STEPS["lp"], key=lambda row: taus[row])
            self.assertAlmostEqual(figures["ts_fast_us"], share_settling(taus, slow_fast) * 1e6, delta=0.05)
            self.assertAlmostEqual(figures["ts_lp_us"], share_settling(taus, slow_lp) * 1e6, delta=0.1)
            self.assertAlmostEqual(figures["saving_fast_pct"], 50.0, delta=1.0)
            self.assertAlmostEqual(figures["saving_lp_pct"], 30.0, delta=1.0)
            self.assertAlmostEqual(figures["saving_pct"], 30.0, delta=1.0)
            self.assertAlmostEqual(figures["cost_nc"], 1.6, delta=0.03)
            self.assertLess(figures["level_error_mv"], 0.1)

    def test_worse_saving_in_either_range(self):
        charges = list(self.CHARGES)
        charges[5], charges[11] = 2.1e-9, 1.5e-9
        code, figures = run_post("share_post.py", {"share.txt": lambda path: write_share(path, [0.5e-6] * 13, charges)})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["saving_fast_pct"], 30.0, delta=1.0)
        self.assertAlmostEqual(figures["saving_lp_pct"], 50.0, delta=1.0)
        self.assertAlmostEqual(figures["saving_pct"], 30.0, delta=1.0)

    def test_saving_sign(self):
        # Sharing that draws more than the row without it saves a negative share
        charges = list(self.CHARGES)
        charges[5] = 4.5e-9
        code, figures = run_post("share_post.py", {"share.txt": lambda path: write_share(path, [0.5e-6] * 13, charges)})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["saving_fast_pct"], -50.0, delta=1.0)
        self.assertAlmostEqual(figures["saving_pct"], -50.0, delta=1.0)

    def test_dead_column_fails(self):
        code, figures = run_post("share_post.py", {"share.txt": lambda path: write_share(path, [0.5e-6] * 13, self.CHARGES, dead=True)})
        self.assertNotEqual(code, 0)
        self.assertNotIn("ts_fast_us", figures)

    def test_missing_row_fails(self):
        code, figures = run_post("share_post.py", {"share.txt": lambda path: write_share(path, [0.5e-6] * 13, self.CHARGES, rows=12)})
        self.assertNotEqual(code, 0)
        self.assertNotIn("saving_pct", figures)

    def test_garbled_table_fails(self):
        code, figures = run_post("share_post.py", {"share.txt": os.path.join(CASES, "settle_garbled.txt")})
        self.assertNotEqual(code, 0)

    def test_missing_table_fails(self):
        code, figures = run_post("share_post.py", {})
        self.assertNotEqual(code, 0)
        self.assertNotIn("ts_fast_us", figures)
