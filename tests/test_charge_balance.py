"""Tests of the pulse charge from the cell's charge balance"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from waveform import WaveformError, charge_balance, out_of_range_figures  # noqa: E402

PERIOD = 1e-3
SUPPLY = 3.3
LOGIC_SUPPLY = 1.2
RCT = 500e3
CDL = 0.32e-6
CHARGE = 1e-9
INPUT = 0.3e-6
STEPS = 400


def loop_record(bits, charge=CHARGE, current=INPUT):
    """A cell driven by the input and by pulses of charge in the clk-high half of each cycle whose
    bit is one, integrated in small steps; clk first rises a quarter period in. The captured bit
    follows q on the logic supply, and delivered holds the pulse current."""
    delay = PERIOD / 4
    step = PERIOD / STEPS
    columns = {name: [] for name in ("time", "clk", "q", "captured", "electrode", "solution", "delivered")}
    voltage = 0.002
    for index in range(int((delay + (len(bits) + 1) * PERIOD) / step)):
        time = index * step
        cycle = int((time - delay) // PERIOD)
        phase = (time - delay) % PERIOD
        high = time >= delay and phase < PERIOD / 2
        bit = bits[cycle] if 0 <= cycle < len(bits) else 0
        columns["time"].append(time)
        columns["clk"].append(SUPPLY if high else 0.0)
        columns["q"].append(SUPPLY * bit if time >= delay else 0.0)
        columns["captured"].append(LOGIC_SUPPLY * bit if time >= delay else 0.0)
        columns["solution"].append(1.0)
        columns["electrode"].append(1.0 + voltage)
        pulse = bit * charge / (PERIOD / 2) if high else 0.0
        columns["delivered"].append(pulse)
        # step the cell by the trapezoidal rule, which the balance also uses
        slope = (pulse - current - voltage / RCT) / CDL
        guess = voltage + step * slope
        voltage += step * (slope + (pulse - current - guess / RCT) / CDL) / 2
    return columns


class ChargeBalance(unittest.TestCase):
    def test_known_charge(self):
        print("pulses of 1 nC in a cell with 0.3 uA drawn: the balance gives 1 nC")
        bits = [1, 0, 0] * 10
        found = charge_balance(loop_record(bits), SUPPLY, 0.0, 30, INPUT, RCT, CDL)
        self.assertEqual(found["pulses"], 10)
        self.assertAlmostEqual(found["pulse_charge"] / CHARGE, 1.0, delta=2e-3)

    def test_double_charge_and_no_input(self):
        print("pulses of 2 nC with no input drawn read 2 nC, not 1 nC")
        bits = [1, 1, 0, 0] * 6
        found = charge_balance(loop_record(bits, 2 * CHARGE, 0.0), SUPPLY, 0.0, 24, 0.0, RCT, CDL)
        self.assertEqual(found["pulses"], 12)
        self.assertAlmostEqual(found["pulse_charge"] / CHARGE, 2.0, delta=4e-3)

    def test_wrong_input_moves_the_charge(self):
        print("an input given with the wrong sign misses the charge by far")
        bits = [1, 0, 0] * 10
        found = charge_balance(loop_record(bits), SUPPLY, 0.0, 30, -INPUT, RCT, CDL)
        self.assertGreater(abs(found["pulse_charge"] / CHARGE - 1.0), 0.5)

    def test_bad_records_fail(self):
        print("no pulse, too few cycles, a missing column and a bad cell fail")
        with self.assertRaises(WaveformError):
            charge_balance(loop_record([0] * 10), SUPPLY, 0.0, 10, INPUT, RCT, CDL)
        with self.assertRaises(WaveformError):
            charge_balance(loop_record([1, 0] * 4), SUPPLY, 0.0, 24, INPUT, RCT, CDL)
        columns = loop_record([1, 0] * 4)
        del columns["solution"]
        with self.assertRaises(WaveformError):
            charge_balance(columns, SUPPLY, 0.0, 8, INPUT, RCT, CDL)
        with self.assertRaises(WaveformError):
            charge_balance(loop_record([1, 0] * 4), SUPPLY, 0.0, 8, INPUT, 0.0, CDL)


def beyond_record(bits, charge=CHARGE, current=INPUT, written=None):
    """A loop record with the input and the cell as constant columns; written is the input that
    the record states, which is the input that drove it unless given."""
    columns = loop_record(bits, charge, current)
    count = len(columns["time"])
    columns["input"] = [current if written is None else written] * count
    columns["rct"] = [RCT] * count
    columns["cdl"] = [CDL] * count
    return columns


class OutOfRange(unittest.TestCase):
    def test_beyond_full_scale(self):
        print("every bit one with 1.2 uA drawn against 1 uA of pulses: the two sides agree")
        found = out_of_range_figures(beyond_record([1] * 20, current=1.2e-6), SUPPLY, LOGIC_SUPPLY, 0.0, 16)
        self.assertEqual(found["density"], 1.0)
        self.assertAlmostEqual(found["pulse_charge_nc"], 1.0, delta=1e-3)
        self.assertAlmostEqual(found["drive_side_na"], -200.0, delta=1.0)
        self.assertLess(found["balance_error_pct"], 1.0)
        self.assertLess(found["electrode_rate_v_s"], 0.0)

    def test_below_zero(self):
        print("every bit zero with 0.2 uA put in: the drive's side is +0.2 uA, the electrode rises")
        found = out_of_range_figures(beyond_record([0] * 20, current=-0.2e-6), SUPPLY, LOGIC_SUPPLY, 0.0, 16)
        self.assertEqual(found["density"], 0.0)
        self.assertAlmostEqual(found["drive_side_na"], 200.0, delta=1e-6)
        self.assertLess(found["balance_error_pct"], 1.0)
        self.assertGreater(found["electrode_rate_v_s"], 0.0)

    def test_wrong_input_or_charge_fails_the_balance(self):
        print("an input stated with the wrong sign, or a doubled delivered charge, misses by far")
        wrong_sign = beyond_record([0] * 20, current=-0.2e-6, written=0.2e-6)
        self.assertGreater(out_of_range_figures(wrong_sign, SUPPLY, LOGIC_SUPPLY, 0.0, 16)["balance_error_pct"], 50)
        doubled = beyond_record([1] * 20, current=1.2e-6)
        doubled["delivered"] = [2 * value for value in doubled["delivered"]]
        self.assertGreater(out_of_range_figures(doubled, SUPPLY, LOGIC_SUPPLY, 0.0, 16)["balance_error_pct"], 50)

    def test_bad_records_fail(self):
        print("a missing column, an input that is not constant and a bad cell fail")
        columns = beyond_record([1] * 20, current=1.2e-6)
        del columns["delivered"]
        with self.assertRaises(WaveformError):
            out_of_range_figures(columns, SUPPLY, LOGIC_SUPPLY, 0.0, 16)
        columns = beyond_record([1] * 20, current=1.2e-6)
        columns["input"][5] = 0.0
        with self.assertRaises(WaveformError):
            out_of_range_figures(columns, SUPPLY, LOGIC_SUPPLY, 0.0, 16)
        columns = beyond_record([1] * 20, current=1.2e-6)
        columns["cdl"] = [0.0] * len(columns["cdl"])
        with self.assertRaises(WaveformError):
            out_of_range_figures(columns, SUPPLY, LOGIC_SUPPLY, 0.0, 16)


if __name__ == "__main__":
    unittest.main()
