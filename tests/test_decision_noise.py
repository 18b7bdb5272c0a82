"""Tests of the comparator's decision noise"""

import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from waveform import WaveformError, decision_noise  # noqa: E402

SUPPLY = 3.3
INPUT = 1e-3
CAPACITANCE = 15e-15
ADDED = 2e-15
SLOPE = 1e8
START = 2e-9
PEAK = 12e-9
KT = 1.380649e-23 * 300.15


def record(gain=10.0, slope=SLOPE, sign=-1.0, length=30e-9, step=0.05e-9):
    """A decision: clk falls at 1 ns, the drains' common mode rises from START at slope, and their
    difference grows to gain times the input at PEAK, then shrinks."""
    columns = {name: [] for name in ("time", "clk", "drain_p", "drain_n", "inp", "inn")}
    rate = gain * INPUT / (PEAK - START)
    for index in range(int(length / step) + 1):
        time = index * step
        common = max(0.0, slope * (time - START))
        if time < PEAK:
            difference = rate * max(0.0, time - START)
        else:
            difference = gain * INPUT - 2 * rate * (time - PEAK)
        difference *= sign
        columns["time"].append(time)
        columns["clk"].append(SUPPLY if time < 1e-9 else 0.0)
        columns["drain_p"].append(common + difference / 2)
        columns["drain_n"].append(common - difference / 2)
        columns["inp"].append(1.0 + INPUT)
        columns["inn"].append(1.0)
    return columns


class DecisionNoise(unittest.TestCase):
    def test_known_gain_and_capacitance(self):
        print("gain 10 and 15 fF give the reset and channel noise of their formulas")
        loaded = record(slope=SLOPE * CAPACITANCE / (CAPACITANCE + ADDED))
        found = decision_noise(record(), loaded, SUPPLY, ADDED, 27.0, 0.0)
        self.assertAlmostEqual(found["decision_gain"], 10.0, delta=0.05)
        self.assertAlmostEqual(found["integration_cap_ff"], 15.0, delta=0.05)
        self.assertAlmostEqual(found["integration_ns"], 9.9, delta=0.05)
        reset = math.sqrt(2 * KT / (100 * CAPACITANCE))
        channel = math.sqrt(4 * KT / (10 * CAPACITANCE))
        self.assertAlmostEqual(found["reset_noise_uv"], 1e6 * reset, delta=0.5)
        self.assertAlmostEqual(found["channel_noise_uv"], 1e6 * channel, delta=1.0)
        self.assertAlmostEqual(found["decision_noise_uv"], 1e6 * math.hypot(reset, channel), delta=1.0)

    def test_higher_gain_lowers_the_noise(self):
        print("a gain of 20 in place of 10 takes the channel noise down by the root of 2")
        loaded = record(slope=SLOPE * CAPACITANCE / (CAPACITANCE + ADDED))
        low = decision_noise(record(), loaded, SUPPLY, ADDED, 27.0, 0.0)
        high = decision_noise(record(gain=20.0), record(gain=20.0, slope=SLOPE * CAPACITANCE / (CAPACITANCE + ADDED)), SUPPLY,
                              ADDED, 27.0, 0.0)
        self.assertAlmostEqual(high["decision_gain"], 20.0, delta=0.1)
        self.assertAlmostEqual(low["channel_noise_uv"] / high["channel_noise_uv"], math.sqrt(2), delta=0.01)

    def test_swapped_sign_fails(self):
        print("a drain of the higher input that rises faster fails")
        loaded = record(sign=1.0, slope=SLOPE * 15 / 17)
        with self.assertRaises(WaveformError):
            decision_noise(record(sign=1.0), loaded, SUPPLY, ADDED, 27.0, 0.0)

    def test_swapped_runs_fail(self):
        print("the loaded run given first fails, since its load did not slow the drains")
        loaded = record(slope=SLOPE * 15 / 17)
        with self.assertRaises(WaveformError):
            decision_noise(loaded, record(), SUPPLY, ADDED, 27.0, 0.0)

    def test_missing_and_garbled_records_fail(self):
        print("a missing column, drains that never rise and no clk fall all fail")
        plain, loaded = record(), record(slope=SLOPE * 15 / 17)
        del loaded["drain_n"]
        with self.assertRaises(WaveformError):
            decision_noise(plain, loaded, SUPPLY, ADDED, 27.0, 0.0)
        flat = record(slope=0.0, gain=0.0)
        with self.assertRaises(WaveformError):
            decision_noise(flat, flat, SUPPLY, ADDED, 27.0, 0.0)
        with self.assertRaises(WaveformError):
            decision_noise(record(), record(slope=SLOPE * 15 / 17), SUPPLY, ADDED, 27.0, 5e-9)


if __name__ == "__main__":
    unittest.main()
