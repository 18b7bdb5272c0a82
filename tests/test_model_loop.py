"""Loop model tests"""

import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model.modulator import Loop, LoopError, short_density  # noqa: E402
from model.noise import Psd  # noqa: E402
from model.pulse import Cell, ImpulsePulse, Pulse, PulseError, exponential_pulse  # noqa: E402
from model.transfer import dc_transfer, widest_flat_step  # noqa: E402

FS_HZ = 1024
PERIOD = 1 / FS_HZ
LEVEL = 1.93e-6


def ideal_loop(fs=FS_HZ, charge=0.94e-9):
    """Impulse DAC into Cdl alone, which integrates without a leak."""
    return Loop.of_cell(ImpulsePulse(charge), fs, Cell(rct=math.inf))


def leaky_loop(leak):
    """Discrete-time leak per clock, impulse DAC, full scale 1."""
    return Loop(period=1 / 32, leak=leak, drive_gain=1.0, steps=(1.0, 0.0), charge=1 / 32)


def brute_force(pulse, cell, fs, mean, amplitude, frequency, offset, cycles, substeps=32768):
    """Decision voltages of the loop stepped through each period with a constant current per substep."""
    period = 1 / fs
    step = period / substeps
    decay = math.exp(-step / cell.tau)
    weights = decay ** np.arange(substeps - 1, -1, -1) * cell.rct * (1 - decay)

    def dac(time):
        return np.interp(time, pulse.time, pulse.current, left=0.0, right=0.0)

    voltage = 0.0
    previous = False
    voltages = [voltage]
    bits = []
    for n in range(cycles):
        bit = voltage < offset
        middle = n * period + (np.arange(substeps) + 0.5) * step
        current = bit * dac(middle - n * period - period / 2) + previous * dac(middle - n * period + period / 2)
        current = current - (mean + amplitude * np.sin(2 * math.pi * frequency * middle))
        voltage = decay**substeps * voltage + float(weights @ current)
        voltages.append(voltage)
        bits.append(bit)
        previous = bit
    return np.array(voltages), np.array(bits, dtype=np.int8)


class PulseSteps(unittest.TestCase):
    def test_rectangular_pulse_charges_through_the_kernel(self):
        print("rectangular pulse: g0 from the exponential kernel, no tail")
        cell = Cell()
        time = np.linspace(0, PERIOD / 2, 20001)
        pulse = Pulse(time, np.full_like(time, LEVEL), PERIOD / 2, settle=10e-6)
        on, tail = pulse.steps(PERIOD, cell)
        expected = LEVEL * cell.rct * -math.expm1(-PERIOD / 2 / cell.tau)
        self.assertAlmostEqual(on / expected, 1.0, places=6)
        self.assertEqual(tail, 0.0)
        self.assertAlmostEqual(pulse.charge, LEVEL * PERIOD / 2, delta=1e-9 * pulse.charge)

    def test_ramp_weights_late_charge_more(self):
        print("rising ramp: late charge decays less before t_(n+1)")
        cell = Cell(rct=50e3)
        half = PERIOD / 2
        time = np.linspace(0, half, 20001)
        pulse = Pulse(time, LEVEL * time / half, half, settle=half / 2)
        on, _ = pulse.steps(PERIOD, cell)
        tau = cell.tau
        expected = LEVEL / cell.cdl * (tau - tau**2 / half * -math.expm1(-half / tau))
        self.assertAlmostEqual(on / expected, 1.0, places=5)

    def test_tail_lands_in_the_next_period(self):
        print("turn-off tail: g1 decays from t_(n+1) to t_(n+2)")
        cell = Cell(rct=50e3)
        fall = 2e-6
        pulse = exponential_pulse(LEVEL, PERIOD / 2, rise=1e-9, fall=fall, step=5e-9)
        on, tail = pulse.steps(PERIOD, cell)
        expected = LEVEL * math.exp(-PERIOD / cell.tau) / (cell.cdl * (1 / fall - 1 / cell.tau))
        self.assertAlmostEqual(tail / expected, 1.0, places=3)
        self.assertGreater(on, 100 * tail)

    def test_retimed_pulse_keeps_edges_and_level(self):
        print("pulse retimed from 1024 Hz to 32 Hz")
        pulse = exponential_pulse(LEVEL, 488.28e-6)
        slow = pulse.retimed(1 / 32)
        self.assertEqual(slow.turn_off, 1 / 64)
        edges = pulse.charge - pulse.level * pulse.turn_off
        self.assertAlmostEqual(slow.charge, pulse.level * slow.turn_off + edges, delta=1e-5 * slow.charge)
        self.assertAlmostEqual(slow.level, pulse.level, delta=1e-9 * LEVEL)
        same = pulse.retimed(PERIOD)
        self.assertAlmostEqual(same.charge / pulse.charge, 1.0, places=5)

    def test_pulse_of_another_clock_is_refused(self):
        print("pulse of 1024 Hz on a 32 Hz clock fails")
        pulse = exponential_pulse(LEVEL, 488.28e-6)
        with self.assertRaises(PulseError):
            pulse.steps(1 / 32, Cell())

    def test_garbled_waveform_is_refused(self):
        print("pulse with time running backwards or a turn-off outside the record fails")
        with self.assertRaises(PulseError):
            Pulse([0, 2e-6, 1e-6, 3e-4, 6e-4], [0, 1, 1, 1, 0], 5e-4)
        with self.assertRaises(PulseError):
            Pulse([0, 1e-6, 2e-6, 3e-4], [0, 1, 1, 1], 5e-4)
        with self.assertRaises(PulseError):
            Pulse([0, 1e-6, 2e-6, 3e-4, 6e-4], [0, 1, float("nan"), 1, 0], 5e-4)


