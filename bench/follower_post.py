#!/usr/bin/env python3
"""Phase margin of a drive-point buffer with its bias"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import humlad_measure as measure

COLUMNS = 132


def main(folder):
    names = ["v(tap)"]
    tap = "T63" if float(os.environ.get("SIGNOFF_PMOS_INPUT", "0")) > 0.5 else "T0"

    # Settled state and the AC operating point
    table = measure.read_table(os.path.join(folder, "settled.txt"), ["time"] + names)
    settled, drift, _ = measure.settled_state(table, names)
    point = measure.read_point(os.path.join(folder, "op.txt"), names)
    difference, _ = measure.largest_difference(point, settled)
    if abs(difference) > measure.OPERATING_POINT_MATCH:
        raise measure.MeasurementError(f"operating point of {tap} is {difference * 1e3:+.3f} mV from the settled state")
    print(f"{tap} settled at {settled['v(tap)']:.4f} V, drift {drift * 1e6:.3f} uV, operating point within {abs(difference) * 1e3:.4f} mV")

    # Hold the column load to the whole row
    frequency, admittance = measure.read_complex(os.path.join(folder, "load.txt"))
    load = measure.column_load(frequency, admittance)
    expected = COLUMNS * measure.COLUMN_CAPACITANCE
    if abs(load / expected - 1) > measure.COLUMN_LOAD_MATCH:
        raise measure.MeasurementError(f"column load is {load * 1e12:.1f} pF, not {COLUMNS} x 20 pF within 5 %")
    print(f"column load {load * 1e12:.2f} pF, {COLUMNS} x 20 pF {load / expected - 1:+.2%}")

    frequency, loop = measure.read_complex(os.path.join(folder, "loop.txt"))
    margin, unity = measure.phase_margin(frequency, loop)
    print(f"phase margin {margin:.2f} deg at {unity / 1e3:.2f} kHz, DC loop gain {abs(loop[0]):.0f}")
    print(f"pm_deg = {margin:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasurementError as error:
        print(f"follower_post: {error}", file=sys.stderr)
        sys.exit(1)
