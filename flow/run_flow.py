#!/usr/bin/env python3
"""Decimator through the stock flow"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

TIMING_TCL = """\
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -digits 4 > $::env(TIMING_SETUP_REPORT)
report_checks -path_delay min -digits 4 > $::env(TIMING_HOLD_REPORT)
"""


class FlowError(Exception):
    pass


def last_count(text, tag, pattern, what):
    lines = [line for line in text.splitlines() if tag in line]
    if not lines:
        raise FlowError(f"no {what} found")
    match = re.fullmatch(pattern, lines[-1].strip())
    if not match:
        raise FlowError(f"unreadable {what}: {lines[-1].strip()}")
    return int(match.group(1))


def route_violations(route_log):
    drc = last_count(route_log, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                     "detailed-route violation count")
    antenna = last_count(route_log, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")
    return drc + antenna


def worst_slack(report):
    slacks = []
    for line in report.splitlines():
        if "slack" not in line:
            continue
        match = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*", line)
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError("no timed path in the report")
    return min(slacks)


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]


def flow_variables(work, names):
    command = make_command(work) + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        raise FlowError(f"make could not read the flow's variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow does not set {name}")
    return values


def time_corner(corner, liberty, results, work):
    reports = {check: work / f"{check}_{corner}.rpt" for check in ("setup", "hold")}
    for report in reports.values():
        report.unlink(missing_ok=True)
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    env = dict(os.environ,
               TIMING_LIBERTY=liberty,
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SDC=str(SDC),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SETUP_REPORT=str(reports["setup"]),
               TIMING_HOLD_REPORT=str(reports["hold"]))
    run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], work / f"timing_{corner}.log", env=env)
    return {check: worst_slack(read_report(path)) for check, path in reports.items()}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from an empty flow
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    print(f"flow: running in {work}", flush=True)
    start = time.monotonic()
    run(make_command(work) + ["finish"], work / "flow.log", cwd=work)
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)

    # Read the flow's own paths and Liberty
    names = ["LOG_DIR", "RESULTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(work, names)
    results = Path(variables["RESULTS_DIR"])

    violations = route_violations(read_report(Path(variables["LOG_DIR"]) / "5_2_route.log"))

    slacks = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"expected one {corner} Liberty file, got {len(liberty)}")
        print(f"timing: {corner} corner", flush=True)
        slacks[corner] = time_corner(corner, liberty[0], results, work)

    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
