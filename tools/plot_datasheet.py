#!/usr/bin/env python3
"""Draw the datasheet's curves from a sign-off run"""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import humlad_measure as measure  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RANGES = [(1, "fast range"), (0, "low-power range")]


def read_values(path):
    """Rows of values.csv as (row, corner, settings, value)."""
    rows = []
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            words = entry["where"].split()
            settings = dict(re.findall(r"(\w+)=([-\w.]+)", entry["where"]))
            sample = re.search(r"sample (\d+)", entry["where"])
            if sample:
                settings["sample"] = sample.group(1)
            rows.append((entry["row"], words[0], settings, float(entry["value"])))
    if not rows:
        raise ValueError(f"{path}: no values")
    return rows


def tap_error(rows, png):
    """Tap error of each mismatch sample, every corner, both ranges."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100, sharey=True)
    for axis, (fast, title) in zip(axes, RANGES):
        for corner in CORNERS:
            points = sorted((int(s["sample"]), v) for r, c, s, v in rows
                            if r == "tap_error" and c == corner and float(s["fast"]) == fast)
            if not points:
                raise ValueError(f"no tap_error values at {corner}, fast={fast}")
            axis.plot(*zip(*points), marker="o", markersize=3, linewidth=0.8, label=corner)
        axis.axhline(15, color="red", linewidth=0.8, linestyle="--", label="limit")
        axis.set_title(title)
        axis.set_xlabel("mismatch sample")
        axis.set_xticks(range(0, 21, 5))
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("largest tap error (mV)")
    axes[0].set_ylim(0, 16)
    axes[1].legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_datasheet: wrote {png}")


def phase_margin(rows, png):
    """Smallest phase margin of the 13 buffers against the columns on a tap."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100, sharey=True)
    for axis, (fast, title) in zip(axes, RANGES):
        for corner in CORNERS:
            points = sorted((int(float(s["ncol"])), v) for r, c, s, v in rows
                            if r == "phase_margin" and c == corner and float(s["fast"]) == fast)
            if len(points) != 3:
                raise ValueError(f"{len(points)} phase margins at {corner}, fast={fast}, not 3")
            axis.plot(*zip(*points), marker="o", markersize=4, linewidth=0.8, label=corner)
        axis.axhline(45, color="red", linewidth=0.8, linestyle="--", label="limit")
        axis.set_xscale("log")
        axis.set_title(title)
        axis.set_xlabel("columns on the tap")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("smallest phase margin (deg)")
    axes[0].set_ylim(40, 90)
    axes[1].legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_datasheet: wrote {png}")


def settle(spec, png):
    """Column at the far end through the bench's rows, both ranges at tt."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100, sharey=True)
    for axis, (fast, title) in zip(axes, RANGES):
        table = measure.read_table(os.path.join(spec, "settle", f"tt_fast_{fast}", "settle.txt"),
                                   ["time", "v(clk)", "v(colfar)", "v(t26)", "v(t37)"])
        time = [t * 1e6 for t in table["time"]]
        axis.plot(time, table["v(colfar)"], linewidth=1.2, label="column, far end")
        axis.plot(time, table["v(t26)"], linewidth=0.7, label="T26")
        axis.plot(time, table["v(t37)"], linewidth=0.7, label="T37")
        for edge in measure.rising_edges(table["time"], table["v(clk)"], 0.5):
            axis.axvline(edge * 1e6, color="grey", linewidth=0.5, linestyle=":")
        axis.set_title(title)
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[1].legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_datasheet: wrote {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/humlad.toml")
    parser.add_argument("folder", help="folder for the pictures")
    args = parser.parse_args()

    rows = read_values(os.path.join(args.spec, "values.csv"))
    print(f"plot_datasheet: {len(rows)} values from {args.spec}")
    settle(args.spec, os.path.join(args.folder, "datasheet_settle.png"))
    tap_error(rows, os.path.join(args.folder, "datasheet_tap_error.png"))
    phase_margin(rows, os.path.join(args.folder, "datasheet_phase_margin.png"))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, measure.MeasurementError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
