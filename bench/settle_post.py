#!/usr/bin/env python3
"""Settling and level figures of the settle bench"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import humlad_measure as measure

CODES = [63, 26, 0, 37]
CLOCK_THRESHOLD = 0.5
SETTLED = ["v(colfar)", "v(t26)", "v(t37)"]
DRIFT_SHARE = 0.1


def main(folder):
    table = measure.read_table(os.path.join(folder, "settle.txt"), ["time", "v(clk)"] + SETTLED)
    time, clock, column = table["time"], table["v(clk)"], table["v(colfar)"]
    design = measure.design_voltages()

    # Find the loading clock edges
    edges = measure.rising_edges(time, clock, CLOCK_THRESHOLD)
    if len(edges) != len(CODES):
        raise measure.MeasurementError(f"{len(edges)} clock edges, not {len(CODES)}")
    ends = edges[1:] + [time[-1]]

    # Hold the state before the first measured row to a tenth of that row's band
    # A slower drift than that moves no settling time, and a run can't settle
    # a macro whose buffers recover slowly to the taps bench's 10 uV.
    limit = DRIFT_SHARE * measure.SETTLE_BAND * abs(design[CODES[1]] - design[CODES[0]])
    before = {name: [value for t, value in zip(time, table[name]) if t <= edges[1]] for name in table}
    _, drift, moving = measure.settled_state(before, SETTLED, limit=limit)
    print(f"drift over the 10 us before row 1: {drift * 1e6:.3f} uV on {moving} (at most {limit * 1e6:.0f} uV)")

    # Measure each row against its design voltage
    errors, times = [], {}
    for row, code in enumerate(CODES):
        final = measure.value_at(time, column, ends[row])
        error = final - design[code]
        errors.append(error)
        print(f"row {row} code {code}: column {final:.5f} V, design {design[code]:.5f} V, error {error * 1e3:+.2f} mV")
        if row == 0:
            continue
        previous = design[CODES[row - 1]]
        if previous == design[code]:
            continue
        seconds, valid = measure.settling(time, column, edges[row], ends[row], previous, design[code])
        times[code] = seconds
        note = "" if valid else " (not settled to the design voltage: row length)"
        print(f"row {row} code {code}: settling {seconds * 1e6:.3f} us{note}")

    rise, fall = times[26], times[37]
    print(f"ts_rise_us = {rise * 1e6:.4f}")
    print(f"ts_fall_us = {fall * 1e6:.4f}")
    print(f"ts_us = {max(rise, fall) * 1e6:.4f}")
    print(f"level_error_mv = {abs(measure.worst(errors)) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasurementError as error:
        print(f"settle_post: {error}", file=sys.stderr)
        sys.exit(1)
