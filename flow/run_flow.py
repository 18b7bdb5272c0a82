#!/usr/bin/env python3
"""Decimator through the stock flow"""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# Every path group, then the clock's group and the reset release bound apart. The reset has no
# hold check (a false path), so its group has setup only.
REPORTS = ("setup", "hold", "setup_clk", "hold_clk", "setup_reset")
TIMING_TCL = """\
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
group_path -name reset_release -from [get_ports rst_n]
report_checks -path_delay max -digits 4 > $::env(TIMING_REPORTS)/setup.rpt
report_checks -path_delay min -digits 4 > $::env(TIMING_REPORTS)/hold.rpt
report_checks -path_delay max -path_group clk_logic -digits 4 > $::env(TIMING_REPORTS)/setup_clk.rpt
report_checks -path_delay min -path_group clk_logic -digits 4 > $::env(TIMING_REPORTS)/hold_clk.rpt
report_checks -path_delay max -path_group reset_release -digits 4 > $::env(TIMING_REPORTS)/setup_reset.rpt
"""

# DRC categories of density and fill, counted apart, since the flow draws no fill
DENSITY = re.compile(r"density|coverage", re.IGNORECASE)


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


def drc_errors(path):
    """Items of the KLayout report database at path, as (errors, density and fill errors)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"unreadable DRC report {path}: {error}") from error
    descriptions = {}
    for category in root.iter("category"):
        name, description = category.find("name"), category.find("description")
        if name is not None and name.text:
            descriptions[name.text] = description.text if description is not None and description.text else ""
    items = root.find("items")
    if not descriptions or items is None:
        raise FlowError(f"DRC report {path} has no rule categories or no item list")
    errors = density = 0
    for item in items.iter("item"):
        field = item.find("category")
        name = (field.text or "").strip().strip("'") if field is not None else ""
        if name not in descriptions:
            raise FlowError(f"DRC item of unknown category '{name}' in {path}")
        if DENSITY.search(descriptions[name]) or "Fil" in name:
            density += 1
        else:
            errors += 1
    return errors, density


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
    folder = work / f"timing_{corner}"
    folder.mkdir(exist_ok=True)
    reports = {name: folder / f"{name}.rpt" for name in REPORTS}
    for report in reports.values():
        report.unlink(missing_ok=True)
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    env = dict(os.environ,
               TIMING_LIBERTY=liberty,
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SDC=str(SDC),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_REPORTS=str(folder))
    run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], work / f"timing_{corner}.log", env=env)
    return {name: worst_slack(read_report(path)) for name, path in reports.items()}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from an empty flow
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    print(f"flow: running in {work}", flush=True)
    start = time.monotonic()
    run(make_command(work) + ["finish", "drc"], work / "flow.log", cwd=work)
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)

    # Read the flow's own paths and Liberty
    names = ["LOG_DIR", "RESULTS_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(work, names)
    results = Path(variables["RESULTS_DIR"])

    violations = route_violations(read_report(Path(variables["LOG_DIR"]) / "5_2_route.log"))
    errors, density = drc_errors(Path(variables["REPORTS_DIR"]) / "6_drc.lyrdb")

    slacks = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"expected one {corner} Liberty file, got {len(liberty)}")
        print(f"timing: {corner} corner", flush=True)
        slacks[corner] = time_corner(corner, liberty[0], results, work)

    print(f"violations = {violations}")
    print(f"drc_errors = {errors}")
    print(f"drc_density_errors = {density}")
    for corner in CORNERS:
        for name in REPORTS:
            check, _, group = name.partition("_")
            print(f"{check}_slack_{group + '_' if group else ''}{corner}_ns = {slacks[corner][name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
