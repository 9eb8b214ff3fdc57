#!/usr/bin/env python3
"""Write humlad_bias.sch and .sym (scratch generator, not part of the repo)."""
import sys

PORTS = ["VDD", "VSS", "FAST"] + [f"IBN{i}" for i in range(6)] + [f"IBP{i}" for i in range(7)]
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

# Resistor of the core (segment length and bends)
R_LENGTH = float(sys.argv[2]) if len(sys.argv) > 2 else 102
R_BENDS = 14


def n(name, d, g, s, size, reason, b="VSS"):
    return (name, "nmos", dict(D=d, G=g, S=s, B=b), size, reason)


def p(name, d, g, s, size, reason, b="VDD"):
    return (name, "pmos", dict(D=d, G=g, S=s, B=b), size, reason)


def groups():
    core = [
        p("MP1", "core1", "pgate", "VDD", (8, 4, 2), "2 units of 4/4 at 0.625 uA"),
        p("MP1C", "drive", "pcasc", "core1", (8, 2, 2), "cascode, bulk at source for headroom", b="core1"),
        p("MP2", "core2", "pgate", "VDD", (8, 4, 2), "diode side, matches MP1"),
        p("MP2C", "pgate", "pcasc", "core2", (8, 2, 2), "cascode, bulk at source for headroom", b="core2"),
        n("MN1C", "drive", "ncasc", "sense", (4, 1, 2), "holds MN1 at the master's Vds"),
        n("MN1", "sense", "vref", "VSS", (2, 10, 2), "2 units of 1/10, strong inversion keeps Vgs/R flat over corners"),
        n("MN2", "pgate", "drive", "vref", (10, 2, 1), "wide follower keeps drive low for 2.7 V headroom"),
        ("R1", "res", dict(P="vref", M="VSS"), (0.5, R_LENGTH, R_BENDS),
         f"{(R_BENDS + 1) * R_LENGTH:g} um of rppd, 0.77 MOhm sets 1.25 uA, near-zero TC"),
        n("MCOMP", "VSS", "drive", "VSS", (20, 20, 1), "1 pF dominant pole, 80 deg margin"),
    ]
    cascodes = [
        n("MCASCP_SINK", "pcasc", "vref", "VSS", (1, 10, 1), "1 unit, 0.625 uA"),
        p("MCASCP", "pcasc", "pcasc", "VDD", (2, 8, 1), "strong inversion, 0.3 V over cascode Vsg"),
        p("MCASCN_SRC", "ncasc_src", "pgate", "VDD", (4, 4, 1), "1 unit, 0.625 uA"),
        p("MCASCN_SRCC", "ncasc", "pcasc", "ncasc_src", (4, 2, 1), "cascode", b="ncasc_src"),
        n("MCASCN", "ncasc", "ncasc", "VSS", (1, 30, 1), "long, leaves 0.45 V across NMOS mirrors"),
    ]
    master = [
        n("MMASTER", "master", "vref", "VSS", (1, 10, 1), "1 unit, 0.625 uA in both ranges"),
        n("MMASTER_HALF", "half", "vref", "VSS", (1, 10, 1), "1 unit, added in the fast range"),
        n("MSWITCH", "master", "FAST", "half", (2, 0.5, 1), "short, drops a few mV"),
        n("MMASTER_C", "pbank", "ncasc", "master", (2, 1, 1), "cascode"),
        p("MPBANK", "pbank_src", "pbank", "VDD", (4, 4, 1), "diode, 1 unit"),
        p("MPBANK_C", "pbank", "pcasc", "pbank_src", (4, 2, 1), "cascode", b="pbank_src"),
        p("MFEED", "feed_src", "pbank", "VDD", (4, 4, 1), "1 unit feeds the NMOS bank"),
        p("MFEED_C", "nbank", "pcasc", "feed_src", (4, 2, 1), "cascode", b="feed_src"),
        n("MNBANK_C", "nbank", "ncasc", "nbank_src", (2, 1, 1), "cascode"),
        n("MNBANK", "nbank_src", "nbank", "VSS", (2, 4, 1), "diode, 1 unit"),
    ]
    legs = []
    for i in range(6):
        legs.append(p(f"MPLEG{i}", f"psrc{i}", "pbank", "VDD", (8, 4, 2), "2 units, 2.5 or 1.25 uA"))
        legs.append(p(f"MPLEG{i}C", f"IBN{i}", "pcasc", f"psrc{i}", (8, 2, 2), "cascode, bulk at source", b=f"psrc{i}"))
    for i in range(7):
        legs.append(n(f"MNLEG{i}", f"nsrc{i}", "nbank", "VSS", (4, 4, 2), "2 units, 2.5 or 1.25 uA"))
        legs.append(n(f"MNLEG{i}C", f"IBP{i}", "ncasc", f"nsrc{i}", (4, 1, 2), "cascode"))
    startup = [
        p("MSU_PULL", "kick", "VSS", "VDD", (0.3, 150, 1), "0.2 uA, about the only static cost"),
        ("CSU", "cap", dict(P="VDD", M="kick"), (12, 12, 1), "0.2 pF lifts kick during a fast ramp"),
        n("MSU_SENSE", "kick", "vref", "VSS", (1, 10, 1), "1 unit, 0.6 uA beats the pull-up"),
        n("MKICK1", "pgate", "kick", "VSS", (1, 10, 1), "long, limits the kick to a few uA"),
        n("MKICK2", "pcasc", "kick", "VSS", (1, 10, 1), "long, limits the kick to a few uA"),
    ]
    return [
        ("Core, Vgs(MN1)/R1 with cascoded mirror", core),
        ("Cascode gate bias", cascodes),
        ("Master with switched half, PMOS and NMOS banks", master),
        ("Output legs", legs),
        ("Start-up", startup),
    ]


