#!/usr/bin/env python3
"""Largest change of each sign-off row between two runs"""

import csv
import math
import sys


class CompareError(Exception):
    """A values table that can't be compared."""


def read_values(path):
    """Values of a sign-off run's values.csv, keyed by row and place, with each row's unit."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"can't read {path}: {error}") from error
    if not records or not {"row", "where", "value", "unit"} <= set(records[0]):
        raise CompareError(f"{path} has no row, where, value and unit columns")
    values, units = {}, {}
    for record in records:
        try:
            value = float(record["value"])
        except (TypeError, ValueError) as error:
            raise CompareError(f"{path}: {record['row']} at {record['where']} is not a number") from error
        if not math.isfinite(value):
            raise CompareError(f"{path}: {record['row']} at {record['where']} is not finite")
        key = (record["row"], record["where"])
        if key in values:
            raise CompareError(f"{path}: {record['row']} at {record['where']} stands twice")
        values[key] = value
        units[record["row"]] = record["unit"]
    return values, units


def largest_changes(before, after):
    """For each row, the change of largest magnitude from before to after, with its place.

    Both tables must hold the same rows at the same places.
    """
    missing = sorted(set(before) ^ set(after))
    if missing:
        row, where = missing[0]
        raise CompareError(f"{len(missing)} values stand in one run only, the first {row} at {where}")
    changes = {}
    for (row, where), value in before.items():
        change = after[(row, where)] - value
        if row not in changes or abs(change) > abs(changes[row][0]):
            changes[row] = (change, where, value, after[(row, where)])
    return changes


def main(arguments):
    if len(arguments) != 2:
        print("usage: compare_values.py BEFORE.csv AFTER.csv", file=sys.stderr)
        return 2
    try:
        before, units = read_values(arguments[0])
        after, _ = read_values(arguments[1])
        changes = largest_changes(before, after)
    except CompareError as error:
        print(f"compare_values: {error}", file=sys.stderr)
        return 1
    print(f"{'row':<22} {'largest change':>15} {'unit':<5} {'where':<28} {'before':>10} {'after':>10}")
    for row in sorted(changes):
        change, where, old, new = changes[row]
        print(f"{row:<22} {change:>+15.4f} {units[row]:<5} {where:<28} {old:>10.4f} {new:>10.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
