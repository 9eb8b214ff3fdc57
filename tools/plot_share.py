#!/usr/bin/env python3
"""Plot both column groups and the share line of a share run"""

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
    parser.add_argument("table", help="share.txt written by the share bench")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="Share bench at tt, fast range, 66 + 66 columns")
    args = parser.parse_args()

    columns = ["time", "v(clk)", "v(load)", "v(share)", "v(colfar)", "v(bcolfar)", "v(csh)"]
    table = measure.read_table(args.table, columns)
    time = [t * 1e6 for t in table["time"]]
    print(f"plot_share: {len(time)} samples from {args.table}")

    # Draw both groups' far ends and the share line
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    axis.plot(time, table["v(colfar)"], label="group A, drawn column's far end", linewidth=1.4)
    axis.plot(time, table["v(bcolfar)"], label="group B, far end", linewidth=1.0)
    axis.plot(time, table["v(csh)"], label="CSH", linewidth=0.6)

    # Mark the loading clock edges, solid where the row shares
    threshold = 0.5 * max(table["v(load)"])
    for edge in measure.rising_edges(table["time"], table["v(clk)"], threshold):
        if measure.value_at(table["time"], table["v(load)"], edge) > threshold:
            shared = measure.value_at(table["time"], table["v(share)"], edge + 0.5e-6) > threshold
            axis.axvline(edge * 1e6, color="grey", linewidth=0.6, linestyle="-" if shared else ":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(args.title)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_share: wrote {args.png}")


if __name__ == "__main__":
    main()
