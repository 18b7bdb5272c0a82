"""Bitstream spectra"""

import math

import numpy as np

WINDOW = "hann"

# Hann leakage reaches two bins either side of a tone
SIGNAL_BINS = 2
FIRST_BIN = 3
MINIMUM_PERIODS = 32


class SpectrumError(Exception):
    pass


def power_bins(record):
    """One-sided Hann spectrum scaled so that a sine of amplitude A sums to A^2 / 2."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 64:
        raise SpectrumError("record must be one-dimensional with at least 64 samples")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record is not finite")
    window = np.hanning(len(record) + 1)[:-1]
    bins = np.fft.rfft((record - record.mean()) * window)
    return 2 * np.abs(bins) ** 2 / (len(record) * np.sum(window**2))


def band_edge(count, rate, band_hz):
    edge = int(math.floor(band_hz * count / rate + 1e-9))
    if edge < FIRST_BIN + 2 * SIGNAL_BINS + 1 or edge > count // 2:
        raise SpectrumError(f"band edge {band_hz} Hz lands on bin {edge} of {count} samples")
    return edge


def sndr(record, rate, signal_hz, band_hz=1.0):
    """SNDR of a coherent record in the band from DC to band_hz."""
    count = len(record)
    periods = count * signal_hz / rate
    signal = int(round(periods))
    if abs(periods - signal) > 1e-6:
        raise SpectrumError(f"record of {count} samples holds {periods} signal periods, not a whole number")
    if signal < MINIMUM_PERIODS:
        raise SpectrumError(f"record holds {signal} signal periods, need at least {MINIMUM_PERIODS}")
    edge = band_edge(count, rate, band_hz)
    if not FIRST_BIN + SIGNAL_BINS <= signal <= edge - SIGNAL_BINS:
        raise SpectrumError(f"signal bin {signal} is not inside the band up to bin {edge}")

    # sum the signal and the rest of the band
    power = power_bins(record)
    band = np.arange(FIRST_BIN, edge + 1)
    is_signal = np.abs(band - signal) <= SIGNAL_BINS
    signal_power = float(np.sum(power[band[is_signal]]))
    noise_power = float(np.sum(power[band[~is_signal]]))
    if not noise_power > 0:
        raise SpectrumError("no noise in the band")
    return {
        "sndr_db": 10 * math.log10(signal_power / noise_power),
        "record_cycles": count,
        "window": WINDOW,
    }


def largest_tone(record, rate, full_scale=1.0, band_hz=1.0):
    """Largest tone in the band apart from DC, in dB against a sine of amplitude full_scale / 2."""
    count = len(record)
    edge = band_edge(count, rate, band_hz)
    power = power_bins(record)

    # take the peak with its leakage, keeping off the DC bins
    peak = FIRST_BIN + int(np.argmax(power[FIRST_BIN : edge + 1]))
    low = max(FIRST_BIN, peak - SIGNAL_BINS)
    tone = float(np.sum(power[low : peak + SIGNAL_BINS + 1]))
    if not tone > 0:
        raise SpectrumError("no power in the band")
    reference = (full_scale / 2) ** 2 / 2
    return {"tone_dbfs": 10 * math.log10(tone / reference), "tone_hz": peak * rate / count}
