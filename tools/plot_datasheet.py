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
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import humlad_measure as measure  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import share_post  # noqa: E402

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


def save(figure, png):
    """Write a finished figure."""
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_datasheet: wrote {png}")


def panel(axis, title, xlabel=None, ylabel=None):
    """Title, axis labels and grid of one panel of a waveform plot."""
    axis.set_title(title)
    if xlabel:
        axis.set_xlabel(xlabel)
    if ylabel:
        axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.3)


def corner_curves(rows, row, key, count, limit, xlabel, ylabel, ylim, png, log_x=False):
    """One figure of a row against a setting, a curve for each corner, a panel for each range."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100, sharey=True)
    for axis, (fast, title) in zip(axes, RANGES):
        for corner in CORNERS:
            points = sorted((int(float(s[key])), v) for r, c, s, v in rows
                            if r == row and c == corner and float(s["fast"]) == fast)
            if len(points) != count:
                raise ValueError(f"{len(points)} {row} values at {corner}, fast={fast}, not {count}")
            axis.plot(*zip(*points), marker="o", markersize=3, linewidth=0.8, label=corner)
        axis.axhline(limit, color="red", linewidth=0.8, linestyle="--", label="limit")
        if log_x:
            axis.set_xscale("log")
        else:
            axis.xaxis.set_major_locator(MaxNLocator(integer=True))
        axis.set_title(title)
        axis.set_xlabel(xlabel)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel(ylabel)
    axes[0].set_ylim(*ylim)
    axes[1].legend(fontsize=8, ncol=2)
    save(figure, png)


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
        panel(axis, title, xlabel="time (us)")
    axes[0].set_ylabel("voltage (V)")
    axes[1].legend(fontsize=8, loc="upper right")
    save(figure, png)


def share(spec, png):
    """Both column groups and the share line through the share bench's rows at tt, a panel for each range."""
    table = measure.read_table(os.path.join(spec, "model", "tt", "share", "share.txt"),
                               ["time", "v(clk)", "v(load)", "v(colfar)", "v(bcolfar)", "v(csh)"])
    # The share run's own row starts, rows and ranges, as its figures take them
    starts = share_post.row_starts(table["time"], table["v(clk)"], table["v(load)"], max(table["v(load)"]))
    split = starts[share_post.LOW_POWER_FROM]
    spans = [(0.0, split, f"fast range, rows 0 to {share_post.LOW_POWER_FROM - 1}"),
             (split, table["time"][-1], f"low-power range, rows {share_post.LOW_POWER_FROM} to {len(starts) - 1}")]
    figure, axes = plt.subplots(2, 1, figsize=(9, 5.6), dpi=100, sharey=True)
    for axis, (begin, end, title) in zip(axes, spans):
        inside = [k for k, t in enumerate(table["time"]) if begin <= t <= end]
        time = [table["time"][k] * 1e6 for k in inside]
        axis.plot(time, [table["v(colfar)"][k] for k in inside], linewidth=1.2, label="group A, drawn column's far end")
        axis.plot(time, [table["v(bcolfar)"][k] for k in inside], linewidth=1.0, label="group B, far end")
        axis.plot(time, [table["v(csh)"][k] for k in inside], linewidth=0.6, label="CSH")
        for edge, shared in zip(starts[1:], share_post.SHARED[1:]):
            if begin <= edge <= end:
                axis.axvline(edge * 1e6, color="grey", linewidth=0.6, linestyle="-" if shared else ":")
        panel(axis, title, ylabel="voltage (V)")
    axes[1].set_xlabel("time (us); solid lines start rows with a share, dotted lines rows without")
    axes[0].legend(fontsize=8, loc="upper right")
    save(figure, png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/humlad.toml")
    parser.add_argument("folder", help="folder for the pictures")
    args = parser.parse_args()

    rows = read_values(os.path.join(args.spec, "values.csv"))
    print(f"plot_datasheet: {len(rows)} values from {args.spec}")
    settle(args.spec, os.path.join(args.folder, "datasheet_settle.png"))
    share(args.spec, os.path.join(args.folder, "datasheet_share.png"))
    corner_curves(rows, "tap_error", "sample", 20, 15, "mismatch sample", "largest tap error (mV)", (0, 16),
                  os.path.join(args.folder, "datasheet_tap_error.png"))
    corner_curves(rows, "phase_margin", "ncol", 3, 45, "columns on the tap", "smallest phase margin (deg)", (40, 90),
                  os.path.join(args.folder, "datasheet_phase_margin.png"), log_x=True)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, measure.MeasurementError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
