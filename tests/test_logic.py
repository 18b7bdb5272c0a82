"""Retimer and down-shifter measurement tests"""

import bisect
import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import post  # noqa: E402
from waveform import WaveformError, read_wrdata, reset_figures, retimer_figures, shifter_figures  # noqa: E402

PERIOD = 1 / 1024
HALF = PERIOD / 2
SUPPLY = 3.3
LOGIC = 1.2
EDGE = 50e-9
NS = 1e-9
Q_EDGE = 4 * NS
GATE_DELAY = 10 * NS


class Wave:
    """Piecewise-linear signal built from moves to a new level."""

    def __init__(self, level):
        self.start = level
        self.moves = []

    def move(self, start, duration, level):
        self.moves.append((start, duration, level))

    def points(self):
        points = [(0.0, self.start)]
        for start, duration, level in sorted(self.moves):
            if start < points[-1][0]:
                raise ValueError(f"overlapping moves at {start}")
            points += [(start, points[-1][1]), (start + duration, level)]
        return points


def sampled(waves, stop, step=10e-6):
    """Columns on a grid that holds every breakpoint, so that crossings are exact."""
    traces = {name: wave.points() for name, wave in waves.items()}
    moments = {index * step for index in range(int(stop / step))} | {stop}
    for points in traces.values():
        moments |= {moment for moment, _ in points if moment <= stop}
    time = sorted(moments)
    columns = {"time": time}
    for name, points in traces.items():
        times = [moment for moment, _ in points]
        values = []
        for moment in time:
            index = bisect.bisect_right(times, moment)
            if index == len(points):
                values.append(points[-1][1])
                continue
            (earlier, low), (later, high) = points[index - 1], points[index]
            values.append(low + (high - low) * (moment - earlier) / (later - earlier))
        columns[name] = values
    return columns


def clock(rises, level, delay=None):
    """Clock with 50 ns edges, or delayed by delay from its midpoints with the edges of q."""
    start, edge = (0.0, EDGE) if delay is None else (EDGE / 2 + delay - Q_EDGE / 2, Q_EDGE)
    wave = Wave(0.0)
    for rise in rises:
        wave.move(rise + start, edge, level)
        wave.move(rise + HALF + start, edge, 0.0)
    return wave


RETIMER_CYCLES = 24
RESET_CYCLES = {0, 1, 15, 16}
RETIMER_BITS = [1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1]


def retimer_record(clk_to_q=None, wrong=(), runt=None, extra=None, stuck=False, clear_delay=20 * NS,
                   stop=24.5 * PERIOD, bits=RETIMER_BITS):
    """Retimer record in which q takes d at each rising clk edge out of reset.

    clk_to_q maps a cycle to its delay (3 ns otherwise), wrong cycles take the other bit, runt
    and extra put a 0.2 supply runt or a whole pulse on en in that cycle, stuck keeps q and en
    running through the second reset, and clear_delay is how late q clears once reset_n falls.
    The supply current is (k + 1) nA in cycle k.
    """
    delays = dict(clk_to_q or {})
    rises = [HALF + index * PERIOD for index in range(RETIMER_CYCLES)]
    waves = {"clk": clock(rises, SUPPLY), "clk_delayed": clock(rises, SUPPLY, GATE_DELAY)}

    reset_n = Wave(0.0)
    reset_n.move(2.2 * PERIOD, EDGE, SUPPLY)
    reset_n.move(15.2 * PERIOD, EDGE, 0.0)
    reset_n.move(17.2 * PERIOD, EDGE, SUPPLY)
    waves["reset_n"] = reset_n

    d = Wave(SUPPLY * bits[0])
    for index in range(1, RETIMER_CYCLES):
        if bits[index] != bits[index - 1]:
            d.move(rises[index] - HALF + 1e-6, EDGE, SUPPLY * bits[index])
    waves["d"] = d

    q, en, supply = Wave(0.0), Wave(0.0), Wave(0.0)
    held = 0
    for index, rise in enumerate(rises):
        supply.move(rise, NS, (index + 1) * 1e-9)
        if index in RESET_CYCLES and not stuck:
            if held:
                q.move(15.2 * PERIOD + EDGE / 2 + clear_delay - Q_EDGE / 2, Q_EDGE, 0.0)
            held = 0
            continue
        if index not in RESET_CYCLES:
            bit = bits[index] ^ (index in wrong)
            if bit != held:
                q.move(rise + EDGE / 2 + delays.get(index, 3 * NS) - Q_EDGE / 2, Q_EDGE, SUPPLY * bit)
            held = bit
        if held:
            en.move(rise + EDGE / 2 + GATE_DELAY - Q_EDGE / 2, Q_EDGE, SUPPLY)
            en.move(rise + HALF + EDGE / 2 + GATE_DELAY - Q_EDGE / 2, Q_EDGE, 0.0)
        if index == runt:
            en.move(rise + HALF + 100e-6, EDGE, 0.2 * SUPPLY)
            en.move(rise + HALF + 101e-6, EDGE, 0.0)
        if index == extra:
            en.move(rise + HALF + 100e-6, EDGE, SUPPLY)
            en.move(rise + HALF + 101e-6, EDGE, 0.0)
    waves.update({"q": q, "en": en, "supply": supply})
    return sampled(waves, stop)


