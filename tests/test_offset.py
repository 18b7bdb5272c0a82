"""Threshold search offset tests"""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import post  # noqa: E402
from waveform import WaveformError, read_wrdata, search_offset  # noqa: E402

SUPPLY = 3.3
RESOLUTION = 0.25e-3
HIGH = SUPPLY - 1e-9
LOW = 1e-9


def bisection(threshold, trials=7, low=-16e-3, high=16e-3):
    """Record of a bisection between low and high, d high while the level is below threshold."""
    columns = {"trial": [], "level": [], "d": [], "d_n": []}
    for index in range(trials):
        level = (low + high) / 2
        one = level < threshold
        columns["trial"].append(float(index))
        columns["level"].append(level)
        columns["d"].append(HIGH if one else LOW)
        columns["d_n"].append(LOW if one else HIGH)
        if one:
            low = level
        else:
            high = level
    return columns


def reordered(columns, order):
    return {name: [values[index] for index in order] for name, values in columns.items()}


def offset(columns):
    return search_offset(columns, SUPPLY, RESOLUTION)


class SearchOffset(unittest.TestCase):
    def test_upward_search(self):
        print("offset: search towards a positive threshold")
        self.assertAlmostEqual(offset(bisection(3.1e-3)), 3.125, places=9)

    def test_downward_search(self):
        print("offset: search towards a negative threshold")
        self.assertAlmostEqual(offset(bisection(-4.0e-3)), -4.125, places=9)

    def test_threshold_between_first_levels(self):
        self.assertAlmostEqual(offset(bisection(0.05e-3)), 0.125, places=9)
        self.assertAlmostEqual(offset(bisection(-0.05e-3)), -0.125, places=9)

    def test_order_of_trials(self):
        columns = bisection(-7.3e-3)
        count = len(columns["level"])
        expected = offset(columns)
        self.assertAlmostEqual(expected, -7.375, places=9)
        self.assertAlmostEqual(offset(reordered(columns, range(count - 1, -1, -1))), expected, places=9)
        self.assertAlmostEqual(offset(reordered(columns, [3, 0, 6, 5, 1, 4, 2])), expected, places=9)

    def test_widest_levels_do_not_win(self):
        columns = {"level": [-15e-3, 1.0e-3, 1.125e-3, 14e-3], "d": [HIGH, HIGH, LOW, LOW],
                   "d_n": [LOW, LOW, HIGH, HIGH]}
        self.assertAlmostEqual(offset(columns), 1.0625, places=9)
        self.assertAlmostEqual(offset(reordered(columns, [3, 2, 1, 0])), 1.0625, places=9)

    def test_no_change_fails(self):
        print("offset: thresholds outside the range must fail")
        for threshold in (20e-3, -20e-3):
            with self.assertRaises(WaveformError):
                offset(bisection(threshold))

    def test_coarse_search_fails(self):
        with self.assertRaises(WaveformError):
            offset(bisection(3.1e-3, trials=6))

    def test_inconsistent_decisions_fail(self):
        columns = {"level": [1e-3, 2e-3], "d": [LOW, HIGH], "d_n": [HIGH, LOW]}
        with self.assertRaises(WaveformError):
            offset(columns)

    def test_undecided_trial_fails(self):
        columns = bisection(3.1e-3)
        columns["d_n"][4] = columns["d"][4]
        with self.assertRaises(WaveformError):
            offset(columns)
        columns = bisection(3.1e-3)
        columns["d"][2] = SUPPLY / 2
        with self.assertRaises(WaveformError):
            offset(columns)

    def test_missing_column_fails(self):
        for name in ("level", "d", "d_n"):
            columns = bisection(0.0)
            del columns[name]
            with self.assertRaises(WaveformError):
                offset(columns)


class OffsetRecords(unittest.TestCase):
    def test_simulated_records(self):
        print("offset: records of simulated searches, upwards and downwards")
        columns = read_wrdata(os.path.join(CASES, "offset_search.txt"))
        self.assertAlmostEqual(offset(columns), 1.875, places=9)
        columns = read_wrdata(os.path.join(CASES, "offset_search_negative.txt"))
        self.assertAlmostEqual(offset(columns), -4.875, places=9)

    def test_record_without_change_fails(self):
        columns = read_wrdata(os.path.join(CASES, "offset_no_change.txt"))
        with self.assertRaises(WaveformError):
            offset(columns)

    def test_garbled_records_fail(self):
        for name in ("offset_garbled.txt", "offset_truncated.txt"):
            with self.assertRaises(WaveformError):
                read_wrdata(os.path.join(CASES, name))

    def test_missing_record_fails(self):
        with self.assertRaises(WaveformError):
            read_wrdata(os.path.join(CASES, "offset_nosuch.txt"))


def run_post(folder, environment):
    output = io.StringIO()
    with mock.patch.dict(os.environ, dict(environment, SIGNOFF_DIR=folder), clear=True), \
            contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        status = post.main(["offset"])
    return status, output.getvalue()


class OffsetPost(unittest.TestCase):
    def post(self, case, environment):
        with tempfile.TemporaryDirectory() as folder:
            if case:
                shutil.copy(os.path.join(CASES, case), os.path.join(folder, "offset.txt"))
            return run_post(folder, environment)

    def test_figure_printed(self):
        print("offset: post script on a simulated record")
        status, output = self.post("offset_search.txt", {"SIGNOFF_VDD": "3.3"})
        self.assertEqual(status, 0)
        self.assertEqual(output.strip(), "offset_mv = 1.875")

    def test_bad_records_fail(self):
        for case in (None, "offset_no_change.txt", "offset_garbled.txt", "offset_truncated.txt"):
            status, output = self.post(case, {"SIGNOFF_VDD": "3.3"})
            self.assertEqual(status, 1, case)
            self.assertEqual(output, "", case)

    def test_missing_supply_fails(self):
        status, output = self.post("offset_search.txt", {})
        self.assertEqual(status, 1)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
