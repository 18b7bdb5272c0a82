"""Datasheet plot reader tests"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

MODEL_LOG = """pulse: running benches/dac_pulse.sp at tt
model: record of 262144 cycles, hann window, 72 s
sndr_db = 67.5974
offset_mv = -0.125
deadzone_osr512_pct = 0.3
"""

CONFIG = """include = "{limits}"

[[spec]]
name = "pulse_current_mismatch"
figure = "dac_pulse.current_ua"
min = 1.4
max = 2.6
"""

LIMITS = """[[corner]]
name = "tt"
vdd = 3.3

[[corner]]
name = "slow_cold"
vdd = 3.0

[[spec]]
name = "dac_noise_density"
figure = "dac_noise.density_pa"
max = 150
"""

HEADER = "row,where,value,unit,netlist\n"


def sample_rows(corners, count, value, skip=()):
    """values.csv rows of a mismatch row, samples in falling order, value(corner, index) each."""
    rows = []
    for index in range(count, 0, -1):
        for corner in corners:
            if (corner, index) not in skip:
                rows.append(f"pulse_current_mismatch,{corner} sample {index},{value(corner, index)},uA,configured\n")
    return rows


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class Figures(Files):
    def test_figures_of_a_log(self):
        print("figures of a model log, other lines left out")
        found = plots.read_figures(self.write("command.log", MODEL_LOG))
        self.assertEqual(found, {"sndr_db": 67.5974, "offset_mv": -0.125, "deadzone_osr512_pct": 0.3})

    def test_garbled_figure_fails(self):
        print("a figure that is not a number fails")
        with self.assertRaises(PlotError):
            plots.read_figures(self.write("command.log", MODEL_LOG + "sndr_total_db = 6x.8\n"))
        with self.assertRaises(PlotError):
            plots.read_figures(self.write("command.log", MODEL_LOG + "sndr_total_db = nan\n"))

    def test_repeated_figure_fails(self):
        print("a figure printed twice fails")
        with self.assertRaises(PlotError):
            plots.read_figures(self.write("command.log", MODEL_LOG + "sndr_db = 60.1\n"))

    def test_missing_log_fails(self):
        print("a missing log fails")
        with self.assertRaises(PlotError):
            plots.read_figures(os.path.join(self.folder.name, "nosuch.log"))


class Samples(Files):
    CORNERS = ("tt", "slow_cold")

    @staticmethod
    def value(corner, index):
        return (2.0 if corner == "tt" else 1.6) + 0.001 * index

    def values(self, rows, corners=CORNERS, count=3):
        path = self.write("values.csv", HEADER + "pulse_current,tt,1.93,uA,configured\n" + "".join(rows))
        return plots.read_samples(path, "pulse_current_mismatch", corners, count, "uA")

    def test_samples_by_corner_and_index(self):
        print("samples sorted by index and kept apart by corner")
        found = self.values(sample_rows(self.CORNERS, 3, self.value))
        np.testing.assert_allclose(found["tt"], [2.001, 2.002, 2.003])
        np.testing.assert_allclose(found["slow_cold"], [1.601, 1.602, 1.603])

    def test_missing_sample_fails(self):
        print("a missing sample or corner fails")
        with self.assertRaises(PlotError):
            self.values(sample_rows(self.CORNERS, 3, self.value, skip=[("slow_cold", 2)]))
        with self.assertRaises(PlotError):
            self.values(sample_rows(self.CORNERS, 3, self.value), corners=("tt", "slow_cold", "fast_hot"))

    def test_extra_sample_fails(self):
        print("a sample beyond the count, twice, or at another corner fails")
        with self.assertRaises(PlotError):
            self.values(sample_rows(self.CORNERS, 4, self.value))
        with self.assertRaises(PlotError):
            self.values(sample_rows(self.CORNERS, 3, self.value) * 2)
        with self.assertRaises(PlotError):
            self.values(sample_rows(("tt", "slow_cold", "fast_hot"), 3, self.value))

    def test_garbled_value_or_unit_fails(self):
        print("a garbled value, another unit or a short row fails")
        rows = sample_rows(self.CORNERS, 3, self.value)
        for bad in (rows[0].replace("2.003", "2.0o3"), rows[0].replace(",uA,", ",nA,"), "pulse_current_mismatch,tt\n"):
            with self.assertRaises(PlotError):
                self.values([bad] + rows[1:])

    def test_missing_file_fails(self):
        print("a missing values.csv fails")
        with self.assertRaises(PlotError):
            plots.read_samples(os.path.join(self.folder.name, "nosuch.csv"), "row", ("tt",), 3, "uA")


class Configuration(Files):
    def tables(self):
        limits = self.write("limits.toml", LIMITS)
        return plots.read_config(self.write("config.toml", CONFIG.format(limits=limits)))

    def test_rows_and_corners_through_the_include(self):
        print("spec rows and corner supplies from the configuration and its include")
        tables = self.tables()
        self.assertEqual(plots.spec_limits(tables, "pulse_current_mismatch"), (1.4, 2.6))
        self.assertEqual(plots.spec_limits(tables, "dac_noise_density"), (None, 150))
        self.assertEqual(plots.corner_supply(tables, "tt"), 3.3)
        self.assertEqual(plots.corner_supply(tables, "slow_cold"), 3.0)

    def test_missing_or_repeated_entry_fails(self):
        print("a missing or repeated row or corner fails")
        tables = self.tables()
        with self.assertRaises(PlotError):
            plots.spec_limits(tables, "nosuch")
        with self.assertRaises(PlotError):
            plots.corner_supply(tables, "fast_hot")
        with self.assertRaises(PlotError):
            plots.corner_supply(tables + tables, "tt")

    def test_missing_include_fails(self):
        print("a missing included file fails")
        with self.assertRaises(PlotError):
            plots.read_config(self.write("config.toml", CONFIG.format(limits=self.folder.name + "/nosuch.toml")))


class Pulse(Files):
    def record(self):
        """Enable ramping from 0 to 3.3 V over 10 us from 10 us, off at 500 us, current 2 uA meanwhile."""
        time = np.arange(0, 600e-6, 0.5e-6)
        enable = np.clip((time - 10e-6) / 10e-6, 0, 1) * 3.3
        enable[time >= 500e-6] = 0.0
        current = np.where(enable > 0, 2e-6, 1e-12)
        lines = [" time enable current electrode mode"] + [f" {t:.6e} {e:.6e} {c:.6e} 1.0 -0.057"
                                                           for t, e, c in zip(time, enable, current)]
        return self.write("dac_pulse.txt", "\n".join(lines) + "\n")

    def test_time_from_the_corner_supply_midpoint(self):
        print("pulse time starts where the enable crosses half the corner's supply")
        tables = plots.read_config(self.write("limits.toml", LIMITS))
        path = self.record()
        tt = plots.read_pulse(path, tables, "tt")
        slow = plots.read_pulse(path, tables, "slow_cold")
        # the enable falls in one step between the samples at 499.5 and 500 us
        self.assertAlmostEqual(tt.turn_off, 499.75e-6 - 15e-6, delta=1e-9)
        self.assertAlmostEqual(slow.turn_off, (499.5e-6 + 0.5e-6 * 1.8 / 3.3) - (10e-6 + 10e-6 * 1.5 / 3.3), delta=1e-9)
        self.assertAlmostEqual(tt.level, 2e-6, delta=2e-9)

    def test_missing_record_fails(self):
        print("a missing pulse record fails")
        tables = plots.read_config(self.write("limits.toml", LIMITS))
        with self.assertRaises(plots.FAILURES):
            plots.read_pulse(os.path.join(self.folder.name, "nosuch.txt"), tables, "tt")


class Measures(unittest.TestCase):
    def test_density_at_on_log_scales(self):
        print("density at 1/4 Hz of a 1/sqrt(f) sweep is 2")
        frequency = 2.0 ** np.arange(-6, 1)
        density = frequency**-0.5
        self.assertAlmostEqual(plots.density_at(frequency, density, 0.25), 2.0, places=9)
        self.assertAlmostEqual(plots.density_at(frequency, density, 0.3), 0.3**-0.5, places=9)
        self.assertAlmostEqual(plots.density_at(frequency, density, 1.0), 1.0, places=9)

    def test_density_outside_the_sweep_fails(self):
        print("density beyond the sweep fails")
        frequency = 2.0 ** np.arange(-6, 1)
        for at in (0.01, 1.5):
            with self.assertRaises(PlotError):
                plots.density_at(frequency, frequency**-0.5, at)

    def test_spectrum_in_dbfs(self):
        print("full-, half- and eighth-scale sines peak at 0, -6 and -18 dBFS in their own bin")
        count = 4096
        rate = 1024.0
        for amplitude, expected in ((0.5, 0.0), (0.25, -6.0206), (0.0625, -18.0618)):
            record = 0.5 + amplitude * np.sin(2 * math.pi * 32 * np.arange(count) / count + 0.7)
            frequency, level = plots.spectrum_dbfs(record, rate)
            peak = int(np.argmax(level))
            self.assertAlmostEqual(frequency[peak], 32 * rate / count)
            self.assertAlmostEqual(level[peak], expected, places=3)
        self.assertAlmostEqual(frequency[0], rate / count)

    def test_transfer_error(self):
        print("density less input, in % of full scale, with its sign")
        count = 1000
        fractions = np.array([0.0, 0.25, 0.5, 1.0])
        ones = np.array([0, 300, 500, 900])
        np.testing.assert_allclose(plots.transfer_error_pct(fractions, ones, count), [0.0, 5.0, 0.0, -10.0])


class GainDrift(unittest.TestCase):
    def test_change_from_27c(self):
        print("the temperature run's currents and their change from 27 C, in order of temperature")
        temps, currents, change = plots.gain_drift({"pulse_current_0c_ua": 1.8, "pulse_current_27c_ua": 2.0,
                                                    "pulse_current_70c_ua": 2.3})
        np.testing.assert_allclose(temps, [0, 27, 70])
        np.testing.assert_allclose(currents, [1.8, 2.0, 2.3])
        np.testing.assert_allclose(change, [-10.0, 0.0, 15.0])

    def test_missing_or_bad_current_fails(self):
        print("a temperature run without a current, or with one not positive, fails")
        with self.assertRaises(plots.PlotError):
            plots.gain_drift({"pulse_current_0c_ua": 1.8, "pulse_current_27c_ua": 2.0})
        with self.assertRaises(plots.PlotError):
            plots.gain_drift({"pulse_current_0c_ua": 1.8, "pulse_current_27c_ua": 0.0, "pulse_current_70c_ua": 2.3})


if __name__ == "__main__":
    unittest.main()
