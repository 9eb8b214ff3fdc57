#!/usr/bin/env python3
"""Plot the column and tap waveforms of a settle run"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import humlad_measure as measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="settle.txt written by the settle bench")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="Settle bench, fast range, 132 columns")
    args = parser.parse_args()

    columns = ["time", "v(clk)", "v(colfar)", "v(col)", "v(t26)", "v(t37)"]
    table = measure.read_table(args.table, columns)
    time = [t * 1e6 for t in table["time"]]
    print(f"plot_settle: {len(time)} samples from {args.table}")

    # Draw the column and the two measured taps
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    axis.plot(time, table["v(colfar)"], label="column, far end", linewidth=1.4)
    axis.plot(time, table["v(col)"], label="COL", linewidth=0.8)
    axis.plot(time, table["v(t26)"], label="T26", linewidth=0.8)
    axis.plot(time, table["v(t37)"], label="T37", linewidth=0.8)

    # Mark the loading clock edges
    for edge in measure.rising_edges(table["time"], table["v(clk)"], 0.5):
        axis.axvline(edge * 1e6, color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(args.title)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_settle: wrote {args.png}")


if __name__ == "__main__":
    main()
