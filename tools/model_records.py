#!/usr/bin/env python3
"""Settle every code in the real-number model"""

import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "humlad_model_rows"
SOURCES = ["model/humlad_model.sv", "bench/model/rows_tb.sv"]


def read_parameters(path):
    """Model parameters as the model bench wrote them, one 'NAME value' a line."""
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: not 'NAME value'")
            parameters[fields[0]] = float(fields[1])
    if not parameters:
        raise ValueError(f"{path}: no parameters")
    return parameters


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_parameters.txt from a model bench run")
    parser.add_argument("folder", help="folder for the compiled model and codes.txt")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)

    # Compile the model with the bench's parameters
    parameters = read_parameters(args.parameters)
    binary = os.path.join(args.folder, "codes.vvp")
    command = ["iverilog", "-g2012", "-o", binary, "-s", TOP]
    command += [f"-P{TOP}.{key}={value!r}" for key, value in parameters.items()] + [f"-P{TOP}.ALL_CODES=1"]
    command += [os.path.join(ROOT, name) for name in SOURCES]
    print("model_records: compiling with " + ", ".join(f"{k}={v:.4g}" for k, v in parameters.items()), flush=True)
    subprocess.run(command, check=True)

    # Run every code from both ends, in both ranges
    print("model_records: running 256 rows", flush=True)
    result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    rows = [line for line in result.stdout.splitlines() if line.split() and line.split()[0] in ("range", "fast", "low_power")]
    if len(rows) != 257:
        raise ValueError(f"{len(rows) - 1} rows from the model, not 256")
    with open(os.path.join(args.folder, "codes.txt"), "w") as handle:
        handle.write("\n".join(rows) + "\n")

    # Report the slowest code of each range and start
    for mode in ("fast", "low_power"):
        for start in ("0.300", "2.700"):
            picked = [row.split() for row in rows[1:] if row.split()[0] == mode and row.split()[1] == start]
            worst = max(picked, key=lambda fields: float(fields[4]))
            print(f"model_records: {mode}, from {start} V: slowest code {worst[2]}, {float(worst[4]):.2f} us")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
