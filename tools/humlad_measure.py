"""Humlad measurements"""

import math

# Units of the string (62 Ohm each) between tap k and tap k + 1
SEGMENT_UNITS = [22] + [4] * 7 + [2] * 47 + [4] * 7 + [20]

# First-stage drive points and their design voltages
REFERENCE_TAPS = {0: 2.700, 1: 2.425, 8: 2.075, 20: 1.775, 43: 1.200, 55: 0.900, 62: 0.550, 63: 0.300}

# Second-stage drive points: tap, upper and lower first-stage taps, ntop, nbot
DIVIDER_TAPS = [(4, 1, 8, 3, 4), (14, 8, 20, 6, 6), (32, 20, 43, 12, 11), (49, 43, 55, 6, 6), (59, 55, 62, 4, 3)]

SETTLE_BAND = 0.002
LEVEL_WINDOW = 0.020
MOVED_SHARE = 0.9
STARTUP_BAND = 0.05
STARTUP_WINDOW = 0.30
STARTUP_CROSSING = 2.7
SETTLED_WINDOW = 10e-6
SETTLED_DRIFT = 10e-6
OPERATING_POINT_MATCH = 0.1e-3
# Half the 25 mV between adjacent taps, and well above Newton's tolerance on a column
COLUMN_SELECT_MATCH = 10e-3
COLUMN_CAPACITANCE = 20e-12
COLUMN_LOAD_MATCH = 0.05


class MeasurementError(Exception):
    """A waveform or table that can't be measured."""


def tap_positions():
    """Units from T0 down to each tap."""
    position = [0]
    for units in SEGMENT_UNITS:
        position.append(position[-1] + units)
    return position


def design_voltages():
    """Design voltage of each of the 64 taps."""
    if len(SEGMENT_UNITS) != 63 or sum(SEGMENT_UNITS) != 192:
        raise MeasurementError("tap map does not hold 192 units in 63 segments")
    position = tap_positions()
    drive = dict(REFERENCE_TAPS)

    # Apply each divider's ideal ratio to its first-stage voltages
    for tap, upper, lower, ntop, nbot in DIVIDER_TAPS:
        drive[tap] = drive[lower] + (drive[upper] - drive[lower]) * nbot / (ntop + nbot)

    # Interpolate by unit count between adjacent drive points
    points = sorted(drive)
    voltages = []
    for tap in range(64):
        if tap in drive:
            voltages.append(drive[tap])
            continue
        upper = max(p for p in points if p < tap)
        lower = min(p for p in points if p > tap)
        share = (position[tap] - position[upper]) / (position[lower] - position[upper])
        voltages.append(drive[upper] + (drive[lower] - drive[upper]) * share)
    return voltages


def read_table(path, columns):
    """Read a wrdata file with a header line and return the named columns as lists."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two samples")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    index = [header.index(name) for name in columns]
    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(fields[k]) for k in index]
        except ValueError as error:
            raise MeasurementError(f"{path} line {number} is not numeric") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number} is not finite")
        for name, value in zip(columns, values):
            table[name].append(value)
    time = table[columns[0]]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasurementError(f"{path} time runs backwards")
    return table


def value_at(time, values, when):
    """Linear interpolation of a sampled waveform."""
    if not time or when < time[0] or when > time[-1]:
        raise MeasurementError(f"time {when:g} lies outside the waveform")
    for k in range(1, len(time)):
        if time[k] >= when:
            if time[k] == time[k - 1]:
                return values[k]
            share = (when - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def integral(time, values, start, end):
    """Trapezoidal integral of a sampled waveform over [start, end]."""
    if end <= start:
        raise MeasurementError("integral ends before it starts")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, value_at(time, values, end)))
    return sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))


def mean(time, values, start, end):
    """Mean of a sampled waveform over [start, end]."""
    return integral(time, values, start, end) / (end - start)


def rising_edges(time, values, threshold):
    """Times at which a waveform rises through the threshold."""
    edges = []
    for k in range(1, len(time)):
        if values[k - 1] < threshold <= values[k]:
            share = (threshold - values[k - 1]) / (values[k] - values[k - 1])
            edges.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return edges


def last_exit(time, values, start, end, center, band):
    """Last time within [start, end] at which a waveform leaves a band around center."""
    last = None
    for k in range(len(time)):
        if start <= time[k] <= end and abs(values[k] - center) > band:
            last = k
    if last is None:
        return start
    if last + 1 == len(time):
        return time[last]

    # Interpolate the return into the band
    a, b = abs(values[last] - center), abs(values[last + 1] - center)
    share = (a - band) / (a - b) if a > b else 0.0
    return max(start, time[last] + share * (time[last + 1] - time[last]))


def settling(time, values, start, end, from_design, to_design):
    """Settling of one row step.

    Returns (seconds, valid). The band is 0.2 % of the design step around the
    column's value at the row end. A row whose column ends more than 20 mV from
    its design voltage, or moved less than 90 % of the design step, is not
    valid and returns the row length.
    """
    if end <= start:
        raise MeasurementError("row ends before it starts")
    step = to_design - from_design
    if step == 0:
        raise MeasurementError("design step is zero")
    final = value_at(time, values, end)
    moved = (final - value_at(time, values, start)) / step
    if abs(final - to_design) > LEVEL_WINDOW or moved < MOVED_SHARE:
        return end - start, False
    band = SETTLE_BAND * abs(step)
    return last_exit(time, values, start, end, final, band) - start, True


def startup(time, supply, legs, design):
    """Start-up time of the bias legs from the supply crossing 2.7 V.

    legs maps a name to its current waveform, design maps it to its design
    current. Returns (seconds, valid). A run whose final leg currents are not
    all within 30 % of design is not valid and returns the time from the
    crossing to the end of the run.
    """
    if not legs:
        raise MeasurementError("no leg currents")
    crossing = rising_edges(time, supply, STARTUP_CROSSING)
    if not crossing:
        raise MeasurementError("supply never crosses 2.7 V")
    start = crossing[0]
    length = time[-1] - start
    valid = True
    settled = start
    for name, current in legs.items():
        final = current[-1]
        if abs(final - design[name]) > STARTUP_WINDOW * abs(design[name]):
            valid = False
            continue
        settled = max(settled, last_exit(time, current, start, time[-1], final, STARTUP_BAND * abs(final)))
    if not valid:
        return length, False
    return settled - start, True


def worst(values):
    """Largest magnitude, keeping its sign."""
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    return max(values, key=abs)


def read_complex(path):
    """Read a wrdata file of one complex vector: frequency, real, imaginary."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from error
    if len(lines) < 3 or len(lines[0]) != 3:
        raise MeasurementError(f"{path} is not a table of one complex vector")
    frequency, response = [], []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path} line {number} is not numeric") from error
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number} is not three finite numbers")
        frequency.append(values[0])
        response.append(complex(values[1], values[2]))
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasurementError(f"{path} frequency does not rise")
    return frequency, response


