"""First-order delta-sigma loop"""

import math

import numpy as np

from model.noise import series
from model.pulse import Cell


class LoopError(Exception):
    pass


class Loop:
    """The loop sampled at its decision instants t_n = n T.

        v(t_(n+1)) = a v(t_n) + drive_n + g0 bit_n + g1 bit_(n-1),    bit_n = v(t_n) < threshold_n

    drive_n is the change of v over the period from the input current alone, g0 and g1 are the
    changes from one DAC pulse before and after t_(n+1), and the charge of one pulse sets the
    full scale Q / T.
    """

    def __init__(self, period, leak, drive_gain, steps, charge, offset=0.0, cell=None):
        self.period = period
        self.leak = leak
        self.drive_gain = drive_gain
        self.steps = steps
        self.charge = charge
        self.offset = offset
        self.cell = cell

    @classmethod
    def of_cell(cls, pulse, fs, cell=None, offset=0.0):
        """The loop of a cell and a DAC pulse at the clock fs."""
        cell = cell or Cell()
        period = 1 / fs
        # keep a pulse simulated at this clock as it is
        if abs(getattr(pulse, "turn_off", period / 2) - period / 2) > 1e-5 * period:
            pulse = pulse.retimed(period)
        return cls(
            period=period,
            leak=cell.leak(period),
            drive_gain=cell.drive_gain(period),
            steps=pulse.steps(period, cell),
            charge=pulse.charge,
            offset=offset,
            cell=cell,
        )

    @property
    def full_scale(self):
        return self.charge / self.period

    @property
    def tau(self):
        if self.leak >= 1:
            return math.inf
        return -self.period / math.log(self.leak)

    def settle_cycles(self, taus=10, minimum=64):
        """Cycles for taus time constants, or minimum for a loop without leak."""
        if math.isinf(self.tau):
            return minimum
        return max(minimum, math.ceil(taus * self.tau / self.period))

    def constant_drive(self, current):
        return -self.drive_gain * np.asarray(current, dtype=float)

    def sine_drive(self, mean, amplitude, frequency, cycles):
        """Drive of Iin(t) = mean + amplitude sin(2 pi frequency t) over cycles periods.

        The integral of the sine against the kernel exp(-(t_(n+1) - s) / tau) / Cdl over each
        period is taken in closed form.
        """
        if self.cell is None:
            raise LoopError("a sine input needs the loop of a cell")
        rate = 1 / self.cell.tau
        omega = 2 * math.pi * frequency
        start = np.arange(cycles) * self.period
        stop = start + self.period

        def primitive(time):
            return rate * np.sin(omega * time) - omega * np.cos(omega * time)

        sine = (primitive(stop) - self.leak * primitive(start)) / (rate**2 + omega**2) / self.cell.cdl
        return self.constant_drive(mean) - amplitude * sine

    def dac_errors(self, spectrum, cycles, seed):
        """Relative charge error of the pulse of every cycle, from the PSD of its current.

        The current error is sampled at 2 fs, each sample the mean over one half period. White
        noise of one-sided density W averaged over T/2 has a variance of W / (2 T/2) = W fs, which
        is the variance of a series at 2 fs whose one-sided PSD is W. The pulse of cycle n is on
        in the second half period, so it takes the odd samples. The series runs through the
        half periods in which the core is off, so switching gives its flicker noise no credit.
        """
        if spectrum is None:
            return None
        current = series(spectrum, 2 * cycles, 2 / self.period, seed)[1::2]
        return current * (self.period / 2) / self.charge

    def threshold_noise(self, spectrum, cycles, seed):
        """Comparator threshold noise in volts, one sample per decision."""
        if spectrum is None:
            return None
        return series(spectrum, cycles, 1 / self.period, seed)

    def decision_noise(self, rms, cycles, seed):
        """White threshold noise in volts, one independent sample per decision."""
        if not rms >= 0:
            raise LoopError(f"decision noise of {rms} V rms is not a level")
        return np.random.default_rng(seed).normal(0.0, rms, cycles)

    def run_series(self, drive, errors=None, thresholds=None, count_from=0, keep_bits=False):
        """One run from v = 0 with one drive value per cycle."""
        drive = np.asarray(drive, dtype=float)
        if drive.ndim != 1:
            raise LoopError("a series run takes one drive value per cycle")
        return self._iterate(drive.tolist(), None, len(drive), errors, thresholds, count_from, keep_bits)

    def run_inputs(self, currents, cycles, errors=None, thresholds=None, count_from=0, keep_bits=False):
        """Constant input currents run side by side from v = 0."""
        drive = self.constant_drive(currents)
        if drive.ndim != 1:
            raise LoopError("input currents must be one-dimensional")
        return self._iterate(None, drive, cycles, errors, thresholds, count_from, keep_bits)

    def _iterate(self, drive_at, drive, cycles, errors, thresholds, count_from, keep_bits):
        """Iterate the loop and count the ones from cycle count_from.

        Either drive_at holds one drive value per cycle for a single run, or drive one constant
        value per input. errors and thresholds hold one value per cycle, shared by every input.
        """
        for name, values in (("errors", errors), ("thresholds", thresholds)):
            if values is not None and len(values) < cycles:
                raise LoopError(f"{len(values)} {name} for {cycles} cycles")

        # index plain lists, which is faster than numpy for one run
        leak = self.leak
        on_step, tail_step = self.steps
        error_at = None if errors is None else np.asarray(errors, dtype=float).tolist()
        threshold_at = None if thresholds is None else (self.offset + np.asarray(thresholds, dtype=float)).tolist()

        # start from rest
        voltage = 0.0 if drive is None else np.zeros(len(drive))
        previous = 0.0
        ones = 0 if drive is None else np.zeros(len(drive), dtype=np.int64)
        bits = []

        # decide at t_n, then step the cell to t_(n+1)
        for n in range(cycles):
            threshold = self.offset if threshold_at is None else threshold_at[n]
            bit = voltage < threshold
            weight = bit if error_at is None else bit * (1.0 + error_at[n])
            step = drive if drive_at is None else drive_at[n]
            voltage = leak * voltage + step + on_step * weight + tail_step * previous
            previous = weight
            if n >= count_from:
                ones = ones + bit
            if keep_bits:
                bits.append(bit)

        if keep_bits:
            return ones, np.array(bits, dtype=np.int8)
        return ones


def short_density(loop, current, skip, count):
    """Density of ones over count cycles after skip cycles from v = 0 at a constant input."""
    ones = loop.run_inputs([current], skip + count, count_from=skip)
    return float(ones[0]) / count
