"""Dead zone tests"""

import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model.modulator import Loop  # noqa: E402
from model.pulse import Cell, exponential_pulse  # noqa: E402
from model.transfer import TransferError, dc_transfer, end_bands, widest_flat_step  # noqa: E402


class FlatSteps(unittest.TestCase):
    def test_widest_run_and_its_place(self):
        print("widest run of equal counts, first or last")
        fractions = np.linspace(0, 1, 9)
        zone = widest_flat_step(fractions, [0, 1, 1, 1, 1, 2, 3, 3, 4])
        self.assertAlmostEqual(zone["width_pct"], 37.5)
        self.assertAlmostEqual(zone["from_fs"], 0.125)
        self.assertAlmostEqual(zone["to_fs"], 0.5)
        self.assertEqual(zone["ones"], 1)
        zone = widest_flat_step(fractions, [0, 1, 1, 2, 3, 5, 5, 5, 5])
        self.assertAlmostEqual(zone["width_pct"], 37.5)
        self.assertAlmostEqual(zone["from_fs"], 0.625)
        self.assertEqual(zone["ones"], 5)

    def test_rising_counts_have_no_width(self):
        print("counts that change at every input give zero width")
        zone = widest_flat_step(np.linspace(0, 1, 5), [0, 1, 2, 3, 4])
        self.assertEqual(zone["width_pct"], 0.0)

    def test_end_runs_are_left_out(self):
        print("runs of no ones and of all ones are bands of their own, not dead zones")
        fractions = np.linspace(0, 1, 9)
        zone = widest_flat_step(fractions, [0, 0, 0, 0, 1, 2, 2, 3, 4], count=4)
        self.assertAlmostEqual(zone["width_pct"], 12.5)
        self.assertEqual(zone["ones"], 2)
        self.assertEqual(end_bands(fractions, [0, 0, 0, 0, 1, 2, 2, 3, 4], count=4),
                         {"low_pct": 37.5, "high_pct": 0.0})
        zone = widest_flat_step(fractions, [0, 1, 2, 2, 3, 4, 4, 4, 4], count=4)
        self.assertAlmostEqual(zone["width_pct"], 12.5)
        self.assertEqual(end_bands(fractions, [0, 1, 2, 2, 3, 4, 4, 4, 4], count=4),
                         {"low_pct": 0.0, "high_pct": 37.5})
        with self.assertRaises(TransferError):
            widest_flat_step(fractions, [0, 0, 0, 0, 4, 4, 4, 4, 4], count=4)

    def test_negative_offset_gives_a_low_band(self):
        print("-3 mV of offset: a band of no ones of 3 mV / Rct at the low end, 0.3% dead zones")
        pulse = exponential_pulse(1.93e-6, 488.28e-6)
        loop = Loop.of_cell(pulse, 1024, Cell(), -3e-3)
        fractions, ones = dc_transfer(loop)
        expected = 100 * 3e-3 / Cell().rct / loop.full_scale
        bands = end_bands(fractions, ones)
        print(f"  band {bands['low_pct']:.3f}% against {expected:.3f}%")
        self.assertAlmostEqual(bands["low_pct"], expected, delta=0.02)
        self.assertEqual(bands["high_pct"], 0.0)
        self.assertTrue(0.25 < widest_flat_step(fractions, ones)["width_pct"] < 0.35)

    def test_bad_inputs_fail(self):
        print("unequal steps and mismatched counts fail")
        with self.assertRaises(TransferError):
            widest_flat_step([0.0, 0.1, 0.3], [0, 0, 1])
        with self.assertRaises(TransferError):
            widest_flat_step([0.0, 0.1, 0.2], [0, 0])
        with self.assertRaises(TransferError):
            widest_flat_step([0.0], [0])

    def test_coarse_input_step_is_refused(self):
        print("transfer with an input step above 0.01% of full scale fails")
        loop = Loop(period=1 / 32, leak=0.9, drive_gain=1.0, steps=(1.0, 0.0), charge=1 / 32)
        with self.assertRaises(TransferError):
            dc_transfer(loop, step_fs=1e-3)


if __name__ == "__main__":
    unittest.main()
