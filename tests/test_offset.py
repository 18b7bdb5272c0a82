"""Staircase offset tests"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from waveform import WaveformError, staircase_offset  # noqa: E402

PERIOD = 1e-3
SUPPLY = 3.3
LOW = -15e-3
STEP = 0.25e-3
STEPS = 121


def record(threshold, steps=STEPS):
    """Staircase from LOW in STEP a period, with d high while the input is below threshold."""
    columns = {"time": [], "d": [], "solution": []}
    for index in range(steps * 20 + 1):
        time = index * PERIOD / 20
        level = LOW + STEP * int(time // PERIOD)
        columns["time"].append(time)
        columns["solution"].append(1.0 + level)
        columns["d"].append(SUPPLY if level < threshold else 0.0)
    return columns


def offset(columns, steps=STEPS):
    return staircase_offset(columns, SUPPLY, 1.0, 0.9 * PERIOD, PERIOD, steps)


class StaircaseOffset(unittest.TestCase):
    def test_positive_offset(self):
        self.assertAlmostEqual(offset(record(3.1e-3)), 3.125, places=6)

    def test_negative_offset(self):
        self.assertAlmostEqual(offset(record(-4.0e-3)), -4.125, places=6)

    def test_offset_scale_is_millivolts(self):
        self.assertAlmostEqual(offset(record(10.05e-3)), 10.125, places=6)

    def test_no_change_fails(self):
        with self.assertRaises(WaveformError):
            offset(record(20e-3))
        with self.assertRaises(WaveformError):
            offset(record(-20e-3))

    def test_short_record_fails(self):
        with self.assertRaises(WaveformError):
            offset(record(0.0, steps=60))

    def test_missing_column_fails(self):
        columns = record(0.0)
        del columns["d"]
        with self.assertRaises(WaveformError):
            offset(columns)


if __name__ == "__main__":
    unittest.main()
