#!/usr/bin/env python3
"""Humlad model bench

Takes the model's parameters from block simulations at the corner, then runs the same
rows on the model in Icarus and on the transistors in ngspice, in both ranges, and
prints how far the model's settling lies from the transistors'. It also runs the share
bench's deck, prints its figures, and holds the model's share phase to its two steps.

With the argument loop it runs only the buffers' fast-range loop deck and prints the
smallest unity-gain frequency, the model's block figure that the loop bench holds to
the buffer budget.
"""

import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import code_rows  # noqa: E402
import humlad_measure as measure  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "bench"))
import share_post  # noqa: E402

MODEL_FILES = ["model/humlad_model.sv", "bench/model/rows_tb.sv"]
MODEL_TOP = "humlad_model_rows"
SHARE_FILES = ["model/humlad_model.sv", "rtl/humlad_ctrl.sv", "bench/model/share_rows_tb.sv"]
SHARE_TOP = "humlad_model_share_rows"
DESIGN = measure.design_voltages()

# Rows of both runs: the settle bench's three (63 to 26 and 0 to 37 at the mid-string
# taps farthest from a drive point in each half, 26 to 0 at the first-stage drive point
# at the string's top), the first-stage drive point at its foot (37 to 63) and the
# second-stage drive point of the middle divider (63 to 32)
CODES = [63, 26, 0, 37, 63, 32]
SETTLE_ROWS = (1, 3)
# A first row long enough for the macro to settle from its power-up state (every select
# low, low-power range) to code 63 in the range under test, as it takes code 63 at 1 us
# and its first load at 2 us; the others at least a third as long again as the slowest
# of these rows at ss_hot (14.4 us fast, 20.2 us in the low-power range), so that each
# ends settled
FIRST_ROW = 15e-6
ROW = {1: 20e-6, 0: 27e-6}
RANGES = {1: "fast", 0: "low_power"}

# Rows of the share deck's fast range: group A (the drawn channel and 65 columns) takes
# these codes, group B (66 columns) the mirror code 63 - code, with a share where SHARE_ON
# says; rows 6 and 3 are the specification's two steps
SHARE_CODES = [63, 63, 0, 37, 0, 63, 26]
SHARE_ON = [0, 1, 0, 1, 0, 1, 1]
SHARE_STEPS = (6, 3)
SHARE_OTHER = 66

# Dips of the output-stage deck: the step's currents, and the two times after it
CURRENTS = [-16e-3, -8e-3, -4e-3, -2e-3, -1e-3, -0.5e-3, -0.25e-3, -0.1e-3, -0.05e-3, -0.02e-3,
            0.02e-3, 0.05e-3, 0.1e-3, 0.25e-3, 0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3, 16e-3]
DIP_TIMES = (0.3e-6, 0.6e-6)
# The output stage's drop is stated at 1 mA
I1 = 1e-3
CHANNEL_POINTS = ["03", "06", "09", "12", "15", "18", "21", "24", "27"]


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


def dips(log):
    """Dips of the output-stage deck: {current: (n at t1, n at t2, p at t1, p at t2)}."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["dip"]:
            continue
        if len(fields) != 6:
            raise measure.MeasurementError(f"unreadable dip line: {line}")
        current = float(fields[1].replace("m", "e-3"))
        found[current] = tuple(float(value) for value in fields[2:])
    missing = [current for current in CURRENTS if not any(abs(current - key) < 1e-9 for key in found)]
    if missing or len(found) != len(CURRENTS):
        raise measure.MeasurementError(f"{len(found)} dips, not {len(CURRENTS)}")
    return [found[key] for key in sorted(found)]


def step_dip(drop, seconds, omega, slew):
    """Dip of the model's drive point at a time after a step of output current.

    The output falls by the stage's drop at once; the first stage then recovers it at
    omega times the dip, but no faster than its slew rate (equations 6 and 7).
    """
    corner = slew / omega
    if drop <= corner:
        return drop * math.exp(-omega * seconds)
    slewing = (drop - corner) / slew
    if seconds <= slewing:
        return drop - slew * seconds
    return corner * math.exp(-omega * (seconds - slewing))


def recovered_drop(dip, seconds, omega, slew):
    """The output stage's drop that the model's own step response turns into the dip."""
    if dip <= 0:
        raise measure.MeasurementError(f"dip {dip:g} V does not oppose the load")
    low, high = dip, dip * math.exp(omega * seconds) + slew * seconds
    for _ in range(100):
        middle = 0.5 * (low + high)
        if step_dip(middle, seconds, omega, slew) < dip:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def stage_drop(current, v1, beta, iq):
    """x(i) = V1 [((|i| + IQ) / I1)^BETA - (IQ / I1)^BETA], the model's output stage."""
    return v1 * (((abs(current) + iq) / I1) ** beta - (iq / I1) ** beta)


