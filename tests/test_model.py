"""Tests of the real-number model, the model bench's block figures and the row sequences"""

import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import code_rows  # noqa: E402
import codes_sweep  # noqa: E402
import humlad_measure as measure  # noqa: E402
import model as bench  # noqa: E402

DESIGN = measure.design_voltages()

# Drive points so stiff that a row is the column's own RC: a loop fast against the column
# (w_u dt of 0.19 at the model's 10 ns step), a negligible output drop and no second pole
# The column's backward Euler step adds about half a step to its time constant, so a row
# lasts up to 6.2 x 5 ns and one sample longer than tau ln 500.
RC_DELTA = 60e-9
STIFF = {f"{name}_{kind}_{suffix}": value for suffix in ("FAST", "LP") for kind in ("N", "P")
         for name, value in (("FU", 3e6), ("PM", 90.0), ("SR", 1e15), ("V1", 1e-9), ("BETA", 0.5), ("IQ", 1e-3))}


def model_row(parameters, fast, codes, first=20e-6, row=20e-6):
    """Rows of the model in Icarus, through the model bench's own runner."""
    folder = tempfile.mkdtemp()
    try:
        return bench.model_rows(folder, "rows", parameters, fast, codes, first, row)
    finally:
        shutil.rmtree(folder)


def column_ohm(code, r_on):
    """The model's column branch with one on-resistance at every tap voltage."""
    return (r_on + 15e3 / 3) / 132


class ModelSettling(unittest.TestCase):
    R_ON = {f"R_ON_{point}": 3000.0 for point in bench.CHANNEL_POINTS}

    def test_mid_string_row_is_rc_of_the_tap(self):
        # T26 lies 12 units below T20 and 12 above T32: R_th is 6 units
        parameters = dict(STIFF, **self.R_ON, R_UNIT=60.0, T_DELAY=0.0)
        rows = model_row(parameters, 1, [63, 26])
        tau = (6 * 60.0 + column_ohm(26, 3000.0)) * 132 * 20e-12
        print(f"model: 63 to 26 in {rows[0]['seconds'] * 1e6:.3f} us against {tau * math.log(500) * 1e6:.3f} us")
        self.assertAlmostEqual(rows[0]["seconds"], tau * math.log(500), delta=RC_DELTA)

    def test_drive_point_row_is_rc_of_the_column(self):
        parameters = dict(STIFF, **self.R_ON, R_UNIT=60.0, T_DELAY=0.0)
        rows = model_row(parameters, 1, [63, 20])
        tau = column_ohm(20, 3000.0) * 132 * 20e-12
        self.assertAlmostEqual(rows[0]["seconds"], tau * math.log(500), delta=RC_DELTA)

    def test_delay_adds(self):
        base = model_row(dict(STIFF, **self.R_ON, T_DELAY=0.0), 1, [63, 26])[0]["seconds"]
        late = model_row(dict(STIFF, **self.R_ON, T_DELAY=1e-6), 1, [63, 26])[0]["seconds"]
        self.assertAlmostEqual(late - base, 1e-6, delta=0.02e-6)

    def test_slow_loop_slows_its_range_only(self):
        # A slow first stage in one range lengthens that range's rows and leaves the other's
        slow = {"FU_N_FAST": 50e3, "FU_P_FAST": 50e3, "V1_N_FAST": 0.2, "V1_P_FAST": 0.2}
        for fast in (1, 0):
            base = model_row(dict(STIFF, **self.R_ON), fast, [63, 26])[0]["seconds"]
            loaded = model_row(dict(STIFF, **self.R_ON, **slow), fast, [63, 26])[0]["seconds"]
            if fast:
                self.assertGreater(loaded, base + 1e-6)
            else:
                self.assertAlmostEqual(loaded, base, delta=0.02e-6)

    def test_rows_end_on_the_design_voltage(self):
        # With the block figures at tt, the column's overshoot is small and its rows settle
        rows = model_row({}, 1, [63, 26, 0, 37], row=40e-6)
        for row in rows:
            self.assertLess(row["seconds"], 20e-6)
            self.assertLess(row["overshoot"], 0.1)

    def test_missing_sequence_fails(self):
        with self.assertRaises(measure.MeasurementError):
            model_row({}, 1, [63])


