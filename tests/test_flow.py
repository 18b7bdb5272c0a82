"""Flow report tests"""

import os
import stat
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError, drc_errors, read_report, route_violations, worst_slack  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def paths(report):
    return ["Startpoint:" + block for block in report.split("Startpoint:")[1:]]


class WorstSlackTest(unittest.TestCase):
    def test_setup_report(self):
        report = case("flow_setup.rpt")
        self.assertEqual(len(paths(report)), 2)
        self.assertAlmostEqual(worst_slack(report), 8.2792, places=6)

    def test_setup_paths_reversed(self):
        report = "".join(reversed(paths(case("flow_setup.rpt"))))
        self.assertAlmostEqual(worst_slack(report), 8.2792, places=6)

    def test_violated_hold(self):
        report = case("flow_hold.rpt")
        self.assertAlmostEqual(worst_slack(report), -0.0215, places=6)
        self.assertAlmostEqual(worst_slack("".join(reversed(paths(report)))), -0.0215, places=6)

    def test_single_path(self):
        report = paths(case("flow_hold.rpt"))[0]
        self.assertAlmostEqual(worst_slack(report), 0.4014, places=6)

    def test_empty_report_fails(self):
        with self.assertRaises(FlowError):
            worst_slack("")

    def test_no_paths_fails(self):
        with self.assertRaises(FlowError):
            worst_slack("No paths found.\n")

    def test_garbled_slack_fails(self):
        report = case("flow_setup.rpt").replace("8.2792   slack", "8.27#2   slack")
        with self.assertRaises(FlowError):
            worst_slack(report)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FlowError):
                read_report(Path(folder) / "setup_slow.rpt")


class RouteViolationTest(unittest.TestCase):
    def test_last_counts_added(self):
        self.assertEqual(route_violations(case("flow_route.log")), 4)

    def test_clean_route(self):
        log = case("flow_route.log").replace("violations = 3.", "violations = 0.").replace("Found 1 net", "Found 0 net")
        self.assertEqual(route_violations(log), 0)

    def test_missing_antenna_check_fails(self):
        log = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
        with self.assertRaises(FlowError):
            route_violations(log)

    def test_missing_route_count_fails(self):
        log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
        with self.assertRaises(FlowError):
            route_violations(log)

    def test_garbled_count_fails(self):
        log = case("flow_route.log").replace("violations = 3.", "violations = three.")
        with self.assertRaises(FlowError):
            route_violations(log)
        log = case("flow_route.log").replace("Found 1 net", "Found one net")
        with self.assertRaises(FlowError):
            route_violations(log)


class DrcTest(unittest.TestCase):
    def test_density_and_fill_counted_apart(self):
        print("two rule errors and three density or fill errors")
        self.assertEqual(drc_errors(CASES / "flow_drc.lyrdb"), (2, 3))

    def test_unknown_category_fails(self):
        print("an item of a category that the report does not list fails")
        text = case("flow_drc.lyrdb").replace("<category>'Cnt.b'</category>", "<category>'Cnt.x'</category>")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "drc.lyrdb"
            path.write_text(text)
            with self.assertRaises(FlowError):
                drc_errors(path)

    def test_missing_and_garbled_reports_fail(self):
        print("a missing report, a cut-off report and one without items fail")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "drc.lyrdb"
            with self.assertRaises(FlowError):
                drc_errors(path)
            path.write_text(case("flow_drc.lyrdb")[:900])
            with self.assertRaises(FlowError):
                drc_errors(path)
            text = case("flow_drc.lyrdb")
            path.write_text(text[:text.index(" <items>")] + "</report-database>\n")
            with self.assertRaises(FlowError):
                drc_errors(path)


FAKE_MAKE = """\
#!/bin/sh
for argument in "$@"; do
  case "$argument" in
    finish) exit "$FAKE_FLOW_STATUS" ;;
    print-LOG_DIR) echo "LOG_DIR: $FAKE_ROOT/logs" ;;
    print-REPORTS_DIR) echo "REPORTS_DIR: $FAKE_ROOT/reports" ;;
    print-RESULTS_DIR) echo "RESULTS_DIR: $FAKE_ROOT/results" ;;
    print-SLOW_LIB_FILES) echo "SLOW_LIB_FILES: $FAKE_ROOT/slow.lib" ;;
    print-FAST_LIB_FILES) echo "FAST_LIB_FILES: $FAKE_ROOT/fast.lib" ;;
  esac
done
"""

