"""Datasheet plots, generated from fresh bench runs and the loop model"""

import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import circuit, noise  # noqa: E402
from model.figures import BAND_HZ, FS_HZ, OSR16_HZ, SEEDS, SIGNAL_HZ, sine_records  # noqa: E402
from model.modulator import Loop, LoopError  # noqa: E402
from model.pulse import Cell, PulseError  # noqa: E402
from model.reading import ReadingError, drift_figures  # noqa: E402
from model.spectrum import SpectrumError, power_bins, sndr  # noqa: E402
from model.transfer import COUNT_CYCLES, TransferError, dc_transfer, widest_flat_step  # noqa: E402
from waveform import WaveformError, read_wrdata  # noqa: E402

CONFIG = "signoff/feedback_dac.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
OUT = "build/plots"
SAMPLES = 30
MISMATCH_ROW = "pulse_current_mismatch"
NOISE_ROW = "dac_noise_density"
SIZE_IN = (6.4, 4.0)
DENSITY_UNIT = r"pA/$\sqrt{\mathrm{Hz}}$"
DPI = 100

# logged model figures that the plots recompute, with the tolerance of their printed digits
CHECKED = {"sndr_db": 1e-3, "sndr_total_db": 1e-3, "deadzone_osr16_pct": 1e-3, "deadzone_osr512_pct": 1e-3,
           "allan_1s_pa": 1e-2, "allan_10s_pa": 1e-2, "allan_100s_pa": 1e-2}

# Allan deviation plot: taus in s over the model bench's own 1000 s records
ALLAN_TAUS_S = (0.5, 1, 2, 5, 10, 20, 50, 100, 200)
ALLAN_RECORD_S = 1000
ALLAN_RUNS = (("Vref 1.0 V", "tt"), ("Vref 0.7 V", "tt_vref_0.7"))

# pulse current against temperature: the temperature bench's three points in each mode
TC_TEMPS_C = (0, 27, 70)
MODES = (("PTAT mode", "flat=0", "-"), ("flat mode", "flat=1", "--"))

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


class PlotError(Exception):
    pass


FAILURES = (PlotError, circuit.CircuitError, noise.NoiseError, PulseError, LoopError, ReadingError, SpectrumError,
            TransferError, WaveformError, OSError, ValueError)


# Reading runs