def share_tau(r_share, r_line=15e3, c_col=20e-12):
    """Far end's time constant on the share line: cot(theta) = (R_share / R_line) theta, tau = R_line C / theta^2."""
    low, high = 0.0, math.pi / 2
    for _ in range(60):
        theta = 0.5 * (low + high)
        if math.cos(theta) > r_share / r_line * theta * math.sin(theta):
            low = theta
        else:
            high = theta
    return r_line * c_col / theta ** 2


def shared_rows(parameters, rows, first=15e-6, row=20e-6):
    """Shared rows of the model in Icarus, through the model bench's own runner."""
    folder = tempfile.mkdtemp()
    try:
        return bench.model_share_rows(folder, "share", parameters, 1, rows, first, row)
    finally:
        shutil.rmtree(folder)


class ModelSharing(unittest.TestCase):
    R_ON = {f"R_ON_{point}": 3000.0 for point in bench.CHANNEL_POINTS}
    CLOCK = 100e-9

    def share_from_the_ends(self, others, clocks, **parameters):
        # Group A rests on T63 (0.3 V) and the other group on T0 (2.7 V), then both share
        rows = [(63, 0, 0, 0, self.CLOCK), (26, 37, 1, clocks, self.CLOCK)]
        return shared_rows(dict(parameters, NCOL_OTHER=others), rows)[0]

    def test_equal_groups_share_to_the_middle(self):
        row = self.share_from_the_ends(66, 20)
        print(f"model: shared {row['level']:.5f} V and {row['other']:.5f} V from 0.3 V and 2.7 V")
        self.assertAlmostEqual(row["level"], 1.5, delta=1e-3)
        self.assertAlmostEqual(row["other"], 1.5, delta=1e-3)

    def test_unequal_groups_share_to_their_charge_weighted_mean(self):
        # 99 columns at 0.3 V and 33 at 2.7 V meet at 0.9 V, and the other way round at 2.1 V
        for others, mean in ((33, 0.9), (99, 2.1)):
            row = self.share_from_the_ends(others, 20)
            self.assertAlmostEqual(row["level"], mean, delta=1e-3)
            self.assertAlmostEqual(row["other"], mean, delta=1e-3)

    def test_equalisation_time_constant(self):
        # The line's slowest mode with 1 kOhm at its near end, 138 ns whatever the groups'
        # sizes; two clocks of sharing leave exp(-200 ns / tau) of the start's distance
        tau = share_tau(1000.0)
        self.assertAlmostEqual(tau, 138.3e-9, delta=0.5e-9)
        for others, mean in ((66, 1.5), (33, 0.9)):
            row = self.share_from_the_ends(others, 2, R_SHARE=1000.0)
            measured = -2 * self.CLOCK / math.log((row["level"] - mean) / (0.3 - mean))
            print(f"model: {132 - others} and {others} columns equalise with {measured * 1e9:.1f} ns "
                  f"against {tau * 1e9:.1f} ns")
            self.assertAlmostEqual(measured / tau, 1.0, delta=0.1)

    def test_shared_row_is_timed_from_the_load_edge(self):
        # With stiff drive points T20 and T32 hold the groups apart, so group A's 66 columns
        # on T26 settle from the shared level with their own RC once the code connects, a
        # clock after the share's ten clocks end and twelve after the load edge
        parameters = dict(STIFF, **self.R_ON, R_UNIT=60.0, T_DELAY=0.0)
        row = self.share_from_the_ends(66, 10, **parameters)
        tau = (6 * 60.0 + (3000.0 + 15e3 / 3) / 66) * 66 * 20e-12
        band = 0.002 * (DESIGN[26] - DESIGN[63])
        expected = 12 * self.CLOCK + tau * math.log((DESIGN[26] - row["level"]) / band)
        print(f"model: shared 63 to 26 in {row['seconds'] * 1e6:.3f} us against {expected * 1e6:.3f} us")
        self.assertAlmostEqual(row["seconds"], expected, delta=RC_DELTA)

    def test_without_other_group_rows_are_unchanged(self):
        # The fast-range rows at tt as the model gave them before it could share
        rows = model_row({"NCOL_OTHER": 0, "R_SHARE": 2000.0}, 1, bench.CODES, bench.FIRST_ROW, bench.ROW[1])
        for row, seconds in zip(rows, [10.81e-6, 6.51e-6, 10.64e-6, 6.65e-6, 11.35e-6]):
            self.assertAlmostEqual(row["seconds"], seconds, delta=1e-12)

    def test_unshared_rows_on_the_share_top_match_the_rows_top(self):
        # Both tops sample on the model's own steps, and which of the two runs first at a
        # shared instant differs between them, so a row may end one sample apart
        codes = [63, 26, 0, 37]
        plain = model_row({}, 1, codes, 15e-6, 20e-6)
        shared = shared_rows({}, [(code, 0, 0, 8, self.CLOCK) for code in codes])
        for a, b in zip(plain, shared):
            self.assertEqual((a["from"], a["code"]), (b["from"], b["code"]))
            self.assertAlmostEqual(a["seconds"], b["seconds"], delta=10.001e-9)

    def test_share_rows_read(self):
        rows = bench.share_rows("row from code settled_us overshoot_pct level_v other_v\n"
                                "row 1 63 26 3.3500 0.015 1.499191 1.500811\nrows = 1\n", 1)
        self.assertEqual(rows[0]["code"], 26)
        self.assertAlmostEqual(rows[0]["seconds"], 3.35e-6, places=12)
        self.assertEqual((rows[0]["level"], rows[0]["other"]), (1.499191, 1.500811))

    def test_garbled_share_row_fails(self):
        for line in ("row 1 63 26 3.3500 0.015 1.499191", "row 1 63 26 3.3500 0.015 nan 1.5",
                     "row 1 63 26 x 0.015 1.5 1.5"):
            with self.assertRaises(measure.MeasurementError):
                bench.share_rows(line + "\n", 1)

    def test_missing_share_row_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench.share_rows("row 1 63 26 3.3500 0.015 1.5 1.5\n", 2)

    def test_share_row_out_of_range_fails(self):
        for rows in ([(63, 0, 0, 0, self.CLOCK), (26, 37, 1, 64, self.CLOCK)],
                     [(63, 0, 0, 0, self.CLOCK), (26, 64, 1, 8, self.CLOCK)],
                     [(63, 0, 0, 0, self.CLOCK), (26, 37, 1, 8, 3e-6)],
                     [(63, 0, 0, 0, self.CLOCK)]):
            with self.assertRaises(measure.MeasurementError):
                shared_rows({}, rows)

    def test_garbled_rows_file_fails_in_the_testbench(self):
        folder = tempfile.mkdtemp()
        try:
            with open(os.path.join(folder, "share_rows.txt"), "w") as handle:
                handle.write("1 15000 20000\n63 0 0 0 100\n26 37 1\n")
            with self.assertRaises(measure.MeasurementError):
                bench.run_model(folder, bench.SHARE_TOP, bench.SHARE_FILES, {})
        finally:
            shutil.rmtree(folder)


