#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist"""

# Magic extracts every gate finger as a transistor of its own, so a cell of
# 25 devices simulates as 232. Fingers that share gate, bulk, length and
# model and join the same two diffusion nets are one device of ng fingers:
# widths, junction areas and perimeters add, since the kit's MOS takes given
# areas as totals. A finger whose drain and source are swapped is turned
# round first. Dummies, with all four terminals on one net, are dropped.
# Capacitors and every other line pass unchanged.

import sys

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ["w", "ad", "as", "pd", "ps"]
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    """A netlist line that can't be read."""


def number(text):
    """Value of a SPICE number with an optional scale letter."""
    body, scale = (text[:-1], text[-1]) if text and text[-1] in SCALE else (text, "")
    try:
        return float(body) * SCALE[scale]
    except ValueError as error:
        raise NetlistError(f"'{text}' is not a number") from error


def parse_device(line):
    """Name, nets, model and parameters of a transistor line, or None for another line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or fields[5] not in MOS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise NetlistError(f"parameter '{field}' has no value in: {line.strip()}")
        parameters[key.lower()] = value
    for key in ["w", "l"]:
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """Netlist lines with parallel fingers merged and dummies dropped."""
    groups = {}
    output = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            if line.lstrip().startswith("+"):
                raise NetlistError("continuation lines are not read")
            output.append(line.rstrip("\n"))
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source == bulk:
            continue
        key = (model, frozenset([drain, source]), gate, bulk, number(parameters["l"]))
        if key not in groups:
            groups[key] = []
            output.append((key, drain, source))
        elif (drain, source) != groups[key][0][1]:
            parameters = {SWAPPED.get(k, k): v for k, v in parameters.items()}
        groups[key].append((name, (drain, source), parameters))

    merged = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        key, drain, source = item
        model, _, gate, bulk, _ = key
        fingers = [parameters for _, _, parameters in groups[key]]
        name = groups[key][0][0]
        total = dict(fingers[0])
        for field in SUMMED:
            if all(field in parameters for parameters in fingers):
                total[field] = f"{sum(number(parameters[field]) for parameters in fingers):.6g}"
        total["ng"] = str(sum(int(number(parameters.get("ng", "1"))) for parameters in fingers))
        text = " ".join(f"{key}={value}" for key, value in total.items())
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {text}")
    return merged


def main(source, target):
    try:
        with open(source) as handle:
            lines = handle.readlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    before = sum(parse_device(line) is not None for line in lines)
    after = sum(parse_device(line) is not None for line in merged)
    if after == 0:
        print(f"merge_fingers: {source} holds no transistor", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* Merged from {source} by tools/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {source}: {before} transistors merged to {after}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
