#!/usr/bin/env python3
"""Area of the macro: drawn cells measured, the rest estimated from device areas"""

import re
import sys

import klayout.db as db

# Instances of each leaf cell in the macro, and divider lengths in 64 um units
COUNTS = {"humlad_buf_n": 6, "humlad_buf_p": 7, "humlad_bias": 1, "humlad_ladder": 1,
          "humlad_mux2": 62, "humlad_tgate": 3, "humlad_lvlshift": 9}
DIVIDER_UNITS = [3 + 4, 6 + 6, 12 + 11, 6 + 6, 4 + 3]
DRAWN = ["humlad_buf_n", "humlad_buf_p", "humlad_bias"]


def number(text):
    """A SPICE number with an optional u suffix."""
    return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)


def device_area(path):
    """Summed drawn area of the devices of one cell netlist, in um2 (gate, resistor or capacitor body)."""
    total = 0.0
    with open(path) as handle:
        for line in handle:
            if not line.startswith("X"):
                continue
            width = re.search(r"\bw=(\S+)", line)
            length = re.search(r"\bl=(\S+)", line)
            if not width or not length:
                raise ValueError(f"{path}: no w and l in {line.strip()}")
            if "*" in length.group(1):
                continue
            total += number(width.group(1)) * number(length.group(1)) * 1e12
    return total


def drawn_area(path):
    """Bounding box of a drawn cell's GDS, in um2."""
    layout = db.Layout()
    layout.read(path)
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def main():
    devices = {cell: device_area(f"build/{cell}.spice") for cell in COUNTS}
    devices["humlad_divider"] = sum(units * 64 * 2 for units in DIVIDER_UNITS)
    drawn = {cell: drawn_area(f"build/layout/{cell}.gds") for cell in DRAWN}

    # Scale device area by what the drawn cells took around their devices
    factors = {cell: drawn[cell] / devices[cell] for cell in DRAWN}
    overall = sum(drawn.values()) / sum(devices[cell] for cell in DRAWN)
    for cell, factor in factors.items():
        print(f"area: {cell} takes {factor:.2f} times its device area")
    print(f"area: the drawn cells together take {overall:.2f} times their device area")
    total = 0.0
    counts = dict(COUNTS, humlad_divider=1)
    for cell, count in counts.items():
        each = drawn[cell] if cell in drawn else devices[cell] * overall
        source = "drawn" if cell in drawn else "estimated"
        total += each * count
        print(f"area: {cell:<16} {count:>3} x {each:>9.0f} um2 = {each * count:>9.0f} um2 ({source})")
    print(f"area: total {total:.0f} um2 = {total * 1e-6:.3f} mm2")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        sys.exit(1)