def fit_output_stage(currents, drops):
    """V1, BETA and IQ of the output stage, least squares on the drops' logarithms."""
    if len(currents) != len(drops) or len(currents) < 4:
        raise measure.MeasurementError("too few drops to fit the output stage")
    if any(drop <= 0 for drop in drops):
        raise measure.MeasurementError("a drop that is not positive")
    best = None
    for beta_step in range(101):
        beta = 0.25 + 0.006 * beta_step
        for iq_step in range(81):
            iq = 1e-6 * 10 ** (iq_step / 40)
            shape = [stage_drop(current, 1.0, beta, iq) for current in currents]
            # For a fixed shape, the best V1 in log terms is the geometric mean of the ratios
            v1 = math.exp(sum(math.log(d / s) for d, s in zip(drops, shape)) / len(drops))
            error = sum(math.log(v1 * s / d) ** 2 for d, s in zip(drops, shape))
            if best is None or error < best[0]:
                best = (error, v1, beta, iq)
    error, v1, beta, iq = best
    return v1, beta, iq, math.sqrt(error / len(drops))


def buffer_figures(folder, fast):
    """Unity-gain frequency, slew rate and output stage of each buffer type in a range."""
    label = RANGES[fast]
    log = run_deck(os.path.join(folder, f"loop_{label}"), "loop", "bench/model/loop.sp", {"fast": fast})
    table = dips(run_deck(os.path.join(folder, f"output_{label}"), "output", "bench/model/output.sp", {"fast": fast}))
    suffix = "FAST" if fast else "LP"
    parameters = {}
    for column, kind in ((0, "n"), (2, "p")):
        unity = figure(log, f"fu_{kind}")
        margin = figure(log, f"pm_{kind}")
        slew = min(figure(log, f"sr_{kind}_rise"), figure(log, f"sr_{kind}_fall"))
        omega = 2 * math.pi * unity
        drops = [recovered_drop(abs(row[column]), DIP_TIMES[0], omega, slew) for row in table]
        v1, beta, iq, spread = fit_output_stage([abs(current) for current in CURRENTS], drops)

        # The model's own dip at the later time, against the transistors'
        later = [step_dip(stage_drop(current, v1, beta, iq), DIP_TIMES[1], omega, slew) for current in CURRENTS]
        worst = max(abs(m / abs(row[column + 1]) - 1) for m, row in zip(later, table))
        print(f"model: {label} {kind.upper()}-input buffer: unity gain at {unity * 1e-3:.1f} kHz with "
              f"{margin:.1f} deg unloaded, slew {slew * 1e-6:.3f} V/us; output stage V1 {v1 * 1e3:.1f} mV, "
              f"BETA {beta:.3f}, IQ {iq * 1e6:.1f} uA, fit within {spread * 100:.1f} % (rms of the log); "
              f"the model's dip at {DIP_TIMES[1] * 1e6:.1f} us within {worst * 100:.1f} % of the transistors'")
        kind = kind.upper()
        parameters.update({f"FU_{kind}_{suffix}": unity, f"PM_{kind}_{suffix}": margin,
                           f"SR_{kind}_{suffix}": slew, f"V1_{kind}_{suffix}": v1,
                           f"BETA_{kind}_{suffix}": beta, f"IQ_{kind}_{suffix}": iq})
    return parameters


