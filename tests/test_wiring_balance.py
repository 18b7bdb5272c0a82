"""Tests of the wiring balance of the comparator's regenerative nodes"""

import contextlib
import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
from reduce_netlist import NetlistError  # noqa: E402
from wiring_balance import main, node_capacitance  # noqa: E402

CASES = os.path.join(HERE, "cases")
NODES = ["drain_p", "drain_n", "out_p", "out_n"]


def read_case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


class Balance(unittest.TestCase):
    def test_known_totals(self):
        print("checking the totals of a netlist with a known answer")
        totals = node_capacitance(read_case("balance_comparator.spice"), "comparator", NODES)
        expected = {"drain_p": 6.0, "drain_n": 6.25, "out_p": 3.5, "out_n": 4.0}
        for node, femtofarad in expected.items():
            self.assertAlmostEqual(totals[node] * 1e15, femtofarad, delta=1e-9, msg=node)

    def test_pair_coupling_on_both(self):
        print("checking that the capacitor between the two nodes of a pair loads both")
        totals = node_capacitance("* t\n.subckt comparator a\nC1 out_p out_n 1f\nC2 drain_p drain_n 2f\n.ends\n",
                                  "comparator", NODES)
        self.assertAlmostEqual(totals["out_p"] * 1e15, 1.0, delta=1e-9)
        self.assertAlmostEqual(totals["out_n"] * 1e15, 1.0, delta=1e-9)
        self.assertAlmostEqual(totals["drain_p"] * 1e15, 2.0, delta=1e-9)
        self.assertAlmostEqual(totals["drain_n"] * 1e15, 2.0, delta=1e-9)

    def test_signed_differences(self):
        print("checking the sign of the printed differences")
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = main([os.path.join(CASES, "balance_comparator.spice")])
        self.assertEqual(status, 0)
        lines = {line.rsplit(None, 2)[0].strip(): float(line.split()[-2]) for line in output.getvalue().splitlines()
                 if line.endswith(" fF")}
        self.assertAlmostEqual(lines["drain_p - drain_n"], -0.25, delta=1e-9)
        self.assertAlmostEqual(lines["out_p - out_n"], -0.5, delta=1e-9)
        self.assertAlmostEqual(lines["out_n"], 4.0, delta=1e-9)

    def test_missing_node_fails(self):
        print("checking that a node without a capacitor fails")
        with self.assertRaisesRegex(NetlistError, "out_n"):
            node_capacitance(read_case("balance_missing.spice"), "comparator", NODES)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(main([os.path.join(CASES, "balance_missing.spice")]), 1)

    def test_garbled_value_fails(self):
        print("checking that a garbled capacitor value fails")
        with self.assertRaisesRegex(NetlistError, "not a number"):
            node_capacitance(read_case("balance_garbled.spice"), "comparator", NODES)

    def test_missing_file_and_cell_fail(self):
        print("checking that a missing netlist or subcircuit fails")
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(main([os.path.join(CASES, "no_such_netlist.spice")]), 1)
        with self.assertRaisesRegex(NetlistError, "expected one subcircuit"):
            node_capacitance("* t\n.subckt other a\nC1 out_p 0 1f\n.ends\n", "comparator", NODES)


if __name__ == "__main__":
    unittest.main()