def read_figures(path):
    """Figures a command printed as 'name = number'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    found = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {match[1]} is not finite")
        if match[1] in found:
            raise PlotError(f"{path}:{number}: {match[1]} printed twice")
        found[match[1]] = value
    return found


def read_samples(path, row, corners, count, unit):
    """Mismatch samples 1 to count of a row in values.csv, as an array for each corner."""
    found = {corner: {} for corner in corners}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    for number, record in enumerate(records, start=2):
        if None in record or any(record.get(column) is None for column in ("row", "where", "value", "unit")):
            raise PlotError(f"{path}:{number}: row does not match the header")
        if record["row"] != row:
            continue
        match = SAMPLE.match(record["where"])
        if not match or match[1] not in found:
            raise PlotError(f"{path}:{number}: unexpected place '{record['where']}'")
        if record["unit"] != unit:
            raise PlotError(f"{path}:{number}: unit {record['unit']}, expected {unit}")
        try:
            value = float(record["value"])
        except ValueError:
            raise PlotError(f"{path}:{number}: value is not a number: {record['value']}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: value is not finite")
        corner, index = match[1], int(match[2])
        if index in found[corner]:
            raise PlotError(f"{path}:{number}: {corner} sample {index} twice")
        found[corner][index] = value

    samples = {}
    for corner, values in found.items():
        if sorted(values) != list(range(1, count + 1)):
            raise PlotError(f"{path}: {len(values)} samples of {row} at {corner}, expected 1 to {count}")
        samples[corner] = np.array([values[index] for index in range(1, count + 1)])
    return samples


def read_config(config):
    """Tables of a signoff configuration and of the files it includes."""
    tables = []
    pending = [config]
    while pending:
        path = os.path.join(ROOT, pending.pop())
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PlotError(f"cannot read {path}: {error}") from error
        included = table.get("include", [])
        pending += [included] if isinstance(included, str) else included
        tables.append(table)
    return tables


def config_entry(tables, kind, name):
    """The one [[kind]] entry of that name."""
    entries = [entry for table in tables for entry in table.get(kind, []) if entry.get("name") == name]
    if len(entries) != 1:
        raise PlotError(f"{len(entries)} {kind} entries named {name}, expected one")
    return entries[0]


def spec_limits(tables, row):
    entry = config_entry(tables, "spec", row)
    return entry.get("min"), entry.get("max")


def corner_supply(tables, corner):
    supply = config_entry(tables, "corner", corner).get("vdd")
    if not isinstance(supply, (int, float)) or not supply > 0:
        raise PlotError(f"corner {corner} has no supply voltage")
    return float(supply)


# Measures

def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log scales inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise PlotError(f"{at} Hz lies outside the sweep from {frequency[0]} to {frequency[-1]} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def spectrum_dbfs(bits, rate):
    """Hann spectrum of a 0/1 bitstream, in dB against the peak bin of a full-scale sine, without DC."""
    count = len(bits)
    power = power_bins(bits)
    full_scale = 0.5 * np.sin(2 * math.pi * (count // 8) * np.arange(count) / count)
    reference = float(np.max(power_bins(full_scale)))
    frequency = np.arange(len(power)) * rate / count
    return frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / reference)


def transfer_error_pct(fractions, ones, count):
    """Density of ones less the input, both in % of full scale."""
    return 100 * (np.asarray(ones, dtype=float) / count - np.asarray(fractions, dtype=float))


# Runs

def simulate(bench, out, corners, samples=None, cores=2, at=None, rows_judged=True):
    """Run a bench with signoff into build/plots/out and return its runs' folder.

    signoff sim exits with 1 when a row misses. With rows_judged=False a run at a condition that
    some rows do not hold (PTAT mode for the flat-mode rows) may exit with 1; the caller then reads
    every figure that it draws from the runs' logs, which fails on a missing or garbled log.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(cores),
               "--out", f"{OUT}/{out}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    if at is not None:
        command += ["--at", at]
    print(f"plots: {' '.join(command)}", flush=True)
    started = time.time()
    try:
        result = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise PlotError(f"cannot run signoff: {error}") from error
    if result.returncode != 0 and (rows_judged or result.returncode != 1):
        raise PlotError(f"{bench} run exited with {result.returncode}")
    print(f"plots: {bench} took {time.time() - started:.0f} s", flush=True)
    return os.path.join(ROOT, OUT, out, "spec")


def read_pulse(path, tables, corner):
    """DAC pulse of a dac_pulse record, timed from the enable's rising edge as the model takes it."""
    return circuit.pulse_of(read_wrdata(path), corner_supply(tables, corner))


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 9, "legend.fontsize": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(plt, figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"plots: wrote doc/{name}, {os.path.getsize(path) // 1024} kB", flush=True)


def draw_pulse(plt, tables, spec):
    """DAC pulse after the enable edge at three corners, from the dac_pulse runs in build/plots/sim."""
    figure, (whole, start) = plt.subplots(1, 2, figsize=SIZE_IN, gridspec_kw={"width_ratios": [2, 1]}, sharey=True)
    for corner in CORNERS:
        pulse = read_pulse(os.path.join(spec, "dac_pulse", corner, "dac_pulse.txt"), tables, corner)
        print(f"pulse_enable: {corner} flat top {1e6 * pulse.level:.4f} uA, charge {1e9 * pulse.charge:.4f} nC")
        label = f"{corner}, {1e6 * pulse.level:.2f} uA"
        for axes in (whole, start):
            axes.plot(1e6 * pulse.time, 1e6 * pulse.current, color=COLORS[corner], linewidth=1, label=label)
    whole.set_xlim(0, 1e6 * pulse.time[-1])
    start.set_xlim(0, 30)
    whole.set_xlabel("time after enable (us)")
    start.set_xlabel("time after enable (us)")
    start.set_title("first 30 us")
    whole.set_ylabel("pulse current (uA)")
    whole.set_title("DAC pulse, enabled at t = 0")
    whole.legend(loc="lower center", title="flat top")
    figure.tight_layout()
    save(plt, figure, "pulse_enable.png")


