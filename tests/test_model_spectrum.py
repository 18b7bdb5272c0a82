"""Bitstream spectrum tests"""

import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model.spectrum import SpectrumError, largest_tone, sndr  # noqa: E402

RATE = 1024.0
COUNT = 2**18


def sine(amplitude, frequency, count=COUNT, rate=RATE, phase=0.3):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(count) / rate + phase)


class Sndr(unittest.TestCase):
    def test_sine_and_white_noise(self):
        print("SNDR of a sine in white noise over an 8 Hz band")
        rate = 64.0
        count = 2**16
        amplitude = 0.25
        sigma = 0.01
        noise = np.random.default_rng(7).normal(0.0, sigma, count)
        record = 0.5 + sine(amplitude, 32 * rate / count, count, rate) + noise

        # noise bins run from bin 3 to the band edge, less the five signal bins
        edge = int(8.0 * count / rate)
        noise_power = sigma**2 * 2 / count * (edge - 2 - 5)
        expected = 10 * math.log10(amplitude**2 / 2 / noise_power)
        found = sndr(record, rate, 32 * rate / count, band_hz=8.0)
        print(f"  {found['sndr_db']:.2f} dB against {expected:.2f} dB")
        self.assertAlmostEqual(found["sndr_db"], expected, delta=0.5)
        self.assertEqual(found["record_cycles"], count)
        self.assertEqual(found["window"], "hann")

    def test_noise_outside_the_band_is_ignored(self):
        print("noise above the band edge leaves the SNDR alone")
        rate = 64.0
        count = 2**16
        high = 0.1 * np.sin(2 * math.pi * 20.0 * np.arange(count) / rate)
        noise = np.random.default_rng(8).normal(0.0, 1e-3, count)
        frequency = 32 * rate / count
        record = sine(0.25, frequency, count, rate) + noise
        quiet = sndr(record, rate, frequency, band_hz=8.0)["sndr_db"]
        loud = sndr(record + high, rate, frequency, band_hz=8.0)["sndr_db"]
        self.assertAlmostEqual(quiet, loud, delta=0.1)

    def test_pure_sine_is_clean(self):
        print("SNDR of a pure coherent sine")
        self.assertGreater(sndr(0.5 + sine(0.25, 0.125), RATE, 0.125)["sndr_db"], 150)

    def test_in_band_tone_counts_as_distortion(self):
        print("a second in-band tone 60 dB down sets the SNDR")
        record = sine(0.25, 0.125) + sine(0.25e-3, 0.375, phase=1.0)
        self.assertAlmostEqual(sndr(record, RATE, 0.125)["sndr_db"], 60.0, delta=0.1)

    def test_bad_records_fail(self):
        print("non-coherent, short and out-of-band records fail")
        with self.assertRaises(SpectrumError):
            sndr(sine(0.25, 0.1234), RATE, 0.1234)
        with self.assertRaises(SpectrumError):
            sndr(sine(0.25, 0.125, count=2**16), RATE, 0.125)
        with self.assertRaises(SpectrumError):
            sndr(sine(0.25, 2.0), RATE, 2.0)
        with self.assertRaises(SpectrumError):
            sndr(np.full(COUNT, np.nan), RATE, 0.125)


class LargestTone(unittest.TestCase):
    def test_planted_tone_level(self):
        print("tone of amplitude 0.01 in a 0/1 bitstream reads -33.98 dBFS, on and between bins")
        noise = np.random.default_rng(9).normal(0.0, 1e-3, COUNT)
        for frequency in (0.5, 0.3137, 0.25 + 0.5 * RATE / COUNT):
            record = 0.5 + sine(0.01, frequency) + noise
            tone = largest_tone(record, RATE)
            print(f"  {frequency} Hz: {tone['tone_dbfs']:.2f} dBFS at {tone['tone_hz']:.4f} Hz")
            self.assertAlmostEqual(tone["tone_dbfs"], 20 * math.log10(0.01 / 0.5), delta=0.5)
            self.assertAlmostEqual(tone["tone_hz"], frequency, delta=2 * RATE / COUNT)

    def test_full_scale_sets_the_reference(self):
        print("tone of amplitude FS / 2 reads 0 dBFS")
        tone = largest_tone(sine(2e-6, 0.5), RATE, full_scale=4e-6)
        self.assertAlmostEqual(tone["tone_dbfs"], 0.0, delta=0.1)

    def test_larger_tone_wins_in_either_order(self):
        print("the larger of two tones is found in either order")
        low, high = sine(0.01, 0.2), sine(0.001, 0.7)
        self.assertAlmostEqual(largest_tone(low + high, RATE)["tone_hz"], 0.2, delta=0.01)
        low, high = sine(0.001, 0.2), sine(0.01, 0.7)
        self.assertAlmostEqual(largest_tone(low + high, RATE)["tone_hz"], 0.7, delta=0.01)

    def test_tones_outside_the_band_and_dc_are_skipped(self):
        print("DC and a tone above 1 Hz are not idle tones")
        record = 0.7 + sine(0.2, 3.0) + sine(1e-4, 0.6)
        tone = largest_tone(record, RATE)
        self.assertAlmostEqual(tone["tone_hz"], 0.6, delta=0.01)
        self.assertAlmostEqual(tone["tone_dbfs"], 20 * math.log10(1e-4 / 0.5), delta=0.5)


if __name__ == "__main__":
    unittest.main()
