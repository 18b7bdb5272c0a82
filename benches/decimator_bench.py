"""Decimator testbenches in Icarus"""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "rtl/decimator.sv"
# where the testbenches' shared instance of the decimator, tb/decimator_dut.svh, is found
TESTBENCH_DIR = "tb"
# each testbench with the counts that it prints
TESTBENCHES = (
    ("decimator_tb", "tb/decimator_tb.sv", ("failures", "flag_failures")),
    ("decimator_reset_tb", "tb/decimator_reset_tb.sv", ("reset_unknowns",)),
)
MINUTES = 10
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    """A testbench that could not run or whose output could not be read."""


def read_count(text, name):
    """The count printed once as 'name = N' in a simulation's output."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match and match[1] == name:
            values.append(match[2])
    if not values:
        raise BenchError(f"no line '{name} = N' in the simulation output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the simulation output")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def progress_lines(text):
    """The lines of a simulation's output that are not figures."""
    return [line for line in text.splitlines() if line.strip() and not FIGURE_LINE.fullmatch(line)]


def run_tool(command, what):
    """Run a tool and return its output, or raise when it is missing, fails or hangs."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} took more than {MINUTES} minutes") from None
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise BenchError(f"{what} exited with code {done.returncode}")
    return done.stdout


def simulate(top, source, folder):
    """Compile one testbench with the design and return what the simulation printed."""
    program = os.path.join(folder, f"{top}.vvp")
    run_tool(["iverilog", "-g2012", "-I", TESTBENCH_DIR, "-s", top, "-o", program, DESIGN, source],
             f"iverilog on {source}")
    return run_tool(["vvp", "-n", program], f"vvp on {top}")


def run_all(folder):
    """Run every testbench and return its figures in order."""
    figures = []
    for top, source, names in TESTBENCHES:
        print(f"running {top}", flush=True)
        output = simulate(top, source, folder)
        for line in progress_lines(output):
            print(f"  {line}", flush=True)
        figures += [(name, read_count(output, name)) for name in names]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            figures = run_all(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="decimator_bench_") as scratch:
                figures = run_all(scratch)
    except BenchError as error:
        print(f"decimator bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
