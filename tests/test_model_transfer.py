"""Dead zone tests"""

import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model.modulator import Loop  # noqa: E402
from model.transfer import TransferError, dc_transfer, widest_flat_step  # noqa: E402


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