def block_parameters(folder):
    """The model's parameters from block simulations at the corner."""
    parameters = {}
    parameters["R_UNIT"] = figure(run_deck(os.path.join(folder, "string"), "string", "bench/model/string.sp", {}), "r_unit")
    channel = run_deck(os.path.join(folder, "channel"), "channel", "bench/model/channel.sp", {})
    for point in CHANNEL_POINTS:
        parameters[f"R_ON_{point}"] = figure(channel, f"r_on_{point}")
    parameters["T_DELAY"] = figure(run_deck(os.path.join(folder, "delay"), "delay", "bench/model/delay.sp", {}), "t_delay")
    switch = run_deck(os.path.join(folder, "share_switch"), "share_switch", "bench/model/share_switch.sp", {})
    parameters["R_SHARE"] = figure(switch, "r_share")
    print(f"model: R_u {parameters['R_UNIT']:.2f} Ohm, T_d {parameters['T_DELAY'] * 1e9:.2f} ns, R_on "
          + ", ".join(f"{parameters['R_ON_' + p]:.0f}" for p in CHANNEL_POINTS) + " Ohm at 0.3 V to 2.7 V, "
          + f"R_share {parameters['R_SHARE']:.0f} Ohm")
    for fast in (1, 0):
        parameters.update(buffer_figures(folder, fast))
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        handle.write("".join(f"{key} {value!r}\n" for key, value in parameters.items()))
    return parameters


def transistor_rows(folder, name, fast, codes, first, row):
    """Rows of the rows deck on the corner's netlist, each measured as the settle bench does."""
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    with open(os.path.join(sub, "rows_stimulus.spice"), "w") as handle:
        handle.write(code_rows.stimulus(codes, first, row))
    run_deck(sub, "rows", "bench/model/rows.sp", {"fast": fast})
    table = measure.read_table(os.path.join(sub, "rows.txt"), ["time", "v(clk)", "v(colfar)"])
    return code_rows.row_steps(table["time"], table["v(clk)"], table["v(colfar)"], codes, DESIGN)


