"""Noise record, fit and series tests"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model.noise import NoiseError, Psd, fit, psd, read_record, series  # noqa: E402

CASES = os.path.join(HERE, "cases")
DAC = Psd((78e-12) ** 2, 1.15, (9e-12) ** 2)
FREQUENCY = 0.015625 * 2 ** (np.arange(97) / 16)


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".noise", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def record(frequency, density, header=" frequency       onoise_spectrum\n"):
    return header + "".join(f" {x:.8e}  {y:.8e} \n" for x, y in zip(frequency, density))


class ReadRecord(unittest.TestCase):
    def test_wrdata_record_is_read(self):
        print("wrdata record with its header line")
        frequency, density = read_record(os.path.join(CASES, "model_dac.noise"))
        self.assertEqual(len(frequency), 97)
        self.assertAlmostEqual(frequency[0], 0.015625)
        self.assertAlmostEqual(frequency[-1], 1.0, places=6)
        self.assertAlmostEqual(density[-1] / math.sqrt(DAC.coefficient + DAC.white), 1.0, places=6)

    def test_record_without_header(self):
        print("record without a header line")
        path = write(record(FREQUENCY[:10], np.full(10, 1e-9), header=""))
        try:
            frequency, _ = read_record(path)
        finally:
            os.unlink(path)
        self.assertEqual(len(frequency), 10)

    def test_bad_records_fail(self):
        print("missing, empty, short, garbled and out-of-order records fail")
        with self.assertRaises(NoiseError):
            read_record(os.path.join(CASES, "model_missing.noise"))
        with self.assertRaises(NoiseError):
            read_record(os.path.join(CASES, "model_garbled.noise"))
        with self.assertRaises(NoiseError):
            read_record(os.path.join(CASES, "model_short.noise"))
        frequency = FREQUENCY[:12]
        density = np.full(12, 1e-9)
        bad = {
            "empty": "",
            "header only": " frequency onoise_spectrum\n",
            "text field": record(frequency, density).replace("1.00000000e-09", "1.0e-09x", 1),
            "three columns": record(frequency, density).replace(" \n", " 1.0\n", 1),
            "zero frequency": record(np.concatenate(([0.0], frequency[1:])), density),
            "frequency not increasing": record(frequency[::-1], density),
            "repeated frequency": record(np.concatenate((frequency[:1], frequency[:-1])), density),
            "negative density": record(frequency, np.concatenate(([-1e-9], density[1:]))),
            "zero density": record(frequency, np.concatenate((density[:-1], [0.0]))),
        }
        for name, text in bad.items():
            path = write(text)
            try:
                with self.assertRaises(NoiseError, msg=name):
                    read_record(path)
            finally:
                os.unlink(path)


class Fit(unittest.TestCase):
    def test_fit_recovers_exact_points(self):
        print("fit of exact points of 1/f^1.15 plus white")
        frequency, density = read_record(os.path.join(CASES, "model_dac.noise"))
        found = fit(frequency, density)
        self.assertAlmostEqual(found.exponent, 1.15, places=4)
        self.assertAlmostEqual(found.coefficient / DAC.coefficient, 1.0, places=3)
        self.assertAlmostEqual(found.white / DAC.white, 1.0, places=2)

    def test_fit_of_other_exponents(self):
        print("fit of exponents 0.8 and 1.9, one without a white floor")
        for spectrum in (Psd(1e-12, 0.8, 2e-13), Psd(3e-20, 1.9, 0.0)):
            found = fit(FREQUENCY, np.sqrt(psd(spectrum, FREQUENCY)))
            self.assertAlmostEqual(found.exponent, spectrum.exponent, places=3)
            self.assertAlmostEqual(found.coefficient / spectrum.coefficient, 1.0, places=2)
            self.assertLess(abs(found.white - spectrum.white), 1e-3 * spectrum.coefficient)

    def test_fit_refuses_few_points(self):
        print("fit of 5 points fails")
        with self.assertRaises(NoiseError):
            fit(FREQUENCY[:5], np.full(5, 1e-9))


class Series(unittest.TestCase):
    def test_spectrum_of_the_series(self):
        print("series of 1/f^1.15 plus white: slope within 0.05, octave levels within 1 dB")
        rate = 2048.0
        spectrum = Psd(1.0, 1.15, 1e-3)
        values = series(spectrum, 2**21, rate, seed=11)

        # average Hann periodograms of 2^14 samples
        length = 2**14
        window = np.hanning(length + 1)[:-1]
        segments = values.reshape(-1, length) * window
        density = np.mean(np.abs(np.fft.rfft(segments, axis=1)) ** 2, axis=0) * 2 / (rate * np.sum(window**2))
        frequency = np.fft.rfftfreq(length, 1 / rate)

        for low in (0.5, 4.0, 64.0, 512.0):
            octave = (frequency >= low) & (frequency < 2 * low)
            error = 10 * math.log10(np.mean(density[octave]) / np.mean(psd(spectrum, frequency[octave])))
            print(f"  octave from {low} Hz: {error:+.2f} dB")
            self.assertLess(abs(error), 1.0)

        fitted = (frequency >= 0.5) & (frequency <= 16)
        slope = np.polyfit(np.log(frequency[fitted]), np.log(density[fitted]), 1)[0]
        expected = np.polyfit(np.log(frequency[fitted]), np.log(psd(spectrum, frequency[fitted])), 1)[0]
        print(f"  slope {slope:.3f} against {expected:.3f}")
        self.assertLess(abs(slope - expected), 0.05)

    def test_white_series_variance(self):
        print("white series of density W at rate r has variance W r / 2")
        values = series(Psd(0.0, 1.0, 4.0), 2**18, 100.0, seed=2)
        self.assertAlmostEqual(np.var(values) / 200.0, 1.0, delta=0.02)

    def test_series_repeats_with_its_seed(self):
        print("series repeats with its seed")
        first = series(DAC, 1000, 2048.0, seed=4)
        np.testing.assert_array_equal(first, series(DAC, 1000, 2048.0, seed=4))
        self.assertFalse(np.array_equal(first, series(DAC, 1000, 2048.0, seed=5)))


if __name__ == "__main__":
    unittest.main()
