#!/usr/bin/env python3
"""Humlad model bench"""

import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import humlad_measure as measure  # noqa: E402

MODEL_FILES = ["model/humlad_model.sv", "bench/model/rows_tb.sv"]
MODEL_TOP = "humlad_model_rows"
STEP_TIME = 5e-6

# Rows of the transistor settle: the first as long as the settle bench's, so
# that its drift figure holds, and the compared rows only as long as they need
FIRST_ROW = 40e-6
ROW = 30e-6

# Steps of the settle bench, and the units of string from each tap to its drive points
DESIGN = measure.design_voltages()
RISE = {"step": DESIGN[26] - DESIGN[63], "above": 12, "below": 12}
FALL = {"step": DESIGN[37] - DESIGN[0], "above": 10, "below": 12}
NCOL = 132
C_COL = 20e-12


def spiceinit(folder):
    """Write the simulator's start-up file: one thread and the kit's compiled models."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise measure.MeasurementError(f"no compiled model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, deck, parameters):
    """Run one block deck on the corner's header and netlist, and return its log."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(ROOT, deck)) as handle:
        body = handle.read().split("\n", 1)[1].replace("$ROOT", ROOT)

    # Set the parameters after the deck's own, since the last definition holds
    body, end = body.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise measure.MeasurementError(f"{deck} does not end with .end")
    text = [f"* Humlad model bench, {name}",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            body]
    text += [f".param {key}={value!r}" for key, value in parameters.items()]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n.end\n")
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise measure.MeasurementError(f"ngspice failed on {name}, see {name}.log")
    return log


def echo(text, source):
    """Pass a tool's output to the log, with its figures as plain text."""
    for line in text.splitlines():
        print(f"model: {source}: {line.replace(' = ', ': ')}")


def figure(log, name):
    """A value that a deck printed as 'name = number'."""
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasurementError(f"{len(found)} values of {name}, not one")
    return float(found[0])


def row_current(step, above, below, unit, channel):
    """Row current, the share of each drive point, and the row's time constant."""
    thevenin = above * below / (above + below) * unit
    resistance = thevenin + channel
    current = abs(step) / resistance
    return current * below / (above + below), current * above / (above + below), resistance * NCOL * C_COL


def buffers(folder, fast, unit, channel):
    """Slew recovery of the four drive points next to the two measured taps."""
    rise20, rise32, tau_rise = row_current(RISE["step"], RISE["above"], RISE["below"], unit, channel)
    fall32, fall43, tau_fall = row_current(FALL["step"], FALL["above"], FALL["below"], unit, channel)
    parameters = {"fast": fast, "rstring20": 12 * unit, "rstring32": 12 * unit, "rstring43": 12 * unit,
                  "irise20": rise20, "irise32": rise32, "ifall32": fall32, "ifall43": fall43,
                  "taurise": tau_rise, "taufall": tau_fall}
    sub = os.path.join(folder, f"buffer_fast{fast}")
    log = run_deck(sub, "buffer", "bench/model/buffer.sp", parameters)
    print(f"model: fast={fast} quiescent supply current: bias core and its six IBN legs "
          f"{-figure(log, 'idd_bias') * 1e6:.1f} uA, NMOS-input buffer {-figure(log, 'idd_buf_n') * 1e6:.1f} uA, "
          f"PMOS-input buffer with its IBP leg {-figure(log, 'idd_buf_p') / 3 * 1e6:.1f} uA")
    table = measure.read_table(os.path.join(sub, "buffer.txt"), ["time", "v(t20)", "v(t32r)", "v(t32f)", "v(t43)"])

    # Measure each drive point, and keep the slowest for its current
    cases = [("T20 sourcing", "v(t20)", 1, rise20), ("T32 sourcing", "v(t32r)", 1, rise32),
             ("T32 sinking", "v(t32f)", -1, fall32), ("T43 sinking", "v(t43)", -1, fall43)]
    slowest = None
    for label, column, direction, current in cases:
        dip, turn = measure.drive_recovery(table["time"], table[column], STEP_TIME, direction)
        output_resistance, slew = dip / current, dip / turn
        print(f"model: fast={fast} {label}: {current * 1e3:.3f} mA, dip {dip * 1e3:.1f} mV, "
              f"turning point {turn * 1e6:.3f} us, R_out {output_resistance:.1f} Ohm, SR {slew * 1e-6:.4f} V/us")
        if slowest is None or turn / current > slowest[2] / slowest[3]:
            slowest = (output_resistance, slew, turn, current)
    return slowest[0], slowest[1], slowest[3]