def run_model(sub, top, files, parameters):
    """Compile a model top with the block parameters as a defparam module, run it in sub and return its output."""
    corner = os.path.join(sub, "model_corner.sv")
    with open(corner, "w") as handle:
        handle.write("// Block parameters of the model at this corner, written by bench/model.py\n"
                     "module humlad_model_corner;\n")
        handle.writelines(f"  defparam {top}.model.{key} = {value!r};\n" for key, value in parameters.items())
        handle.write("endmodule\n")
    binary = os.path.join(sub, "rows.vvp")
    command = ["iverilog", "-g2012", "-o", binary, "-s", top, "-s", "humlad_model_corner", corner]
    command += [os.path.join(ROOT, path) for path in files]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise measure.MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=sub, capture_output=True, text=True)
    with open(os.path.join(sub, "rows.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise measure.MeasurementError(f"vvp failed on {os.path.basename(sub)}, see its rows.log")
    return result.stdout


def model_rows(folder, name, parameters, fast, codes, first, row):
    """The same rows on the model in Icarus, with the block parameters as a defparam module."""
    if len(codes) < 2:
        raise measure.MeasurementError("a sequence needs a code to start from and a row")
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    with open(os.path.join(sub, "rows_codes.txt"), "w") as handle:
        handle.write(f"{fast} {first * 1e9:.0f} {row * 1e9:.0f}\n" + " ".join(str(code) for code in codes) + "\n")
    output = run_model(sub, MODEL_TOP, MODEL_FILES, parameters)
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["row"] and len(fields) == 6 and fields[1] != "from":
            rows.append({"from": int(fields[2]), "code": int(fields[3]), "seconds": float(fields[4]) * 1e-6,
                         "overshoot": float(fields[5]) / 100})
    if len(rows) != len(codes) - 1:
        raise measure.MeasurementError(f"{len(rows)} model rows in {name}, not {len(codes) - 1}")
    return rows


def share_rows(output, count):
    """Rows that the shared-rows top printed, each with both groups' levels as the new code connects."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["row"] or fields[1:2] == ["from"]:
            continue
        try:
            if len(fields) != 8:
                raise ValueError
            rows.append({"from": int(fields[2]), "code": int(fields[3]), "seconds": float(fields[4]) * 1e-6,
                         "overshoot": float(fields[5]) / 100, "level": float(fields[6]), "other": float(fields[7])})
        except ValueError:
            raise measure.MeasurementError(f"unreadable model row: {line}") from None
        if not all(math.isfinite(rows[-1][key]) for key in ("seconds", "level", "other")):
            raise measure.MeasurementError(f"model row with no value: {line}")
    if len(rows) != count:
        raise measure.MeasurementError(f"{len(rows)} shared model rows, not {count}")
    return rows


def model_share_rows(folder, name, parameters, fast, rows, first, row):
    """Shared rows on the model in Icarus, each row (code, other code, share, N_SHARE, clock period in s).

    The control register sequences every row from its load edge, and each settling
    time is measured from that edge, so a share phase counts in it. The first row is
    the state the macro rests in for the time first.
    """
    if len(rows) < 2:
        raise measure.MeasurementError("a sequence needs a row to start from and a row")
    lines = []
    for code, other, share, n_share, clock in rows:
        if not (0 <= code <= 63 and 0 <= other <= 63 and share in (0, 1) and 0 <= n_share <= 63 and clock > 0):
            raise measure.MeasurementError(f"shared row {code}, {other}, {share}, {n_share}, {clock:g} out of range")
        for length in (first, row):
            if abs(length / clock - round(length / clock)) > 1e-6:
                raise measure.MeasurementError(f"a row of {length:g} s is not a whole number of {clock:g} s clocks")
        lines.append(f"{code} {other} {share} {n_share} {clock * 1e9:.3f}")
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    with open(os.path.join(sub, "share_rows.txt"), "w") as handle:
        handle.write(f"{fast} {first * 1e9:.0f} {row * 1e9:.0f}\n" + "\n".join(lines) + "\n")
    return share_rows(run_model(sub, SHARE_TOP, SHARE_FILES, parameters), len(rows) - 1)


def share_model(folder, parameters, n_share=8, clock=100e-9):
    """The share bench's two steps on the model at a corner in the fast range.

    Returns each step as from, code, its settling time in us from the load edge and
    the drawn column's level at the end of the share phase (V).
    """
    rows = [(code, 63 - code, share, n_share, clock) for code, share in zip(SHARE_CODES, SHARE_ON)]
    found = model_share_rows(folder, "share_model", dict(parameters, NCOL_OTHER=SHARE_OTHER), 1, rows,
                             FIRST_ROW, ROW[1])
    steps = []
    for index in SHARE_STEPS:
        step = found[index - 1]
        steps.append({"from": step["from"], "code": step["code"], "us": step["seconds"] * 1e6, "shared": step["level"],
                      "overshoot": step["overshoot"]})
        print(f"model: shared {step['from']} to {step['code']} with {n_share} clocks of {clock * 1e9:.0f} ns: "
              f"{step['seconds'] * 1e6:.3f} us, shared level {step['level']:.4f} V "
              f"(other group {step['other']:.4f} V)")
    return steps


def transistor_share(folder, n_share=8, clock=100e-9):
    """The share bench on the corner's netlist: its figures, and its two fast-range steps in the form share_model returns.

    The share deck runs here, once a corner, so that its one power-up serves both the
    share rows and the model's comparison.
    """
    sub = os.path.join(folder, "share")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_deck(sub, "share", "bench/share.sp", {"nshare": n_share, "clock": clock})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: the share deck took {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s "
          f"of CPU", flush=True)
    figures = share_post.measure_share(sub)
    share_post.report(figures, prefix="share_")
    table = measure.read_table(os.path.join(sub, "share.txt"), ["time", "v(clk)", "v(load)", "v(colfar)"])
    time, column = table["time"], table["v(colfar)"]
    starts = share_post.row_starts(time, table["v(clk)"], table["v(load)"], max(table["v(load)"]))
    ends = starts[1:] + [time[-1]]
    steps = []
    for (before, code, seconds), index in zip(figures["steps_fast"], SHARE_STEPS):
        if (SHARE_CODES[index - 1], SHARE_CODES[index]) != (before, code):
            raise measure.MeasurementError(f"share deck row {index} runs {before} to {code}, not the model's")
        final, step = measure.value_at(time, column, ends[index]), DESIGN[code] - DESIGN[before]
        beyond = max((v - final) / step for t, v in zip(time, column) if starts[index] <= t <= ends[index])
        steps.append({"from": before, "code": code, "seconds": seconds, "valid": True, "overshoot": max(beyond, 0.0)})
    return steps


def compare(label, model, spice):
    """Each row's error of the model against the transistors, in percent."""
    errors = []
    for m, s in zip(model, spice):
        if (m["from"], m["code"]) != (s["from"], s["code"]):
            raise measure.MeasurementError(f"model row {m['from']}->{m['code']} against {s['from']}->{s['code']}")
        if not s["valid"]:
            raise measure.MeasurementError(f"{label} row {s['from']} to {s['code']} did not settle on transistors")
        error = (m["seconds"] - s["seconds"]) / s["seconds"] * 100.0
        errors.append(error)
        print(f"model: {label} {s['from']} to {s['code']}: model {m['seconds'] * 1e6:.3f} us, transistors "
              f"{s['seconds'] * 1e6:.3f} us, {error:+.2f} %; overshoot {m['overshoot'] * 100:.2f} % and "
              f"{s['overshoot'] * 100:.2f} %")
    return errors


def main(folder):
    parameters = block_parameters(folder)
    results = {}
    for fast in (1, 0):
        label = RANGES[fast]
        model = model_rows(folder, f"model_{label}", parameters, fast, CODES, FIRST_ROW, ROW[fast])
        spice = transistor_rows(folder, f"rows_{label}", fast, CODES, FIRST_ROW, ROW[fast])
        results[fast] = (model, spice, compare(label, model, spice))

    # The settle bench's figure, the worse of its two steps, on both
    model, spice, errors = results[1]
    ts_model = max(model[row - 1]["seconds"] for row in SETTLE_ROWS)
    ts_spice = max(spice[row - 1]["seconds"] for row in SETTLE_ROWS)
    error = (ts_model - ts_spice) / ts_spice * 100.0
    print(f"model: settle bench's steps: {ts_model * 1e6:.3f} us from the model, {ts_spice * 1e6:.3f} us "
          f"from the transistors, {error:+.2f} %")
    print(f"ts_model_us = {ts_model * 1e6:.4f}")
    print(f"ts_spice_us = {ts_spice * 1e6:.4f}")
    print(f"error_pct = {abs(error):.3f}")
    print(f"codes_error_pct = {max(abs(e) for e in errors):.3f}")
    print(f"lp_error_pct = {max(abs(e) for e in results[0][2]):.3f}")
    print(f"fu_fast_khz = {min(parameters['FU_N_FAST'], parameters['FU_P_FAST']) * 1e-3:.2f}")

    # The share bench's two steps, fast range
    shared = [dict(step, seconds=step["us"] * 1e-6) for step in share_model(folder, parameters)]
    share_errors = compare("shared", shared, transistor_share(folder))
    print(f"share_error_pct = {max(abs(e) for e in share_errors):.3f}")


def run_command(main, label):
    """Run a command bench's main on the sign-off's run folder, failing on a missing setting or a failed measurement."""
    try:
        for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
            if not os.environ.get(name):
                raise measure.MeasurementError(f"{name} is not set")
        main(os.environ["SIGNOFF_DIR"])
    except (measure.MeasurementError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)


def loop_main(folder):
    """The buffers' fast-range unity-gain frequency alone."""
    log = run_deck(os.path.join(folder, "loop_fast"), "loop", "bench/model/loop.sp", {"fast": 1})
    unity = {kind: figure(log, f"fu_{kind}") for kind in ("n", "p")}
    print(f"model: fast range unity gain at {unity['n'] * 1e-3:.1f} kHz (N-input) and {unity['p'] * 1e-3:.1f} kHz "
          f"(P-input), unloaded")
    print(f"fu_fast_khz = {min(unity.values()) * 1e-3:.2f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["loop"]:
        run_command(loop_main, "loop")
    elif sys.argv[1:]:
        print(f"model: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        sys.exit(2)
    else:
        run_command(main, "model")
