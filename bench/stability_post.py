#!/usr/bin/env python3
"""Phase margin of each buffer in place"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import humlad_measure as measure

DRIVE_TAPS = [0, 1, 4, 8, 14, 20, 32, 43, 49, 55, 59, 62, 63]


def main(folder):
    names = [f"v(t{tap})" for tap in DRIVE_TAPS]
    try:
        count = float(os.environ["SIGNOFF_NCOL"])
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError("SIGNOFF_NCOL does not give the number of columns") from error
    if count < 1 or count != int(count):
        raise measure.MeasurementError(f"SIGNOFF_NCOL of {count:g} is not a whole number of columns")
    columns = int(count)
    expected = columns * measure.COLUMN_CAPACITANCE

    # Settled state of the drive points
    table = measure.read_table(os.path.join(folder, "settled.txt"), ["time"] + names)
    settled, drift, moving = measure.settled_state(table, names)
    print(f"settled state: largest drift over the last 10 us {drift * 1e6:.3f} uV on {moving}")

    margins = []
    for buffer, tap in enumerate(DRIVE_TAPS):
        # Hold each loop's operating point to the settled state
        point = measure.read_point(os.path.join(folder, f"op{tap}.txt"), names + ["v(colfar)"])
        difference, name = measure.largest_difference(point, settled)
        if abs(difference) > measure.OPERATING_POINT_MATCH:
            raise measure.MeasurementError(f"operating point of buffer {buffer} on T{tap} is {difference * 1e3:+.3f} mV "
                                           f"from the settled state on {name}, so it has not settled")

        # Hold the column, which carries no DC current, to the selected tap
        column = point["v(colfar)"] - point[f"v(t{tap})"]
        if abs(column) > measure.COLUMN_SELECT_MATCH:
            raise measure.MeasurementError(f"column of buffer {buffer} sits {column * 1e3:+.3f} mV from T{tap}, "
                                           f"so the channel does not select it")
        print(f"buffer {buffer} on T{tap}: operating point within {abs(difference) * 1e3:.4f} mV of the settled state, "
              f"column {column * 1e3:+.3f} mV from the tap")

        # Hold the tap's column load to ncol columns
        frequency, admittance = measure.read_complex(os.path.join(folder, f"load{tap}.txt"))
        load = measure.column_load(frequency, admittance)
        if abs(load / expected - 1) > measure.COLUMN_LOAD_MATCH:
            raise measure.MeasurementError(f"column load on T{tap} is {load * 1e12:.1f} pF, "
                                           f"not {columns} x 20 pF within 5 %")
        print(f"buffer {buffer} on T{tap}: column load {load * 1e12:.2f} pF, {columns} x 20 pF {load / expected - 1:+.2%}")

        frequency, loop = measure.read_complex(os.path.join(folder, f"loop{tap}.txt"))
        margin, unity = measure.phase_margin(frequency, loop)
        margins.append(margin)
        print(f"buffer {buffer} on T{tap}: phase margin {margin:.2f} deg at {unity / 1e3:.2f} kHz, "
              f"DC loop gain {abs(loop[0]):.0f}")
    print(f"pm_deg = {min(margins):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasurementError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        sys.exit(1)