class OutputStage(unittest.TestCase):
    OMEGA = 2 * math.pi * 160e3

    def test_step_dip_known_answers(self):
        # Below the slew corner the dip decays at w_u; above it, it first falls at SR
        self.assertAlmostEqual(bench.step_dip(0.1, 1e-6, self.OMEGA, 1e9), 0.1 * math.exp(-self.OMEGA * 1e-6), places=12)
        corner = 0.2e6 / self.OMEGA
        self.assertAlmostEqual(bench.step_dip(0.5, 0.5e-6, self.OMEGA, 0.2e6), 0.5 - 0.1, places=12)
        slewing = (0.5 - corner) / 0.2e6
        self.assertAlmostEqual(bench.step_dip(0.5, slewing + 1e-6, self.OMEGA, 0.2e6),
                               corner * math.exp(-self.OMEGA * 1e-6), places=12)

    def test_recovered_drop_inverts_the_step_dip(self):
        for drop in (0.02, 0.3, 0.9):
            for slew in (1e9, 0.2e6):
                dip = bench.step_dip(drop, 0.3e-6, self.OMEGA, slew)
                self.assertAlmostEqual(bench.recovered_drop(dip, 0.3e-6, self.OMEGA, slew), drop, delta=1e-6)

    def test_dip_against_the_load_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench.recovered_drop(-0.01, 0.3e-6, self.OMEGA, 1e9)

    def test_fit_recovers_a_known_stage(self):
        currents = [abs(current) for current in bench.CURRENTS]
        drops = [bench.stage_drop(current, 0.24, 0.40, 25e-6) for current in currents]
        v1, beta, iq, spread = bench.fit_output_stage(currents, drops)
        self.assertAlmostEqual(v1, 0.24, delta=0.01)
        self.assertAlmostEqual(beta, 0.40, delta=0.01)
        self.assertLess(abs(math.log(iq / 25e-6)), 0.1)
        self.assertLess(spread, 0.01)

    def test_fit_of_too_few_drops_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench.fit_output_stage([1e-3, 2e-3], [0.1, 0.15])

    def test_fit_of_a_negative_drop_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench.fit_output_stage([1e-3, 2e-3, 4e-3, 8e-3], [0.1, -0.15, 0.2, 0.3])

    def test_dips_read(self):
        log = "".join(f"dip {c * 1e3:g}m 0.1 0.05 0.12 0.06\n" for c in bench.CURRENTS)
        table = bench.dips(log)
        self.assertEqual(len(table), len(bench.CURRENTS))
        self.assertEqual(table[0], (0.1, 0.05, 0.12, 0.06))

    def test_missing_dip_fails(self):
        log = "".join(f"dip {c * 1e3:g}m 0.1 0.05 0.12 0.06\n" for c in bench.CURRENTS[1:])
        with self.assertRaises(measure.MeasurementError):
            bench.dips(log)

    def test_garbled_dip_fails(self):
        log = "".join(f"dip {c * 1e3:g}m 0.1 0.05 0.12\n" for c in bench.CURRENTS)
        with self.assertRaises(measure.MeasurementError):
            bench.dips(log)


