#!/usr/bin/env python3
"""Phase margin of each buffer in place"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import humlad_measure as measure

DRIVE_TAPS = [0, 1, 4, 8, 14, 20, 32, 43, 49, 55, 59, 62, 63]


def main(folder):
    margins = []
    for buffer, tap in enumerate(DRIVE_TAPS):
        frequency, loop = measure.read_complex(os.path.join(folder, f"loop{buffer}.txt"))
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
