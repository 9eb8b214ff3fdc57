"""Row sequences of the rows deck: its stimulus, and each row's settling and overshoot"""

import humlad_measure as measure

# Start of the first row, after the register's reset, as in the settle bench
FIRST_LOAD = 2e-6
EDGE = 2e-9
# The bits leave the state between the logic levels, which the bridges take as unknown
POWER_UP = 1e-6
CLOCK_HIGH = 48e-9
CLOCK_THRESHOLD = 0.5


def load_times(count, first, row):
    """Clock edges that load each row's code: the first row lasts first, the others row."""
    if count < 1 or first <= 0 or row <= 0:
        raise measure.MeasurementError("a sequence needs a row and positive row lengths")
    return [FIRST_LOAD] + [FIRST_LOAD + first + n * row for n in range(count - 1)]


def pwl(points, level):
    """A PWL source's points, high, low or (None) between the logic levels, as parameter expressions."""
    text = []
    for time, high in points:
        if high is None:
            text.append(f"{time:.6g} {{0.5*{level}}}")
        else:
            text.append(f"{time:.6g} {{{level}}}" if high else f"{time:.6g} 0")
    return "pwl(" + " ".join(text) + ")"


def stimulus(codes, first, row):
    """Code bits of a sequence, and a clock that marks each row's start.

    The rows deck takes the bits through the register's own bridges, so each select
    changes at its row's load edge with the register's drive. The bits start between
    the logic levels, so that the bridges hold the register's state before its reset
    through the power-up, and take the first code at 1 us; clk drives nothing.
    """
    for code in codes:
        if not 0 <= code <= 63:
            raise measure.MeasurementError(f"code {code} lies outside 0 to 63")
    loads = load_times(len(codes), first, row)
    end = loads[-1] + row
    lines = ["* Stimulus of the rows deck, written by tools/code_rows.py",
             "* codes " + " ".join(str(code) for code in codes),
             f".param tend={end:.6g}"]

    clock = [(0, False)]
    for when in loads:
        clock += [(when, False), (when + EDGE, True), (when + CLOCK_HIGH + EDGE, True), (when + CLOCK_HIGH + 2 * EDGE, False)]
    lines.append(f"vclk clk 0 {pwl(clock, 'vddl')}")

    for bit in range(6):
        value = bool(codes[0] >> bit & 1)
        points = [(0, None), (POWER_UP, None), (POWER_UP + EDGE, value)]
        for when, code in zip(loads[1:], codes[1:]):
            new = bool(code >> bit & 1)
            if new != value:
                points += [(when, value), (when + EDGE, new)]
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