class BenchFigures(unittest.TestCase):
    def test_figure_read(self):
        self.assertEqual(bench.figure("x\n r_on_15 = 2.9e+03\n", "r_on_15"), 2.9e3)

    def test_missing_figure_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench.figure("r_unit = 80\n", "r_on_15")

    def test_repeated_figure_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench.figure("r_unit = 1\nr_unit = 2\n", "r_unit")

    def test_compare_in_both_orders(self):
        spice = [{"from": 63, "code": 26, "seconds": 10e-6, "valid": True, "overshoot": 0.01},
                 {"from": 26, "code": 0, "seconds": 5e-6, "valid": True, "overshoot": 0.05}]
        model = [dict(spice[0], seconds=11e-6), dict(spice[1], seconds=4e-6)]
        errors = bench.compare("fast", model, spice)
        self.assertAlmostEqual(errors[0], 10.0, places=6)
        self.assertAlmostEqual(errors[1], -20.0, places=6)

    def test_compare_of_an_unsettled_row_fails(self):
        spice = [{"from": 63, "code": 26, "seconds": 20e-6, "valid": False, "overshoot": 0.0}]
        with self.assertRaises(measure.MeasurementError):
            bench.compare("fast", [dict(spice[0], seconds=10e-6)], spice)


class RowSequences(unittest.TestCase):
    def test_stimulus_bits(self):
        text = code_rows.stimulus([63, 26, 0], 40e-6, 30e-6)
        self.assertIn(".param tend=0.000102", text)
        lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
        # Every bit lies between the levels through the power-up and takes code 63 at 1 us;
        # bit 0 of 26 is low, so it falls at the second load, 42 us
        self.assertIn("pwl(0 {0.5*vddl} 1e-06 {0.5*vddl} 1.002e-06 {vddl}", lines["vbit0"])
        self.assertIn("4.2e-05 {vddl} 4.2002e-05 0", lines["vbit0"])
        # Bit 1 is high for 26 and for 63, so it holds until code 0 at 72 us
        self.assertIn("7.2e-05 {vddl} 7.2002e-05 0", lines["vbit1"])
        self.assertNotIn("4.2e-05", lines["vbit1"])

    def test_code_out_of_range_fails(self):
        with self.assertRaises(measure.MeasurementError):
            code_rows.stimulus([63, 64], 40e-6, 30e-6)

    def row_wave(self, start, final, tau, overshoot=0.0):
        time = [k * 10e-9 for k in range(8001)]
        clock, column = [], []
        for t in time:
            clock.append(1.0 if (2e-6 <= t < 2.05e-6 or 42e-6 <= t < 42.05e-6) else 0.0)
            x = t - 42e-6
            if t < 42e-6:
                column.append(start)
            else:
                column.append(final + (start - final) * math.exp(-x / tau)
                              + overshoot * (final - start) * math.exp(-x / (4 * tau)) * math.sin(x / tau))
        return time, clock, column

    def test_known_settling_in_both_directions(self):
        for codes in ([63, 26], [0, 37]):
            time, clock, column = self.row_wave(DESIGN[codes[0]], DESIGN[codes[1]], 1e-6)
            rows = code_rows.row_steps(time, clock, column, codes, DESIGN)
            self.assertAlmostEqual(rows[0]["seconds"], 1e-6 * math.log(500), delta=0.02e-6)
            self.assertLess(rows[0]["overshoot"], 1e-9)

    def test_known_overshoot(self):
        time, clock, column = self.row_wave(DESIGN[63], DESIGN[26], 1e-6, overshoot=0.1)
        rows = code_rows.row_steps(time, clock, column, [63, 26], DESIGN)
        self.assertGreater(rows[0]["overshoot"], 0.01)
        self.assertLess(rows[0]["overshoot"], 0.1)

    def test_missing_clock_edge_fails(self):
        time, clock, column = self.row_wave(DESIGN[63], DESIGN[26], 1e-6)
        with self.assertRaises(measure.MeasurementError):
            code_rows.row_steps(time, clock, column, [63, 26, 0], DESIGN)

    def test_row_to_its_own_code_fails(self):
        time, clock, column = self.row_wave(DESIGN[26], DESIGN[26], 1e-6)
        with self.assertRaises(measure.MeasurementError):
            code_rows.row_steps(time, clock, column, [26, 26], DESIGN)

    def test_sweep_sequence(self):
        codes = codes_sweep.sequence(63, 0)
        self.assertEqual(codes[:5], [63, 0, 63, 1, 63])
        self.assertEqual(len(codes), 1 + 2 * 32)
        codes = codes_sweep.sequence(0, 0)
        self.assertNotIn(0, codes[1::2])
        self.assertEqual(len(codes), 1 + 2 * 31)

    def test_sweep_from_a_mid_code_fails(self):
        with self.assertRaises(measure.MeasurementError):
            codes_sweep.sequence(26, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
