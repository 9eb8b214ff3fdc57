#!/usr/bin/env python3
"""Write the schematics and symbols of humlad_buf_n and humlad_buf_p."""
import os

from xschem_devices import place

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IB"]


# Mirror units of 0.5 uA at IB = 2.5 uA
NMOS_UNIT = (4, 4)
PMOS_UNIT = (8, 4)

# Output stage and translinear loops (40 uA quiescent at IB = 2.5 uA)
# Every device of a loop has the same finger width, because narrow fingers
# shift the threshold and the quiescent current is exponential in it.
OUT_N = (400, 1, 80)
OUT_P = (400, 0.5, 80)
STACK_N1 = (15, 1, 3)
STACK_N2 = (15, 1, 3)
FLOAT_N = (5, 1, 1)
STACK_P1 = (15, 0.5, 3)
STACK_P2 = (15, 0.5, 3)
FLOAT_P = (5, 0.5, 1)

# Input pairs and first-stage loads
PAIR_N = (6.4, 28, 2)
PAIR_P = (8, 10, 2)
LOAD_P = (20, 10, 2)
LOAD_N = (24, 24, 4)

# Floating-pair sources, stack sources and their references
# Any mismatch between the source into gp and the sink from gn flows in the
# first stage and is divided only by gm1, so these devices are large. Those
# mirrored from the IB diode keep its W/L per unit, and the others are long.
# The PMOS set in buf_p stays at three plain units. A 48/8 version lowered
# its share of the offset, but the macro then lost its operating point in an
# ss_cold sample that converges with plain units.
UNIT_SRC_N = (48, 16, 4)
UNIT_SRC_P = (24, 4, 3)
LONG_SRC_N = (12, 24, 2)
LONG_SRC_P = (12, 24, 2)

# Miller capacitors, one from each output gate
CAP_SIDE = 55


def unit(kind, count):
    width, length = NMOS_UNIT if kind == "nmos" else PMOS_UNIT
    return (width * count, length, count)


def buffer_n():
    """Devices of the NMOS-input buffer: (name, kind, pins, size, reason)."""
    return [
        ("MIBC", "nmos", dict(D="IB", G="IB", S="nbias", B="VSS"), unit("nmos", 5), "cascode bias, 5 units"),
        ("MIB", "nmos", dict(D="nbias", G="nbias", S="VSS", B="VSS"), unit("nmos", 5), "IB diode, 5 units of 0.5 uA"),
        ("MTAIL", "nmos", dict(D="tail", G="nbias", S="VSS", B="VSS"), unit("nmos", 8), "tail 4 uA"),
        ("MBOT", "nmos", dict(D="gn", G="nbias", S="VSS", B="VSS"), UNIT_SRC_N, "floating pair sink, 768 um2 to match MREF"),
        ("MREF", "nmos", dict(D="refc", G="nbias", S="VSS", B="VSS"), UNIT_SRC_N, "PMOS reference, 768 um2 to match MBOT"),
        ("MREFC", "nmos", dict(D="pref", G="IB", S="refc", B="VSS"), unit("nmos", 3), "cascode keeps MTOP equal to MBOT"),
        ("MSINKP", "nmos", dict(D="sinkc", G="nbias", S="VSS", B="VSS"), UNIT_SRC_N, "P stack, same as MBOT"),
        ("MSINKPC", "nmos", dict(D="vbp", G="IB", S="sinkc", B="VSS"), unit("nmos", 3), "cascode"),
        ("MPREF", "pmos", dict(D="pref", G="pref", S="VDD", B="VDD"), LONG_SRC_P, "PMOS mirror diode, long for low gm/Id"),
        ("MTOP", "pmos", dict(D="gp", G="pref", S="VDD", B="VDD"), LONG_SRC_P, "floating pair source, long for low gm/Id"),
        ("MSRCN", "pmos", dict(D="vbn", G="pref", S="VDD", B="VDD"), LONG_SRC_P, "N stack, same as MTOP"),
        ("M1", "nmos", dict(D="mir", G="INN", S="tail", B="VSS"), PAIR_N, "179 um2 for 0.75 mV sigma, low gm/Id sets gm1"),
        ("M2", "nmos", dict(D="gp", G="INP", S="tail", B="VSS"), PAIR_N, "179 um2 for 0.75 mV sigma, low gm/Id sets gm1"),
        ("M3", "pmos", dict(D="mir", G="mir", S="VDD", B="VDD"), LOAD_P, "200 um2 load, its mismatch divided by gm1 only"),
        ("M4", "pmos", dict(D="gp", G="mir", S="VDD", B="VDD"), LOAD_P, "200 um2 load, its mismatch divided by gm1 only"),
    ] + output_stage()