def draw_mismatch(plt, tables, spec):
    """Pulse current of 30 mismatch samples at three corners, from build/plots/mismatch."""
    low, high = spec_limits(tables, MISMATCH_ROW)
    if low is None or high is None:
        raise PlotError(f"{MISMATCH_ROW} has no window")
    samples = read_samples(os.path.join(spec, "values.csv"), MISMATCH_ROW, CORNERS, SAMPLES, "uA")
    # bin the samples inside the window and a little beyond
    figure, axes = plt.subplots(figsize=SIZE_IN)
    margin = 0.1 * (high - low)
    bins = np.arange(low - margin, high + margin + 1e-9, 0.01)
    for corner in CORNERS:
        values = samples[corner]
        print(f"pulse_mismatch: {corner} {values.min():.4f} to {values.max():.4f} uA, "
              f"mean {values.mean():.4f} uA, sigma {values.std(ddof=1):.4f} uA")
        label = f"{corner}, mean {values.mean():.3f} uA, sigma {values.std(ddof=1):.3f} uA"
        axes.hist(values, bins=bins, color=COLORS[corner], alpha=0.8, label=label)
    for limit in (low, high):
        axes.axvline(limit, color="tab:orange", linestyle="--", linewidth=1.2)
        axes.annotate(f"{limit:g} uA", (limit, 1), xycoords=("data", "axes fraction"), xytext=(3, -12),
                      textcoords="offset points", color="tab:orange")
    axes.set_xlim(bins[0], bins[-1])
    axes.set_ylim(0, 1.6 * axes.get_ylim()[1])
    axes.set_xlabel("pulse current (uA)")
    axes.set_ylabel("samples per 0.01 uA bin")
    axes.set_title(f"Pulse current, {SAMPLES} mismatch samples per corner")
    axes.legend(loc="upper center")
    figure.tight_layout()
    save(plt, figure, "pulse_mismatch.png")


def draw_noise(plt, tables, spec):
    """DAC output current noise at three corners, from the dac_noise runs in build/plots/noise."""
    from matplotlib import ticker

    _, limit = spec_limits(tables, NOISE_ROW)
    if limit is None:
        raise PlotError(f"{NOISE_ROW} has no max")
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        frequency, density = noise.read_record(os.path.join(spec, "dac_noise", corner, "dac_noise.txt"))
        at_1hz = 1e12 * density_at(frequency, density, 1.0)
        print(f"dac_noise: {corner} {at_1hz:.2f} pA/sqrt(Hz) at 1 Hz")
        axes.loglog(frequency, 1e12 * density, color=COLORS[corner], linewidth=1.2,
                    label=f"{corner}, {at_1hz:.1f} {DENSITY_UNIT} at 1 Hz")
    axes.plot([1.0], [limit], marker="v", markersize=9, color="tab:orange", linestyle="none",
              label=f"limit, {limit:g} {DENSITY_UNIT} at 1 Hz")

    # label the decades in plain numbers
    axes.set_yticks([50, 100, 200, 500, 1000])
    axes.set_ylim(50, 1000)
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"output current noise ({DENSITY_UNIT})")
    axes.set_title("DAC output current noise, core enabled")
    axes.legend(loc="upper right")
    figure.tight_layout()
    save(plt, figure, "dac_noise.png")


