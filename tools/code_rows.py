"""Row sequences of the rows deck: its stimulus, and each row's settling and overshoot"""

import humlad_measure as measure

# Start of the first row, after the register's reset, as in the settle bench
FIRST_LOAD = 2e-6
# Bits change this long before their load edge
BIT_LEAD = 200e-9
EDGE = 2e-9
CLOCK_HIGH = 48e-9
LOAD_LEAD = 100e-9
LOAD_HIGH = 198e-9
CLOCK_THRESHOLD = 0.5


def load_times(count, first, row):
    """Clock edges that load each row's code: the first row lasts first, the others row."""
    if count < 1 or first <= 0 or row <= 0:
        raise measure.MeasurementError("a sequence needs a row and positive row lengths")
    return [FIRST_LOAD] + [FIRST_LOAD + first + n * row for n in range(count - 1)]


def pwl(points, level):
    """A PWL source's points, with its high level written as a parameter expression."""
    text = []
    for time, high in points:
        text.append(f"{time:.6g} {{{level}}}" if high else f"{time:.6g} 0")
    return "pwl(" + " ".join(text) + ")"


def stimulus(codes, first, row):
    """Sources of the reset, clock, load and six code bits for a sequence of codes."""
    for code in codes:
        if not 0 <= code <= 63:
            raise measure.MeasurementError(f"code {code} lies outside 0 to 63")
    loads = load_times(len(codes), first, row)
    end = loads[-1] + row
    lines = ["* Stimulus of the rows deck, written by tools/code_rows.py",
             "* codes " + " ".join(str(code) for code in codes),
             f".param tend={end:.6g}",
             "vrst rst 0 pwl(0 {vddl} 100n {vddl} 102n 0 300n 0 302n {vddl})"]

    clock, load = [(0, False)], [(0, False)]
    for when in loads:
        clock += [(when, False), (when + EDGE, True), (when + CLOCK_HIGH + EDGE, True), (when + CLOCK_HIGH + 2 * EDGE, False)]
        load += [(when - LOAD_LEAD, False), (when - LOAD_LEAD + EDGE, True),
                 (when - LOAD_LEAD + LOAD_HIGH, True), (when - LOAD_LEAD + LOAD_HIGH + EDGE, False)]
    lines.append(f"vclk clk 0 {pwl(clock, 'vddl')}")
    lines.append(f"vload load 0 {pwl(load, 'vddl')}")

    # Each bit holds its first row's value from the start, and changes before each later load
    for bit in range(6):
        value = bool(codes[0] >> bit & 1)
        points = [(0, value)]
        for when, code in zip(loads[1:], codes[1:]):
            new = bool(code >> bit & 1)
            if new != value:
                points += [(when - BIT_LEAD, value), (when - BIT_LEAD + EDGE, new)]
                value = new
        lines.append(f"vbit{bit} bit{bit} 0 {pwl(points, 'vddl')}")
    return "\n".join(lines) + "\n"


def overshoot(time, values, start, end, final, step):
    """Largest excursion beyond the final value in the step's direction, as a share of the step."""
    direction = 1.0 if step > 0 else -1.0
    largest = 0.0
    for t, value in zip(time, values):
        if start <= t <= end:
            largest = max(largest, direction * (value - final))
    return largest / abs(step)


def row_steps(time, clock, column, codes, design):
    """Settling, validity, overshoot and end level of each row after the first.

    A row's band is 0.2 % of the design step from the row before, around the
    column's value at the row's end, as in the settle bench.
    """
    edges = measure.rising_edges(time, clock, CLOCK_THRESHOLD)
    if len(edges) != len(codes):
        raise measure.MeasurementError(f"{len(edges)} clock edges, not {len(codes)}")
    ends = edges[1:] + [time[-1]]
    rows = []
    for n in range(1, len(codes)):
        before, code = codes[n - 1], codes[n]
        step = design[code] - design[before]
        final = measure.value_at(time, column, ends[n])
        if step == 0:
            raise measure.MeasurementError(f"row {n} steps from code {before} to itself")
        seconds, valid = measure.settling(time, column, edges[n], ends[n], design[before], design[code])
        rows.append({"row": n, "from": before, "code": code, "step": step, "seconds": seconds, "valid": valid,
                     "overshoot": overshoot(time, column, edges[n], ends[n], final, step),
                     "error": final - design[code]})
    return rows
