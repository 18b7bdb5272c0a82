"""Quantizer figure tests"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from waveform import WaveformError, quantizer_figures  # noqa: E402

PERIOD = 1e-3
SUPPLY = 3.0
STEP = PERIOD / 400
DELAY = 2e-6


def clock_level(time):
    """Clock high in the first half of each period, with 1 us edges."""
    phase = time % PERIOD
    if phase < 1e-6:
        return SUPPLY * phase / 1e-6
    if phase < PERIOD / 2:
        return SUPPLY
    if phase < PERIOD / 2 + 1e-6:
        return SUPPLY * (1 - (phase - PERIOD / 2) / 1e-6)
    return 0.0


def record(below, invert=False, nand_latch=False, late_capture=False, reference=1.0, solution_reference=None):
    """Decisions at falling edges follow below[k]; q takes them at the next rising edge.

    The solution steps 5 mV either side of solution_reference, which is the recorded reference
    unless given.
    """
    middle = reference if solution_reference is None else solution_reference
    columns = {name: [] for name in ("time", "clk", "d", "q", "solution", "reference")}
    for index in range(int(len(below) * PERIOD / STEP)):
        time = index * STEP
        cycle = int(time // PERIOD)
        phase = time % PERIOD
        decided_cycle = cycle if phase >= PERIOD / 2 + DELAY else cycle - 1
        decision = below[decided_cycle] if decided_cycle >= 0 else False
        decision ^= invert
        if nand_latch and phase < PERIOD / 2:
            decision = True
        taken_cycle = cycle - 1 if phase >= DELAY else cycle - 2
        if late_capture:
            taken_cycle -= 1
        taken = below[taken_cycle] ^ invert if taken_cycle >= 0 else False
        level = below[cycle] if phase >= PERIOD / 4 else below[cycle - 1] if cycle else below[0]
        columns["time"].append(time)
        columns["clk"].append(clock_level(time))
        columns["d"].append(SUPPLY * decision)
        columns["q"].append(SUPPLY * taken)
        columns["solution"].append(middle - 0.005 if level else middle + 0.005)
        columns["reference"].append(reference)
    return columns


PATTERN = [True, True, False, True, False, False, True, False, True, True, False, False]


class QuantizerFigures(unittest.TestCase):
    def test_clean_record(self):
        figures = quantizer_figures(record(PATTERN), SUPPLY, 0.0)
        self.assertEqual(figures["hold_errors"], 0)
        self.assertEqual(figures["capture_errors"], 0)
        self.assertEqual(figures["decision_errors"], 0)
        self.assertEqual(figures["cycles"], len(PATTERN) - 1)

    def test_nand_latch_fails_hold(self):
        figures = quantizer_figures(record(PATTERN, nand_latch=True), SUPPLY, 0.0)
        zeros = sum(not bit for bit in PATTERN[:-1])
        self.assertEqual(figures["hold_errors"], zeros)

    def test_inverted_decision_is_counted(self):
        figures = quantizer_figures(record(PATTERN, invert=True), SUPPLY, 0.0)
        self.assertEqual(figures["decision_errors"], len(PATTERN) - 1)
        self.assertEqual(figures["capture_errors"], 0)

    def test_capture_one_cycle_late_is_counted(self):
        figures = quantizer_figures(record(PATTERN, late_capture=True), SUPPLY, 0.0)
        changes = sum(PATTERN[index] != PATTERN[index + 1] for index in range(len(PATTERN) - 2))
        changes += PATTERN[0]
        self.assertEqual(figures["capture_errors"], changes)

    def test_start_skips_early_cycles(self):
        figures = quantizer_figures(record(PATTERN), SUPPLY, 5.5 * PERIOD)
        self.assertEqual(figures["cycles"], len(PATTERN) - 6)

    def test_reference_is_read_from_the_record(self):
        figures = quantizer_figures(record(PATTERN, reference=0.7), SUPPLY, 0.0)
        self.assertEqual(figures["decision_errors"], 0)
        self.assertAlmostEqual(figures["vref_v"], 0.7, places=9)

    def test_solution_about_another_reference_is_counted(self):
        figures = quantizer_figures(record(PATTERN, reference=1.0, solution_reference=0.7), SUPPLY, 0.0)
        self.assertEqual(figures["decision_errors"], sum(not bit for bit in PATTERN[:-1]))
        figures = quantizer_figures(record(PATTERN, reference=0.7, solution_reference=1.0), SUPPLY, 0.0)
        self.assertEqual(figures["decision_errors"], sum(PATTERN[:-1]))

    def test_missing_column_fails(self):
        columns = record(PATTERN)
        del columns["q"]
        with self.assertRaises(WaveformError):
            quantizer_figures(columns, SUPPLY, 0.0)

    def test_missing_reference_fails(self):
        columns = record(PATTERN)
        del columns["reference"]
        with self.assertRaises(WaveformError):
            quantizer_figures(columns, SUPPLY, 0.0)

    def test_no_whole_cycle_fails(self):
        with self.assertRaises(WaveformError):
            quantizer_figures(record(PATTERN), SUPPLY, 20 * PERIOD)


if __name__ == "__main__":
    unittest.main()
