#!/usr/bin/env python3
"""Plot the model's settling time of every code"""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMITS = {"fast": 20.0, "low_power": 45.0}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="codes.txt from tools/model_records.py")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    # Read the rows, leaving out the zero steps
    rows = {}
    with open(args.table) as handle:
        next(handle)
        for line in handle:
            mode, start, code, level, settled, _ = line.split()
            if abs(float(level) - float(start)) > 1e-9:
                rows.setdefault((mode, start), []).append((int(code), float(settled)))
    print(f"plot_records: {sum(len(v) for v in rows.values())} rows from {args.table}")

    # Draw one panel for each range
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    for axis, mode in zip(axes, ("fast", "low_power")):
        for start, marker in (("0.300", "o"), ("2.700", "s")):
            codes, times = zip(*rows[(mode, start)])
            axis.plot(codes, times, marker=marker, markersize=3, linewidth=0.8, label=f"from {float(start):.1f} V")
        axis.axhline(LIMITS[mode], color="red", linewidth=0.8, linestyle="--", label="limit")
        axis.set_title("fast range" if mode == "fast" else "low-power range")
        axis.set_xlabel("code")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("settling to 0.2 % (us)")
    axes[1].legend(loc="lower right", fontsize=8)
    figure.suptitle("Model, tt, 132 columns", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_records: wrote {args.png}")


if __name__ == "__main__":
    main()
