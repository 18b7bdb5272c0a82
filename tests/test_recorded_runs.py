"""Recorded runs outside CI"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import recorded_runs  # noqa: E402
from recorded_runs import SETS, RecordError, document, parse, sim_command  # noqa: E402

CASES = os.path.join(HERE, "cases")
ROWS = ["loop_electrode_error_vref_low", "loop_vref_low_readback"]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Parse(unittest.TestCase):
    def test_verdicts_and_figures(self):
        print("the named rows' verdicts and every run's figure line are read")
        verdicts, figures = parse(read("recorded_sim.log"), ROWS)
        self.assertEqual(verdicts["loop_electrode_error_vref_low"],
                         [("met on the schematic", "3.2504 mV (at most 10) at fast_hot vref=0.7")])
        self.assertEqual(len(figures), 2)
        self.assertTrue(figures[0].startswith("loop slow_cold vref=0.7:"))
        self.assertNotIn("loop_density_typical", verdicts)

    def test_failed_verdict_is_kept(self):
        print("a row that is not met is recorded as signoff printed it")
        verdicts, _ = parse(read("recorded_sim.log"), ["loop_density_typical"])
        self.assertEqual(verdicts["loop_density_typical"][0][0], "not met on the schematic")

    def test_log_without_runs_fails(self):
        print("a log with no run's figures fails")
        with self.assertRaises(RecordError):
            parse(read("recorded_garbled.log"), ROWS)


class Document(unittest.TestCase):
    def test_missing_verdict_fails(self):
        print("a recorded row that signoff did not print fails")
        chosen = SETS["vref_low"]
        outcome = (["signoff", "sim"], 1, 10.0, read("recorded_sim.log"))
        with self.assertRaises(RecordError):
            document(chosen, [outcome], "2026-01-01", 10.0)

    def test_document_names_command_and_date(self):
        print("the document names its command, date and each verdict")
        chosen = recorded_runs.Set("Loop", "make loop-low", "The loop.", [], ROWS)
        text = document(chosen, [(["signoff", "sim"], 1, 10.0, read("recorded_sim.log"))], "2026-01-01", 10.0)
        self.assertIn("``make loop-low`` on 2026-01-01", text)
        self.assertIn("3.2504 mV (at most 10) at fast_hot vref=0.7", text)
        self.assertIn("(exit 1, 10 s)", text)

    def test_sim_command(self):
        print("each sim runs its corners at its conditions without samples")
        self.assertEqual(sim_command("loop", "slow_cold,fast_hot", "vref=0.7"),
                         ["signoff", "sim", "signoff/feedback_dac.toml", "loop", "--corner", "slow_cold,fast_hot",
                          "--samples", "0", "--at", "vref=0.7"])
        self.assertEqual(sim_command("model", "tt", "flat=1 vref=1.0", out="build/recorded/flat_loop/model")[-6:],
                         ["--out", "build/recorded/flat_loop/model", "--at", "flat=1", "--at", "vref=1.0"])


if __name__ == "__main__":
    unittest.main()
