"""Runs kept out of CI, recorded with their command and date"""

import argparse
import dataclasses
import datetime
import json
import os
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/feedback_dac.toml"
LOGS = "build/recorded"


class RecordError(Exception):
    pass


@dataclasses.dataclass
class Set:
    title: str
    command: str
    intro: str
    sims: list
    rows: list
    config: str = CONFIG


# Each sim is (bench, corners, conditions); rows are the rows whose verdicts are recorded.
SETS = {
    "vref_low": Set(
        title="Vref at 0.7 V at the extreme corners",
        command="make vref-low",
        intro=("The loop and model rows at 0.7 V hold at every corner. CI runs them at tt only. slow_cold "
               "and fast_hot would add about 27 core-minutes of CPU (what the make target took) to the 183 "
               "of the CI run of 2026-12-25, and CI must stay under 200 core-minutes, so that a 2-core "
               "machine ends it within two hours, with room for later rows. These runs cover "
               "the two extreme corners with the extracted blocks, and every verdict below is signoff's "
               "own line for both corners, failures included. The density row is not recorded here, "
               "because at 0.3 uA it follows each corner's pulse charge and is judged at tt alone. The "
               "loop run exits with 1 for that reason: --corner carries the density rows to these "
               "corners, where the density at slow_cold lies above their window. Each run holds flat at 0 "
               "(PTAT mode), since the rows at 0.7 V judge that mode, and so the flat-mode read-back rows, "
               "carried to PTAT mode, miss by design, and the model run exits with 1 for that reason."),
        sims=[("loop", "slow_cold,fast_hot", "flat=0 vref=0.7"), ("model", "slow_cold,fast_hot", "flat=0 vref=0.7")],
        rows=["loop_electrode_error_vref_low", "loop_vref_low_readback", "model_sndr_vref_low",
              "model_sndr_total_vref_low", "model_vref_low_readback"],
    ),
    "flat_loop": Set(
        title="The flat mode's loop at the extreme corners",
        command="make flat-loop",
        intro=("The whole loop and the model in flat mode (flat = 1, the rsil string) run in CI at tt only. "
               "slow_cold and fast_hot would add about 25 core-minutes of CPU to CI, which must stay under 200 "
               "core-minutes so that a 2-core machine ends it within two hours. These runs cover the two "
               "extreme corners with the extracted blocks, and every verdict below is signoff's own line "
               "for both corners, failures included. Each run holds Vref at 1.0 V, since --corner would "
               "otherwise carry the 0.7 V rows of tt to these corners too. The density row is not recorded "
               "here, because at 0.3 uA it follows each corner's pulse charge and is judged at tt alone; the "
               "loop run exits with 1 where --corner carries it to a corner whose density lies outside its "
               "window. The model run exits with 1 because --at vref=1.0 carries the 0.7 V read-back row to "
               "1.0 V, where it misses by design."),
        sims=[("loop", "slow_cold,fast_hot", "flat=1 vref=1.0"),
              ("model", "slow_cold,fast_hot", "flat=1 vref=1.0")],
        rows=["flat_loop_electrode_error", "flat_loop_readback", "flat_model_sndr", "flat_model_sndr_total",
              "flat_model_readback"],
    ),
    "flat_open": Set(
        title="The whole loop with the flat pin open",
        command="make flat-open",
        intro=("A flat pin left open, or held near half the supply through a high resistance, must read "
               "PTAT mode and leave the supply current as it is. CI holds the pulse current and the mode "
               "read-back under that condition at every corner (rows open_flat_pulse_current and "
               "open_flat_readback). The whole loop's supply current under it takes one loop_full run of "
               "about 10 core-minutes, which CI's CPU budget has no room for, so it runs here, from "
               "open_pin/open_pin.toml, at tt as the locked supply-current row does. Its limits are "
               "within 5% of the 1.80 uA that loop_full reads at tt with flat driven low. The verdict "
               "below is signoff's own line, a failure included."),
        sims=[("loop_full", "tt", "flat_open=1 vref=1.0")],
        rows=["open_flat_supply_current"],
        config="open_pin/open_pin.toml",
    ),
    "out_of_range": Set(
        title="The whole loop beyond its range",
        command="make out-of-range",
        intro=("The loop holds the electrode only while 0 < Iin < Q fs. These runs take the whole loop at tt "
               "from lock to 1.2 uA, beyond full scale, and to -0.2 uA, below zero, and count the 32 cycles "
               "after the 8 that settle it. Each prints the density of the captured bits and the electrode's "
               "charge balance over the window: the cell's side, Cdl dv/dt + v/Rct with v the electrode "
               "against the solution node, against the drive's side, d Q fs - Iin with Q the charge that the "
               "IP delivered in the same run over its pulses. The two must agree within 10%. The runs come "
               "from out_of_range/out_of_range.toml and took about 6 core-minutes, which CI's CPU budget "
               "has no room for. signoff marks them 'schematic' because the kit's standard cells behind the "
               "down-shifter come from their SPICE netlists; the project's four blocks are extracted. Every "
               "verdict below is signoff's own line, failures included."),
        sims=[("out_of_range", "tt", "")],
        rows=["out_of_range_over_density", "out_of_range_under_density", "out_of_range_charge_balance"],
        config="out_of_range/out_of_range.toml",
    ),
}

ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)$")
FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>\w+(?: [\w.]+=\S+)*): (?P<figures>.*)$")


