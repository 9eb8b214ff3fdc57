#!/usr/bin/env python3
"""Figures of the share bench"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import humlad_measure as measure

# Group A's code and the share bit of each row, as the deck loads them; row 0 is
# the state from reset
CODES = [63, 63, 26, 0, 37, 63, 0, 63, 0]
SHARED = [False, True, True, True, True, False, False, False, True]
# Rows of the specification's two steps, the flipping row with and without sharing,
# and the row on which no polarity flips
STEPS = (2, 4)
SAVING_ON, SAVING_OFF = 8, 6
STATIC = 1
# Supply current before a row, taken over the last part of the row before it
QUIESCENT_WINDOW = 2e-6
THRESHOLD = 0.5
SETTLED = ["v(colfar)", "v(bcolfar)"]
DRIFT_SHARE = 0.1
COLUMNS = ["time", "v(clk)", "v(load)", "v(share)", "v(colfar)", "v(col)", "v(bcolfar)", "v(csh)", "i(vdd)"]


def mirror(code):
    """Group B's code."""
    return 63 - code


def row_starts(time, clock, load, vddl):
    """Each row's start: the run's first sample, then each clock edge at which load is high."""
    starts = [edge for edge in measure.rising_edges(time, clock, THRESHOLD * vddl)
              if measure.value_at(time, load, edge) > THRESHOLD * vddl]
    if len(starts) != len(CODES) - 1:
        raise measure.MeasurementError(f"{len(starts)} loading clock edges, not {len(CODES) - 1}")
    return [time[0]] + starts


def main(folder):
    table = measure.read_table(os.path.join(folder, "share.txt"), COLUMNS)
    time = table["time"]
    column, others = table["v(colfar)"], table["v(bcolfar)"]
    supply = [-current for current in table["i(vdd)"]]
    design = measure.design_voltages()
    vddl = max(table["v(load)"])

    starts = row_starts(time, table["v(clk)"], table["v(load)"], vddl)
    ends = starts[1:] + [time[-1]]
    share_ends = measure.rising_edges(time, [-value for value in table["v(share)"]], -THRESHOLD * vddl)

    # Hold the state before the first measured row, as the settle bench does
    limit = DRIFT_SHARE * measure.SETTLE_BAND * min(abs(design[CODES[row]] - design[CODES[row - 1]]) for row in STEPS)
    before = {name: [value for t, value in zip(time, table[name]) if t <= starts[1]] for name in ["time"] + SETTLED}
    _, drift, moving = measure.settled_state(before, SETTLED, limit=limit)
    print(f"drift over the 10 us before row 1: {drift * 1e6:.3f} uV on {moving} (at most {limit * 1e6:.0f} uV)")

    # Judge both groups' far ends against their design voltages at each row end
    errors = []
    for row, code in enumerate(CODES):
        level_a = measure.value_at(time, column, ends[row])
        level_b = measure.value_at(time, others, ends[row])
        error_a, error_b = level_a - design[code], level_b - design[mirror(code)]
        errors += [error_a, error_b]
        print(f"row {row} code {code}/{mirror(code)} share {int(SHARED[row])}: column {level_a:.5f} V "
              f"({error_a * 1e3:+.2f} mV), group B {level_b:.5f} V ({error_b * 1e3:+.2f} mV)")

        # Print the shared level next to the groups' mean
        if SHARED[row]:
            ended = [edge for edge in share_ends if starts[row] < edge < ends[row]]
            if len(ended) != 1:
                raise measure.MeasurementError(f"row {row}: {len(ended)} ends of the share phase, not one")
            mean = 0.5 * (measure.value_at(time, column, starts[row]) + measure.value_at(time, others, starts[row]))
            print(f"row {row}: share ends {(ended[0] - starts[row]) * 1e6:.2f} us into the row, column "
                  f"{measure.value_at(time, column, ended[0]):.4f} V, group B {measure.value_at(time, others, ended[0]):.4f} V, "
                  f"share line {measure.value_at(time, table['v(csh)'], ended[0]):.4f} V, groups' mean {mean:.4f} V")
    level_error = max(abs(error) for error in errors)

    # Time the two steps from the clock edge that starts the row
    times = []
    for row in STEPS:
        seconds, valid = measure.settling(time, column, starts[row], ends[row], design[CODES[row - 1]], design[CODES[row]])
        if not valid:
            raise measure.MeasurementError(f"row {row}: column not settled to code {CODES[row]} within the row")
        times.append(seconds)
        print(f"row {row} code {CODES[row - 1]} to {CODES[row]}: settling {seconds * 1e6:.3f} us")

    # Take each row's supply charge above the current that ended the row before it
    def charge(row):
        quiescent = measure.mean(time, supply, starts[row] - QUIESCENT_WINDOW, starts[row])
        return measure.integral(time, supply, starts[row], ends[row]) - quiescent * (ends[row] - starts[row])

    shared, unshared, static = charge(SAVING_ON), charge(SAVING_OFF), charge(STATIC)
    if unshared <= 0:
        raise measure.MeasurementError(f"the flipping row without sharing drew {unshared * 1e9:.3f} nC above quiescent")
    saving = 1 - shared / unshared
    print(f"flipping row: {unshared * 1e9:.3f} nC without sharing, {shared * 1e9:.3f} nC with it")
    print(f"row with no flip, shared: {static * 1e9:.3f} nC above quiescent")

    print(f"ts_us = {max(times) * 1e6:.4f}")
    print(f"level_error_mv = {level_error * 1e3:.4f}")
    print(f"saving_pct = {saving * 100:.2f}")
    print(f"cost_nc = {static * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasurementError as error:
        print(f"share_post: {error}", file=sys.stderr)
        sys.exit(1)
