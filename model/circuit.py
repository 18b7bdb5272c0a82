"""Circuit runs that feed the model"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from model import noise
from model.pulse import Pulse

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from waveform import WaveformError, average, crossings, decision_noise, read_wrdata, search_offset  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\.param\s", re.IGNORECASE)
END = re.compile(r"^\.end\s*$", re.IGNORECASE)
FAILED_RUN = ("simulation(s) aborted", "Timestep too small", "Error on line", "interrupted due to error",
              "Unable to find definition")
OFFSET_RESOLUTION = 0.5e-3
DECISION_ADDED_F = 2e-15
DECISION_AFTER_S = 2e-6


class CircuitError(Exception):
    """A circuit run that failed or left no usable record."""


class Corner:
    """The corner's files and settings, from the environment that signoff gives a command."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.folder = environment["SIGNOFF_DIR"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.vdd_logic = float(environment["SIGNOFF_VDD_LOGIC"])
        except (KeyError, ValueError) as error:
            raise CircuitError(f"bad environment: {error}") from error
        for path in (self.folder, self.header, self.netlist):
            if not os.path.exists(path):
                raise CircuitError(f"missing {path}")


def expand(path):
    """Lines of a deck with the project's own includes written in place."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line.strip())
            included = match and os.path.join(ROOT, match[1])
            if included and not os.path.isabs(match[1]) and os.path.isfile(included):
                lines += expand(included)
            else:
                lines.append(line.rstrip("\n"))
    return lines


def corner_parameters(header):
    """The .param lines of the corner's header: its supplies and the conditions of the row."""
    try:
        with open(header) as handle:
            return [line.rstrip("\n") for line in handle if PARAMETER.match(line)]
    except OSError as error:
        raise CircuitError(f"cannot read {header}: {error}") from error


def write_deck(corner, bench, name, replace=None):
    """Write a bench deck of the project for the corner into the corner's folder and return its path.

    replace maps whole lines of the deck to new ones, each of which must occur exactly once.
    """
    lines = expand(os.path.join(ROOT, bench))
    for old, new in (replace or {}).items():
        places = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(places) != 1:
            raise CircuitError(f"{bench}: {len(places)} lines read '{old}', expected one")
        lines[places[0]] = new

    # Repeat the corner's parameters after the deck's own defaults, since ngspice takes the last .param
    # of a name. Before them, a deck's .param vref=1.0 would silently override the row's vref.
    body = lines[1:]
    ends = [index for index, line in enumerate(body) if END.match(line.strip())]
    if ends:
        body = body[:ends[-1]]
    deck = [lines[0], f".include {corner.header}", f".include {corner.netlist}", *body,
            *corner_parameters(corner.header), ".end"]
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def run_deck(corner, bench, name, records, replace=None, minutes=30):
    """Run a bench deck of the project on the corner's models and cells, in the corner's folder.

    ngspice finds its start-up file (one thread, the kit's compiled models) where signoff points it.
    Fails unless ngspice exits cleanly and writes every record named in records.
    """
    path = write_deck(corner, bench, name, replace)
    for record in records:
        stale = os.path.join(corner.folder, record)
        if os.path.exists(stale):
            os.remove(stale)

    print(f"{name}: running {bench} at {corner.name}", flush=True)
    log = os.path.join(corner.folder, f"{name}.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=corner.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CircuitError(f"{name}: ngspice did not finish: {error}") from error
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise CircuitError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for phrase in FAILED_RUN:
        if phrase in text:
            raise CircuitError(f"{name}: '{phrase}' in {log}")
    for record in records:
        if not os.path.isfile(os.path.join(corner.folder, record)):
            raise CircuitError(f"{name}: no {record} written, see {log}")
    return text


def printed(text, name):
    """The value that an ngspice log prints once as 'name = number' (print or meas)."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise CircuitError(f"the log prints {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise CircuitError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise CircuitError(f"{name} is not finite")
    return value


def pulse_of(columns, supply):
    """The DAC pulse of a dac_pulse record, with time from the enable's rising edge.

    The pulse's electrode_v is the mean electrode voltage over the enable-high part of the record,
    the Vref at which the pulse was simulated, and its mode_v the mean of v(r_ptat) - v(r_flat)
    over the same part: about +59 mV in flat mode and -59 mV in PTAT mode.
    """
    for column in ("time", "enable", "current", "electrode", "mode"):
        if column not in columns:
            raise CircuitError(f"pulse record has no column {column}")
    time, enable = columns["time"], columns["enable"]
    rising = crossings(time, enable, supply / 2, True)
    falling = crossings(time, enable, supply / 2, False)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise CircuitError(f"pulse record has {len(rising)} rising and {len(falling)} falling enable edges")
    current = np.asarray(columns["current"], dtype=float)
    if not np.mean(current) > 0:
        raise CircuitError("pulse current is not positive")
    pulse = Pulse(np.asarray(time) - rising[0], current, falling[0] - rising[0])

    # electrode voltage while enabled
    try:
        pulse.electrode_v = average(time, columns["electrode"], rising[0], falling[0])
    except WaveformError as error:
        raise CircuitError(f"pulse record: {error}") from error
    if not math.isfinite(pulse.electrode_v):
        raise CircuitError("pulse record: the electrode voltage is not finite")

    # mode read-back while enabled
    try:
        pulse.mode_v = average(time, columns["mode"], rising[0], falling[0])
    except WaveformError as error:
        raise CircuitError(f"pulse record: {error}") from error
    if not math.isfinite(pulse.mode_v):
        raise CircuitError("pulse record: the mode read-back is not finite")
    return pulse


def simulate_pulse(corner):
    run_deck(corner, "benches/dac_pulse.sp", "pulse", ["dac_pulse.txt"])
    try:
        columns = read_wrdata(os.path.join(corner.folder, "dac_pulse.txt"))
    except WaveformError as error:
        raise CircuitError(str(error)) from error
    return pulse_of(columns, corner.vdd)


def simulate_noise(corner, bench, name):
    """Fitted spectrum of a .noise bench, in unit^2/Hz."""
    record = f"{name}.txt"
    run_deck(corner, bench, name, [record])
    frequency, density = noise.read_record(os.path.join(corner.folder, record))
    return noise.fit(frequency, density)


def simulate_offset(corner):
    """Comparator offset at the corner, in V, by the offset bench's own threshold search."""
    run_deck(corner, "benches/comparator_offset.sp", "offset", ["offset.txt"])
    try:
        columns = read_wrdata(os.path.join(corner.folder, "offset.txt"))
        return 1e-3 * search_offset(columns, corner.vdd, OFFSET_RESOLUTION)
    except WaveformError as error:
        raise CircuitError(str(error)) from error


def simulate_decision_noise(corner):
    """Input-referred noise of one comparator decision, from the gain and the integration
    capacitance of the second decision in the decision bench; returns its figures."""
    records = ["decision.txt", "decision_loaded.txt"]
    run_deck(corner, "benches/comparator_decision.sp", "decision", records,
             replace={"alterparam added=2f": f"alterparam added={DECISION_ADDED_F:g}"})
    try:
        plain, loaded = (read_wrdata(os.path.join(corner.folder, record)) for record in records)
        return decision_noise(plain, loaded, corner.vdd, DECISION_ADDED_F, corner.temp, DECISION_AFTER_S)
    except WaveformError as error:
        raise CircuitError(str(error)) from error
