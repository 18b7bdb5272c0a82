"""Waveform reading and bench figures"""

import math
import re


# The whole-loop decks start the loop at lock (.ic), let LOOP_SETTLE_CYCLES clock periods settle it
# and count the LOOP_CYCLES that follow. The loop bench and the agreement bench read the same window.
LOOP_SETTLE_CYCLES = 8
LOOP_CYCLES = 128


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


def cell_window(columns, supply, start, cycles):
    """The window of cycles whole clk cycles from the first rising edge after start: its two
    edges, the electrode against the solution at each, and that voltage's integral between them."""
    require(columns, ("time", "clk", "electrode", "solution"))
    time = columns["time"]
    rising = [edge for edge in crossings(time, columns["clk"], supply / 2, True) if edge >= start]
    if len(rising) < cycles + 1:
        raise WaveformError(f"{len(rising)} rising clk edges after {start}, need {cycles + 1}")
    first, last = rising[0], rising[cycles]
    voltage = [electrode - solution for electrode, solution in zip(columns["electrode"], columns["solution"])]
    return first, last, sample(time, voltage, first), sample(time, voltage, last), integral(time, voltage, first, last)


def charge_balance(columns, supply, start, cycles, current, rct, cdl):
    """Charge of one DAC pulse from the cell's charge balance over the cycles of loop_figures.

    Over whole cycles from a rising clk edge, where no pulse flows, the pulses deliver the input
    current's charge, the change of charge on Cdl and the charge that left through Rct:
    ones Q = Iin N T + Cdl dV + (integral of V dt) / Rct, with V the electrode against the
    solution. The ones are the cycles whose q was high, which gated the DAC.
    """
    require(columns, ("time", "clk", "q", "electrode", "solution"))
    if not rct > 0 or not cdl > 0:
        raise WaveformError(f"cell needs positive Rct and Cdl, got {rct} and {cdl}")
    time = columns["time"]
    rising = [edge for edge in crossings(time, columns["clk"], supply / 2, True) if edge >= start]
    falling = crossings(time, columns["clk"], supply / 2, False)
    if len(rising) < cycles + 1:
        raise WaveformError(f"{len(rising)} rising clk edges after {start}, need {cycles + 1}")

    ones = 0
    for opens, closes in zip(rising[:cycles], rising[1:cycles + 1]):
        middle = [edge for edge in falling if opens < edge < closes]
        if len(middle) != 1:
            raise WaveformError(f"cycle at {opens}: {len(middle)} falling clk edges")
        ones += sample(time, columns["q"], middle[0] - 1e-6) > supply / 2
    if ones == 0:
        raise WaveformError("no pulse in the window")

    first, last, before, after, area = cell_window(columns, supply, start, cycles)
    return {"pulse_charge": (current * (last - first) + cdl * (after - before) + area / rct) / ones, "pulses": ones}


def out_of_range_figures(columns, supply, logic_supply, start, cycles):
    """The loop beyond its range: density, pulse charge and the electrode's charge balance.

    Over the cycles of loop_figures, the cell's side of the balance, Cdl dV/dt + V/Rct, with V
    the electrode against the solution, is averaged as Cdl (V(end) - V(start)) / T_w plus the
    mean of V over Rct. The drive's side is d Q fs - Iin, with d the density of the captured bits,
    fs the cycles over the window's length and Q the charge that the IP delivered in the window
    over the ones, so that d Q fs is the delivered charge over the window's length, or zero where
    no bit is one. Iin, Rct and Cdl are the record's own columns (constant). The error is the
    difference of the two sides over the drive's side's magnitude.
    """
    require(columns, ("time", "clk", "delivered", "input", "rct", "cdl"))
    figures = loop_figures(columns, supply, logic_supply, start, cycles)
    time = columns["time"]
    constants = {}
    for name in ("input", "rct", "cdl"):
        values = columns[name]
        if max(values) != min(values):
            raise WaveformError(f"column {name} is not constant")
        constants[name] = values[0]
    current, rct, cdl = constants["input"], constants["rct"], constants["cdl"]
    if not rct > 0 or not cdl > 0:
        raise WaveformError(f"cell needs positive Rct and Cdl, got {rct} and {cdl}")

    first, last, before, after, area = cell_window(columns, supply, start, cycles)
    window = last - first
    cell = (cdl * (after - before) + area / rct) / window

    # d Q fs is the delivered charge over the window where a bit is one, and zero where none is
    ones = round(figures["density"] * cycles)
    delivered = integral(time, columns["delivered"], first, last) if ones else 0.0
    pulse = delivered / ones if ones else 0.0
    drive = delivered / window - current
    if drive == 0:
        raise WaveformError("the drive's side of the balance is zero")
    figures.update({
        "pulse_charge_nc": 1e9 * pulse,
        "cell_side_na": 1e9 * cell,
        "drive_side_na": 1e9 * drive,
        "balance_error_pct": 100 * abs(cell - drive) / abs(drive),
        "electrode_end_mv": 1e3 * after,
        "electrode_rate_v_s": (after - before) / window,
        "input_ua": 1e6 * current,
    })
    return figures