def gain_drift(figures):
    """Temperatures in C, pulse currents in uA and their change from 27 C in %, of a dac_tc log."""
    try:
        currents = np.array([figures[f"pulse_current_{celsius}c_ua"] for celsius in TC_TEMPS_C], dtype=float)
    except KeyError as error:
        raise PlotError(f"the temperature run prints no {error.args[0]}") from None
    if not np.all(currents > 0):
        raise PlotError("a pulse current of the temperature run is not positive")
    nominal = currents[TC_TEMPS_C.index(27)]
    return np.array(TC_TEMPS_C, dtype=float), currents, 100 * (currents / nominal - 1)


def draw_gain_drift(plt, runs):
    """Pulse current against temperature in both modes at three corners, from build/plots/tc_*."""
    figure, (level, change) = plt.subplots(1, 2, figsize=SIZE_IN)
    for mode, condition, style in MODES:
        for corner in CORNERS:
            folder = f"{corner}_{condition.replace('=', '_')}.0"
            temps, currents, change_pct = gain_drift(read_figures(os.path.join(runs[condition], "dac_tc", folder,
                                                                                "run.log")))
            slope = 1e4 * (change_pct[-1] - change_pct[0]) / (temps[-1] - temps[0])
            print(f"gain_drift: {mode} {corner} {', '.join(f'{value:.4f}' for value in currents)} uA, "
                  f"{slope:+.0f} ppm/K from 0 to 70 C")
            level.plot(temps, currents, style, marker="o", markersize=4, color=COLORS[corner],
                       label=f"{corner}, {mode}")
            change.plot(temps, change_pct, style, marker="o", markersize=4, color=COLORS[corner],
                        label=f"{slope:+.0f} ppm/K")
    for axes in (level, change):
        axes.set_xlabel("temperature (C)")
        axes.set_xticks(TC_TEMPS_C)
    level.set_ylabel("pulse current (uA)")
    level.set_title("Pulse current")
    change.set_ylabel("change from 27 C (%)")
    change.set_title("Gain drift")
    level.legend(loc="upper left", fontsize=7)
    change.legend(loc="upper left", fontsize=7, title="0 to 70 C")
    figure.tight_layout()
    save(plt, figure, "gain_drift.png")


def model_inputs(tables, folder):
    """The tt pulse, offset and noise fits exactly as the model bench builds them."""
    pulse = read_pulse(os.path.join(folder, "dac_pulse.txt"), tables, "tt")
    dac_noise = noise.fit(*noise.read_record(os.path.join(folder, "dac_noise.txt")))
    threshold_noise = noise.fit(*noise.read_record(os.path.join(folder, "comparator_noise.txt")))
    logged = read_figures(os.path.join(folder, "command.log"))
    for name in ["offset_mv", "decision_noise_uv"] + list(CHECKED):
        if name not in logged:
            raise PlotError(f"{folder}/command.log has no {name}")
    return pulse, 1e-3 * logged["offset_mv"], dac_noise, threshold_noise, logged


def agree(logged, name, value):
    """Fail unless a recomputed figure matches the one the model bench printed."""
    if abs(value - logged[name]) > CHECKED[name]:
        raise PlotError(f"{name} recomputed as {value:.6g}, the model bench printed {logged[name]:.6g}")