def retimer(columns):
    return retimer_figures(columns, SUPPLY, RETIMER_CYCLES, (3, 13))


class RetimerFigures(unittest.TestCase):
    def test_clean_record(self):
        print("retimer: clean record")
        figures = retimer(retimer_record())
        self.assertEqual(figures["capture_errors"], 0)
        self.assertEqual(figures["en_glitches"], 0)
        self.assertEqual(figures["clear_errors"], 0)
        self.assertAlmostEqual(figures["clk_to_q_ns"], 3.0, places=3)

        # q settles 1.6 ns after its midpoint and the gate opens 10 ns after the clock
        self.assertAlmostEqual(figures["gate_margin_ns"], 10 - 3 - 1.6, places=3)

    def test_supply_current_over_edges_3_to_13(self):
        print("retimer: supply current window")
        figures = retimer(retimer_record())
        self.assertAlmostEqual(figures["idd_na"], sum(range(4, 14)) / 10, delta=0.01)

    def test_slowest_q_sets_delay_and_margin_in_either_order(self):
        print("retimer: worst clock to q and gate margin in both orders")
        for delays in ({4: 6 * NS, 9: 2 * NS}, {4: 2 * NS, 9: 6 * NS}):
            figures = retimer(retimer_record(clk_to_q=delays))
            self.assertAlmostEqual(figures["clk_to_q_ns"], 6.0, places=3)
            self.assertAlmostEqual(figures["gate_margin_ns"], 10 - 6 - 1.6, places=3)

    def test_falling_q_sets_the_margin(self):
        print("retimer: margin of a falling q")
        figures = retimer(retimer_record(clk_to_q={5: 9 * NS}))
        self.assertAlmostEqual(figures["gate_margin_ns"], 10 - 9 - 1.6, places=3)
        self.assertAlmostEqual(figures["clk_to_q_ns"], 9.0, places=3)

    def test_wrong_capture_is_counted(self):
        print("retimer: capture errors")
        figures = retimer(retimer_record(wrong={7, 12}))
        self.assertEqual(figures["capture_errors"], 2)

    def test_runt_and_extra_pulse_on_en(self):
        print("retimer: runt and extra en pulses")
        self.assertEqual(retimer(retimer_record(runt=6))["en_glitches"], 2)
        self.assertEqual(retimer(retimer_record(extra=6))["en_glitches"], 4)

    def test_en_before_the_first_edge(self):
        print("retimer: en runt before the first edge")
        columns = retimer_record()
        for index, moment in enumerate(columns["time"]):
            if 100e-6 <= moment <= 110e-6:
                columns["en"][index] = 0.2 * SUPPLY
        self.assertEqual(retimer(columns)["en_glitches"], 2)

    def test_clear_errors(self):
        print("retimer: q and en through a reset")
        self.assertEqual(retimer(retimer_record(stuck=True))["clear_errors"], 2)
        self.assertEqual(retimer(retimer_record(clear_delay=500 * NS))["clear_errors"], 1)
        self.assertEqual(retimer(retimer_record(clear_delay=150 * NS))["clear_errors"], 0)

    def test_missing_column_fails(self):
        print("retimer: missing column")
        columns = retimer_record()
        del columns["clk_delayed"]
        with self.assertRaises(WaveformError):
            retimer(columns)

    def test_truncated_record_fails(self):
        print("retimer: record cut short")
        with self.assertRaises(WaveformError):
            retimer(retimer_record(stop=20.5 * PERIOD))

    def test_q_that_never_falls_fails(self):
        print("retimer: q that never falls")
        with self.assertRaises(WaveformError):
            retimer(retimer_record(bits=[1] * RETIMER_CYCLES))

    def test_garbled_file_fails(self):
        print("retimer: garbled file")
        with self.assertRaises(WaveformError):
            retimer(read_wrdata(os.path.join(HERE, "cases", "retimer_garbled.txt")))


SHIFTER_CYCLES = 16
SHIFTER_BITS = [1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0]


