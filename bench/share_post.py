#!/usr/bin/env python3
"""Figures of the share bench"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import humlad_measure as measure

# Group A's code and the share bit of each row, as the deck loads them; row 0 is
# the state from reset. Rows 0 to 6 run in the fast range, rows 7 to 12 in the
# low-power range.
CODES = [63, 63, 0, 37, 0, 63, 26, 63, 0, 37, 0, 63, 26]
SHARED = [False, True, False, True, False, True, True,
          False, False, True, False, True, True]
# The first row in the low-power range
LOW_POWER_FROM = 7
RANGES = {
    # the specification's two steps; the two rows of a full-swing flip, with and without
    # a share (0 to 63 and 63 to 0, which draw the same charge, see bench/share.sp); the
    # first measured row
    "fast": {"steps": (6, 3), "saving": (5, 2), "first": 1},
    "lp": {"steps": (12, 9), "saving": (11, 8), "first": 8},
}
# The row on which no polarity flips, shared, in the fast range. The same row
# without a share moves no column and draws nothing above the quiescent current.
STATIC = 1
# Supply current before a row, taken over the last part of the row before it
QUIESCENT_WINDOW = 2e-6
THRESHOLD = 0.5
SETTLED = ["v(colfar)", "v(bcolfar)"]
DRIFT_SHARE = 0.1
# The shared levels are read this long before the share output falls, ahead of the
# switches' own turn-off charge on the 2 pF share line
BEFORE_SHARE_END = 20e-9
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


def measure_share(folder):
    """The share run's figures, with each range's steps as (from, code, seconds)."""
    table = measure.read_table(os.path.join(folder, "share.txt"), COLUMNS)
    time = table["time"]
    column, others = table["v(colfar)"], table["v(bcolfar)"]
    supply = [-current for current in table["i(vdd)"]]
    design = measure.design_voltages()
    vddl = max(table["v(load)"])

    starts = row_starts(time, table["v(clk)"], table["v(load)"], vddl)
    ends = starts[1:] + [time[-1]]
    share_ends = measure.rising_edges(time, [-value for value in table["v(share)"]], -THRESHOLD * vddl)

    # Hold the state before each range's first measured row, as the settle bench does
    for name, plan in RANGES.items():
        first = plan["first"]
        limit = DRIFT_SHARE * measure.SETTLE_BAND * min(abs(design[CODES[row]] - design[CODES[row - 1]])
                                                        for row in plan["steps"])
        before = {key: [value for t, value in zip(time, table[key]) if t <= starts[first]]
                  for key in ["time"] + SETTLED}
        _, drift, moving = measure.settled_state(before, SETTLED, limit=limit)
        print(f"{name}: drift over the 10 us before row {first}: {drift * 1e6:.3f} uV on {moving} "
              f"(at most {limit * 1e6:.0f} uV)")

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
        ended = [edge for edge in share_ends if starts[row] < edge < ends[row]]
        if len(ended) != int(SHARED[row]):
            raise measure.MeasurementError(f"row {row}: {len(ended)} ends of the share phase, not {int(SHARED[row])}")
        if SHARED[row]:
            read = ended[0] - BEFORE_SHARE_END
            mean = 0.5 * (measure.value_at(time, column, starts[row]) + measure.value_at(time, others, starts[row]))
            print(f"row {row}: share ends {(ended[0] - starts[row]) * 1e6:.2f} us into the row; 20 ns before, column "
                  f"{measure.value_at(time, column, read):.4f} V, group B {measure.value_at(time, others, read):.4f} V, "
                  f"share line {measure.value_at(time, table['v(csh)'], read):.4f} V, groups' mean {mean:.4f} V")
    level_error = max(abs(error) for error in errors)

    # Take each row's supply charge above the current that ended the row before it
    def charge(row):
        quiescent = measure.mean(time, supply, starts[row] - QUIESCENT_WINDOW, starts[row])
        return measure.integral(time, supply, starts[row], ends[row]) - quiescent * (ends[row] - starts[row])

    figures = {"level_error_mv": level_error * 1e3}
    for name, plan in RANGES.items():
        # Time the two steps from the clock edge that starts the row
        times = []
        steps = []
        for row in plan["steps"]:
            seconds, valid = measure.settling(time, column, starts[row], ends[row], design[CODES[row - 1]],
                                              design[CODES[row]])
            if not valid:
                raise measure.MeasurementError(f"row {row}: column not settled to code {CODES[row]} within the row")
            times.append(seconds)
            steps.append((CODES[row - 1], CODES[row], seconds))
            print(f"{name}: row {row} code {CODES[row - 1]} to {CODES[row]}: settling {seconds * 1e6:.3f} us")
        figures[f"ts_{name}_us"] = max(times) * 1e6
        figures[f"steps_{name}"] = steps

        shared_row, unshared_row = plan["saving"]
        shared, unshared = charge(shared_row), charge(unshared_row)
        if unshared <= 0:
            raise measure.MeasurementError(f"row {unshared_row}: the flipping row without sharing drew "
                                           f"{unshared * 1e9:.3f} nC above quiescent")
        saving = 1 - shared / unshared
        print(f"{name}: flipping row {unshared * 1e9:.3f} nC without sharing (row {unshared_row}), "
              f"{shared * 1e9:.3f} nC with it (row {shared_row})")
        figures[f"saving_{name}_pct"] = saving * 100

    static = charge(STATIC)
    print(f"fast: row {STATIC} with no flip, shared: {static * 1e9:.3f} nC above quiescent")
    figures["cost_nc"] = static * 1e9
    figures["saving_pct"] = min(figures["saving_fast_pct"], figures["saving_lp_pct"])
    return figures


def report(figures, prefix=""):
    """Print the figures as the sign-off reads them."""
    for name, form in [("ts_fast_us", ".4f"), ("ts_lp_us", ".4f"), ("saving_fast_pct", ".2f"), ("saving_lp_pct", ".2f"),
                       ("saving_pct", ".2f"), ("level_error_mv", ".4f"), ("cost_nc", ".4f")]:
        print(f"{prefix}{name} = {figures[name]:{form}}")


def main(folder):
    report(measure_share(folder))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasurementError as error:
        print(f"share_post: {error}", file=sys.stderr)
        sys.exit(1)
