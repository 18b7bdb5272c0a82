"""Tests of the out-of-range figures of the loop model"""

import os
import sys
import unittest
from unittest import mock

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import out_of_range  # noqa: E402
from model.modulator import Loop  # noqa: E402
from model.noise import Psd  # noqa: E402
from model.out_of_range import (RangeError, excursion_error, flag_thresholds, range_figures,  # noqa: E402
                                worst_excursion)
from model.pulse import exponential_pulse  # noqa: E402
from model.reading import DECIMATION, _bitstream  # noqa: E402

PULSE = exponential_pulse(1.93e-6, 488.28e-6)
RCT = 500e3


def loop(offset=0.0):
    return Loop.of_cell(PULSE, 1024, offset=offset)


def two_frame_flags(bits):
    """Flags judged on a word's two frames alone, without the frame before them."""
    bits = _bitstream(bits)
    frames = len(bits) // DECIMATION
    ones = bits[: frames * DECIMATION].reshape(frames, DECIMATION).sum(axis=1)
    return (ones[1:] == DECIMATION) | (ones[:-1] == DECIMATION), (ones[1:] == 0) | (ones[:-1] == 0)


class FlagThresholds(unittest.TestCase):
    def test_offset_moves_both_thresholds_by_its_leak(self):
        print("1 mV of offset moves both flags' inputs by 1 mV / Rct = 2 nA, down in current")
        plain, offset = flag_thresholds(loop()), flag_thresholds(loop(1e-3))
        print(f"  offset 0: {plain}, offset 1 mV: {offset}")
        # over is given above Q fs, under below zero, so a current shift of -2 nA reads -2 and +2
        self.assertAlmostEqual(1e9 * (offset["over"] - plain["over"]), -2.0, delta=0.05)
        self.assertAlmostEqual(1e9 * (offset["under"] - plain["under"]), 2.0, delta=0.05)
        # without noise or offset both flags rise within about 1.5 nA of their ends
        self.assertLess(abs(plain["over"]), 1.5e-9)
        self.assertLess(abs(plain["under"]), 1.5e-9)

    def test_flag_outside_the_scan_fails(self):
        print("a scan that never reaches the flag, or starts where it stands already, fails")
        with self.assertRaises(RangeError):
            flag_thresholds(loop(-20e-3), span=1e-9, step=0.1e-9, words=4)
        with self.assertRaises(RangeError):
            flag_thresholds(loop(20e-3), span=1e-9, step=0.1e-9, words=4)


class Excursions(unittest.TestCase):
    def test_three_frames_leave_no_bias(self):
        print("after excursions beyond either end, the first unflagged word is within 0.05% of full scale")
        for fraction in (1.25, -0.2):
            for phase in out_of_range.LEAVE_PHASES:
                error, flagged = excursion_error(loop(), fraction * loop().full_scale, phase)
                print(f"  {fraction:g} of full scale, leaving at phase {phase}: {100 * error:.4f}%, "
                      f"{flagged} words flagged")
                self.assertLess(abs(error), 5e-4, (fraction, phase))
                self.assertGreaterEqual(flagged, 4)

    def test_two_frame_flag_passes_a_biased_word(self):
        print("judged on two frames, the word after an excursion leaving at phase 256 reads over 5% high")
        with mock.patch.object(out_of_range, "range_flags", two_frame_flags):
            error, _ = excursion_error(loop(), 1.25 * loop().full_scale, 256)
        print(f"  {100 * error:.2f}% of full scale")
        self.assertGreater(error, 0.05)

    def test_short_excursion_goes_unflagged(self):
        print("440 cycles at 1.25 of full scale cover no whole frame and flag nothing; 1100 always flag")
        model = loop()
        skip = model.settle_cycles()
        for length, flagged in ((440, False), (1100, True)):
            for phase in (0, 256, 511):
                inputs = np.full(skip + 16 * DECIMATION, 0.3 * model.full_scale)
                start = skip + 6 * DECIMATION + phase
                inputs[start : start + length] = 1.25 * model.full_scale
                _, bits = model.run_series(model.constant_drive(inputs), keep_bits=True)
                over, under = out_of_range.range_flags(bits[skip:])
                self.assertEqual(bool(over.any()), flagged, (length, phase))
                self.assertFalse(under.any())

    def test_in_range_step_fails(self):
        print("a step that stays in range flags nothing, which is an error")
        with self.assertRaises(RangeError):
            excursion_error(loop(), 0.6 * loop().full_scale, 0)

    def test_worst_in_both_orders(self):
        print("the worst phase is the largest error by magnitude, either sign, in either order")
        for results in ([(0.001, 5), (-0.003, 5), (0.002, 6)], [(0.002, 6), (-0.003, 5), (0.001, 5)]):
            with mock.patch.object(out_of_range, "excursion_error", side_effect=results):
                worst = worst_excursion(None, 1e-6, phases=(0, 256, 511))
            self.assertEqual(worst[0], -0.003)
            self.assertEqual(worst[2], 256)


class RangeFigures(unittest.TestCase):
    def test_figures_and_missing_noise(self):
        print("the figures in nA and percent, and missing noise spectra fail")
        quiet_dac, quiet_threshold = Psd(1e-40, 1.0, 1e-40), Psd(0.0, 1.0, 1e-30)
        figures = range_figures(PULSE, 0.0, quiet_dac, quiet_threshold, 0.0)
        plain = flag_thresholds(loop())
        self.assertAlmostEqual(figures["over_flag_beyond_na"], 1e9 * plain["over"], delta=0.02)
        self.assertAlmostEqual(figures["under_flag_beyond_na"], 1e9 * plain["under"], delta=0.02)
        self.assertEqual(figures["excursion_word_error_pct"],
                         max(abs(figures["over_first_word_error_pct"]), abs(figures["under_first_word_error_pct"])))
        self.assertLess(figures["excursion_word_error_pct"], 0.05)
        for dac, threshold in ((None, quiet_threshold), (quiet_dac, None)):
            with self.assertRaises(ValueError):
                range_figures(PULSE, 0.0, dac, threshold, 0.0)


if __name__ == "__main__":
    unittest.main()