def sim_command(bench, corners, conditions, config=CONFIG, out=None):
    """signoff sim of one bench; out, a folder of its own, keeps sims of the same bench that run at
    the same time (two make targets, say) out of each other's default folder, which each empties."""
    command = ["signoff", "sim", config, bench, "--corner", corners, "--samples", "0"]
    if out is not None:
        command += ["--out", out]
    for condition in conditions.split() if conditions else []:
        command += ["--at", condition]
    return command


def parse(text, rows):
    """signoff's verdicts of the named rows, each [(status, text)], and its figure lines of each run."""
    verdicts = {}
    figures = []
    for line in text.splitlines():
        if match := ROW.match(line.strip()):
            if match["name"] in rows:
                verdicts.setdefault(match["name"], []).append((match["status"], match["text"]))
        elif (match := FIGURES.match(line.strip())) and not line.startswith(("Not a sign-off", "row ")):
            figures.append(line.strip())
    if not figures:
        raise RecordError("the log holds no figure line of a run")
    return verdicts, figures


def log_name(sim):
    bench, corners, _ = sim
    return f"{bench}_{corners.replace(',', '_')}.log"


def run(sim, folder, config=CONFIG):
    log = os.path.join(folder, log_name(sim))
    command = sim_command(*sim, config, out=os.path.relpath(os.path.join(folder, sim[0]), ROOT))
    print(f"recorded_runs: {' '.join(command)}", flush=True)
    started = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        return command, result.returncode, time.time() - started, handle.read()


def table(entries):
    """A list table of rows, corners and signoff's verdicts."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Status", "     - Result"]
    for name, status, text in entries:
        lines += [f"   * - {name}", f"     - {status}", f"     - {text}"]
    return lines


def document(chosen, outcomes, date, seconds):
    lines = [chosen.title, "=" * len(chosen.title), "",
             f".. Generated by doc/recorded_runs.py from ``{chosen.command}``; do not edit.", "",
             textwrap.fill(chosen.intro, 100), "",
             f"Run with ``{chosen.command}`` on {date} (UTC), {seconds:.0f} s on this machine.", ""]
    entries, figure_lines = [], []
    for command, code, elapsed, text in outcomes:
        verdicts, figures = parse(text, chosen.rows)
        figure_lines += [f"$ {' '.join(command)}  (exit {code}, {elapsed:.0f} s)", *figures, ""]
        for name in chosen.rows:
            for status, result in verdicts.get(name, []):
                entries.append((name, status, result))
    found = {name for name, _, _ in entries}
    missing = [name for name in chosen.rows if name not in found]
    if missing:
        raise RecordError(f"no verdict printed for {', '.join(missing)}")
    lines += table(entries) + ["", "The figures that each run printed:", "", "::", ""]
    lines += [f"   {line}" if line else "" for line in figure_lines]
    return "\n".join(lines).rstrip() + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("set", choices=sorted(SETS))
    parser.add_argument("--render", action="store_true", help="write the document again from the kept logs")
    args = parser.parse_args(arguments)
    chosen = SETS[args.set]
    folder = os.path.join(ROOT, LOGS, args.set)
    os.makedirs(folder, exist_ok=True)
    summary = os.path.join(folder, "runs.json")

    try:
        if args.render:
            with open(summary) as handle:
                kept = json.load(handle)
            outcomes = []
            for command, code, elapsed, log in kept["runs"]:
                with open(os.path.join(folder, log)) as handle:
                    outcomes.append((command, code, elapsed, handle.read()))
            date, seconds = kept["date"], kept["seconds"]
        else:
            # run the sims side by side
            started = time.time()
            date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
            with ThreadPoolExecutor(len(chosen.sims)) as pool:
                outcomes = list(pool.map(lambda sim: run(sim, folder, chosen.config), chosen.sims))
            seconds = time.time() - started
            runs = [(command, code, elapsed, log_name(sim))
                    for sim, (command, code, elapsed, _) in zip(chosen.sims, outcomes)]
            with open(summary, "w") as handle:
                json.dump({"date": date, "seconds": seconds, "runs": runs}, handle, indent=1)
        text = document(chosen, outcomes, date, seconds)
    except (OSError, ValueError, KeyError, RecordError) as error:
        print(f"recorded_runs: {error}", file=sys.stderr)
        return 1

    out = os.path.join(ROOT, "doc", f"{args.set}.rst")
    with open(out, "w") as handle:
        handle.write(text)
    print(f"recorded_runs: wrote {os.path.relpath(out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
