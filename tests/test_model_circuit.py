"""Corner decks of the model's circuit runs"""

import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import circuit  # noqa: E402
from model.circuit import CircuitError, printed, pulse_of, write_deck  # noqa: E402

DECK = "tests/cases/vref_order.sp"
SUPPLY = 3.3


def corner(folder, parameters):
    """A corner whose header holds only parameters, and an empty netlist."""
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("* corner\n" + "".join(f".param {name}={value}\n" for name, value in parameters.items()))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write("* no cells\n")
    return circuit.Corner({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(SUPPLY), "SIGNOFF_TEMP": "27",
                           "SIGNOFF_VDD_LOGIC": "1.2"})


def last_value(path, name):
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.lower().startswith(f".param {name}=")]
    return lines[-1].split("=", 1)[1]


class CornerDeck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_circuit_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_corner_value_comes_last(self):
        print("a row's vref = 0.7 is the deck's last .param vref")
        path = write_deck(corner(self.folder, {"vdd": SUPPLY, "vref": 0.7}), DECK, "order")
        self.assertEqual(last_value(path, "vref"), "0.7")
        with open(path) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(lines[-1], ".end")
        self.assertLess(lines.index(".param vref=1.0"), lines.index(".param vref=0.7"))

    def test_deck_default_stands_without_a_row_value(self):
        print("without a row's vref the deck's default is the last")
        path = write_deck(corner(self.folder, {"vdd": SUPPLY}), DECK, "order")
        self.assertEqual(last_value(path, "vref"), "1.0")

    def test_ngspice_runs_at_the_corner_value(self):
        print("ngspice holds the electrode at the row's vref, both ways round")
        for value in (0.7, 0.85):
            log = circuit.run_deck(corner(self.folder, {"vdd": SUPPLY, "vref": value}), DECK, "order", [])
            self.assertAlmostEqual(printed(log, "vref_v"), value, places=9)

    def test_missing_replaced_line_fails(self):
        print("a replace whose line is not in the deck fails")
        with self.assertRaises(CircuitError):
            write_deck(corner(self.folder, {"vdd": SUPPLY}), DECK, "order", replace={".param iin=0.3u": ""})

    def test_missing_header_fails(self):
        print("a header that cannot be read fails")
        lost = corner(self.folder, {"vdd": SUPPLY})
        os.remove(lost.header)
        with self.assertRaises(CircuitError):
            write_deck(lost, DECK, "order")


class Printed(unittest.TestCase):
    def test_value(self):
        print("a printed figure is read, and only once")
        text = "Circuit: x\nvref_v              =  7.000000e-01 from=  1.1e-02 to=  1.3e-01\nother = 2\n"
        self.assertEqual(printed(text, "vref_v"), 0.7)
        self.assertEqual(printed(text, "other"), 2.0)

    def test_missing_twice_or_garbled_fails(self):
        print("a figure missing, printed twice or not a number fails")
        for text in ("nothing\n", "vref_v = 0.7\nvref_v = 1.0\n", "vref_v = nan\n", "vref_v = volts\n"):
            with self.assertRaises(CircuitError):
                printed(text, "vref_v")


class PulseElectrode(unittest.TestCase):
    def record(self, electrode):
        time = np.linspace(0, 600e-6, 601)
        enable = np.where((time > 10e-6) & (time < 498e-6), SUPPLY, 0.0)
        current = np.where(enable > 0, 2e-6, 0.0)
        return {"time": time, "enable": enable, "current": current, "electrode": np.full_like(time, electrode),
                "mode": np.full_like(time, -0.059)}

    def test_electrode_voltage_of_the_pulse(self):
        print("the pulse record gives the electrode voltage it ran at")
        for value in (0.7, 1.0):
            self.assertAlmostEqual(pulse_of(self.record(value), SUPPLY).electrode_v, value, places=9)

    def test_voltage_only_while_enabled(self):
        print("the electrode voltage is taken while the enable is high")
        columns = self.record(1.0)
        columns["electrode"] = np.where(columns["enable"] > 0, 0.7, 5.0)
        self.assertAlmostEqual(pulse_of(columns, SUPPLY).electrode_v, 0.7, delta=0.02)

    def test_missing_electrode_fails(self):
        print("a pulse record without the electrode fails")
        columns = self.record(1.0)
        del columns["electrode"]
        with self.assertRaises(CircuitError):
            pulse_of(columns, SUPPLY)


class PulseMode(unittest.TestCase):
    def record(self, mode):
        columns = PulseElectrode.record(None, 1.0)
        columns["mode"] = np.where(columns["enable"] > 0, mode, 0.0)
        return columns

    def test_mode_of_the_pulse(self):
        print("the pulse record gives the mode read-back, flat and PTAT alike")
        for value in (0.059, -0.059):
            self.assertAlmostEqual(pulse_of(self.record(value), SUPPLY).mode_v, value, delta=1e-3)

    def test_mode_only_while_enabled(self):
        print("the mode read-back is taken while the enable is high")
        columns = self.record(0.059)
        columns["mode"] = np.where(columns["enable"] > 0, 0.059, -0.059)
        self.assertAlmostEqual(pulse_of(columns, SUPPLY).mode_v, 0.059, delta=1e-3)

    def test_missing_mode_fails(self):
        print("a pulse record without the mode read-back fails")
        columns = self.record(0.059)
        del columns["mode"]
        with self.assertRaises(CircuitError):
            pulse_of(columns, SUPPLY)


class FlatDeck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_flat_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_row_flat_comes_last(self):
        print("a row's flat = 1 is the pulse deck's last .param flat, after the pin's default")
        path = write_deck(corner(self.folder, {"vdd": SUPPLY, "flat": 1}), "benches/dac_pulse.sp", "flat")
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.lower().startswith(".param flat")]
        self.assertEqual(lines[0], ".param flat=0 flat_open=0")
        self.assertEqual(lines[-1], ".param flat=1")


if __name__ == "__main__":
    unittest.main()
