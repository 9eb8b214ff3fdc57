#!/usr/bin/env python3
"""Settling against string current"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from compare_values import CompareError, read_values  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LADDER = os.path.join("build", "humlad_ladder.spice")

# Unit of 2 um rsil at typ from the kit's model: 3.465 Ohm a micrometre of
# body and 4.50 Ohm for its two heads
OHM_PER_UM = 3.4653
HEAD_OHM = 4.50
STRING_VOLTS = 2.4
STRING_UNITS = 192

SETTLE = ["signoff", "sim", "signoff/humlad.toml", "settle", "--corner", "tt,ss_hot", "--at", "fast=1", "-j", "1"]
IQ = ["signoff", "sim", "signoff/humlad.toml", "iq", "--corner", "tt", "-j", "1"]
FIGURES = {"settle_tt_us": ("settle_fast", "tt fast=1"), "settle_ss_hot_us": ("settle_fast", "ss_hot fast=1"),
           "iq_fast_ma": ("iq_fast", "tt fast=1"), "iq_lp_ma": ("iq_lp", "tt fast=0")}
COLUMNS = ["unit_ohm", "length_um", "string_ua"] + list(FIGURES)


def unit_length(ohms):
    """Body length in micrometres of a 2 um rsil unit of the given resistance at typ."""
    length = (ohms - HEAD_OHM) / OHM_PER_UM
    if length < 1.0:
        raise ValueError(f"a unit of {ohms} Ohm is shorter than 1 um")
    return round(length, 2)


def set_unit(netlist, length):
    """The ladder's netlist with every unit's body length changed, and how many units it changed."""
    text, count = re.subn(r"(rsil w=2e-6 l=)[0-9.eE+-]+", rf"\g<1>{length:.2f}e-6", netlist)
    return text, count


def figures(tables):
    """The sweep's figures from the values tables of its sign-off runs."""
    values = {}
    for table in tables:
        found, _ = read_values(table)
        values.update(found)
    result = {}
    for name, (row, where) in FIGURES.items():
        matches = [value for (found_row, found_where), value in values.items()
                   if found_row == row and normalise(found_where) == normalise(where)]
        if len(matches) != 1:
            raise CompareError(f"{row} at {where} stands {len(matches)} times in {', '.join(tables)}")
        result[name] = matches[0]
    return result


def normalise(where):
    """A place with each setting's number written the same way (fast=1.0 and fast=1 alike)."""
    return re.sub(r"=([-0-9.eE+]+)", lambda match: f"={float(match.group(1)):g}", where)


def skip_runs(folder, names):
    """Leave out the history and every earlier run's folder when the project is copied."""
    if os.path.abspath(folder) == ROOT:
        return [name for name in names if name == ".git"]
    if os.path.abspath(folder) == os.path.join(ROOT, "build"):
        return [name for name in names if name not in ("xschem", "layout", "pex", "extracted")
                and not name.endswith((".spice", ".vvp"))]
    return []


def run_unit(ohms, out):
    """Copy the built project, change its unit, and run the settle and iq benches on it."""
    folder = os.path.join(out, f"unit_{ohms:g}")
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT, folder, ignore=skip_runs)
    length = unit_length(ohms)
    path = os.path.join(folder, LADDER)
    with open(path) as handle:
        text, count = set_unit(handle.read(), length)
    if count != STRING_UNITS:
        raise CompareError(f"{count} rsil units in {path}, not {STRING_UNITS}")
    with open(path, "w") as handle:
        handle.write(text)

    print(f"string_sweep: {ohms:g} Ohm units ({length:.2f} um), running settle and iq", flush=True)
    tables = []
    for name, command in (("settle", SETTLE), ("iq", IQ)):
        run = os.path.join(folder, "build", name)
        result = subprocess.run(command + ["--out", run], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        tables.append(os.path.join(run, "spec", "values.csv"))
    found = figures(tables)
    found.update(unit_ohm=ohms, length_um=length, string_ua=STRING_VOLTS / (STRING_UNITS * ohms) * 1e6)
    print(f"string_sweep: {ohms:g} Ohm: " + ", ".join(f"{key} {found[key]:.4g}" for key in FIGURES), flush=True)
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description="Settle and iq benches against the string's unit resistance")
    parser.add_argument("out", help="folder for the copies and sweep.csv")
    parser.add_argument("units", nargs="+", type=float, help="unit resistances in Ohm at typ")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="copies run at once, one thread each")
    options = parser.parse_args(arguments)
    os.makedirs(options.out, exist_ok=True)

    with concurrent.futures.ProcessPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(run_unit, options.units, [os.path.abspath(options.out)] * len(options.units)))

    path = os.path.join(options.out, "sweep.csv")
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for result in sorted(results, key=lambda entry: entry["unit_ohm"]):
            handle.write(",".join(f"{result[column]:.6g}" for column in COLUMNS) + "\n")
    print(f"string_sweep: wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CompareError, ValueError, OSError) as error:
        print(f"string_sweep: {error}", file=sys.stderr)
        sys.exit(1)