def shifter_record(clk_fall=4 * NS, clk_rise=6 * NS, bit_delays=None, bit_edges=None, flipped=(),
                   stop=16.75 * PERIOD, bits=SHIFTER_BITS, reset=None):
    """Down-shifter record with the kit flip-flop's output behind it.

    clk_logic falls clk_fall after clk rises and rises clk_rise after clk falls (midpoints), with
    3 ns and 2.5 ns edges. bit_logic follows the bit with the delay and edge of bit_delays and
    bit_edges for that cycle (3 ns and 2 ns otherwise). flipped cycles are captured wrongly.
    reset holds the settings of the reset channel (see reset_waves).
    """
    delays, transitions = dict(bit_delays or {}), dict(bit_edges or {})
    rises = [HALF + index * PERIOD for index in range(SHIFTER_CYCLES)]
    clk_logic, bit, bit_logic, captured = Wave(LOGIC), Wave(0.0), Wave(0.0), Wave(0.0)
    held = latched = 0
    for index, rise in enumerate(rises):
        clk_logic.move(rise + EDGE / 2 + clk_fall - 1.5 * NS, 3 * NS, 0.0)
        clk_logic.move(rise + HALF + EDGE / 2 + clk_rise - 1.25 * NS, 2.5 * NS, LOGIC)
        if bits[index] != held:
            bit.move(rise + 5 * NS, EDGE, SUPPLY * bits[index])
            width = transitions.get(index, 2 * NS)
            bit_logic.move(rise + 5 * NS + EDGE / 2 + delays.get(index, 3 * NS) - width / 2, width,
                           LOGIC * bits[index])
        value = bits[index] ^ (index in flipped)
        if value != latched:
            captured.move(rise + HALF + 20 * NS, NS, LOGIC * value)
        held, latched = bits[index], value
    waves = {"clk": clock(rises, SUPPLY), "clk_logic": clk_logic, "bit": bit, "bit_logic": bit_logic,
             "captured": captured}
    waves.update(reset_waves(**(reset or {})))
    return sampled(waves, stop)


RESET_EDGES = (2.25, 9.25, 12.75)


def reset_waves(delays=None, stuck=(), uncleared=False, unset=False):
    """Reset channel of the down-shifter: reset_n low at the start and edges at RESET_EDGES periods.

    reset_logic_n follows each edge with the delay of delays (20 ns otherwise) and a 2 ns edge,
    except the edges in stuck. The register behind it is set at the first clk_logic rise after a
    release, unless unset, and cleared 30 ns after an assertion, unless uncleared.
    """
    delays = dict(delays or {})
    reset_n, reset_logic_n, held = Wave(0.0), Wave(0.0), Wave(0.0)
    for index, cycles in enumerate(RESET_EDGES):
        at, released = cycles * PERIOD, index % 2 == 0
        reset_n.move(at, EDGE, SUPPLY * released)
        if index not in stuck:
            reset_logic_n.move(at + EDGE / 2 + delays.get(index, 20 * NS) - NS, 2 * NS, LOGIC * released)
        if released and not unset:
            held.move((int(cycles) + 1) * PERIOD + 20 * NS, NS, LOGIC)
        elif not released and not uncleared:
            held.move(at + 30 * NS, NS, 0.0)
    return {"reset_n": reset_n, "reset_logic_n": reset_logic_n, "held": held}


def shifter(columns):
    return shifter_figures(columns, SUPPLY, LOGIC, SHIFTER_CYCLES)


class ShifterFigures(unittest.TestCase):
    def test_clean_record(self):
        print("shifter: clean record")
        figures = shifter(shifter_record())
        self.assertEqual(figures["shifter_errors"], 0)
        self.assertAlmostEqual(figures["clk_delay_ns"], 6.0, places=3)
        self.assertAlmostEqual(figures["bit_delay_ns"], 3.0, places=3)
        self.assertAlmostEqual(figures["edge_ns"], 0.8 * 3.0, places=3)

    def test_slower_clock_edge_in_either_order(self):
        print("shifter: worst clk edge in both orders")
        for fall, rise in ((4 * NS, 7 * NS), (7 * NS, 4 * NS)):
            figures = shifter(shifter_record(clk_fall=fall, clk_rise=rise))
            self.assertAlmostEqual(figures["clk_delay_ns"], 7.0, places=3)

    def test_slowest_bit_in_either_order(self):
        print("shifter: worst bit delay and edge in both orders")
        for first, last in ((8 * NS, 2 * NS), (2 * NS, 8 * NS)):
            figures = shifter(shifter_record(bit_delays={3: first, 12: last}, bit_edges={3: first, 12: last}))
            self.assertAlmostEqual(figures["bit_delay_ns"], 8.0, places=3)
            self.assertAlmostEqual(figures["edge_ns"], 0.8 * 8.0, places=3)

    def test_wrong_capture_is_counted(self):
        print("shifter: capture errors")
        self.assertEqual(shifter(shifter_record(flipped={5}))["shifter_errors"], 1)
        self.assertEqual(shifter(shifter_record(flipped={2, 9, 14}))["shifter_errors"], 3)

    def test_missing_column_fails(self):
        print("shifter: missing column")
        columns = shifter_record()
        del columns["captured"]
        with self.assertRaises(WaveformError):
            shifter(columns)

    def test_truncated_record_fails(self):
        print("shifter: record cut short")
        with self.assertRaises(WaveformError):
            shifter(shifter_record(stop=12.75 * PERIOD))

    def test_still_bit_fails(self):
        print("shifter: bit that never moves")
        with self.assertRaises(WaveformError):
            shifter(shifter_record(bits=[0] * SHIFTER_CYCLES))

    def test_garbled_file_fails(self):
        print("shifter: garbled file")
        with self.assertRaises(WaveformError):
            shifter(read_wrdata(os.path.join(HERE, "cases", "level_down_garbled.txt")))


