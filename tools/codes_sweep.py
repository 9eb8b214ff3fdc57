#!/usr/bin/env python3
"""Every code on transistors: one part of the sweep at one corner and range

Run by `make codes` as the codes bench of signoff/humlad_codes.toml, with the
settings fast (range), start (the code of the level that each row starts from)
and part (which half of the 64 codes). The rows alternate between the start
code and each code of the part, so that every measured step starts from the
column and string settled at 0.3 V (code 63) or 2.7 V (code 0). The steps back
to the start code are measured too, as steps to an end code.
"""

import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import humlad_measure as measure  # noqa: E402
import model as bench  # noqa: E402

# Rows long enough for the slowest code at ss_hot to settle and hold its level
ROW = {1: 30e-6, 0: 45e-6}
FIRST_ROW = 40e-6
PARTS = 2
COLUMNS = ["range", "start", "from", "code", "step_v", "ts_us", "valid", "overshoot_pct", "error_mv"]


def setting(name):
    """A sweep setting that the sign-off passes as SIGNOFF_<NAME>."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise measure.MeasurementError(f"SIGNOFF_{name.upper()} is not set")
    return int(float(value))


def sequence(start, part):
    """Start code, then each code of the part with the start code between them."""
    if start not in (0, 63) or not 0 <= part < PARTS:
        raise measure.MeasurementError(f"no sequence from code {start}, part {part}")
    size = 64 // PARTS
    codes = [start]
    for code in range(part * size, (part + 1) * size):
        if code != start:
            codes += [code, start]
    return codes


def main(folder):
    fast, start, part = setting("fast"), setting("start"), setting("part")
    codes = sequence(start, part)
    rows = bench.transistor_rows(folder, "rows", fast, codes, FIRST_ROW, ROW[fast])
    path = os.path.join(folder, "codes.csv")
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{'fast' if fast else 'low_power'},{start},{row['from']},{row['code']},{row['step']:.5f},"
                         f"{row['seconds'] * 1e6:.4f},{int(row['valid'])},{row['overshoot'] * 100:.3f},"
                         f"{row['error'] * 1e3:.3f}\n")
            print(f"codes: {row['from']} to {row['code']}: {row['seconds'] * 1e6:.3f} us"
                  f"{'' if row['valid'] else ' (not settled)'}, overshoot {row['overshoot'] * 100:.2f} %")
    measured = [row for row in rows if row["from"] == start]
    print(f"rows = {len(measured)}")
    print(f"unsettled = {sum(not row['valid'] for row in rows)}")
    print(f"ts_worst_us = {max(row['seconds'] for row in measured) * 1e6:.4f}")


if __name__ == "__main__":
    bench.run_command(main, "codes_sweep")
