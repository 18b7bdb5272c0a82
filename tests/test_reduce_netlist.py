"""Tests of the simulation netlist of the extracted core"""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
from reduce_netlist import NetlistError, kit_geometry, main, reduce_netlist, value  # noqa: E402

CASES = os.path.join(HERE, "cases")
GEOMETRY = {"sg13_hv_nmos": (0.34e-6, 0.15e-6), "sg13_hv_pmos": (0.34e-6, 0.15e-6)}


def read_case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


def devices(text):
    """Instance lines of the reduced subcircuit by name, as (nets, parameters)"""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] == "X":
            count = 4 if fields[5].startswith("sg13_hv") else 3
            nets = tuple(fields[1:1 + count])
            parameters = {key: item for key, _, item in (field.partition("=") for field in fields[2 + count:])}
            found[fields[0]] = (nets, parameters)
    return found


class Reduction(unittest.TestCase):
    def setUp(self):
        self.text, self.dropped, self.fingers, self.count, self.loose = reduce_netlist(
            read_case("reduce_core.spice"), "core", GEOMETRY)
        self.devices = devices(self.text)

    def test_shorted_dummies_dropped(self):
        print("checking that dummies with every terminal on one net are dropped")
        self.assertEqual(self.dropped, 3)
        for name in ("X1", "X7", "X8"):
            self.assertNotIn(name, self.devices)
        self.assertIn("X9", self.devices)

    def test_parallel_fingers_merged(self):
        print("checking three parallel fingers, one drawn the other way round, one with as=0")
        nets, parameters = self.devices["X2"]
        self.assertEqual(nets, ("mid", "in", "out", "vss"))
        self.assertEqual(parameters["ng"], "3")
        self.assertAlmostEqual(value(parameters["w"]), 36e-6, delta=1e-12)
        self.assertEqual(parameters["l"], "2u")

        # drain at mid: 3p from X2's source, 5p from X3's drain, 4.08p from the kit's rule for X4
        self.assertAlmostEqual(value(parameters["ad"]), 12.08e-12, delta=1e-16)
        self.assertAlmostEqual(value(parameters["as"]), 13.08e-12, delta=1e-16)
        self.assertAlmostEqual(value(parameters["pd"]), 58.68e-6, delta=1e-11)
        self.assertAlmostEqual(value(parameters["ps"]), 64.68e-6, delta=1e-11)
        self.assertNotIn("X3", self.devices)
        self.assertNotIn("X4", self.devices)

    def test_other_gate_or_length_kept_apart(self):
        print("checking that fingers with another gate or length stay single devices")
        self.assertEqual(self.devices["X5"][0], ("mid", "vdd", "out", "vss"))
        self.assertEqual(self.devices["X6"][1]["l"], "4u")
        self.assertEqual(self.devices["X6"][1]["ng"], "1")
        self.assertEqual(self.fingers, 6)
        self.assertEqual(self.count, 4)

    def test_zero_area_takes_minimum_width(self):
        print("checking the kit's junction rule below its minimum width")
        parameters = self.devices["X10"][1]
        for key in ("as", "ad"):
            self.assertAlmostEqual(value(parameters[key]), 0.15e-6 * 0.34e-6, delta=1e-20)
        for key in ("ps", "pd"):
            self.assertAlmostEqual(value(parameters[key]), 2 * (0.15e-6 + 0.34e-6), delta=1e-13)

    def test_other_lines_unchanged(self):
        print("checking that ports, resistors and wire capacitance pass through")
        lines = self.text.splitlines()
        self.assertIn(".subckt core vdd vss in out", lines)
        self.assertIn("Cw0 out vss 1.5f", lines)
        self.assertIn("X9 mid vss vss rppd l=23.2u w=0.5u b=0", lines)
        self.assertEqual(lines[-1], ".ends")


def capacitance(text):
    """Capacitance between each pair of nets, in fF, summed over the capacitor lines"""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] == "C":
            pair = tuple(sorted(fields[1:3]))
            found[pair] = found.get(pair, 0.0) + value(fields[3]) * 1e15
    return found


