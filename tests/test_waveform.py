"""Loop figure tests"""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from reduce_netlist import value  # noqa: E402
from waveform import (  # noqa: E402
    LOOP_CYCLES,
    LOOP_SETTLE_CYCLES,
    WaveformError,
    crossings,
    loop_figures,
    read_wrdata,
    sample,
)

PERIOD = 1e-3
SUPPLY = 3.3
LOGIC = 1.2
EDGE = 1e-6


def square(time, period, high, delay):
    """Clock that rises at delay + k period, with 1 us edges."""
    phase = (time - delay) % period
    if time < delay:
        return 0.0
    if phase < EDGE:
        return high * phase / EDGE
    if phase < period / 2:
        return high
    if phase < period / 2 + EDGE:
        return high * (1 - (phase - period / 2) / EDGE)
    return 0.0


def record(bits, flipped=(), offsets=()):
    """A loop record: q moves at rising edges, captured at the following falling edges."""
    delay = PERIOD / 4
    step = PERIOD / 200
    columns = {name: [] for name in ("time", "clk", "q", "captured", "electrode", "solution")}
    count = int((delay + (len(bits) + 1) * PERIOD) / step)
    for index in range(count):
        time = index * step
        cycle = int((time - delay) // PERIOD)
        captured_cycle = int((time - delay - PERIOD / 2 - 2 * EDGE) // PERIOD)
        bit = bits[cycle] if 0 <= cycle < len(bits) else 0
        captured = 0
        if 0 <= captured_cycle < len(bits):
            captured = bits[captured_cycle] ^ (captured_cycle in flipped)
        error = dict(offsets).get(cycle, 0.0) if (time - delay) % PERIOD > PERIOD / 2 else 0.0
        columns["time"].append(time)
        columns["clk"].append(square(time, PERIOD, SUPPLY, delay))
        columns["q"].append(SUPPLY * bit)
        columns["captured"].append(LOGIC * captured)
        columns["solution"].append(1.0)
        columns["electrode"].append(1.0 + error)
    return columns


class LoopFigures(unittest.TestCase):
    def test_density_of_known_pattern(self):
        bits = [1, 0, 0] * 8
        figures = loop_figures(record(bits), SUPPLY, LOGIC, 0.0, 24)
        self.assertAlmostEqual(figures["density"], 8 / 24)
        self.assertEqual(figures["shifter_errors"], 0)

    def test_density_quarter_not_half(self):
        bits = [1, 0, 0, 0] * 6
        figures = loop_figures(record(bits), SUPPLY, LOGIC, 0.0, 24)
        self.assertAlmostEqual(figures["density"], 0.25)

    def test_alternating_bits_need_the_right_edges(self):
        bits = [1, 0] * 12
        figures = loop_figures(record(bits), SUPPLY, LOGIC, 0.0, 24)
        self.assertEqual(figures["shifter_errors"], 0)
        self.assertAlmostEqual(figures["density"], 0.5)

    def test_flipped_capture_is_counted(self):
        bits = [1, 0, 0] * 8
        figures = loop_figures(record(bits, flipped={4, 5}), SUPPLY, LOGIC, 0.0, 24)
        self.assertEqual(figures["shifter_errors"], 2)
        self.assertAlmostEqual(figures["density"], 10 / 24)

    def test_electrode_error_takes_the_largest_magnitude(self):
        bits = [1, 0] * 12
        for offsets in (((3, 0.004), (7, -0.007)), ((3, -0.007), (7, 0.004))):
            figures = loop_figures(record(bits, offsets=offsets), SUPPLY, LOGIC, 0.0, 24)
            self.assertAlmostEqual(figures["electrode_error_mv"], 7.0, places=6)

    def test_window_starts_late(self):
        bits = [1, 1, 1, 1] + [1, 0, 0, 0] * 5
        figures = loop_figures(record(bits), SUPPLY, LOGIC, 4 * PERIOD, 20)
        self.assertAlmostEqual(figures["density"], 0.25)

    def test_too_few_cycles_fail(self):
        with self.assertRaises(WaveformError):
            loop_figures(record([1, 0] * 4), SUPPLY, LOGIC, 0.0, 24)

    def test_missing_column_fails(self):
        columns = record([1, 0] * 4)
        del columns["captured"]
        with self.assertRaises(WaveformError):
            loop_figures(columns, SUPPLY, LOGIC, 0.0, 4)


class Primitives(unittest.TestCase):
    def test_crossings_both_directions(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 2.0, 0.0, 2.0]
        self.assertEqual(crossings(time, values, 1.0, True), [0.5, 2.5])
        self.assertEqual(crossings(time, values, 1.0, False), [1.5])

    def test_sample_interpolates(self):
        self.assertAlmostEqual(sample([0.0, 2.0], [1.0, 3.0], 0.5), 1.5)
        with self.assertRaises(WaveformError):
            sample([0.0, 2.0], [1.0, 3.0], 3.0)


class Files(unittest.TestCase):
    def test_reads_a_record(self):
        columns = read_wrdata(os.path.join(HERE, "cases", "loop_short.txt"))
        self.assertEqual(columns["clk"][1], 3.3)
        self.assertEqual(len(columns["time"]), 4)

    def test_garbled_record_fails(self):
        with self.assertRaises(WaveformError):
            read_wrdata(os.path.join(HERE, "cases", "loop_garbled.txt"))

    def test_missing_record_fails(self):
        with self.assertRaises(WaveformError):
            read_wrdata(os.path.join(HERE, "cases", "no_such_record.txt"))

    def test_nan_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("time clk\n0 0\n1 nan\n2 1\n")
        try:
            with self.assertRaises(WaveformError):
                read_wrdata(handle.name)
        finally:
            os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()


def deck_lines(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return [line.split() for line in handle if line.strip() and not line.startswith("*")]


def clock(lines):
    """First rise and period of the deck's clk pulse source"""
    for words in lines:
        if words[0].lower() == "vclk":
            fields = " ".join(words[3:]).replace("pulse(", "").rstrip(")").split()
            return value(fields[2]), value(fields[6])
    raise AssertionError("no Vclk")


class LoopWindow(unittest.TestCase):
    """The loop deck's record holds the window that the loop and agreement benches count."""

    def test_loop_deck_runs_past_the_last_counted_edge(self):
        lines = deck_lines("loop.sp")
        first, period = clock(lines)
        stops = [value(words[2]) for words in lines if words[0] == "tran"]
        self.assertEqual(len(stops), 1)
        last_edge = first + (LOOP_SETTLE_CYCLES + LOOP_CYCLES) * period
        self.assertGreater(stops[0], last_edge + period / 2)

    def test_loop_full_averages_from_the_same_settling(self):
        lines = deck_lines("loop_full.sp")
        _, period = clock(lines)
        starts = [value(word[5:]) for words in lines if words[:3] == ["meas", "tran", "idd_avg"]
                  for word in words if word.startswith("from=")]
        self.assertEqual(len(starts), 1)
        self.assertAlmostEqual(starts[0], LOOP_SETTLE_CYCLES * period, delta=1e-9)
