#!/usr/bin/env python3
"""Plot every code's settling on transistors, with the model beside it"""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMITS = {"fast": 20.0, "low_power": 45.0}
STARTS = {"63": "from 0.3 V", "0": "from 2.7 V"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="codes.csv from tools/codes_table.py")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    # The measured steps, those from the sequence's start code
    rows = {}
    with open(args.table) as handle:
        for row in csv.DictReader(handle):
            if row["from"] == row["start"]:
                key = (row["corner"], row["range"], row["start"])
                rows.setdefault(key, []).append((int(row["code"]), float(row["ts_spice_us"]), float(row["ts_model_us"])))
    if not rows:
        raise SystemExit(f"plot_codes: no rows in {args.table}")
    print(f"plot_codes: {sum(len(v) for v in rows.values())} steps from {args.table}")

    # One panel for each range and start, both corners in each
    figure, axes = plt.subplots(2, 2, figsize=(10, 6.4), dpi=100, sharex=True)
    for column, mode in enumerate(("fast", "low_power")):
        for line, start in enumerate(("63", "0")):
            axis = axes[line][column]
            for corner, colour in (("tt", "tab:blue"), ("ss_hot", "tab:red")):
                picked = sorted(rows.get((corner, mode, start), []))
                if not picked:
                    continue
                codes, spice, model = zip(*picked)
                axis.plot(codes, spice, color=colour, marker="o", markersize=2.5, linewidth=0.9,
                          label=f"{corner}, transistors")
                axis.plot(codes, model, color=colour, linestyle="--", linewidth=0.9, label=f"{corner}, model")
            axis.axhline(LIMITS[mode], color="black", linewidth=0.8, linestyle=":", label="limit")
            axis.set_title(f"{'fast' if mode == 'fast' else 'low-power'} range, {STARTS[start]}", fontsize=10)
            axis.grid(True, linewidth=0.3)
            axis.set_ylim(0, LIMITS[mode] * 1.05)
            if line == 1:
                axis.set_xlabel("code")
            if column == 0:
                axis.set_ylabel("settling to 0.2 % (us)")
    axes[0][0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Settling of every code, 132 columns at the far end", fontsize=11)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_codes: wrote {args.png}")


if __name__ == "__main__":
    main()
