"""Model figure tests"""

import os
import sys
import time
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model.figures import figures, short_run, tone_inputs  # noqa: E402
from model.noise import Psd  # noqa: E402
from model.pulse import exponential_pulse  # noqa: E402
from model.transfer import COUNT_CYCLES  # noqa: E402

PULSE = exponential_pulse(1.93e-6, 488.28e-6)
DAC = Psd((78e-12) ** 2, 1.15, (5e-12) ** 2)
COMPARATOR = Psd((8e-6) ** 2, 1.0, (0.3e-6) ** 2)


class Figures(unittest.TestCase):
    def test_nominal_figures(self):
        print("figures of the nominal pulse and noise")
        start = time.process_time()
        found = figures(PULSE, 0.0, DAC, COMPARATOR)
        print(f"  {time.process_time() - start:.1f} s CPU")
        for name, value in found.items():
            print(f"  {name} = {value}")
        self.assertTrue(62 < found["sndr_db"] < 72)
        self.assertTrue(60 < found["sndr_total_db"] < found["sndr_db"])
        self.assertEqual(found["noise_seeds"], 8)
        self.assertTrue(found["sndr_db"] < found["sndr_db_mean"] <= found["sndr_db"] + found["sndr_db_spread"])
        self.assertTrue(0 < found["sndr_db_spread"] < 3)
        self.assertTrue(found["sndr_total_db"] < found["sndr_total_db_mean"])
        self.assertEqual(found["offset_band_low_pct"], 0.0)
        self.assertEqual(found["offset_band_high_pct"], 0.0)
        self.assertEqual(found["input_peak_fs"], 0.75)
        self.assertEqual(found["record_cycles"], 2**18)
        self.assertEqual(found["window"], "hann")
        self.assertTrue(9.0 < found["deadzone_osr16_pct"] < 11.0)
        self.assertTrue(0.25 < found["deadzone_osr512_pct"] < 0.35)
        self.assertLess(found["idle_tone_dithered_dbfs"], -60)
        self.assertEqual(found["fs_hz"], 1024)
        self.assertAlmostEqual(found["pulse_charge_nc"], 0.9414, delta=0.001)
        self.assertAlmostEqual(found["full_scale_ua"], 0.9414 * 1.024, delta=0.002)

    def test_decision_noise_lowers_the_total_only(self):
        print("0.5 mV of decision noise on two seeds lowers sndr_total_db, not sndr_db")
        quiet = figures(PULSE, 0.0, DAC, COMPARATOR, seeds=(1, 2))
        noisy = figures(PULSE, 0.0, DAC, COMPARATOR, seeds=(1, 2), decision_noise_v=0.5e-3)
        print(f"  {quiet['sndr_total_db']:.2f} dB quiet, {noisy['sndr_total_db']:.2f} dB noisy")
        self.assertEqual(quiet["sndr_db"], noisy["sndr_db"])
        self.assertLess(noisy["sndr_total_db"], quiet["sndr_total_db"] - 1.0)
        self.assertAlmostEqual(noisy["decision_noise_uv"], 500.0)
        with self.assertRaises(ValueError):
            figures(PULSE, 0.0, DAC, COMPARATOR, seeds=())

    def test_missing_noise_fails(self):
        print("figures without a noise spectrum fail")
        with self.assertRaises(ValueError):
            figures(PULSE, 0.0, None, COMPARATOR)
        with self.assertRaises(ValueError):
            figures(PULSE, 0.0, DAC, None)

    def test_short_run_density(self):
        print("short run at 30% of full scale: density 0.3 within a few counts")
        density = short_run(PULSE, 0.3 * 0.9414e-9 * 1024, 256, 128)
        self.assertAlmostEqual(density, 0.3, delta=3 / 128)

    def test_tone_inputs_beside_the_plateaus(self):
        print("idle-tone inputs on both sides of the plateau at one half")
        fractions = np.linspace(0, 1, 11)
        half = COUNT_CYCLES // 2
        ones = np.array([0, 5000, 10000, 20000, half, half, half, 40000, 50000, 60000, 65536])
        inputs = tone_inputs(fractions, ones, densities=(0.5,), points=2)
        np.testing.assert_allclose(inputs, [0.3, 0.35, 0.65, 0.7])


if __name__ == "__main__":
    unittest.main()
