"""Tests of the pulse charge from the cell's charge balance"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from waveform import WaveformError, charge_balance  # noqa: E402

PERIOD = 1e-3
SUPPLY = 3.3
RCT = 500e3
CDL = 0.32e-6
CHARGE = 1e-9
INPUT = 0.3e-6
STEPS = 400


def loop_record(bits, charge=CHARGE, current=INPUT):
    """A cell driven by the input and by pulses of charge in the clk-high half of each cycle whose
    bit is one, integrated in small steps; clk first rises a quarter period in."""
    delay = PERIOD / 4
    step = PERIOD / STEPS
    columns = {name: [] for name in ("time", "clk", "q", "electrode", "solution")}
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
        columns["solution"].append(1.0)
        columns["electrode"].append(1.0 + voltage)
        pulse = bit * charge / (PERIOD / 2) if high else 0.0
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


if __name__ == "__main__":
    unittest.main()