class ResistorBodies(unittest.TestCase):
    def setUp(self):
        self.text, _, _, _, self.folded = reduce_netlist(read_case("reduce_body.spice"), "core", GEOMETRY)
        self.caps = capacitance(self.text)

    def test_bodies_folded(self):
        print("checking that three resistor bodies go, with their leaks and the ten capacitors on them")
        self.assertEqual(self.folded, (3, 13, 0))
        for net in ("body_a", "body_b", "body_c", "Rfloat"):
            self.assertNotIn(net, self.text)

    def test_halves_on_each_run(self):
        print("checking each body's capacitance split between its own run's two terminals")
        # body_a is X2's (mid, top); body_b is X3's (top, low), not X2's, which it couples to less
        self.assertAlmostEqual(self.caps[("mid", "vss")], 5.55 + 0.6, delta=1e-9)
        self.assertAlmostEqual(self.caps[("low", "vss")], 5.55, delta=1e-9)
        self.assertAlmostEqual(self.caps[("top", "vss")], 5.55 + 5.55 + 0.6, delta=1e-9)
        # body to body: a quarter on each pair of terminals, the one on top's own pair gone
        # plus each body's 0.02 fF to its own pads, and body_b's 0.004 fF to mid in halves
        self.assertAlmostEqual(self.caps[("low", "mid")], 0.3675 + 0.002, delta=1e-9)
        self.assertAlmostEqual(self.caps[("mid", "top")], 0.3 + 0.3675 + 0.01 + 0.01 + 0.002, delta=1e-9)
        self.assertAlmostEqual(self.caps[("low", "top")], 0.3675 + 0.01 + 0.01, delta=1e-9)

    def test_dummy_body_on_its_net(self):
        print("checking that a dummy run's body folds onto the net that shorts it")
        # body_c couples to no live run: its 14 fF to vss folds onto vss and goes, its 1.2 fF to
        # body_a lands on mid and top at 0.6 fF each (counted in the vss totals above)
        self.assertNotIn(("vss", "vss"), self.caps)

    def test_other_lines_kept(self):
        print("checking that the runs, the wire between live nets and a port's capacitor stay")
        lines = self.text.splitlines()
        for line in ("X2 mid top vss rsil l=110u w=0.5u b=0", "X3 top low vss rsil l=110u w=0.5u b=0",
                     "Cw10 mid top 0.3f", "Cw11 sense vss 0.5f"):
            self.assertIn(line, lines)

    def test_garbled_capacitor_fails(self):
        print("checking that a capacitor line without its value fails")
        text = read_case("reduce_body.spice").replace("Cw2 body_a body_b 1.47f", "Cw2 body_a body_b")
        with self.assertRaises(NetlistError):
            reduce_netlist(text, "core", GEOMETRY)

    def test_net_of_no_run_fails(self):
        print("checking that a net that touches no device and no run's terminals fails")
        text = read_case("reduce_body.spice").replace("X4 vss vss vss rsil l=110u w=0.5u b=0\n", "")
        with self.assertRaises(NetlistError):
            reduce_netlist(text, "core", GEOMETRY)

    def test_equal_runs_fail(self):
        print("checking that a body coupled equally to two runs fails")
        text = read_case("reduce_body.spice").replace("Cw7 mid body_b 0.004f", "Cw7 mid body_b 0.02f")
        with self.assertRaises(NetlistError):
            reduce_netlist(text, "core", GEOMETRY)


class StaticNets(unittest.TestCase):
    def setUp(self):
        self.text, _, _, _, self.counts = reduce_netlist(read_case("reduce_static.spice"), "dac_core", GEOMETRY)
        self.caps = capacitance(self.text)

    def test_couplings_to_vss(self):
        print("checking that the mode nets' couplings to other nets move to vss at both ends")
        self.assertEqual(self.counts[2], 2)
        self.assertAlmostEqual(self.caps[("out", "vss")], 0.4, delta=1e-9)
        self.assertAlmostEqual(self.caps[("flat", "vss")], 0.4, delta=1e-9)
        self.assertAlmostEqual(self.caps[("flat_n", "vss")], 3 + 1.0, delta=1e-9)
        self.assertAlmostEqual(self.caps[("vdd", "vss")], 1.0, delta=1e-9)
        self.assertNotIn(("flat", "out"), self.caps)
        self.assertNotIn(("flat_n", "vdd"), self.caps)

    def test_other_couplings_kept(self):
        print("checking that a coupling between two mode nets and one between other nets stay")
        self.assertAlmostEqual(self.caps[("flat", "flat_n")], 0.2, delta=1e-9)
        self.assertAlmostEqual(self.caps[("out", "vdd")], 2.0, delta=1e-9)

    def test_other_cells_untouched(self):
        print("checking that a cell with other nets of the same names keeps its couplings")
        text = read_case("reduce_static.spice").replace("dac_core", "other")
        caps = capacitance(reduce_netlist(text, "other", GEOMETRY)[0])
        self.assertAlmostEqual(caps[("flat", "out")], 0.4, delta=1e-9)


