"""DAC settling measurement tests"""

import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from waveform import WaveformError, average, settle_figures  # noqa: E402

SUPPLY = 3.3
FINAL = 2e-6
PERIOD = 1e-3
WIDTH = 488e-6
STEP = 0.1e-6


def record(response, pulses=2, glitch=0.0):
    """Enable pulses at k PERIOD + 10 us, current response(t) after each rise, zero while off.

    en falls over 1 us, and glitch adds that share of the final current once it is below 80%.
    """
    columns = {"time": [], "en": [], "current": []}
    for index in range(int((pulses * PERIOD) / STEP)):
        time = index * STEP
        phase = time % PERIOD - 10e-6
        enabled = 0 <= phase < WIDTH + 1e-6
        falling = WIDTH <= phase < WIDTH + 1e-6
        level = SUPPLY * (1 - (phase - WIDTH) / 1e-6) if falling else SUPPLY if enabled else 0.0
        current = response(phase) + (glitch * FINAL if falling and level < 0.8 * SUPPLY else 0.0) if enabled else 0.0
        columns["time"].append(time)
        columns["en"].append(level)
        columns["current"].append(current)
    return columns


def exponential(tau):
    return lambda elapsed: FINAL * (1 - math.exp(-elapsed / tau))


def ringing(tau, first, second):
    """Exponential rise with a bump of height first at 5 us and second at 30 us."""
    def response(elapsed):
        value = exponential(tau)(elapsed)
        value += FINAL * first * math.exp(-((elapsed - 5e-6) / 1e-6) ** 2)
        value += FINAL * second * math.exp(-((elapsed - 30e-6) / 1e-6) ** 2)
        return value
    return response


class Settling(unittest.TestCase):
    def test_exponential_settles_at_tau_ln_100(self):
        figures = settle_figures(record(exponential(2e-6)), SUPPLY)
        self.assertAlmostEqual(figures["settle_us"], 2 * math.log(100), delta=0.15)
        self.assertAlmostEqual(figures["overshoot_pct"], 0.0, delta=0.05)

    def test_slower_core_settles_later(self):
        figures = settle_figures(record(exponential(4e-6)), SUPPLY)
        self.assertAlmostEqual(figures["settle_us"], 4 * math.log(100), delta=0.15)

    def test_largest_bump_is_the_overshoot_in_either_order(self):
        for first, second in ((0.12, 0.05), (0.05, 0.12)):
            figures = settle_figures(record(ringing(0.5e-6, first, second)), SUPPLY)
            self.assertAlmostEqual(figures["overshoot_pct"], 12.0, delta=0.1)

    def test_late_bump_sets_the_settling_time(self):
        figures = settle_figures(record(ringing(0.5e-6, 0.0, 0.05)), SUPPLY)
        self.assertGreater(figures["settle_us"], 30.0)
        self.assertLess(figures["settle_us"], 32.0)

    def test_turn_off_is_not_settling(self):
        figures = settle_figures(record(exponential(1e-6)), SUPPLY)
        self.assertLess(figures["settle_us"], 10.0)

    def test_turn_off_glitch_is_left_out(self):
        figures = settle_figures(record(exponential(2e-6), glitch=0.5), SUPPLY)
        self.assertAlmostEqual(figures["settle_us"], 2 * math.log(100), delta=0.15)
        self.assertAlmostEqual(figures["overshoot_pct"], 0.0, delta=0.05)

    def test_one_pulse_fails(self):
        with self.assertRaises(WaveformError):
            settle_figures(record(exponential(2e-6), pulses=1), SUPPLY)

    def test_missing_column_fails(self):
        columns = record(exponential(2e-6))
        del columns["en"]
        with self.assertRaises(WaveformError):
            settle_figures(columns, SUPPLY)

    def test_average_of_a_ramp(self):
        self.assertAlmostEqual(average([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5, 2.0), 1.25)


if __name__ == "__main__":
    unittest.main()
