#!/usr/bin/env python3
"""Time of each bench at each corner, from a sign-off run's folders"""

import os
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_bcs", "ff_hot_low", "ff_wcs"]


def corner_of(folder):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            return corner
    return None


def main(spec):
    if not os.path.isdir(spec):
        print(f"run_times: no run folder {spec}", file=sys.stderr)
        return 1
    table = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            # Time a deck from its netlist to its log, and a command bench from its command line
            deck, log = os.path.join(path, run, "run.sp"), os.path.join(path, run, "run.log")
            if not os.path.exists(deck):
                deck, log = os.path.join(path, run, "command.log.cmd"), os.path.join(path, run, "command.log")
            corner = corner_of(run) or run
            if not os.path.exists(deck) or not os.path.exists(log):
                continue
            seconds = os.path.getmtime(log) - os.path.getmtime(deck)
            runs, total, longest = table.get((bench, corner), (0, 0.0, 0.0))
            table[(bench, corner)] = (runs + 1, total + seconds, max(longest, seconds))
    if not table:
        print(f"run_times: no runs under {spec}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'corner':<8} {'runs':>5} {'total s':>9} {'longest s':>10}")
    grand = 0.0
    for (bench, corner), (runs, total, longest) in sorted(table.items()):
        grand += total
        print(f"{bench:<12} {corner:<8} {runs:>5} {total:>9.0f} {longest:>10.0f}")
    print(f"{'all':<12} {'':<8} {'':>5} {grand:>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/humlad/spec"))
