"""Waveform reading and bench figures"""

import math
import re


class WaveformError(Exception):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data")

    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def require(columns, names):
    """Fail unless every named column is in the record."""
    for name in names:
        if name not in columns:
            raise WaveformError(f"column {name} missing")


def crossings(time, values, level, rising):
    """Times where values cross level upwards (rising) or downwards."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def sample(time, values, at):
    """Linear interpolation of values at time at."""
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"sample time {at} outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (at - time[low]) / span if span > 0 else 0.0
    return values[low] + fraction * (values[high] - values[low])


def loop_figures(columns, supply, logic_supply, start, cycles, guard=1e-6):
    """Density, shifter errors and electrode error of the loop over cycles from start.

    Each cycle opens at a rising clk edge, where the retimer sets q. The kit flip-flop takes
    bit_logic at the following rising clk_logic edge (clk falling), and its output is read
    just before the next rising clk edge.
    """
    require(columns, ("time", "clk", "q", "captured", "electrode", "solution"))
    time = columns["time"]
    clk = columns["clk"]

    rising = [edge for edge in crossings(time, clk, supply / 2, True) if edge >= start]
    falling = crossings(time, clk, supply / 2, False)
    if len(rising) < cycles + 1:
        raise WaveformError(f"{len(rising)} rising clk edges after {start}, need {cycles + 1}")

    ones = 0
    errors = 0
    for index in range(cycles):
        opens, closes = rising[index], rising[index + 1]
        middle = [edge for edge in falling if opens < edge < closes]
        if len(middle) != 1:
            raise WaveformError(f"cycle at {opens}: {len(middle)} falling clk edges")
        bit = sample(time, columns["q"], middle[0] - guard) > supply / 2
        captured = sample(time, columns["captured"], closes - guard) > logic_supply / 2
        ones += captured
        errors += captured != bit

    stop = rising[cycles]
    error = max(
        abs(electrode - solution)
        for moment, electrode, solution in zip(time, columns["electrode"], columns["solution"])
        if start <= moment <= stop
    )
    return {"density": ones / cycles, "shifter_errors": errors, "electrode_error_mv": 1e3 * error}


def quantizer_figures(columns, supply, reference, start, guard=1e-6, margin=20e-6):
    """Hold, capture and decision errors of the comparator and retimer.

    Cycle k opens at a rising clk edge. The decision taken at the preceding falling edge must
    sit in d from margin before that edge until the next falling edge, q must take it, and it
    must be one when the solution stood below the reference at the decision.
    """
    require(columns, ("time", "clk", "d", "q", "solution"))
    time = columns["time"]
    clk = columns["clk"]

    rising = [edge for edge in crossings(time, clk, supply / 2, True) if edge >= start]
    falling = crossings(time, clk, supply / 2, False)
    d_moves = crossings(time, columns["d"], supply / 2, True) + crossings(time, columns["d"], supply / 2, False)

    figures = {"hold_errors": 0, "capture_errors": 0, "decision_errors": 0, "cycles": 0}
    for edge in rising:
        before = [fall for fall in falling if fall < edge]
        after = [fall for fall in falling if fall > edge]
        if not before or not after:
            continue
        decided, closes = before[-1], after[0]
        held = sample(time, columns["d"], edge - margin) > supply / 2
        figures["cycles"] += 1
        figures["hold_errors"] += any(edge - margin <= move < closes - guard for move in d_moves)
        figures["capture_errors"] += (sample(time, columns["q"], closes - guard) > supply / 2) != held
        figures["decision_errors"] += (sample(time, columns["solution"], decided) < reference) != held
    if figures["cycles"] == 0:
        raise WaveformError(f"no whole cycle after {start}")
    return figures


def staircase_offset(columns, supply, reference, first_read, period, steps):
    """Input-referred offset from a rising staircase, in mV.

    The decision held in d is read once a step. The offset is the midpoint between the last
    step that still gave a one (input below the threshold) and the step after it.
    """
    require(columns, ("time", "d", "solution"))
    time = columns["time"]
    reads = [first_read + index * period for index in range(steps)]
    decisions = [sample(time, columns["d"], moment) > supply / 2 for moment in reads]
    levels = [sample(time, columns["solution"], moment) - reference for moment in reads]

    if not decisions[0] or decisions[-1]:
        raise WaveformError("no decision change inside the staircase")
    last_high = max(index for index, decision in enumerate(decisions) if decision)
    return 1e3 * (levels[last_high] + levels[last_high + 1]) / 2


def average(time, values, start, stop):
    """Time average of values from start to stop, trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"average window {start} to {stop} outside the record")
    points = [(start, sample(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, sample(time, values, stop)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def settle_figures(columns, supply, pulse=2, band=0.01, final_window=100e-6):
    """Settling time and overshoot of the output current over one enable pulse.

    The search runs from en rising through half the supply to the start of its fall, where it
    drops through 90% of the supply, so that the turn-off glitch of the falling edge is not
    taken as settling. Final is the mean over the last final_window of that span, and the
    settling time is the last exit from the band around it.
    """
    require(columns, ("time", "en", "current"))
    time, current = columns["time"], columns["current"]
    rises = crossings(time, columns["en"], supply / 2, True)
    falls = crossings(time, columns["en"], 0.9 * supply, False)
    if len(rises) < pulse:
        raise WaveformError(f"{len(rises)} enable pulses, need {pulse}")
    start = rises[pulse - 1]
    ends = [fall for fall in falls if fall > start]
    if not ends:
        raise WaveformError("the judged pulse does not end in the record")
    stop = ends[0]

    final = average(time, current, stop - final_window, stop)
    if final <= 0:
        raise WaveformError(f"final current {final} is not positive")
    window = [(moment, value) for moment, value in zip(time, current) if start <= moment <= stop]
    outside = [moment for moment, value in window if abs(value - final) > band * final]
    settle = (max(outside) - start) if outside else 0.0
    peak = max(value for _, value in window)
    return {"settle_us": 1e6 * settle, "overshoot_pct": max(0.0, 100 * (peak - final) / final)}
