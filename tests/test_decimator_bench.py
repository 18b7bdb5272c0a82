"""Decimator bench output tests"""

import contextlib
import io
import os
import sys
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import decimator_bench  # noqa: E402
from decimator_bench import BenchError, progress_lines, read_count  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class ReadCount(unittest.TestCase):
    def test_reset_output(self):
        self.assertEqual(read_count(case("decimator_reset_output.txt"), "reset_unknowns"), 0)

    def test_nonzero_count(self):
        self.assertEqual(read_count(case("decimator_fault_output.txt"), "failures"), 22859)

    def test_flag_count_of_a_planted_fault(self):
        # output of tb/decimator_tb.sv on rtl/decimator.sv with tests/faults/flag_frame_before.patch
        text = case("decimator_flag_fault_output.txt")
        self.assertEqual(read_count(text, "flag_failures"), 2052)
        self.assertEqual(read_count(text, "failures"), 0)

    def test_missing_flag_count_fails(self):
        with self.assertRaises(BenchError):
            read_count(case("decimator_fault_output.txt"), "flag_failures")

    def test_counts_in_both_orders(self):
        text = "failures = 3\nreset_unknowns = 40\n"
        self.assertEqual(read_count(text, "failures"), 3)
        self.assertEqual(read_count(text, "reset_unknowns"), 40)
        text = "reset_unknowns = 3\nfailures = 40\n"
        self.assertEqual(read_count(text, "failures"), 40)
        self.assertEqual(read_count(text, "reset_unknowns"), 3)

    def test_other_name_not_taken(self):
        with self.assertRaises(BenchError):
            read_count(case("decimator_reset_output.txt"), "failures")

    def test_truncated_output_fails(self):
        with self.assertRaises(BenchError):
            read_count(case("decimator_truncated.txt"), "failures")

    def test_empty_output_fails(self):
        with self.assertRaises(BenchError):
            read_count("", "failures")

    def test_garbled_number_fails(self):
        with self.assertRaises(BenchError):
            read_count(case("decimator_reset_garbled.txt"), "reset_unknowns")
        for value in ("", "x", "-1", "1.5", "nan", "12 34"):
            with self.subTest(value=value), self.assertRaises(BenchError):
                read_count(f"failures = {value}\n", "failures")

    def test_repeated_line_fails(self):
        with self.assertRaises(BenchError):
            read_count("failures = 0\nfailures = 0\n", "failures")


class ProgressLines(unittest.TestCase):
    def test_figures_left_out(self):
        lines = progress_lines(case("decimator_fault_output.txt"))
        self.assertEqual(len(lines), 55)
        self.assertTrue(lines[0].startswith("case all_zeros:"))
        self.assertFalse(any("=" in line for line in lines))


class RunTool(unittest.TestCase):
    def test_missing_tool_fails(self):
        with mock.patch("shutil.which", return_value=None), self.assertRaises(BenchError):
            decimator_bench.run_tool(["iverilog", "-V"], "iverilog")

    def test_failing_tool_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(BenchError):
            decimator_bench.run_tool([sys.executable, "-c", "import sys; sys.exit(3)"], "a crash")

    def test_output_returned(self):
        output = decimator_bench.run_tool([sys.executable, "-c", "print('failures = 2')"], "a run")
        self.assertEqual(read_count(output, "failures"), 2)

    def test_run_all_needs_every_count(self):
        output = "case all_zeros: 2048 samples\nfailures = 0\nreset_unknowns = 0\n"
        with mock.patch.object(decimator_bench, "simulate", return_value=output), \
                contextlib.redirect_stdout(io.StringIO()), self.assertRaises(BenchError):
            decimator_bench.run_all("unused")

    def test_main_fails_without_simulator(self):
        with mock.patch("shutil.which", return_value=None), mock.patch.dict(os.environ, {"SIGNOFF_DIR": ""}), \
                contextlib.redirect_stdout(io.StringIO()) as printed, contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(decimator_bench.main(), 0)
        self.assertNotIn("failures =", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