class Capacitor(unittest.TestCase):
    def test_mim_passes_through(self):
        print("checking that a MIM capacitor passes through beside merged devices")
        text, dropped, fingers, count, loose = reduce_netlist(read_case("reduce_mim.spice"), "stage", GEOMETRY)
        lines = text.splitlines()
        self.assertIn("X2 out vss cap_cmim l=10u w=10u", lines)
        self.assertIn("Cw0 out vss 3.2f", lines)
        self.assertEqual((dropped, fingers, count, loose), (0, 2, 2, (0, 0, 0)))
        self.assertEqual(lines[-1], ".ends stage")


class BadInput(unittest.TestCase):
    def reduce(self, text, cell="core"):
        return reduce_netlist(text, cell, GEOMETRY)

    def test_garbled_width_fails(self):
        print("checking that a garbled width fails")
        text = read_case("reduce_core.spice").replace("w=12u l=4u", "w=12x l=4u")
        with self.assertRaises(NetlistError):
            self.reduce(text)

    def test_missing_area_fails(self):
        print("checking that a finger without its source area fails")
        text = read_case("reduce_core.spice").replace("as=7p ", "")
        with self.assertRaises(NetlistError):
            self.reduce(text)

    def test_missing_cell_fails(self):
        print("checking that a netlist without the cell fails")
        with self.assertRaises(NetlistError):
            self.reduce(read_case("reduce_core.spice"), "other")

    def test_missing_end_fails(self):
        print("checking that a cell without .ends fails")
        text = read_case("reduce_core.spice").replace(".ends", "")
        with self.assertRaises(NetlistError):
            self.reduce(text)

    def test_empty_cell_fails(self):
        print("checking that a cell without MOS devices fails")
        with self.assertRaises(NetlistError):
            self.reduce(".subckt core a b\nCw0 a b 1f\n.ends\n")

    def test_finger_with_multiplier_fails(self):
        print("checking that a finger with m fails")
        text = read_case("reduce_core.spice").replace("l=4u pre_layout=0", "l=4u m=2 pre_layout=0")
        with self.assertRaises(NetlistError):
            self.reduce(text)


class KitGeometry(unittest.TestCase):
    def test_defaults_read(self):
        print("checking z1 and wmin read from the models' subcircuit headers")
        with tempfile.TemporaryDirectory() as root:
            folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
            os.makedirs(folder)
            with open(os.path.join(folder, "sg13g2_moshv_mod.lib"), "w") as file:
                file.write(read_case("reduce_models.lib").replace("z1=0.34e-6", "z1=0.5e-6", 1))
            geometry = kit_geometry(root)
        self.assertAlmostEqual(geometry["sg13_hv_nmos"][0], 0.5e-6, delta=1e-12)
        self.assertAlmostEqual(geometry["sg13_hv_pmos"][0], 0.34e-6, delta=1e-12)
        self.assertAlmostEqual(geometry["sg13_hv_nmos"][1], 0.15e-6, delta=1e-12)

    def test_missing_models_fail(self):
        print("checking that a missing models file fails")
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(NetlistError):
                kit_geometry(root)


class Script(unittest.TestCase):
    def test_file_written(self):
        print("running the script on the test core")
        with tempfile.TemporaryDirectory() as root:
            folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
            os.makedirs(folder)
            with open(os.path.join(folder, "sg13g2_moshv_mod.lib"), "w") as file:
                file.write(read_case("reduce_models.lib"))
            source = os.path.join(root, "core.spice")
            with open(source, "w") as file:
                file.write(read_case("reduce_core.spice"))
            target = os.path.join(root, "reduced", "core.spice")
            previous = os.environ.get("PDK_ROOT")
            os.environ["PDK_ROOT"] = root
            try:
                self.assertEqual(main([source, target]), 0)
                self.assertEqual(main([os.path.join(root, "missing.spice"), target]), 1)
            finally:
                if previous is None:
                    del os.environ["PDK_ROOT"]
                else:
                    os.environ["PDK_ROOT"] = previous
            with open(target) as file:
                text = file.read()
        self.assertTrue(text.startswith("* generated by layout/reduce_netlist.py"))
        self.assertEqual(len(devices(text)), 5)


if __name__ == "__main__":
    unittest.main()
