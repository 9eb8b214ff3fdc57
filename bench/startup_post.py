#!/usr/bin/env python3
"""Start-up time of the bias in both ranges"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import humlad_measure as measure

RANGES = {"fast": ("vsf", 2.75e-6), "low-power": ("vsl", 1.25e-6)}
LEGS = [f"n{k}" for k in range(6)] + [f"p{k}" for k in range(7)]


def main(folder):
    names = [f"i({prefix}_{leg})" for prefix, _ in RANGES.values() for leg in LEGS]
    table = measure.read_table(os.path.join(folder, "startup.txt"), ["time", "v(vdd)"] + names)
    times = []
    for label, (prefix, current) in RANGES.items():
        legs = {leg: table[f"i({prefix}_{leg})"] for leg in LEGS}
        seconds, valid = measure.startup(table["time"], table["v(vdd)"], legs, {leg: current for leg in LEGS})
        finals = [values[-1] * 1e6 for values in legs.values()]
        note = "" if valid else " (leg currents not within 30 % of design: run length)"
        print(f"{label} range: legs end at {min(finals):.3f} to {max(finals):.3f} uA, start-up {seconds * 1e6:.3f} us{note}")
        times.append(seconds)
    print(f"time_us = {max(times) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasurementError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
