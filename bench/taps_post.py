#!/usr/bin/env python3
"""Error of every tap against its design voltage"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import humlad_measure as measure

DRIVE_TAPS = [0, 1, 4, 8, 14, 20, 32, 43, 49, 55, 59, 62, 63]


def main(folder):
    names = [f"v(t{tap})" for tap in range(64)]
    table = measure.read_table(os.path.join(folder, "taps.txt"), ["time"] + names)
    point, drift, moving = measure.settled_state(table, names)
    print(f"largest drift over the last 10 us: {drift * 1e6:.3f} uV on {moving}")
    design = measure.design_voltages()
    errors = []
    for tap, name in enumerate(names):
        error = point[name] - design[tap]
        errors.append(error)
        label = " drive point" if tap in DRIVE_TAPS else ""
        print(f"T{tap}: {point[name]:.5f} V, design {design[tap]:.5f} V, error {error * 1e3:+.3f} mV{label}")
    print(f"error_mv = {abs(measure.worst(errors)) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasurementError as error:
        print(f"taps_post: {error}", file=sys.stderr)
        sys.exit(1)
