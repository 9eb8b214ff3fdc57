"""Kit devices placed in a generated xschem schematic"""

# Pin offsets of the kit symbols at rotation 0
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cap": {"P": (0, -30), "M": (0, 30)},
    "res": {"P": (0, -30), "M": (0, 30)},
}
SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
    "res": "sg13g2_pr/rppd.sym",
}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


def fmt(value):
    return f"{value:g}e-6"


def place(lines, device, x, y, label):
    """Append one device, a label on each pin and its reason; return the last label number."""
    name, kind, pins, size, reason = device
    width, length, fingers = size
    if kind == "cap":
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                     f"w={fmt(width)} l={fmt(length)} m=1 spiceprefix=X}}")
    elif kind == "res":
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} w={fmt(width)} "
                     f"l={fmt(length)} model=rppd body=VSS spiceprefix=X b={fingers} m=1}}")
    else:
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} l={fmt(length)} "
                     f"w={fmt(width)} ng={fingers} m=1 model={MODELS[kind]} spiceprefix=X}}")
    for pin, net in pins.items():
        dx, dy = PINS[kind][pin]
        label += 1
        flip = 1 if dx < 0 else 0
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
    lines.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")
    return label