def transistor_settle(folder):
    """Fast-range settle bench on the corner's netlist, through its own post script."""
    sub = os.path.join(folder, "settle")
    run_deck(sub, "settle", "bench/settle.sp", {"fast": 1, "row": ROW, "first": FIRST_ROW})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "settle_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=sub), capture_output=True, text=True)
    echo(result.stdout, "settle")
    if result.returncode != 0:
        raise measure.MeasurementError(f"settle post script failed: {result.stderr.strip()}")
    return figure(result.stdout, "ts_us") * 1e-6


def model_settle(folder, parameters):
    """Settle sequence of the real-number model in Icarus."""
    binary = os.path.join(folder, "model_settle.vvp")
    command = ["iverilog", "-g2012", "-o", binary, "-s", MODEL_TOP]
    command += [f"-P{MODEL_TOP}.{key}={value!r}" for key, value in parameters.items()]
    command += [os.path.join(ROOT, name) for name in MODEL_FILES]
    print("model: compiling the model", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise measure.MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    echo(result.stdout, "Icarus")
    if result.returncode != 0:
        raise measure.MeasurementError(f"vvp failed: {result.stderr.strip()}")
    return figure(result.stdout, "ts_us") * 1e-6


def main(folder):
    # String unit and channel
    unit = figure(run_deck(os.path.join(folder, "string"), "string", "bench/model/string.sp", {}), "r_unit")
    on_rise = figure(run_deck(os.path.join(folder, "channel_rise"), "channel", "bench/model/channel.sp", {"vtap": 1.625}), "r_on")
    on_fall = figure(run_deck(os.path.join(folder, "channel_fall"), "channel", "bench/model/channel.sp", {"vtap": 1.350}), "r_on")
    on_resistance = max(on_rise, on_fall)
    delay = figure(run_deck(os.path.join(folder, "delay"), "delay", "bench/model/delay.sp", {}), "t_delay")
    print(f"model: R_u {unit:.2f} Ohm, R_on {on_rise:.0f} Ohm at T26 and {on_fall:.0f} Ohm at T37, T_d {delay * 1e9:.2f} ns")

    # Drive points in both ranges
    channel = (on_resistance + 15e3 / 3) / NCOL
    out_fast, slew_fast, current_fast = buffers(folder, 1, unit, channel)
    out_lp, slew_lp, current_lp = buffers(folder, 0, unit, channel)
    parameters = {"R_UNIT": unit, "R_ON": on_resistance, "T_DELAY": delay,
                  "SLEW_FAST": slew_fast, "SLEW_LP": slew_lp, "R_OUT_FAST": out_fast, "R_OUT_LP": out_lp,
                  "I_REF_FAST": current_fast, "I_REF_LP": current_lp}
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        handle.write("".join(f"{key} {value!r}\n" for key, value in parameters.items()))

    # Model against transistors
    model = model_settle(folder, parameters)
    spice = transistor_settle(folder)
    error = (model - spice) / spice * 100.0
    print(f"model: {model * 1e6:.3f} us from the model, {spice * 1e6:.3f} us from the transistors, {error:+.2f} %")
    print(f"ts_model_us = {model * 1e6:.4f}")
    print(f"ts_spice_us = {spice * 1e6:.4f}")
    print(f"error_pct = {abs(error):.3f}")


if __name__ == "__main__":
    try:
        for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
            if not os.environ.get(name):
                raise measure.MeasurementError(f"{name} is not set")
        main(os.environ["SIGNOFF_DIR"])
    except (measure.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