def buffer_p():
    """Devices of the PMOS-input buffer: (name, kind, pins, size, reason)."""
    return [
        ("MIBC", "pmos", dict(D="IB", G="IB", S="pbias", B="VDD"), unit("pmos", 5), "cascode bias, 5 units"),
        ("MIB", "pmos", dict(D="pbias", G="pbias", S="VDD", B="VDD"), unit("pmos", 5), "IB diode, 5 units of 0.5 uA"),
        ("MTAIL", "pmos", dict(D="tail", G="pbias", S="VDD", B="VDD"), unit("pmos", 8), "tail 4 uA"),
        ("MTOP", "pmos", dict(D="gp", G="pbias", S="VDD", B="VDD"), UNIT_SRC_P, "floating pair source 1.5 uA"),
        ("MSRCN", "pmos", dict(D="vbn", G="pbias", S="VDD", B="VDD"), UNIT_SRC_P, "N stack 1.5 uA"),
        ("MREF", "pmos", dict(D="refc", G="pbias", S="VDD", B="VDD"), UNIT_SRC_P, "NMOS reference 1.5 uA"),
        ("MREFC", "pmos", dict(D="nref", G="IB", S="refc", B="VDD"), unit("pmos", 3), "cascode keeps MBOT equal to MTOP"),
        ("MNREF", "nmos", dict(D="nref", G="nref", S="VSS", B="VSS"), LONG_SRC_N, "NMOS mirror diode, long for low gm/Id"),
        ("MBOT", "nmos", dict(D="gn", G="nref", S="VSS", B="VSS"), LONG_SRC_N, "floating pair sink, long for low gm/Id"),
        ("MSINKP", "nmos", dict(D="vbp", G="nref", S="VSS", B="VSS"), LONG_SRC_N, "P stack, same as MBOT"),
        ("M1", "pmos", dict(D="mir", G="INN", S="tail", B="tail"), PAIR_P, "80 um2 for 0.7 mV sigma, bulk at source for headroom at 1.475 V"),
        ("M2", "pmos", dict(D="gn", G="INP", S="tail", B="tail"), PAIR_P, "80 um2 for 0.7 mV sigma, bulk at source for headroom at 1.475 V"),
        ("M3", "nmos", dict(D="mir", G="mir", S="VSS", B="VSS"), LOAD_N, "576 um2 load, its mismatch divided by gm1 only"),
        ("M4", "nmos", dict(D="gn", G="mir", S="VSS", B="VSS"), LOAD_N, "576 um2 load, its mismatch divided by gm1 only"),
    ] + output_stage()


def output_stage():
    return [
        ("MNO", "nmos", dict(D="OUT", G="gn", S="VSS", B="VSS"), OUT_N, "weak inversion at 40 uA for gm2, 2 mA peak"),
        ("MPO", "pmos", dict(D="OUT", G="gp", S="VDD", B="VDD"), OUT_P, "weak inversion at 40 uA for gm2, 2 mA peak"),
        ("MNS1", "nmos", dict(D="nb1", G="nb1", S="VSS", B="VSS"), STACK_N1, "MNO density at 1.5 uA"),
        ("MNS2", "nmos", dict(D="vbn", G="vbn", S="nb1", B="VSS"), STACK_N2, "twice MNF"),
        ("MNF", "nmos", dict(D="gp", G="vbn", S="gn", B="VSS"), FLOAT_N, "floating class-AB control"),
        ("MPS1", "pmos", dict(D="pb1", G="pb1", S="VDD", B="VDD"), STACK_P1, "MPO density at 1.5 uA"),
        ("MPS2", "pmos", dict(D="vbp", G="vbp", S="pb1", B="VDD"), STACK_P2, "twice MPF"),
        ("MPF", "pmos", dict(D="gn", G="vbp", S="gp", B="VDD"), FLOAT_P, "floating class-AB control"),
        ("CCP", "cap", dict(P="gp", M="OUT"), (CAP_SIDE, CAP_SIDE, 1), "half of Cc, 4.5 pF"),
        ("CCN", "cap", dict(P="gn", M="OUT"), (CAP_SIDE, CAP_SIDE, 1), "half of Cc, 4.5 pF"),
    ]


def schematic(cell, devices, note):
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        "T {Generated by tools/gen_buffer_sch.py. Edit the script, not this file.} -400 -300 0 0 0.3 0.3 {}",
        f"T {{{note}}} -400 -260 0 0 0.2 0.2 {{}}",
    ]

    # Place the ports in port order
    for index, port in enumerate(PORTS):
        lines.append(f"C {{iopin.sym}} -400 {index * 20} 0 0 {{name=p{index + 1} lab={port}}}")

    # Place the devices on a grid with a label on every pin
    label = 0
    for index, device in enumerate(devices):
        label = place(lines, device, (index % 6) * 400, (index // 6) * 250, label)
    return lines


def symbol():
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "T {@symname} -81 -6 0 0 0.3 0.3 {}",
        "T {@name} 135 -72 0 0 0.2 0.2 {}",
        "P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}",
    ]
    for index, port in enumerate(PORTS):
        y = -50 + index * 20
        lines.append(f"B 5 147.5 {y - 2.5} 152.5 {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"L 7 130 {y} 150 {y} {{}}")
        lines.append(f"T {{{port}}} 125 {y - 4} 0 1 0.2 0.2 {{}}")
    return lines


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    cells = {
        "humlad_buf_n": (buffer_n(), "NMOS-input Miller buffer, floating class-AB output. IB is sourced into the cell."),
        "humlad_buf_p": (buffer_p(), "PMOS-input Miller buffer, floating class-AB output. IB is sunk from the cell."),
    }
    for cell, (devices, note) in cells.items():
        for suffix, lines in (("sch", schematic(cell, devices, note)), ("sym", symbol())):
            target = os.path.join(root, "xschem", f"{cell}.{suffix}")
            with open(target, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            print(f"wrote {target}")


if __name__ == "__main__":
    main()