def phase_margin(frequency, loop):
    """Phase margin and unity-gain frequency of a loop gain.

    The phase is unwrapped from the lowest frequency, where a negative-feedback
    loop gain is positive and real. Where the magnitude falls through 1 more
    than once, the smallest margin is returned.
    """
    if abs(loop[0]) <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency")
    if loop[0].real <= 0:
        raise MeasurementError("loop gain is not positive at the lowest frequency")
    phase = [math.degrees(math.atan2(loop[0].imag, loop[0].real))]
    for value in loop[1:]:
        step = math.degrees(math.atan2(value.imag, value.real)) - phase[-1] % 360
        step = (step + 180) % 360 - 180
        phase.append(phase[-1] + step)
    margins = []
    for k in range(1, len(loop)):
        a, b = abs(loop[k - 1]), abs(loop[k])
        if a >= 1 > b:
            share = math.log(a) / (math.log(a) - math.log(b))
            ugf = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
            margins.append((180 + phase[k - 1] + share * (phase[k] - phase[k - 1]), ugf))
    if not margins:
        raise MeasurementError("loop gain never falls through 1")
    return min(margins)


def read_point(path, columns):
    """Read an operating point written by wrdata: a header and one row."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from error
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasurementError(f"{path} is not one header and one row of equal length")
    missing = [name for name in columns if name not in lines[0]]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    point = {}
    for name in columns:
        field = lines[1][lines[0].index(name)]
        try:
            value = float(field)
        except ValueError as error:
            raise MeasurementError(f"{path} value of {name} is not numeric") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path} value of {name} is not finite")
        point[name] = value
    return point


def settled_state(table, names, window=SETTLED_WINDOW, limit=SETTLED_DRIFT):
    """Final values of a settling transient, once it has stopped moving.

    table holds a time column first and then the named waveforms. The drift of
    a waveform is its peak-to-peak change over the last window. Returns the
    final values and the largest drift with its name, or fails when any drift
    exceeds the limit or the run is shorter than the window.
    """
    time = table[next(iter(table))]
    if time[-1] - time[0] < window:
        raise MeasurementError(f"run of {(time[-1] - time[0]) * 1e6:g} us is shorter than the {window * 1e6:g} us drift window")
    start = next(k for k, t in enumerate(time) if t >= time[-1] - window)
    final = {}
    drifts = []
    for name in names:
        tail = table[name][start:]
        final[name] = tail[-1]
        drifts.append((max(tail) - min(tail), name))
    drift, name = max(drifts)
    if drift > limit:
        raise MeasurementError(f"{name} still drifts by {drift * 1e3:.4f} mV over the last {window * 1e6:g} us")
    return final, drift, name


def largest_difference(point, reference):
    """Largest magnitude of point minus reference over the reference's names, with its name."""
    if not reference:
        raise MeasurementError("no reference values")
    missing = [name for name in reference if name not in point]
    if missing:
        raise MeasurementError(f"no value of {', '.join(missing)}")
    name = max(reference, key=lambda key: abs(point[key] - reference[key]))
    return point[name] - reference[name], name


def column_load(frequency, admittance):
    """Capacitance of a load admittance at the lowest frequency of a sweep."""
    if not frequency or frequency[0] <= 0:
        raise MeasurementError("no positive frequency to take a capacitance at")
    capacitance = admittance[0].imag / (2 * math.pi * frequency[0])
    if capacitance <= 0:
        raise MeasurementError(f"load admittance {admittance[0]:.3e} S is not capacitive")
    return capacitance