FAKE_OPENROAD = """\
#!/bin/sh
corner=$(basename "$TIMING_LIBERTY" .lib)
for name in setup hold setup_clk hold_clk setup_reset; do
  cp "$FAKE_ROOT/${corner}_$name.rpt" "$TIMING_REPORTS/$name.rpt" || exit 1
done
"""


class ScriptTest(unittest.TestCase):
    """The whole script, with the flow and the timer replaced by stand-ins."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        tools = self.root / "tools"
        tools.mkdir()
        for name, text in (("make", FAKE_MAKE), ("openroad", FAKE_OPENROAD)):
            tool = tools / name
            tool.write_text(text)
            tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
        (self.root / "logs").mkdir()
        (self.root / "logs" / "5_2_route.log").write_text(case("flow_route.log"))
        (self.root / "reports").mkdir()
        (self.root / "reports" / "6_drc.lyrdb").write_text(case("flow_drc.lyrdb"))
        setup, hold = case("flow_setup.rpt"), case("flow_hold.rpt")
        reports = {
            "slow_setup": setup, "slow_hold": hold, "fast_setup": setup.replace("8.2792", "9.2777"),
            "fast_hold": hold.replace("-0.0215", "0.1671"),
            "slow_setup_clk": setup.replace("8.2792", "4882.5"), "slow_hold_clk": hold.replace("-0.0215", "0.4014"),
            "fast_setup_clk": setup.replace("8.2792", "4883.5"), "fast_hold_clk": hold.replace("-0.0215", "0.1671"),
            "slow_setup_reset": setup, "fast_setup_reset": setup.replace("8.2792", "9.2777"),
        }
        for name, text in reports.items():
            (self.root / f"{name}.rpt").write_text(text)
        self.env = dict(os.environ,
                        PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                        FLOW_HOME=str(self.root),
                        SIGNOFF_DIR=str(self.root / "work"),
                        FAKE_ROOT=str(self.root),
                        FAKE_FLOW_STATUS="0")

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self):
        return subprocess.run([sys.executable, run_flow.__file__], env=self.env, capture_output=True, text=True, cwd=ROOT)

    def test_figures_printed(self):
        print("\nflow script with stand-in tools")
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = [line for line in result.stdout.splitlines() if " = " in line]
        self.assertEqual(figures, [
            "violations = 4",
            "drc_errors = 2",
            "drc_density_errors = 3",
            "setup_slack_slow_ns = 8.2792",
            "hold_slack_slow_ns = -0.0215",
            "setup_slack_clk_slow_ns = 4882.5000",
            "hold_slack_clk_slow_ns = 0.4014",
            "setup_slack_reset_slow_ns = 8.2792",
            "setup_slack_fast_ns = 9.2777",
            "hold_slack_fast_ns = 0.1671",
            "setup_slack_clk_fast_ns = 4883.5000",
            "hold_slack_clk_fast_ns = 0.1671",
            "setup_slack_reset_fast_ns = 9.2777",
        ])

    def test_failed_flow_fails(self):
        self.env["FAKE_FLOW_STATUS"] = "2"
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def assert_fails_without(self, path):
        path.unlink()
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_route_log_fails(self):
        self.assert_fails_without(self.root / "logs" / "5_2_route.log")

    def test_missing_timing_report_fails(self):
        self.assert_fails_without(self.root / "fast_hold.rpt")

    def test_missing_drc_report_fails(self):
        self.assert_fails_without(self.root / "reports" / "6_drc.lyrdb")

    def test_missing_group_report_fails(self):
        self.assert_fails_without(self.root / "fast_setup_reset.rpt")

    def test_missing_flow_home_fails(self):
        del self.env["FLOW_HOME"]
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("FLOW_HOME", result.stderr)


if __name__ == "__main__":
    unittest.main()
