#!/usr/bin/env python3
"""The model against the transistor sweep of every code

Reads the codes bench's runs (one folder a corner, range, start and part, each with
its codes.csv, header.spice and cells.spice), takes the model's block parameters at
each corner from the model bench's block decks on that corner's netlist, runs the same
row sequences on the model, and writes every row with both figures to a CSV table.
"""

import argparse
import concurrent.futures
import csv
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import codes_sweep  # noqa: E402
import humlad_measure as measure  # noqa: E402
import model as bench  # noqa: E402

RUN = re.compile(r"^(?P<corner>[a-z_]+?)_fast_(?P<fast>[01])\.0_part_(?P<part>\d)\.0_start_(?P<start>\d+)\.0$")
COLUMNS = ["corner", "range", "start", "from", "code", "step_v", "ts_spice_us", "ts_model_us", "error_pct",
           "overshoot_spice_pct", "overshoot_model_pct", "valid"]


def runs(folder):
    """The sweep's run folders by (corner, fast, part, start)."""
    found = {}
    for name in sorted(os.listdir(folder)):
        match = RUN.match(name)
        if match:
            key = (match["corner"], int(match["fast"]), int(match["part"]), int(match["start"]))
            found[key] = os.path.join(os.path.abspath(folder), name)
    if not found:
        raise measure.MeasurementError(f"no codes runs in {folder}")
    return found


def read_rows(path):
    """Transistor rows of one run, as codes_sweep.py wrote them."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(codes_sweep.COLUMNS) - set(rows[0]):
        raise measure.MeasurementError(f"{path} is not a codes table")
    return rows


def corner_parameters(folder, run):
    """Block parameters on the corner's netlist of one of its sweep runs."""
    os.environ["SIGNOFF_HEADER"] = os.path.join(run, "header.spice")
    os.environ["SIGNOFF_NETLIST"] = os.path.join(run, "cells.spice")
    os.makedirs(folder, exist_ok=True)
    return bench.block_parameters(folder)


def model_run(job):
    """One sequence of the sweep on the model."""
    folder, parameters, fast, start, part = job
    codes = codes_sweep.sequence(start, part)
    return bench.model_rows(folder, f"model_{fast}_{start}_{part}", parameters, fast, codes,
                            codes_sweep.FIRST_ROW, codes_sweep.ROW[fast])


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="the codes bench's run folder, spec/codes")
    parser.add_argument("out", help="folder for the block runs, the model runs and codes.csv")
    parser.add_argument("-j", "--jobs", type=int, default=8, help="model runs at once")
    parser.add_argument("--parameters", help="model_parameters.txt files by corner, as corner=path, comma-separated")
    parser.add_argument("--rst", help="reStructuredText table of every step to write")
    options = parser.parse_args(arguments)
    found = runs(options.sweep)
    out = os.path.abspath(options.out)

    given = dict(entry.split("=", 1) for entry in options.parameters.split(",")) if options.parameters else {}
    parameters = {}
    for corner in sorted({key[0] for key in found}):
        if corner in given:
            with open(given[corner]) as handle:
                parameters[corner] = {line.split()[0]: float(line.split()[1]) for line in handle if line.strip()}
        else:
            run = next(path for key, path in found.items() if key[0] == corner)
            parameters[corner] = corner_parameters(os.path.join(out, corner, "blocks"), run)

    jobs = {key: (os.path.join(out, key[0]), parameters[key[0]], key[1], key[3], key[2]) for key in found}
    with concurrent.futures.ProcessPoolExecutor(max_workers=options.jobs) as pool:
        results = dict(zip(jobs, pool.map(model_run, jobs.values())))

    table = []
    for key, path in sorted(found.items()):
        corner, fast, part, start = key
        spice = read_rows(os.path.join(path, "codes.csv"))
        model = results[key]
        if len(model) != len(spice):
            raise measure.MeasurementError(f"{len(model)} model rows against {len(spice)} in {path}")
        for m, s in zip(model, spice):
            if (m["from"], m["code"]) != (int(s["from"]), int(s["code"])):
                raise measure.MeasurementError(f"rows out of step in {path}")
            seconds = float(s["ts_us"]) * 1e-6
            table.append({"corner": corner, "range": s["range"], "start": start, "from": m["from"], "code": m["code"],
                          "step_v": float(s["step_v"]), "ts_spice_us": seconds * 1e6, "ts_model_us": m["seconds"] * 1e6,
                          "error_pct": (m["seconds"] - seconds) / seconds * 100,
                          "overshoot_spice_pct": float(s["overshoot_pct"]),
                          "overshoot_model_pct": m["overshoot"] * 100, "valid": int(s["valid"])})
    path = os.path.join(out, "codes.csv")
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in table:
            handle.write(",".join(f"{row[c]:.4f}" if isinstance(row[c], float) else str(row[c]) for c in COLUMNS) + "\n")
    print(f"codes_table: wrote {len(table)} rows to {path}")

    if options.rst:
        write_rst(options.rst, table)

    # The measured steps, those from the start code, summarised
    for corner in sorted(parameters):
        for label in ("fast", "low_power"):
            picked = [row for row in table if row["corner"] == corner and row["range"] == label
                      and row["from"] == row["start"]]
            worst = max(picked, key=lambda row: abs(row["error_pct"]))
            slow = max(picked, key=lambda row: row["ts_spice_us"])
            print(f"codes_table: {corner} {label}: {len(picked)} steps, model within {abs(worst['error_pct']):.1f} % "
                  f"(worst {worst['from']} to {worst['code']}), slowest on transistors {slow['from']} to {slow['code']} "
                  f"{slow['ts_spice_us']:.2f} us")
    return 0


def write_rst(path, table):
    """Every measured step at each corner and range: transistors, model and the model's error."""
    lines = [".. Written by tools/codes_table.py from a `make codes` run; not edited by hand.", ""]
    for corner in ("tt", "ss_hot"):
        for label, title in (("fast", "fast range"), ("low_power", "low-power range")):
            steps = {(row["start"], row["code"]): row for row in table
                     if row["corner"] == corner and row["range"] == label and row["from"] == row["start"]}
            if not steps:
                continue
            heading = f"{corner}, {title}"
            lines += [heading, "~" * len(heading), "",
                      ".. list-table:: Settling to 0.2 % in us, transistors and model, and the model's error",
                      "   :header-rows: 1", "",
                      "   * - code", "     - V", "     - from 0.3 V", "     - model", "     - error %",
                      "     - from 2.7 V", "     - model", "     - error %"]
            for code in range(64):
                cells = [str(code), f"{measure.design_voltages()[code]:.4f}"]
                for start in (63, 0):
                    row = steps.get((start, code))
                    if row is None:
                        cells += ["", "", ""]
                    else:
                        mark = "" if row["valid"] else " (not settled)"
                        cells += [f"{row['ts_spice_us']:.2f}{mark}", f"{row['ts_model_us']:.2f}", f"{row['error_pct']:+.1f}"]
                lines.append(f"   * - {cells[0]}")
                lines += [f"     - {cell}" for cell in cells[1:]]
            lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"codes_table: wrote {path}")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasurementError, OSError, ValueError) as error:
        print(f"codes_table: {error}", file=sys.stderr)
        sys.exit(1)