def draw_spectrum(plt, pulse, offset, dac_noise, threshold_noise, logged):
    """Model bitstream spectrum at tt, from the model run in build/plots/model."""
    loop = Loop.of_cell(pulse, FS_HZ, Cell(), offset)
    scale = loop.full_scale

    # sine input for every seed, the worst of which the model bench prints
    print(f"model_spectrum: running the loop with {len(SEEDS)} noise seeds", flush=True)
    decision_noise_v = 1e-6 * logged["decision_noise_uv"]
    runs = []
    for seed in SEEDS:
        plain, total = sine_records(loop, scale, dac_noise, threshold_noise, decision_noise_v, seed)
        plain_db = sndr(plain, FS_HZ, SIGNAL_HZ, BAND_HZ)["sndr_db"]
        total_db = sndr(total, FS_HZ, SIGNAL_HZ, BAND_HZ)["sndr_db"]
        runs.append((plain_db, total_db, seed, plain, total))
    plain_db, _, plain_seed, plain, _ = min(runs, key=lambda run: run[0])
    _, total_db, total_seed, _, total = min(runs, key=lambda run: run[1])
    print(f"model_spectrum: sndr_db {plain_db:.4f} (seed {plain_seed}), "
          f"sndr_total_db {total_db:.4f} (seed {total_seed})")
    agree(logged, "sndr_db", plain_db)
    agree(logged, "sndr_total_db", total_db)

    # draw the total behind the locked DAC-noise case
    figure, axes = plt.subplots(figsize=SIZE_IN)
    frequency, level = spectrum_dbfs(total, FS_HZ)
    axes.semilogx(frequency, level, color="0.7", linewidth=0.5, label=f"DAC and comparator noise, SNDR {total_db:.1f} dB")
    frequency, level = spectrum_dbfs(plain, FS_HZ)
    axes.semilogx(frequency, level, color="tab:blue", linewidth=0.5, label=f"DAC noise, SNDR {plain_db:.1f} dB")
    axes.axvline(BAND_HZ, color="tab:orange", linestyle="--", linewidth=1.2, label=f"band edge {BAND_HZ:g} Hz")
    axes.set_xlim(frequency[0], FS_HZ / 2)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann, 2^18 points)")
    axes.set_title(f"Model bitstream at tt, {SIGNAL_HZ:g} Hz sine at half scale, worst of {len(SEEDS)} seeds")
    axes.legend(loc="upper center", bbox_to_anchor=(0.6, 1))
    figure.tight_layout()
    save(plt, figure, "model_spectrum.png")


def draw_transfer(plt, pulse, offset, logged):
    """Noise-free DC transfer of the model at OSR 16 and OSR 512 with the tt pulse."""
    figure, panels = plt.subplots(1, 2, figsize=SIZE_IN)
    for axes, fs, name, zoom in ((panels[0], OSR16_HZ, "deadzone_osr16_pct", None),
                                 (panels[1], FS_HZ, "deadzone_osr512_pct", (45, 55))):
        osr = int(round(fs / (2 * BAND_HZ)))
        print(f"dc_transfer: noise-free transfer at OSR {osr}, fs {fs} Hz", flush=True)
        fractions, ones = dc_transfer(Loop.of_cell(pulse, fs, Cell(), offset))
        widest = widest_flat_step(fractions, ones)
        agree(logged, name, widest["width_pct"])
        print(f"dc_transfer: OSR {osr} widest step {widest['width_pct']:.4f} % of full scale, "
              f"from {100 * widest['from_fs']:.2f} to {100 * widest['to_fs']:.2f} %")
        axes.plot(100 * fractions, transfer_error_pct(fractions, ones, COUNT_CYCLES), color="tab:blue", linewidth=0.8)
        axes.axvspan(100 * widest["from_fs"], 100 * widest["to_fs"], color="tab:orange", alpha=0.3,
                     label=f"widest step {widest['width_pct']:.2f} %")
        # zoom in far enough for the narrow zone to show
        if zoom:
            axes.set_xlim(*zoom)
            inside = (100 * fractions >= zoom[0]) & (100 * fractions <= zoom[1])
            error = transfer_error_pct(fractions[inside], ones[inside], COUNT_CYCLES)
            span = max(np.max(np.abs(error)), 0.05)
            axes.set_ylim(-1.3 * span, 1.3 * span)
        else:
            axes.set_xlim(0, 100)
        axes.set_title(f"OSR {osr}, fs = {fs} Hz")
        axes.set_xlabel("input (% of full scale)")
        axes.legend(loc="upper right")
    panels[0].set_ylabel("density less input (% of full scale)")
    figure.tight_layout()
    save(plt, figure, "dc_transfer.png")


