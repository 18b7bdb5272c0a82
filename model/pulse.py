"""DAC pulse and cell kernel"""

import math

import numpy as np


class PulseError(Exception):
    pass


class Cell:
    """Electrochemical cell as the loop filter, Rct in parallel with Cdl."""

    def __init__(self, rct=500e3, cdl=0.32e-6):
        if not rct > 0 or not cdl > 0:
            raise PulseError(f"cell needs positive Rct and Cdl, got {rct} and {cdl}")
        self.rct = rct
        self.cdl = cdl

    @property
    def tau(self):
        return self.rct * self.cdl

    def leak(self, period):
        """Factor a = exp(-T/tau) by which v decays over one period."""
        return math.exp(-period / self.tau)

    def drive_gain(self, period):
        """Change of v over one period per ampere of constant input current."""
        if math.isinf(self.rct):
            return period / self.cdl
        return -self.rct * math.expm1(-period / self.tau)

    def kernel(self, elapsed):
        """Change of v per coulomb delivered elapsed seconds ago."""
        return np.exp(-np.asarray(elapsed) / self.tau) / self.cdl


def segment(time, values, start, stop):
    """Samples on [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([ends[0]], values[inside], [ends[1]])),
    )


class Pulse:
    """One DAC pulse from a simulated waveform.

    Time 0 is the rising edge of the enable and turn_off its falling edge. The current must
    have settled by settle, and the flat top is the mean current from settle to turn_off.
    """

    def __init__(self, time, current, turn_off, settle=100e-6):
        time = np.asarray(time, dtype=float)
        current = np.asarray(current, dtype=float)
        if time.ndim != 1 or time.shape != current.shape or len(time) < 4:
            raise PulseError("pulse needs two equal one-dimensional arrays of at least 4 samples")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
            raise PulseError("pulse samples are not finite")
        if np.any(np.diff(time) < 0):
            raise PulseError("pulse time runs backwards")
        if not time[0] <= 0 < settle < turn_off <= time[-1]:
            raise PulseError(
                f"pulse samples from {time[0]} to {time[-1]} s must span 0, settle {settle} s "
                f"and turn-off {turn_off} s in that order"
            )

        # keep the pulse from the enable's rising edge on
        self.time, self.current = segment(time, current, 0.0, time[-1])
        self.turn_off = turn_off
        self.settle = settle

    @property
    def charge(self):
        return float(np.trapezoid(self.current, self.time))

    @property
    def level(self):
        """Mean current of the settled flat top."""
        time, current = segment(self.time, self.current, self.settle, self.turn_off)
        return float(np.trapezoid(current, time) / (self.turn_off - self.settle))

    def retimed(self, period):
        """The same edges with the enable falling at T/2 of another clock."""
        turn_off = period / 2
        if not turn_off > self.settle:
            raise PulseError(f"half period {turn_off} s is shorter than the settling {self.settle} s")
        head = self.time < self.settle
        tail = self.time > self.turn_off
        time = np.concatenate(
            (self.time[head], [self.settle, turn_off], self.time[tail] - self.turn_off + turn_off)
        )
        current = np.concatenate((self.current[head], [self.level, self.level], self.current[tail]))
        return Pulse(time, current, turn_off, self.settle)

    def steps(self, period, cell):
        """Changes g0 of v at t_(n+1) and g1 at t_(n+2) from one pulse.

        The pulse starts at t_n + T/2. g0 takes the part before t_(n+1), g1 the tail after it.
        """
        if abs(self.turn_off - period / 2) > 0.01 * period:
            raise PulseError(
                f"enable falls at {self.turn_off} s, not at half the {period} s period; retime the pulse"
            )
        half = period / 2
        end = half + period
        if self.time[-1] > end:
            time, current = segment(self.time, self.current, end, self.time[-1])
            late = abs(float(np.trapezoid(current, time)))
            if late > 1e-6 * abs(self.charge):
                raise PulseError(f"{late} C of the pulse arrives after t_(n+2)")

        time, current = segment(self.time, self.current, 0.0, half)
        on = float(np.trapezoid(current * cell.kernel(half - time), time))
        time, current = segment(self.time, self.current, half, min(end, self.time[-1]))
        tail = float(np.trapezoid(current * cell.kernel(end - time), time))
        return on, tail


class ImpulsePulse:
    """Ideal DAC that delivers its charge at the decision instant t_n."""

    def __init__(self, charge):
        self.charge = charge

    def retimed(self, period):
        return self

    def steps(self, period, cell):
        return self.charge * float(cell.kernel(period)), 0.0


def exponential_pulse(level, turn_off, rise=1e-6, fall=0.5e-6, step=50e-9):
    """Pulse with exponential edges of time constants rise and fall, sampled every step."""
    time = np.arange(0.0, turn_off + 40 * fall + step / 2, step)
    on = level * -np.expm1(-time / rise)
    top = level * -math.expm1(-turn_off / rise)
    current = np.where(time <= turn_off, on, top * np.exp(-np.maximum(time - turn_off, 0.0) / fall))
    return Pulse(time, current, turn_off, settle=min(100e-6, turn_off / 2))