class LoopEquations(unittest.TestCase):
    def test_matches_brute_force_integration(self):
        print("decision voltages against brute-force integration of the cell, sine input and offset")
        cell = Cell(rct=50e3)
        pulse = exponential_pulse(LEVEL, PERIOD / 2, rise=3e-6, fall=5e-6)
        offset = 0.4e-3
        loop = Loop.of_cell(pulse, FS_HZ, cell, offset)
        scale = loop.full_scale
        cycles = 120
        drive = loop.sine_drive(0.45 * scale, 0.3 * scale, 4.0, cycles)
        errors = np.zeros(cycles)
        _, bits = loop.run_series(drive, errors=errors, keep_bits=True)
        voltages, expected_bits = brute_force(pulse, cell, FS_HZ, 0.45 * scale, 0.3 * scale, 4.0, offset, cycles)
        np.testing.assert_array_equal(bits, expected_bits)

        # rebuild the decision voltages from the recursion
        on, tail = loop.steps
        voltage = [0.0]
        for n in range(cycles):
            before = bits[n - 1] if n else 0
            voltage.append(loop.leak * voltage[-1] + drive[n] + on * bits[n] + tail * before)
        print(f"  largest difference {np.max(np.abs(np.array(voltage) - voltages)) / on:.1e} of g0")
        np.testing.assert_allclose(voltage, voltages, rtol=0, atol=2e-6 * on)
        self.assertTrue(0.2 < bits.mean() < 0.8)

    def test_ideal_integrator_density_is_input_over_full_scale(self):
        print("ideal integrator: long-run density equals Iin / FS")
        loop = ideal_loop()
        fractions = np.array([0.3, 0.05, 0.5, 0.77, 0.999])
        ones = loop.run_inputs(fractions * loop.full_scale, 64 + 2**16, count_from=64)
        np.testing.assert_allclose(ones / 2**16, fractions, rtol=0, atol=2 / 2**16)

    def test_ideal_integrator_has_no_flat_step(self):
        print("ideal integrator: no flat step wider than the input step")
        fractions, ones = dc_transfer(ideal_loop())
        zone = widest_flat_step(fractions, ones)
        self.assertLessEqual(zone["width_pct"], 0.01 + 1e-9)

    def test_leak_gives_dead_zone_of_theory(self):
        print("discrete-time leak a = 0.8226: widest flat step (1 - a) / (1 + a)")
        leak = math.exp(-1 / (32 * 0.16))
        fractions, ones = dc_transfer(leaky_loop(leak))
        zone = widest_flat_step(fractions, ones)
        expected = 100 * (1 - leak) / (1 + leak)
        print(f"  widest {zone['width_pct']:.3f}% against {expected:.3f}%, from {zone['from_fs']:.4f}")
        self.assertAlmostEqual(zone["width_pct"], expected, delta=0.02)
        self.assertAlmostEqual(zone["ones"], 2**15)

    def test_cell_dead_zones_at_both_clocks(self):
        print("cell with the nominal pulse: dead zone about 10% at 32 Hz and 0.3% at 1024 Hz")
        pulse = exponential_pulse(LEVEL, 488.28e-6)
        slow = widest_flat_step(*dc_transfer(Loop.of_cell(pulse, 32)))
        fast = widest_flat_step(*dc_transfer(Loop.of_cell(pulse, FS_HZ)))
        self.assertTrue(9.0 < slow["width_pct"] < 11.0, slow)
        self.assertTrue(0.25 < fast["width_pct"] < 0.35, fast)

    def test_offset_shifts_the_input_by_offset_over_rct(self):
        print("threshold offset acts as an input of offset / Rct")
        pulse = exponential_pulse(LEVEL, 488.28e-6)
        cell = Cell()
        offset = 2e-3
        shifted = Loop.of_cell(pulse, FS_HZ, cell, offset)
        plain = Loop.of_cell(pulse, FS_HZ, cell)
        currents = np.array([0.21, 0.37, 0.64]) * plain.full_scale
        count = 2**15
        skip = plain.settle_cycles()
        with_offset = shifted.run_inputs(currents, skip + count, count_from=skip)
        moved = plain.run_inputs(currents + offset / cell.rct, skip + count, count_from=skip)
        np.testing.assert_allclose(with_offset, moved, atol=2)
        self.assertTrue(np.all(with_offset > plain.run_inputs(currents, skip + count, count_from=skip) + 100))

    def test_larger_pulse_charge_lowers_the_density(self):
        print("DAC error enters like the pulse's own charge")
        loop = ideal_loop()
        cycles = 2**15
        errors = np.full(cycles + 64, 0.05)
        ones = loop.run_inputs([0.4 * loop.full_scale], cycles + 64, errors=errors, count_from=64)
        self.assertAlmostEqual(ones[0] / cycles, 0.4 / 1.05, delta=2 / cycles)

    def test_dac_error_variance_of_white_noise(self):
        print("DAC error samples of white noise W have the variance W fs")
        pulse = exponential_pulse(LEVEL, 488.28e-6)
        loop = Loop.of_cell(pulse, FS_HZ)
        white = (50e-12) ** 2
        errors = loop.dac_errors(Psd(0.0, 1.0, white), 2**18, seed=3)
        current = errors * loop.charge / (loop.period / 2)
        self.assertAlmostEqual(np.var(current) / (white * FS_HZ), 1.0, delta=0.02)
        self.assertIsNone(loop.dac_errors(None, 10, seed=3))

    def test_threshold_noise_is_seeded(self):
        print("threshold noise repeats with its seed")
        loop = Loop.of_cell(exponential_pulse(LEVEL, 488.28e-6), FS_HZ)
        spectrum = Psd((8e-6) ** 2, 1.0, 1e-14)
        first = loop.threshold_noise(spectrum, 4096, seed=5)
        np.testing.assert_array_equal(first, loop.threshold_noise(spectrum, 4096, seed=5))
        self.assertFalse(np.array_equal(first, loop.threshold_noise(spectrum, 4096, seed=6)))

    def test_short_density(self):
        print("short run: density over 128 cycles after 256")
        loop = ideal_loop()
        density = short_density(loop, 0.3 * loop.full_scale, 256, 128)
        self.assertAlmostEqual(density, 0.3, delta=1.5 / 128)

    def test_short_noise_series_fails(self):
        print("noise series shorter than the run fails")
        loop = ideal_loop()
        with self.assertRaises(LoopError):
            loop.run_inputs([0.5 * loop.full_scale], 100, errors=np.zeros(50))

    def test_sine_needs_a_cell(self):
        print("sine input without a cell fails")
        with self.assertRaises(LoopError):
            leaky_loop(0.9).sine_drive(0.5, 0.25, 0.125, 100)


if __name__ == "__main__":
    unittest.main()
