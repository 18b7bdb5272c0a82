"""Model figures of the modulator"""

import numpy as np

from model.modulator import Loop, short_density
from model.pulse import Cell
from model.spectrum import largest_tone, sndr
from model.transfer import COUNT_CYCLES, dc_transfer, dead_zone, end_bands, flat_steps, widest_flat_step

FS_HZ = 1024
OSR16_HZ = 32
BAND_HZ = 1.0
SIGNAL_HZ = 0.125
RECORD_CYCLES = 2**18
SEED = 1
SEEDS = tuple(range(1, 9))

# offsets of the threshold and decision noise seeds from the DAC noise seed
THRESHOLD_SEED = 100
DECISION_SEED = 200

# plateaus of the noise-free transfer whose edges are searched for idle tones
TONE_DENSITIES = (1 / 4, 1 / 3, 1 / 2, 2 / 3, 3 / 4)
TONE_POINTS = 8


def figures(pulse, offset_v, dac_noise, threshold_noise, fs=FS_HZ, cell=None, input_scale=None, seeds=SEEDS,
            decision_noise_v=0.0):
    """Figures of the loop with the given pulse, comparator offset and noise spectra.

    The input is input_scale / 2 + input_scale / 4 sin(2 pi 0.125 t), with input_scale the
    loop's own full scale unless given. SNDR is taken with every noise seed, and the worst is
    the figure. decision_noise_v is the rms of white threshold noise that each decision adds
    to the comparator's .noise.
    """
    if dac_noise is None or threshold_noise is None:
        raise ValueError("the figures need both the DAC and the comparator noise spectra")
    if not seeds:
        raise ValueError("the figures need at least one noise seed")
    cell = cell or Cell()
    loop = Loop.of_cell(pulse, fs, cell, offset_v)
    scale = loop.full_scale if input_scale is None else input_scale

    # sine input with DAC noise, then with the comparator noise as well, for every seed
    plain, total = [], []
    for seed in seeds:
        plain_bits, total_bits = sine_records(loop, scale, dac_noise, threshold_noise, decision_noise_v, seed)
        plain.append(sndr(plain_bits, fs, SIGNAL_HZ, BAND_HZ))
        total.append(sndr(total_bits, fs, SIGNAL_HZ, BAND_HZ))
    plain_db = np.array([run["sndr_db"] for run in plain])
    total_db = np.array([run["sndr_db"] for run in total])

    # noise-free transfer at OSR 512 and OSR 16
    fractions, ones = dc_transfer(loop)
    zone = widest_flat_step(fractions, ones)
    bands = end_bands(fractions, ones)
    zone_osr16 = dead_zone(pulse, OSR16_HZ, cell, offset_v)

    # idle tones beside the plateau edges
    inputs = tone_inputs(fractions, ones)
    tones_plain = idle_tones(loop, inputs, None, seeds[0])
    tones_dithered = idle_tones(loop, inputs, dac_noise, seeds[0])

    return {
        "sndr_db": float(plain_db.min()),
        "sndr_total_db": float(total_db.min()),
        "sndr_db_mean": float(plain_db.mean()),
        "sndr_db_spread": float(np.ptp(plain_db)),
        "sndr_total_db_mean": float(total_db.mean()),
        "sndr_total_db_spread": float(np.ptp(total_db)),
        "noise_seeds": len(seeds),
        "decision_noise_uv": 1e6 * decision_noise_v,
        "input_peak_fs": 0.75 * scale / loop.full_scale,
        "record_cycles": plain[0]["record_cycles"],
        "window": plain[0]["window"],
        "deadzone_osr16_pct": zone_osr16["width_pct"],
        "deadzone_osr512_pct": zone["width_pct"],
        "offset_band_low_pct": bands["low_pct"],
        "offset_band_high_pct": bands["high_pct"],
        "idle_tone_plain_dbfs": max(tone["tone_dbfs"] for tone in tones_plain),
        "idle_tone_dithered_dbfs": max(tone["tone_dbfs"] for tone in tones_dithered),
        "fs_hz": fs,
        "full_scale_ua": 1e6 * loop.full_scale,
        "pulse_charge_nc": 1e9 * loop.charge,
    }


def sine_records(loop, scale, dac_noise, threshold_noise, decision_noise_v, seed):
    """Settled bits of one noise seed at the sine input, with DAC noise alone and with all noise."""
    skip = loop.settle_cycles()
    cycles = skip + RECORD_CYCLES
    drive = loop.sine_drive(scale / 2, scale / 4, SIGNAL_HZ, cycles)
    errors = loop.dac_errors(dac_noise, cycles, seed)
    thresholds = loop.threshold_noise(threshold_noise, cycles, seed + THRESHOLD_SEED)
    thresholds = thresholds + loop.decision_noise(decision_noise_v, cycles, seed + DECISION_SEED)
    _, plain = loop.run_series(drive, errors=errors, keep_bits=True)
    _, total = loop.run_series(drive, errors=errors, thresholds=thresholds, keep_bits=True)
    return plain[skip:], total[skip:]


def tone_inputs(fractions, ones, densities=TONE_DENSITIES, points=TONE_POINTS):
    """DC inputs, as fractions of full scale, across the input step beyond each plateau edge.

    The leak locks the loop onto a plateau at every rational density. Close outside the
    plateau of p/q the pattern slips once in many cycles, which puts its tones in the band,
    so inputs are spread over the first input step on either side of the plateau.
    """
    firsts, lasts = flat_steps(fractions, ones)
    step = fractions[1] - fractions[0]
    offsets = step * np.arange(1, points + 1) / points
    inputs = []
    for density in densities:
        target = density * COUNT_CYCLES
        nearest = int(np.argmin(np.abs(ones[firsts] - target) - 1e-9 * (lasts - firsts)))
        inputs.extend(fractions[firsts[nearest]] - offsets[::-1])
        inputs.extend(fractions[lasts[nearest]] + offsets)
    return np.clip(inputs, 0.0, 1.0)


def idle_tones(loop, inputs, dac_noise, seed=SEED):
    """Largest in-band tone of a 2^18 cycle record at each DC input (a fraction of full scale).

    Every input sees the same DAC noise series.
    """
    skip = loop.settle_cycles()
    cycles = skip + RECORD_CYCLES
    errors = loop.dac_errors(dac_noise, cycles, seed)
    _, bits = loop.run_inputs(np.asarray(inputs) * loop.full_scale, cycles, errors=errors, keep_bits=True)
    found = []
    for index, fraction in enumerate(inputs):
        tone = largest_tone(bits[skip:, index], 1 / loop.period, 1.0, BAND_HZ)
        tone["input_fs"] = float(fraction)
        found.append(tone)
    return found


def short_run(pulse, current, skip, count, offset_v=0.0, fs=FS_HZ, cell=None):
    """Noise-free density over count cycles after skip cycles from v = 0 at a constant input."""
    loop = Loop.of_cell(pulse, fs, cell or Cell(), offset_v)
    return short_density(loop, current, skip, count)