def fmt(value):
    return f"{value:g}e-6"


def schematic():
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        "T {Humlad bias reference} -400 -400 0 0 0.4 0.4 {}",
        "T {The core current is Vgs(MN1)/R1, 1.25 uA. FAST switches in the second half of the master,"
        " which doubles every leg and leaves the core unchanged.} -400 -340 0 0 0.2 0.2 {}",
        "T {MCOMP is needed because the cascoded drive node gives the core loop 80 dB of gain."
        " Without it the core oscillates and falls back to zero current.} -400 -310 0 0 0.2 0.2 {}",
        "T {CSU is needed because the channel charge of MSU_PULL pulls kick below VSS during a"
        " 1 us ramp. The coupling keeps the kick on while the supply rises.} -400 -280 0 0 0.2 0.2 {}",
    ]
    for index, port in enumerate(PORTS):
        lines.append(f"C {{iopin.sym}} -400 {index * 20} 0 0 {{name=p{index + 1} lab={port}}}")

    label = 0
    y0 = 0
    for title, devices in groups():
        lines.append(f"T {{{title}}} -40 {y0 - 110} 0 0 0.25 0.25 {{}}")
        for index, (name, kind, pins, size, reason) in enumerate(devices):
            x = (index % 6) * 420
            y = y0 + (index // 6) * 250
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
        y0 += ((len(devices) + 5) // 6) * 250 + 200
    return lines


def symbol():
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "T {@symname} -81 -6 0 0 0.3 0.3 {}",
        "T {@name} 135 -192 0 0 0.2 0.2 {}",
        "P 4 5 130 -180 -130 -180 -130 180 130 180 130 -180 {}",
    ]
    for index, port in enumerate(PORTS):
        if index < 3:
            y = -150 + index * 40
            lines.append(f"B 5 -152.5 {y - 2.5} -147.5 {y + 2.5} {{name={port} dir=inout}}")
            lines.append(f"L 7 -150 {y} -130 {y} {{}}")
            lines.append(f"T {{{port}}} -125 {y - 4} 0 0 0.2 0.2 {{}}")
        else:
            y = -170 + (index - 3) * 20 + (20 if index >= 9 else 0)
            lines.append(f"B 5 147.5 {y - 2.5} 152.5 {y + 2.5} {{name={port} dir=inout}}")
            lines.append(f"L 7 130 {y} 150 {y} {{}}")
            lines.append(f"T {{{port}}} 125 {y - 4} 0 1 0.2 0.2 {{}}")
    return lines


def main():
    out = sys.argv[1]
    for suffix, lines in (("sch", schematic()), ("sym", symbol())):
        with open(f"{out}/humlad_bias.{suffix}", "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print(f"wrote {out}/humlad_bias.{suffix}")


if __name__ == "__main__":
    main()
