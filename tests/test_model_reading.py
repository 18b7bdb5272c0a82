"""Decimated reading tests"""

import math
import os
import sys
import time
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model.noise import Psd  # noqa: E402
from model.pulse import exponential_pulse  # noqa: E402
from model.reading import (ReadingError, allan_deviation, band_rms, drift_figures, input_noise,  # noqa: E402
                           range_flags, readings, sinc2_words)

FS_HZ = 1024
LEVEL = 1.93e-6
PULSE = exponential_pulse(LEVEL, 488.28e-6)
TRIANGLE = np.concatenate((np.arange(1, 513), np.arange(511, 0, -1)))

# spectra too small to move a decision, for a loop without noise
QUIET_DAC = Psd(1e-40, 1.0, 1e-40)
QUIET_THRESHOLD = Psd(0.0, 1.0, 1e-30)


def direct_word(bits, index):
    """Settled word index, 0 the first, as the triangular sum over the 1023 bits up to its frame's end."""
    end = 512 * (index + 1) + 511
    return int(TRIANGLE @ np.asarray(bits[end - 1022 : end + 1], dtype=np.int64))


def register_words(bits):
    """Words the decimator flags valid, its registers stepped one clock at a time modulo 2^19."""
    mask = 2**19 - 1
    integrator1 = integrator2 = integrator2_delay = comb1_delay = phase = 0
    primed = False
    words = []
    for bit in bits:
        integrator1_next = (integrator1 + int(bit)) & mask
        integrator2_next = (integrator2 + integrator1_next) & mask
        comb1 = (integrator2_next - integrator2_delay) & mask
        if phase == 511:
            if primed:
                words.append((comb1 - comb1_delay) & mask)
            integrator2_delay = integrator2_next
            comb1_delay = comb1
            primed = True
        integrator1, integrator2 = integrator1_next, integrator2_next
        phase = (phase + 1) % 512
    return words


def first_order_bits(density):
    """Bits of an ideal first-order modulator whose input is density, a fraction of full scale."""
    bits = np.zeros(len(density), dtype=np.int8)
    integral = 0.0
    for n, value in enumerate(density):
        integral += value
        bits[n] = integral >= 0.5
        integral -= bits[n]
    return bits


def scaled(spectrum, factor):
    return Psd(factor * spectrum.coefficient, spectrum.exponent, factor * spectrum.white)


def sine(amplitude, frequency, count, rate, phase=0.4):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(count) / rate + phase)


