"""Ripple charge shift tests"""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import post  # noqa: E402
from waveform import WaveformError, read_wrdata, ripple_figures  # noqa: E402

SUPPLY = 3.3
CURRENT = 2e-6
RISE = 10e-6
WIDTH = 488e-6
EDGE = 20e-9
STOP = 520e-6
PHASES = (0, 90, 180, 270)


def enable(time):
    if time < RISE:
        return 0.0
    if time < RISE + EDGE:
        return SUPPLY * (time - RISE) / EDGE
    if time < RISE + EDGE + WIDTH:
        return SUPPLY
    if time < RISE + 2 * EDGE + WIDTH:
        return SUPPLY * (1 - (time - RISE - EDGE - WIDTH) / EDGE)
    return 0.0


def run(shift=0.0, tail_charge=0.0, stop=STOP, pulses=1, step=0.5e-6, offset=0.0):
    """One run: the output current follows the enable, scaled by 1 + shift.

    tail_charge is spread over the 10 us after the enable falls, a second pulse is made by
    dropping the enable for 1 us at 200 us, and step and offset set the run's own time points.
    """
    fall = RISE + EDGE + WIDTH
    columns = {"time": [], "enable": [], "current": []}
    moments = sorted({offset + index * step for index in range(int((stop - offset) / step) + 1)}
                     | {0.0, RISE, RISE + EDGE, fall, fall + EDGE, stop})
    for time in moments:
        level = 0.0 if pulses > 1 and 200e-6 <= time < 201e-6 else enable(time)
        current = CURRENT * level / SUPPLY * (1 + shift)
        if fall + EDGE < time < fall + EDGE + 10e-6:
            current += tail_charge / 10e-6
        columns["time"].append(time)
        columns["enable"].append(level)
        columns["current"].append(current)
    return columns


def runs(shifts, changes=None):
    """A clean run and one run a phase; changes = {"clean" or phase: keywords of that run}."""
    changes = changes or {}
    result = {"clean": run(**changes.get("clean", {}))}
    for phase, shift in zip(PHASES, shifts):
        result[phase] = run(shift, **changes.get(phase, {}))
    return result


def write(folder, name, columns):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + " ".join(f"{value:.15e}" for value in row) + "\n")


class RippleFigures(unittest.TestCase):
    def test_clean_charge_is_the_pulse(self):
        print("ripple: clean charge of a 2 uA, 488 us pulse")
        figures = ripple_figures(runs((0.0, 0.0, 0.0, 0.0)), SUPPLY, PHASES)
        self.assertAlmostEqual(figures["charge_nc"], 1e9 * CURRENT * (WIDTH + EDGE), delta=0.002)
        self.assertAlmostEqual(figures["charge_shift_pct"], 0.0, places=9)

    def test_worst_phase_in_either_order(self):
        print("ripple: worst phase found in both orders")
        for shifts, phase in (((0.002, -0.008, 0.004, 0.001), 90), ((0.001, 0.004, -0.008, 0.002), 180)):
            figures = ripple_figures(runs(shifts), SUPPLY, PHASES)
            self.assertAlmostEqual(figures["charge_shift_pct"], 0.8, places=6)
            self.assertEqual(figures["worst_phase_deg"], phase)

    def test_rise_and_fall_of_charge_count_alike(self):
        print("ripple: a charge gain and a charge loss give the same shift")
        for sign in (1, -1):
            figures = ripple_figures(runs((0.0, 0.0, 0.0, sign * 0.003)), SUPPLY, PHASES)
            self.assertAlmostEqual(figures["charge_shift_pct"], 0.3, places=6)
            self.assertEqual(figures["worst_phase_deg"], 270)

    def test_turn_off_tail_is_counted(self):
        print("ripple: charge after the enable falls")
        clean = CURRENT * (WIDTH + EDGE)
        figures = ripple_figures(runs((0.0, 0.0, 0.0, 0.0), {180: {"tail_charge": 0.005 * clean}}), SUPPLY, PHASES)
        self.assertAlmostEqual(figures["charge_shift_pct"], 0.5, delta=0.01)
        self.assertEqual(figures["worst_phase_deg"], 180)

    def test_runs_on_their_own_time_points(self):
        print("ripple: runs with different time points")
        changes = {"clean": {"step": 0.5e-6}, 0: {"step": 0.13e-6, "offset": 0.05e-6},
                   90: {"step": 1.7e-6, "offset": 0.3e-6}, 180: {"step": 0.37e-6}, 270: {"step": 2.3e-6}}
        figures = ripple_figures(runs((0.0, 0.0, 0.004, 0.0), changes), SUPPLY, PHASES)
        self.assertAlmostEqual(figures["charge_shift_pct"], 0.4, delta=0.002)
        self.assertEqual(figures["worst_phase_deg"], 180)

    def test_missing_phase_fails(self):
        print("ripple: missing phase run")
        record = runs((0.0, 0.0, 0.0, 0.0))
        del record[270]
        with self.assertRaises(WaveformError):
            ripple_figures(record, SUPPLY, PHASES)

    def test_missing_column_fails(self):
        print("ripple: run without its current")
        record = runs((0.0, 0.0, 0.0, 0.0))
        del record[90]["current"]
        with self.assertRaises(WaveformError):
            ripple_figures(record, SUPPLY, PHASES)

    def test_no_phase_fails(self):
        print("ripple: no phase to judge")
        with self.assertRaises(WaveformError):
            ripple_figures(runs((0.0, 0.0, 0.0, 0.0)), SUPPLY, ())

    def test_record_cut_before_the_tail_fails(self):
        print("ripple: run that stops at the enable fall")
        for stop in (400e-6, 505e-6):
            with self.assertRaises(WaveformError):
                ripple_figures(runs((0.0, 0.0, 0.0, 0.0), {0: {"stop": stop}}), SUPPLY, PHASES)

    def test_two_pulses_fail(self):
        print("ripple: two enable pulses")
        with self.assertRaises(WaveformError):
            ripple_figures(runs((0.0, 0.0, 0.0, 0.0), {"clean": {"pulses": 2}}), SUPPLY, PHASES)

    def test_garbled_record_fails(self):
        print("ripple: garbled and truncated files")
        for name in ("ripple_garbled.txt", "ripple_truncated.txt"):
            with self.assertRaises(WaveformError):
                read_wrdata(os.path.join(HERE, "cases", name))


def post_ripple(record, left_out=None):
    """Run post.py ripple on the runs of record, written as the bench writes them, leaving out
    the run left_out; returns the exit status and what was printed."""
    output = io.StringIO()
    with tempfile.TemporaryDirectory() as folder:
        for name, columns in record.items():
            if name != left_out:
                write(folder, f"ripple_{name}.txt", columns)
        environment = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(SUPPLY)}
        with mock.patch.dict(os.environ, environment, clear=True), contextlib.redirect_stdout(output), \
                contextlib.redirect_stderr(io.StringIO()):
            status = post.main(["ripple"])
    return status, output.getvalue()


class PostEntry(unittest.TestCase):
    def test_ripple_entry(self):
        print("post: ripple runs")
        status, printed = post_ripple(runs((0.001, 0.002, -0.004, 0.003)))
        self.assertEqual(status, 0)
        self.assertIn("charge_shift_pct = 0.4\n", printed)
        self.assertIn("worst_phase_deg = 180\n", printed)

    def test_ripple_entry_missing_run_fails(self):
        print("post: ripple run missing")
        status, _ = post_ripple(runs((0.001, 0.002, -0.004, 0.003)), left_out=90)
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
