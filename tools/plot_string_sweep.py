#!/usr/bin/env python3
"""Draw settling and supply current against string current"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["unit_ohm", "string_ua", "settle_tt_us", "settle_ss_hot_us", "iq_fast_ma", "iq_lp_ma"]


def read_sweep(path):
    """Rows of the sweep's table, by increasing string current."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 2 or not set(COLUMNS) <= set(rows[0]):
        raise ValueError(f"{path} needs two rows or more with {', '.join(COLUMNS)}")
    return sorted(({key: float(row[key]) for key in COLUMNS} for row in rows), key=lambda row: row["string_ua"])


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_string_sweep.py SWEEP.csv PNG", file=sys.stderr)
        return 2
    rows = read_sweep(arguments[0])
    current = [row["string_ua"] for row in rows]

    # Draw settling, both corners, with the stretch limit
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    for key, label in (("settle_ss_hot_us", "ss_hot"), ("settle_tt_us", "tt")):
        axes[0].plot(current, [row[key] for row in rows], marker="o", markersize=3, linewidth=0.8, label=label)
    axes[0].axhline(15, color="red", linewidth=0.8, linestyle="--", label="stretch limit")
    axes[0].set_title("fast-range settling, 132 columns")
    axes[0].set_ylabel("settling to 0.2 % (us)")

    # Draw supply current at tt, both ranges, with their limits
    for key, limit, label in (("iq_fast_ma", 1.0, "fast range"), ("iq_lp_ma", 0.6, "low-power range")):
        line, = axes[1].plot(current, [row[key] for row in rows], marker="o", markersize=3, linewidth=0.8, label=label)
        axes[1].axhline(limit, color=line.get_color(), linewidth=0.8, linestyle="--")
    axes[1].set_title("quiescent supply current at tt")
    axes[1].set_ylabel("current (mA)")

    # Label the unit of each point
    for row in rows:
        axes[0].annotate(f"{row['unit_ohm']:g}", (row["string_ua"], row["settle_ss_hot_us"]),
                         textcoords="offset points", xytext=(0, 4), ha="center", fontsize=7)
    for axis in axes:
        axis.set_xlabel("string current at tt (uA)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments[1])
    print(f"plot_string_sweep: wrote {arguments[1]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, OSError, KeyError) as error:
        print(f"plot_string_sweep: {error}", file=sys.stderr)
        sys.exit(1)