class Sinc2Words(unittest.TestCase):
    def test_constant_density(self):
        print("zeros, ones and a density of 1/4 give 0, 512^2 and 512^2 / 4")
        frames = 6
        for pattern, expected in (([0], 0), ([1], 262144), ([1, 0, 0, 0], 65536)):
            bits = np.tile(pattern, frames * 512 // len(pattern))
            np.testing.assert_array_equal(sinc2_words(bits), [expected] * (frames - 1))

    def test_one_bit_gives_the_triangle(self):
        print("a single one gives the triangle's weight at its place, and the first frame's word is dropped")
        bits = np.zeros(4 * 512, dtype=np.int8)
        bits[700] = 1
        np.testing.assert_array_equal(sinc2_words(bits), [324, 188, 0])
        bits = np.zeros(3 * 512, dtype=np.int8)
        bits[100] = 1
        np.testing.assert_array_equal(sinc2_words(bits), [100, 0])

    def test_short_pattern_against_the_triangular_sum(self):
        print("a 1-1-0 pattern and random bits against the triangular sum")
        rng = np.random.default_rng(3)
        for bits in (np.tile([1, 1, 0], 2048), (rng.random(6 * 512 + 200) < 0.37).astype(np.int8)):
            words = sinc2_words(bits)
            self.assertEqual(len(words), len(bits) // 512 - 1)
            self.assertEqual(list(words), [direct_word(bits, index) for index in range(len(words))])
        self.assertAlmostEqual(sinc2_words(np.tile([1, 1, 0], 2048))[0] / 262144, 2 / 3, delta=1 / 512)

    def test_words_match_the_registers(self):
        print("words against the decimator's registers, wrapping modulo 2^19")
        rng = np.random.default_rng(5)
        bits = (rng.random(12 * 512 + 77) < 0.9).astype(np.int8)
        words = sinc2_words(bits)
        self.assertEqual(list(words), register_words(bits))
        self.assertEqual(len(words), 11)

    def test_readings_in_amperes(self):
        print("a density of 1/4 reads a quarter of full scale")
        values = readings(np.tile([0, 1, 0, 0], 1024), 0.96e-6)
        np.testing.assert_allclose(values, 0.24e-6, rtol=1e-12)
        with self.assertRaises(ReadingError):
            readings(np.tile([0, 1], 1024), 0.0)

    def test_garbled_bits_fail(self):
        print("too few bits, a 2 or a NaN, and a two-dimensional stream fail")
        for bits in ([], np.ones(1023), np.full(2048, 2), np.full(2048, np.nan), np.ones((2, 2048))):
            with self.assertRaises(ReadingError):
                sinc2_words(bits)


class RangeFlags(unittest.TestCase):
    @staticmethod
    def excursion(level, start, length, frames=10):
        """Alternating bits with the level's opposite at every odd sample, and level from start on."""
        bits = np.tile([level, 1 - level], frames * 256).astype(np.int8)
        bits[start : start + length] = level
        return bits

    def test_saturated_frames_flag_three_words(self):
        print("frames 4 and 5 of ones flag words 4 to 7 (indices 3 to 6); frame 5 alone flags words 5 to 7")
        over, under = range_flags(self.excursion(1, 4 * 512, 1024))
        self.assertEqual(list(np.nonzero(over)[0]), [3, 4, 5, 6])
        self.assertFalse(under.any())
        for start in (4 * 512 + 256, 4 * 512 + 511):
            over, under = range_flags(self.excursion(1, start, 1024))
            self.assertEqual(list(np.nonzero(over)[0]), [4, 5, 6])
        over, under = range_flags(self.excursion(0, 4 * 512 + 256, 1024))
        self.assertEqual(list(np.nonzero(under)[0]), [4, 5, 6])
        self.assertFalse(over.any())

    def test_lone_opposite_bit_clears_the_frame(self):
        print("one zero (or one) a frame, at phase 0 or 511, flags nothing")
        for level in (0, 1):
            for phase in (0, 511):
                bits = np.full(6 * 512, level, dtype=np.int8)
                bits[phase::512] = 1 - level
                over, under = range_flags(bits)
                self.assertFalse(over.any() or under.any())

    def test_constant_streams_and_the_first_word(self):
        print("all ones and all zeros flag every word; the first word sees its own two frames alone")
        over, under = range_flags(np.ones(4 * 512, dtype=np.int8))
        self.assertEqual((list(over), list(under)), ([True] * 3, [False] * 3))
        over, under = range_flags(np.zeros(4 * 512, dtype=np.int8))
        self.assertEqual((list(over), list(under)), ([False] * 3, [True] * 3))
        bits = self.excursion(1, 0, 512, frames=5)
        self.assertEqual(list(range_flags(bits)[0]), [True, True, False, False])

    def test_garbled_bits_fail(self):
        for bits in ([], np.ones(1023), np.full(2048, 2), np.ones((2, 2048))):
            with self.assertRaises(ReadingError):
                range_flags(bits)


class AllanDeviation(unittest.TestCase):
    def test_white_noise(self):
        print("white noise of 2 pA at 2 Hz: s / sqrt(tau r) within 5%")
        rate = 2.0
        sigma = 2e-12
        values = 3e-7 + np.random.default_rng(8).normal(0.0, sigma, 2**19)
        taus = [0.5, 5, 50]
        found = allan_deviation(values, rate, taus)
        for tau, deviation in zip(taus, found):
            expected = sigma / math.sqrt(tau * rate)
            print(f"  tau {tau} s: {1e12 * deviation:.4f} pA against {1e12 * expected:.4f} pA")
            self.assertAlmostEqual(deviation / expected, 1.0, delta=0.05)

    def test_linear_drift(self):
        print("a linear drift gives slope tau / sqrt(2), whichever its sign")
        rate = 2.0
        time_s = np.arange(1200) / rate
        taus = [0.5, 10, 200]
        for slope in (-2e-13, 5e-14):
            found = allan_deviation(4e-7 + slope * time_s, rate, taus)
            np.testing.assert_allclose(found, abs(slope) * np.array(taus) / math.sqrt(2), rtol=1e-6)

    def test_bad_tau_or_series_fails(self):
        print("a long or fractional tau, an empty or non-finite series and a bad rate fail")
        values = np.random.default_rng(1).normal(size=600)
        allan_deviation(values, 2.0, [100])
        for taus in ([100.5], [0.25], [1.25], [0], [-1], []):
            with self.assertRaises(ReadingError, msg=str(taus)):
                allan_deviation(values, 2.0, taus)
        for bad in ([], np.concatenate((values, [np.nan])), np.concatenate((values, [np.inf])), values.reshape(2, -1)):
            with self.assertRaises(ReadingError):
                allan_deviation(bad, 2.0, [1])
        for rate in (0.0, -2.0, math.nan, "2 Hz"):
            with self.assertRaises(ReadingError):
                allan_deviation(values, rate, [1])


class BandNoise(unittest.TestCase):
    RATE = 1024.0
    COUNT = 2**16

    def test_sine_inside_the_band(self):
        print("a sine between bins inside 0.1 to 1 Hz gives its rms, its offset left out")
        amplitude = 3e-9
        values = 5e-7 + sine(amplitude, 0.37, self.COUNT, self.RATE)
        found = band_rms(values, self.RATE, 0.1, 1.0)
        print(f"  {1e9 * found:.5f} nA against {1e9 * amplitude / math.sqrt(2):.5f} nA")
        self.assertAlmostEqual(found / (amplitude / math.sqrt(2)), 1.0, delta=0.01)

    def test_sine_outside_the_band(self):
        print("sines below and above 0.1 to 1 Hz give about nothing")
        amplitude = 3e-9
        for frequency in (2 * self.RATE / self.COUNT, 5.0, 4.1):
            found = band_rms(sine(amplitude, frequency, self.COUNT, self.RATE), self.RATE, 0.1, 1.0)
            print(f"  {frequency:.4f} Hz: {found / amplitude:.1e} of the amplitude")
            self.assertLess(found, 1e-3 * amplitude)

    def test_white_noise(self):
        print("white noise of density W gives sqrt(W (high - low)) within 3%")
        density = 4e-22
        values = np.random.default_rng(6).normal(0.0, math.sqrt(density * self.RATE / 2), 2**18)
        found = band_rms(values, self.RATE, 1.0, 100.0)
        expected = math.sqrt(density * 99.0)
        print(f"  {1e12 * found:.2f} pA against {1e12 * expected:.2f} pA")
        self.assertAlmostEqual(found / expected, 1.0, delta=0.03)

    def test_input_noise_of_a_bitstream(self):
        print("bits of a sine read its rms against a still input and nothing against the sine itself")
        full_scale = 0.96e-6
        density = 0.5 + sine(0.25, 0.5, self.COUNT, self.RATE)
        bits = first_order_bits(density)
        still = input_noise(bits, 0.5 * full_scale, full_scale, self.RATE, 0.1, 1.0)
        self.assertAlmostEqual(still / (0.25 * full_scale / math.sqrt(2)), 1.0, delta=0.01)
        tracked = input_noise(bits, density * full_scale, full_scale, self.RATE, 0.1, 1.0)
        print(f"  {1e9 * still:.3f} nA still, {1e12 * tracked:.3f} pA with the sine taken off")
        self.assertLess(tracked, 1e-3 * still)

    def test_garbled_input_fails(self):
        print("a bad band, a short record, non-finite values and garbled bits fail")
        values = np.random.default_rng(2).normal(size=self.COUNT)
        for low, high in ((1.0, 0.1), (0.0, 1.0), (0.1, 512.0), (0.01, 1.0), (math.nan, 1.0)):
            with self.assertRaises(ReadingError, msg=f"{low} to {high} Hz"):
                band_rms(values, self.RATE, low, high)
        for bad in ([], np.concatenate((values, [np.nan])), values.reshape(4, -1)):
            with self.assertRaises(ReadingError):
                band_rms(bad, self.RATE, 0.1, 1.0)
        bits = np.tile([0, 1], self.COUNT // 2)
        for arguments in ((bits * 3, 0.3e-6, 1e-6), (bits, np.zeros(10), 1e-6), (bits, 0.3e-6, 0.0),
                          (bits.reshape(2, -1), 0.3e-6, 1e-6)):
            with self.assertRaises(ReadingError):
                input_noise(*arguments, self.RATE, 0.1, 1.0)


class DriftFigures(unittest.TestCase):
    def test_quiet_loop_is_far_below_flicker(self):
        print("100 s Allan deviation without noise, and with 2 nA/sqrt(Hz) of DAC flicker at 1 Hz")
        short = dict(seeds=(1,), taus=(100,), record_s=300, band=(0.01, 1.0))
        started = time.process_time()
        quiet = drift_figures(PULSE, 0.0, QUIET_DAC, QUIET_THRESHOLD, 0.0, **short)
        flicker = drift_figures(PULSE, 0.0, Psd((2e-9) ** 2, 1.0, 1e-40), QUIET_THRESHOLD, 0.0, **short)
        print(f"  {time.process_time() - started:.1f} s CPU")

        # expect sqrt(2 ln 2 h) for flicker of h / f, the DAC being on for d / 2 of the time
        density = 0.3e-6 / (PULSE.charge * FS_HZ)
        expected = 1e12 * math.sqrt(2 * math.log(2)) * density / 2 * 2e-9
        print(f"  quiet {quiet['allan_100s_pa']:.4f} pA, flicker {flicker['allan_100s_pa']:.1f} pA "
              f"against {expected:.1f} pA")
        self.assertLess(quiet["allan_100s_pa"], 1e-3 * flicker["allan_100s_pa"])
        self.assertTrue(0.5 < flicker["allan_100s_pa"] / expected < 1.5)
        self.assertAlmostEqual(flicker["allan_100s_white_pa"] / quiet["allan_100s_pa"], 1.0, places=6)
        self.assertEqual(quiet["drift_record_s"], 300)
        self.assertEqual(quiet["drift_seeds"], 1)

    def test_white_dac_noise_falls_as_root_tau(self):
        print("white DAC noise on 8 seeds: Allan deviation, band noise and reading rms of theory")
        white = 1.3e-17
        started = time.process_time()
        found = drift_figures(PULSE, 0.0, Psd(0.0, 1.0, white), QUIET_THRESHOLD, 0.0, seeds=tuple(range(1, 9)),
                              taus=(1, 10), record_s=100, band=(0.01, 1.0))
        print(f"  {time.process_time() - started:.1f} s CPU")

        # The DAC is on half of each cycle with a one, so the input sees density d W / 2.
        density = 0.3e-6 / (PULSE.charge * FS_HZ)
        input_density = density * white / 2

        # Readings overlap by half their window, which takes 1 / (2 m) off the Allan variance of white
        # noise at m readings per tau.
        for tau, tolerance in ((1, 0.1), (10, 0.2)):
            expected = 1e12 * math.sqrt(input_density / (2 * tau) * (1 - 1 / (4 * tau)))
            print(f"  tau {tau} s: {found[f'allan_{tau}s_pa']:.1f} pA against {expected:.1f} pA")
            self.assertAlmostEqual(found[f"allan_{tau}s_pa"] / expected, 1.0, delta=tolerance)
        ratio = found["allan_1s_pa"] / found["allan_10s_pa"]
        self.assertAlmostEqual(ratio / math.sqrt(10 * 0.75 / 0.975), 1.0, delta=0.2)
        self.assertEqual(found["allan_10s_white_pa"], found["allan_10s_pa"])

        # check the band and the single readings
        band = 1e12 * math.sqrt(input_density * 0.99)
        spread = 1e12 * math.sqrt(2 * input_density / 3)
        print(f"  band {found['noise_band_pa']:.1f} pA against {band:.1f} pA, "
              f"readings {found['reading_rms_pa']:.1f} pA against {spread:.1f} pA")
        self.assertAlmostEqual(found["noise_band_pa"] / band, 1.0, delta=0.1)
        self.assertAlmostEqual(found["reading_rms_pa"] / spread, 1.0, delta=0.1)

    def test_figures_scale_with_the_pulse_charge(self):
        print("twice the pulse, input and noise: every figure in pA doubles")
        dac = Psd((78e-12) ** 2, 1.15, (9e-12) ** 2)
        comparator = Psd((10e-6) ** 2, 1.0, (1e-6) ** 2)
        short = dict(seeds=(1,), taus=(1, 10), record_s=100, band=(0.01, 1.0))
        single = drift_figures(PULSE, 0.0, dac, comparator, 300e-6, **short)
        double = drift_figures(exponential_pulse(2 * LEVEL, 488.28e-6), 0.0, scaled(dac, 4), scaled(comparator, 4),
                               600e-6, current=0.6e-6, **short)
        for name in ("allan_1s_pa", "allan_10s_pa", "allan_10s_white_pa", "noise_band_pa", "reading_rms_pa"):
            print(f"  {name}: {single[name]:.3f} and {double[name]:.3f}")
            self.assertAlmostEqual(double[name] / single[name], 2.0, places=9)
        self.assertLess(single["allan_10s_white_pa"], single["allan_10s_pa"])
        self.assertEqual(double["drift_record_s"], single["drift_record_s"])

    def test_missing_or_garbled_input_fails(self):
        print("no spectrum, no seed, a tau beyond the record or between readings, a short band fail")
        with self.assertRaises(ValueError):
            drift_figures(PULSE, 0.0, None, QUIET_THRESHOLD, 0.0)
        with self.assertRaises(ValueError):
            drift_figures(PULSE, 0.0, QUIET_DAC, None, 0.0)
        with self.assertRaises(ValueError):
            drift_figures(PULSE, 0.0, QUIET_DAC, QUIET_THRESHOLD, 0.0, seeds=())
        for options in (dict(taus=(10,), record_s=20, band=(0.01, 1.0)),
                        dict(taus=(0.3,), record_s=100, band=(0.01, 1.0)),
                        dict(taus=(1,), record_s=50, band=(0.01, 1.0))):
            with self.assertRaises(ReadingError, msg=str(options)):
                drift_figures(PULSE, 0.0, QUIET_DAC, QUIET_THRESHOLD, 0.0, **options)


if __name__ == "__main__":
    unittest.main()