def allan_curve(pulse, offset, dac_noise, threshold_noise, logged):
    """Allan deviation at ALLAN_TAUS_S of the model bench's drift records, in pA."""
    found = drift_figures(pulse, offset, dac_noise, threshold_noise, 1e-6 * logged["decision_noise_uv"],
                          taus=ALLAN_TAUS_S, record_s=ALLAN_RECORD_S)
    for name in ("allan_1s_pa", "allan_10s_pa", "allan_100s_pa"):
        agree(logged, name, found[name])
    return ALLAN_TAUS_S, [found[f"allan_{tau:g}s_pa"] for tau in ALLAN_TAUS_S]


def draw_allan(plt, curves, name="allan_deviation.png"):
    """Allan deviation of the readings against tau, one curve for each label."""
    from matplotlib import ticker

    if not curves:
        raise PlotError("no Allan deviation curve to draw")
    checked = {}
    for label, (taus, deviations) in curves.items():
        taus = np.asarray(taus, dtype=float)
        deviations = np.asarray(deviations, dtype=float)
        if taus.ndim != 1 or taus.shape != deviations.shape or len(taus) < 2:
            raise PlotError(f"{label}: needs at least two taus with one deviation each")
        if not (np.all(np.isfinite(taus)) and np.all(np.isfinite(deviations))):
            raise PlotError(f"{label}: taus and deviations must be finite")
        if np.any(taus <= 0) or np.any(deviations <= 0) or np.any(np.diff(taus) <= 0):
            raise PlotError(f"{label}: taus must rise and both must be positive on log axes")
        checked[label] = taus, deviations

    figure, axes = plt.subplots(figsize=SIZE_IN)
    for label, (taus, deviations) in checked.items():
        print(f"allan_deviation: {label} {deviations[0]:.2f} pA at {taus[0]:g} s, "
              f"{deviations[-1]:.2f} pA at {taus[-1]:g} s")
        axes.loglog(taus, deviations, marker="o", markersize=4, linewidth=1.2, label=label)

    # label both axes in plain numbers
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 3.0, 5.0)))
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("tau (s)")
    axes.set_ylabel("Allan deviation (pA)")
    axes.set_title("Allan deviation of the 2 Hz readings")
    axes.legend(loc="upper right")
    figure.tight_layout()
    save(plt, figure, name)


def main():
    started = time.time()
    try:
        plt = pyplot()
    except ImportError as error:
        print(f"plots: matplotlib is missing ({error}), run make plots", file=sys.stderr)
        return 1
    only = sys.argv[1:] == ["gain_drift"]
    if sys.argv[1:] and not only:
        print("plots: the one plot that can be drawn alone is gain_drift", file=sys.stderr)
        return 1
    try:
        # pulse current against temperature in both modes
        runs = {condition: simulate("dac_tc", f"tc_{condition.replace('=', '_')}", CORNERS, samples=0, at=condition,
                                    rows_judged=False)
                for _, condition, _ in MODES}
        draw_gain_drift(plt, runs)
        if only:
            print(f"plots: done in {time.time() - started:.0f} s")
            return 0

        # run the benches, shortest first
        tables = read_config(CONFIG)
        sim = simulate("dac_pulse", "sim", CORNERS, samples=0)
        noise_runs = simulate("dac_noise", "noise", CORNERS)
        model_runs = simulate("model", "model", ["tt"], cores=1)
        mismatch = simulate("dac_pulse", "mismatch", CORNERS, samples=SAMPLES)

        # draw from the fresh runs
        draw_pulse(plt, tables, sim)
        draw_mismatch(plt, tables, mismatch)
        draw_noise(plt, tables, noise_runs)
        inputs = model_inputs(tables, os.path.join(model_runs, "model", "tt"))
        pulse, offset, dac_noise, threshold_noise, logged = inputs
        draw_spectrum(plt, pulse, offset, dac_noise, threshold_noise, logged)
        draw_transfer(plt, pulse, offset, logged)

        # Allan deviation at both ends of the Vref range
        curves = {}
        for label, folder in ALLAN_RUNS:
            inputs = model_inputs(tables, os.path.join(model_runs, "model", folder))
            curves[label] = allan_curve(*inputs)
        draw_allan(plt, curves)
    except FAILURES as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