def quantizer_figures(columns, supply, start, guard=1e-6, margin=20e-6):
    """Hold, capture and decision errors of the comparator and retimer, and the mean reference.

    Cycle k opens at a rising clk edge. The decision taken at the preceding falling edge must
    sit in d from margin before that edge until the next falling edge, q must take it, and it
    must be one when the solution stood below the reference at the decision.
    """
    require(columns, ("time", "clk", "d", "q", "solution", "reference"))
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
        below = sample(time, columns["solution"], decided) < sample(time, columns["reference"], decided)
        figures["decision_errors"] += below != held
    if figures["cycles"] == 0:
        raise WaveformError(f"no whole cycle after {start}")
    figures["vref_v"] = average(time, columns["reference"], time[0], time[-1])
    return figures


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


def integral(time, values, start, stop):
    """Integral of values from start to stop, trapezoidal."""
    return average(time, values, start, stop) * (stop - start)


def pulse_charge(columns, supply, tail, name):
    """Charge of the one enable pulse in a record, from the start of the enable rise (10% of the
    supply) to the end of the record, which must reach tail past the fall of the enable, so that
    the turn-off tail is included."""
    require(columns, ["time", "enable", "current"])
    time = columns["time"]
    rises = crossings(time, columns["enable"], 0.1 * supply, True)
    falls = crossings(time, columns["enable"], 0.1 * supply, False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise WaveformError(f"{name}: {len(rises)} enable rises and {len(falls)} falls, need one whole pulse")
    if time[-1] < falls[0] + tail:
        raise WaveformError(f"{name}: record ends {time[-1] - falls[0]} s after the enable fall, need {tail} s")
    return integral(time, columns["current"], rises[0], time[-1])


def ripple_figures(runs, supply, phases, tail=20e-6):
    """Worst pulse charge shift under supply ripple over its phases, in percent.

    runs holds one record a run: "clean" and one for each phase, each with time, enable and
    current. Each record's charge is that of its own pulse (pulse_charge), and each phase's charge
    is compared with the clean charge.
    """
    if not phases:
        raise WaveformError("no ripple phase to judge")
    missing = [name for name in ["clean"] + list(phases) if name not in runs]
    if missing:
        raise WaveformError(f"missing ripple runs: {', '.join(str(name) for name in missing)}")
    clean = pulse_charge(runs["clean"], supply, tail, "clean")
    if clean <= 0:
        raise WaveformError(f"clean pulse charge {clean} is not positive")
    shifts = [100 * abs(pulse_charge(runs[phase], supply, tail, f"ripple at {phase} degrees") - clean) / clean
              for phase in phases]
    worst = max(range(len(phases)), key=lambda index: shifts[index])
    return {"charge_shift_pct": shifts[worst], "worst_phase_deg": phases[worst], "charge_nc": 1e9 * clean}


# Timing that cannot be measured reads as very late or as a negative margin, so a limit on it fails.
LATE_NS = 1e9


def steady(time, values, start, stop, level):
    """True where values stay above level from start to stop, False where they stay at or
    below it, None where they cross it."""
    inside = [sample(time, values, start), sample(time, values, stop)]
    inside += [value for moment, value in zip(time, values) if start < moment < stop]
    if all(value > level for value in inside):
        return True
    if all(value <= level for value in inside):
        return False
    return None


def edges(time, values, level):
    """Crossings of level in either direction, in time order."""
    return sorted(crossings(time, values, level, True) + crossings(time, values, level, False))


def within(moments, start, stop):
    return [moment for moment in moments if start <= moment < stop]


def clock_cycles(time, clk, supply, span):
    """Rising clk edges with the falling edge that follows, and where each cycle ends.

    A cycle ends at the next rising edge, or for the last one at the end of the record, which
    must then reach span past its falling edge.
    """
    rising = crossings(time, clk, supply / 2, True)
    falling = crossings(time, clk, supply / 2, False)
    cycles = []
    for index, rise in enumerate(rising):
        closes = rising[index + 1] if index + 1 < len(rising) else time[-1]
        middle = within(falling, rise, closes)
        if len(middle) != 1:
            if index + 1 < len(rising):
                raise WaveformError(f"cycle at {rise}: {len(middle)} falling clk edges")
            break
        if index + 1 == len(rising) and closes < middle[0] + span:
            break
        cycles.append((rise, middle[0], closes))
    if not cycles:
        raise WaveformError("no whole clk cycle in the record")
    return cycles


def retimer_figures(columns, supply, expected_cycles, idd_edges, guard=1e-6, d_window=100e-6, q_from=100e-6,
                    q_before=10e-6, clear_guard=200e-9):
    """Capture, enable and clear errors, timing and supply current of the retimer.

    Cycle k opens at a rising clk edge. Out of reset (reset_n high at the edge), d over the
    d_window before the edge must match q from q_from after the edge to q_before ahead of the
    falling edge. With q high, en must rise once in the clk-high half and fall once within
    guard after the falling edge, at half the supply and at the 10% runt level alike. With q low,
    en must not cross either level, and it must not before the first edge either. Where q moves,
    the clock to q delay is taken at half the supply, and the gate margin runs from q settling
    (90% rising, 10% falling) to en rising or, for a falling q, to the delayed clock rising. The
    clear check wants q and en below half the supply from clear_guard after reset_n falls until
    it rises again. The supply current is averaged between the two rising clk edges idd_edges.
    The record must hold exactly expected_cycles whole cycles.
    """
    require(columns, ("time", "clk", "reset_n", "d", "q", "en", "clk_delayed", "supply"))
    time = columns["time"]
    half, runt, settled = supply / 2, 0.1 * supply, 0.9 * supply
    cycles = clock_cycles(time, columns["clk"], supply, guard)
    if len(cycles) != expected_cycles:
        raise WaveformError(f"{len(cycles)} whole clk cycles in the record, expected {expected_cycles}")

    clk_up = crossings(time, columns["clk"], half, True)
    delayed_up = crossings(time, columns["clk_delayed"], half, True)
    q_edges = edges(time, columns["q"], half)
    q_settled_up = crossings(time, columns["q"], settled, True)
    q_settled_down = crossings(time, columns["q"], runt, False)
    en_up = crossings(time, columns["en"], half, True)
    en_down = crossings(time, columns["en"], half, False)
    runt_up = crossings(time, columns["en"], runt, True)
    runt_down = crossings(time, columns["en"], runt, False)

    capture_errors = 0
    glitches = 0
    clk_to_q = []
    margins = []
    moves = {True: 0, False: 0}
    q_last = False
    for rise, fall, closes in cycles:
        in_reset = sample(time, columns["reset_n"], rise) < half
        d_bit = steady(time, columns["d"], rise - d_window, rise, half)
        q_bit = steady(time, columns["q"], rise + q_from, fall - q_before, half)
        q_high = bool(q_bit)

        # capture
        if not in_reset and (d_bit is None or q_bit is None or d_bit != q_bit):
            capture_errors += 1

        # clock to q and gate margin where q moves
        if q_high != q_last and not in_reset:
            moves[q_high] += 1
            clocks = within(clk_up, rise - guard, fall)
            outputs = within(q_edges, rise - guard, fall)
            if len(clocks) == 1 and len(outputs) == 1:
                clk_to_q.append(1e9 * (outputs[0] - clocks[0]))
            else:
                clk_to_q.append(LATE_NS)
            if q_high:
                settles, gates = within(q_settled_up, rise - guard, fall), within(en_up, rise - guard, fall)
            else:
                settles, gates = within(q_settled_down, rise - guard, fall), within(delayed_up, rise - guard, fall)
            if len(settles) == 1 and len(gates) == 1:
                margins.append(1e9 * (gates[0] - settles[0]))
            else:
                margins.append(-LATE_NS)
        q_last = q_high

        # enable edges
        expected = int(q_high)
        stray = sum(abs(len(within(found, rise, closes)) - expected)
                    for found in (en_up, en_down, runt_up, runt_down))
        if q_high:
            stray += abs(len(within(en_up, rise, fall)) - 1)
            stray += abs(len(within(en_down, fall, fall + guard)) - 1)
        glitches += stray

    # enable before the first edge
    glitches += len(within(runt_up + runt_down, time[0], cycles[0][0]))

    if not moves[True] or not moves[False]:
        raise WaveformError(f"q rises {moves[True]} and falls {moves[False]} times out of reset, need both")

    # clear
    clear_errors = 0
    asserted = crossings(time, columns["reset_n"], half, False)
    released = crossings(time, columns["reset_n"], half, True)
    if columns["reset_n"][0] < half:
        asserted.insert(0, time[0])
    if not asserted:
        raise WaveformError("reset_n is never low")
    for start in asserted:
        ends = [moment for moment in released if moment > start]
        stop = ends[0] if ends else time[-1]
        if stop <= start + clear_guard:
            raise WaveformError(f"reset_n low at {start} for less than {clear_guard} s")
        for name in ("q", "en"):
            if steady(time, columns[name], start + clear_guard, stop, half) is not False:
                clear_errors += 1

    # supply current
    first, last = idd_edges
    if not 0 <= first < last < len(cycles):
        raise WaveformError(f"supply current edges {first} to {last}, {len(cycles)} cycles in the record")
    if any(sample(time, columns["reset_n"], cycles[index][0]) < half for index in range(first, last + 1)):
        raise WaveformError(f"reset_n low between edges {first} and {last}")
    idd = average(time, columns["supply"], cycles[first][0], cycles[last][0])

    return {"capture_errors": capture_errors, "en_glitches": glitches, "clear_errors": clear_errors,
            "clk_to_q_ns": max(clk_to_q), "gate_margin_ns": min(margins), "idd_na": 1e9 * idd}


def transition(moments_low, moments_high, start, stop):
    """10% to 90% time of the one output edge between start and stop, in ns."""
    low, high = within(moments_low, start, stop), within(moments_high, start, stop)
    if len(low) != 1 or len(high) != 1:
        return LATE_NS
    return 1e9 * abs(high[0] - low[0])


def shifter_figures(columns, supply, logic_supply, expected_cycles, guard=1e-6, span=5e-6, settle=100e-6):
    """Capture errors, delays and output edges of the down-shifter.

    Cycle k opens at a rising clk edge and ends at the next one. The bit from settle after the
    edge to the falling edge must match what the flip-flop behind the shifter holds from settle
    after the falling edge (clk_logic rising) to the end of the cycle. Delays run from the input
    crossing half of the supply to the output crossing half of the logic supply, inside a window
    from guard before to span after each clk edge, and for the bit only where it moves. The
    edge time is the longest 10% to 90% output transition. The record must hold exactly
    expected_cycles whole cycles.
    """
    require(columns, ("time", "clk", "bit", "clk_logic", "bit_logic", "captured"))
    time = columns["time"]
    half, logic_half = supply / 2, logic_supply / 2
    cycles = clock_cycles(time, columns["clk"], supply, settle + span)
    if len(cycles) != expected_cycles:
        raise WaveformError(f"{len(cycles)} whole clk cycles in the record, expected {expected_cycles}")

    clk_edges = edges(time, columns["clk"], half)
    bit_edges = edges(time, columns["bit"], half)
    outputs = {}
    for name in ("clk_logic", "bit_logic"):
        outputs[name] = (edges(time, columns[name], logic_half), edges(time, columns[name], 0.1 * logic_supply),
                         edges(time, columns[name], 0.9 * logic_supply))

    errors = 0
    clk_delays = []
    bit_delays = []
    transitions = []
    for rise, fall, closes in cycles:
        # capture at the clk_logic rise
        bit = steady(time, columns["bit"], rise + settle, fall, half)
        captured = steady(time, columns["captured"], fall + settle, closes, logic_half)
        if bit is None or captured is None or bit != captured:
            errors += 1

        # clk path, both edges
        middle, low, high = outputs["clk_logic"]
        for edge in (rise, fall):
            start, stop = edge - guard, edge + span
            inputs, moved = within(clk_edges, start, stop), within(middle, start, stop)
            if len(inputs) == 1 and len(moved) == 1:
                clk_delays.append(1e9 * (moved[0] - inputs[0]))
            else:
                clk_delays.append(LATE_NS)
            transitions.append(transition(low, high, start, stop))

        # bit path where the bit moves
        start, stop = rise - guard, rise + span
        inputs = within(bit_edges, start, stop)
        if inputs:
            middle, low, high = outputs["bit_logic"]
            moved = within(middle, start, stop)
            if len(inputs) == 1 and len(moved) == 1:
                bit_delays.append(1e9 * (moved[0] - inputs[0]))
            else:
                bit_delays.append(LATE_NS)
            transitions.append(transition(low, high, start, stop))

    if not bit_delays:
        raise WaveformError("the bit never moves at a clk edge")
    return {"shifter_errors": errors, "bit_delay_ns": max(bit_delays), "clk_delay_ns": max(clk_delays),
            "edge_ns": max(transitions)}


def reset_figures(columns, supply, logic_supply, guard=1e-6, span=5e-6, settle=20e-6):
    """Level errors and delay of the down-shifter's reset channel.

    The record is cut into windows at every reset_n edge. From settle after a window opens to
    guard before it closes, reset_logic_n must stand at the level of reset_n, the register that it clears
    (held, with its D input high) must stay low while reset_n is low, and it must be high at the
    close of a window with reset_n high, because a clk_logic edge has set it by then. The delay
    runs from reset_n crossing half of the supply to reset_logic_n crossing half of the logic
    supply, inside a window from guard before to span after each reset_n edge.
    """
    require(columns, ("time", "reset_n", "reset_logic_n", "held", "clk_logic"))
    time = columns["time"]
    half, logic_half = supply / 2, logic_supply / 2
    resets = edges(time, columns["reset_n"], half)
    if len(resets) < 2:
        raise WaveformError(f"{len(resets)} reset_n edges in the record, expected a release and an assertion")

    outputs = edges(time, columns["reset_logic_n"], logic_half)
    clock_rises = crossings(time, columns["clk_logic"], logic_half, True)
    delays = []
    for edge in resets:
        moved = within(outputs, edge - guard, edge + span)
        delays.append(1e9 * (moved[0] - edge) if len(moved) == 1 else LATE_NS)

    errors = 0
    bounds = [time[0]] + resets + [time[-1] + guard]
    for start, closes in zip(bounds, bounds[1:]):
        opens, stop = start + settle, closes - guard
        if opens >= stop:
            raise WaveformError(f"reset_n window from {start} s to {stop} s is shorter than the settling time")
        released = steady(time, columns["reset_n"], opens, stop, half)
        if released is None:
            raise WaveformError(f"reset_n moves inside its window from {start} s to {stop} s")

        # shifted level
        if steady(time, columns["reset_logic_n"], opens, stop, logic_half) is not released:
            errors += 1

        # register cleared, or set again by the clock
        if released:
            if not within(clock_rises, opens, stop):
                raise WaveformError(f"no clk_logic rise while reset_n is high from {start} s to {stop} s")
            if sample(time, columns["held"], stop) <= logic_half:
                errors += 1
        elif steady(time, columns["held"], opens, stop, logic_half) is not False:
            errors += 1

    return {"reset_errors": errors, "reset_delay_ns": max(delays)}


def search_offset(columns, supply, resolution, rail=0.2):
    """Input-referred offset from the trials of a threshold search, in mV.

    Each trial holds an input level (solution minus reference) and the decision latched in d
    and d_n. A one (d high) means the input stood below the threshold. The offset is the
    midpoint between the highest level decided one and the lowest level decided zero, and those
    two must lie within resolution of each other.
    """
    require(columns, ("level", "d", "d_n"))
    if supply <= 0:
        raise WaveformError(f"supply {supply} V is not positive")
    high, low = (1 - rail) * supply, rail * supply

    ones, zeros = [], []
    for index, (level, d, d_n) in enumerate(zip(columns["level"], columns["d"], columns["d_n"])):
        if d > high and d_n < low:
            ones.append(level)
        elif d < low and d_n > high:
            zeros.append(level)
        else:
            raise WaveformError(f"trial {index}: d at {d:.3g} V and d_n at {d_n:.3g} V are no decision")

    if not ones or not zeros:
        raise WaveformError(f"no decision change in {len(ones) + len(zeros)} trials")
    below, above = max(ones), min(zeros)
    if below >= above:
        raise WaveformError(f"one at {1e3 * below:.4g} mV is not below zero at {1e3 * above:.4g} mV")
    if above - below > resolution * (1 + 1e-6):
        raise WaveformError(f"threshold only bracketed to {1e3 * (above - below):.4g} mV")
    return 1e3 * (below + above) / 2


BOLTZMANN = 1.380649e-23


def integration(columns, supply, after, start_level=0.01, fade=0.9):
    """The comparator's integration phase after the first clk fall past after.

    Integration starts where the drains' common mode rises through start_level and ends at the
    first peak of their difference, found where the difference falls below fade times its
    largest value so far: from there on the latch pair draws on the drains. Returns the peak
    difference, the mean input over the phase, the common mode at the peak and the two times.
    """
    require(columns, ("time", "clk", "drain_p", "drain_n", "inp", "inn"))
    time = columns["time"]
    falls = [edge for edge in crossings(time, columns["clk"], supply / 2, False) if edge > after]
    if not falls:
        raise WaveformError(f"no clk fall after {after} s")

    common = [(p + n) / 2 for p, n in zip(columns["drain_p"], columns["drain_n"])]
    difference = [p - n for p, n in zip(columns["drain_p"], columns["drain_n"])]
    starts = [edge for edge in crossings(time, common, start_level, True) if edge > falls[0]]
    if not starts:
        raise WaveformError(f"the drains never rise through {start_level} V after the clk fall")
    start = starts[0]

    first = next(index for index, moment in enumerate(time) if moment >= start)
    largest, peak = 0.0, None
    for index in range(first, len(time)):
        if abs(difference[index]) > largest:
            largest, peak = abs(difference[index]), index
        elif abs(difference[index]) < fade * largest:
            break
    else:
        raise WaveformError("the drain difference has no peak before the record ends")
    if peak is None or peak == first:
        raise WaveformError("the drain difference does not grow in the integration")

    level = average(time, [p - n for p, n in zip(columns["inp"], columns["inn"])], start, time[peak])
    return {"difference": difference[peak], "input": level, "common": common[peak],
            "start": start, "peak": time[peak]}


def common_slope(columns, level, after, span=0.1):
    """Rate of rise of the drains' common mode through level, from its crossings of level times
    (1 - span) and (1 + span) after time after."""
    require(columns, ("time", "drain_p", "drain_n"))
    time = columns["time"]
    common = [(p + n) / 2 for p, n in zip(columns["drain_p"], columns["drain_n"])]
    moments = []
    for target in ((1 - span) * level, (1 + span) * level):
        found = [edge for edge in crossings(time, common, target, True) if edge > after]
        if not found:
            raise WaveformError(f"the drains' common mode never rises through {target:.3g} V")
        moments.append(found[0])
    if not moments[1] > moments[0]:
        raise WaveformError(f"the drains' common mode does not rise steadily through {level:.3g} V")
    return 2 * span * level / (moments[1] - moments[0])


def decision_noise(plain, loaded, supply, added, temperature, after, gamma=1.0):
    """Input-referred noise of one decision of the comparator, from its integration phase.

    plain and loaded are the same decision without and with added farads on each drain. The
    pair charges the drains' capacitance C, so the added load slows the common mode by C / (C +
    added) at the same level. The gain A at the decision is the drains' peak difference over the
    input. The drains' reset noise (2 kT / C, differential) and the pair's channel noise
    integrated on C (4 kT gamma gm t / C^2, with gm t = A C) are referred to the input through A.
    """
    if not added > 0 or not temperature > -273.15:
        raise WaveformError(f"added capacitance {added} F or temperature {temperature} C out of range")
    phase = integration(plain, supply, after)
    if abs(phase["input"]) < 1e-6:
        raise WaveformError(f"input of {phase['input']} V is too small to give a gain")
    if phase["difference"] * phase["input"] >= 0:
        raise WaveformError("the drain of the higher input rose faster: the pair or its record is swapped")
    gain = abs(phase["difference"] / phase["input"])

    level = phase["common"] / 2
    slope = common_slope(plain, level, phase["start"] - 1e-9)
    slowed = common_slope(loaded, level, phase["start"] - 1e-9)
    if not 0 < slowed < slope:
        raise WaveformError(f"added load did not slow the drains ({slope:.4g} V/s against {slowed:.4g} V/s)")
    capacitance = added * slowed / (slope - slowed)

    thermal = BOLTZMANN * (temperature + 273.15)
    reset = 2 * thermal / (gain**2 * capacitance)
    channel = 4 * thermal * gamma / (gain * capacitance)
    return {
        "decision_gain": gain,
        "integration_cap_ff": 1e15 * capacitance,
        "integration_ns": 1e9 * (phase["peak"] - phase["start"]),
        "reset_noise_uv": 1e6 * math.sqrt(reset),
        "channel_noise_uv": 1e6 * math.sqrt(channel),
        "decision_noise_uv": 1e6 * math.sqrt(reset + channel),
    }