def shifter_reset(columns):
    return reset_figures(columns, SUPPLY, LOGIC)


class ShifterResetFigures(unittest.TestCase):
    def test_clean_record(self):
        print("shifter reset: clean record")
        figures = shifter_reset(shifter_record())
        self.assertEqual(figures["reset_errors"], 0)
        self.assertAlmostEqual(figures["reset_delay_ns"], 20.0, places=3)

    def test_slowest_edge_in_either_order(self):
        print("shifter reset: worst delay in both orders")
        for first, last in ((55 * NS, 8 * NS), (8 * NS, 55 * NS)):
            figures = shifter_reset(shifter_record(reset={"delays": {0: first, 2: last}}))
            self.assertAlmostEqual(figures["reset_delay_ns"], 55.0, places=3)
            self.assertEqual(figures["reset_errors"], 0)

    def test_stuck_output(self):
        print("shifter reset: output that misses the second release")
        figures = shifter_reset(shifter_record(reset={"stuck": (2,)}))
        self.assertEqual(figures["reset_errors"], 1)
        self.assertGreater(figures["reset_delay_ns"], 1e6)

    def test_register_not_cleared(self):
        print("shifter reset: register left set during reset")
        self.assertEqual(shifter_reset(shifter_record(reset={"uncleared": True}))["reset_errors"], 1)

    def test_register_never_set(self):
        print("shifter reset: register never set after a release")
        self.assertEqual(shifter_reset(shifter_record(reset={"unset": True}))["reset_errors"], 2)

    def test_missing_column_fails(self):
        print("shifter reset: missing column")
        columns = shifter_record()
        del columns["held"]
        with self.assertRaises(WaveformError):
            shifter_reset(columns)

    def test_reset_without_edges_fails(self):
        print("shifter reset: record with one reset edge")
        with self.assertRaises(WaveformError):
            shifter_reset(shifter_record(stop=5 * PERIOD))


def run_post(measure, columns):
    """Write columns as the bench's record and run the post script on it."""
    environment = {"SIGNOFF_VDD": str(SUPPLY), "SIGNOFF_VDD_LOGIC": str(LOGIC)}
    output = io.StringIO()
    with tempfile.TemporaryDirectory() as folder:
        environment["SIGNOFF_DIR"] = folder
        names = list(columns)
        with open(os.path.join(folder, f"{measure}.txt"), "w") as handle:
            handle.write(" " + " ".join(names) + "\n")
            for row in zip(*(columns[name] for name in names)):
                handle.write(" " + " ".join(f"{value:.15e}" for value in row) + "\n")
        with mock.patch.dict(os.environ, environment, clear=True), contextlib.redirect_stdout(output), \
                contextlib.redirect_stderr(io.StringIO()):
            status = post.main([measure])
    figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
    return status, {name: float(value) for name, value in figures.items()}


class PostEntries(unittest.TestCase):
    def test_retimer_entry(self):
        print("post: retimer record")
        status, figures = run_post("retimer", retimer_record(wrong={7}))
        self.assertEqual(status, 0)
        self.assertEqual(figures["capture_errors"], 1)
        self.assertAlmostEqual(figures["idd_na"], 8.5, delta=0.01)

    def test_level_down_entry(self):
        print("post: level_down record")
        status, figures = run_post("level_down", shifter_record(flipped={5}))
        self.assertEqual(status, 0)
        self.assertEqual(figures["shifter_errors"], 1)
        self.assertAlmostEqual(figures["clk_delay_ns"], 6.0, places=3)
        self.assertEqual(figures["reset_errors"], 0)
        self.assertAlmostEqual(figures["reset_delay_ns"], 20.0, places=3)

    def test_short_records_fail(self):
        print("post: records cut short")
        self.assertEqual(run_post("retimer", retimer_record(stop=20.5 * PERIOD)), (1, {}))
        self.assertEqual(run_post("level_down", shifter_record(stop=12.75 * PERIOD)), (1, {}))


if __name__ == "__main__":
    unittest.main()
