"""Drift and noise of decimated readings"""

import math

import numpy as np

from model.figures import DECISION_SEED, FS_HZ, THRESHOLD_SEED
from model.modulator import Loop
from model.noise import Psd
from model.pulse import Cell

DECIMATION = 512
WORD_FULL_SCALE = DECIMATION**2
UNSETTLED_WORDS = 1

BAND_LOW_HZ = 1e-3
BAND_HIGH_HZ = 1.0
ALLAN_TAUS_S = (1, 10, 100)
DRIFT_CURRENT_A = 0.3e-6
DRIFT_SEEDS = tuple(range(1, 17))

# record length in units of the longest tau
RECORD_TAUS = 10


class ReadingError(Exception):
    pass


def _bitstream(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ReadingError("a bitstream must be one-dimensional")
    if not np.all((bits == 0) | (bits == 1)):
        raise ReadingError("a bitstream holds only zeros and ones")
    return bits.astype(np.int64)


def _series(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ReadingError(f"{name} must be a non-empty one-dimensional series")
    if not np.all(np.isfinite(values)):
        raise ReadingError(f"{name} is not finite")
    return values


def _rate(rate):
    try:
        rate = float(rate)
    except (TypeError, ValueError):
        raise ReadingError(f"rate {rate!r} is not a number") from None
    if not (math.isfinite(rate) and rate > 0):
        raise ReadingError(f"rate {rate} Hz is not positive")
    return rate


def sinc2_words(bits):
    """Settled words of the sinc2 decimator, the bitstream starting at its reset.

    Word k closes on bit 512 k + 511 and weighs the 1023 bits up to it 1, 2 .. 512 .. 2, 1, so
    a constant density d gives d 512^2. The word of the first frame after reset sees zeros ahead
    of the release and the decimator leaves it unflagged; it is dropped here too, so n whole
    frames give n - 1 words. Bits past the last whole frame are left out.
    """
    bits = _bitstream(bits)
    frames = len(bits) // DECIMATION
    if frames < 1 + UNSETTLED_WORDS:
        raise ReadingError(f"{len(bits)} bits hold no settled word of {DECIMATION}")

    # weigh each frame rising and falling
    frame = bits[: frames * DECIMATION].reshape(frames, DECIMATION)
    position = np.arange(DECIMATION, dtype=np.int64)
    rising = frame @ position
    falling = frame @ (DECIMATION - position)

    # join the rise of one frame to the fall of the next
    return rising[:-1] + falling[1:]


def range_flags(bits):
    """Over- and under-range flags of the words of sinc2_words, in the same order.

    A word is flagged over range when one of the two frames that it spans or the frame before
    them holds no zero, and under range when one of them holds no one: after an excursion the
    loop repays the electrode's lost charge with extra ones (or zeros), which biases the next
    word. Frames before reset count as neither, so the first settled word looks at its own two
    frames alone. Bits past the last whole frame are left out.
    """
    bits = _bitstream(bits)
    frames = len(bits) // DECIMATION
    if frames < 1 + UNSETTLED_WORDS:
        raise ReadingError(f"{len(bits)} bits hold no settled word of {DECIMATION}")
    ones = bits[: frames * DECIMATION].reshape(frames, DECIMATION).sum(axis=1)

    def judged(saturated):
        # word k closes frame k (k from 1) and looks at frames k, k - 1 and k - 2
        before = np.concatenate(([False], saturated[:-2]))
        return saturated[1:] | saturated[:-1] | before

    return judged(ones == DECIMATION), judged(ones == 0)


def readings(bits, full_scale):
    """Settled readings in amperes, one for each word."""
    if not full_scale > 0:
        raise ReadingError(f"full scale of {full_scale} A is not positive")
    return sinc2_words(bits) / WORD_FULL_SCALE * full_scale


def _samples_per_tau(tau, rate, count):
    """Samples in tau, which must be whole and at most a third of count."""
    samples = tau * rate
    m = int(round(samples))
    if m < 1 or abs(samples - m) > 1e-9 * samples:
        raise ReadingError(f"tau {tau} s is not a whole number of samples at {rate} Hz")
    if 3 * m > count:
        raise ReadingError(f"tau {tau} s is longer than a third of the {count / rate} s record")
    return m


def _check_band(count, rate, low_hz, high_hz):
    if not 0 < low_hz < high_hz < rate / 2:
        raise ReadingError(f"band from {low_hz} to {high_hz} Hz does not lie below {rate / 2} Hz")
    if count < rate / low_hz * (1 - 1e-9):
        raise ReadingError(f"record of {count / rate} s is shorter than 1 / {low_hz} Hz")


def allan_deviation(values, rate, taus):
    """Overlapping Allan deviation of a series sampled at rate, one for each tau in seconds.

    Each tau must be a whole number of samples and at most a third of the record.
    """
    values = _series(values, "series")
    rate = _rate(rate)
    if len(taus) == 0:
        raise ReadingError("no tau given")
    samples = [_samples_per_tau(tau, rate, len(values)) for tau in taus]

    # average over every run of m samples
    values = values - values.mean()
    running = np.concatenate(([0.0], np.cumsum(values)))
    deviations = []
    for m in samples:
        averages = (running[m:] - running[:-m]) / m
        steps = averages[m:] - averages[:-m]
        deviations.append(math.sqrt(0.5 * float(np.mean(steps**2))))
    return np.array(deviations)


def band_rms(values, rate, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """Rms of a series between low_hz and high_hz, from its Hann periodogram.

    The record must be at least 1 / low_hz long, so that the band starts at or above its first bin.
    """
    values = _series(values, "series")
    rate = _rate(rate)
    count = len(values)
    _check_band(count, rate, low_hz, high_hz)

    # Take the mean off before the window, which keeps it out of the bins beside DC.
    window = np.hanning(count + 1)[:-1]
    bins = np.fft.rfft((values - values.mean()) * window)
    density = 2 * np.abs(bins) ** 2 / (rate * np.sum(window**2))

    # sum the bins inside the band
    frequency = np.arange(len(density)) * rate / count
    inside = (frequency >= low_hz * (1 - 1e-9)) & (frequency <= high_hz * (1 + 1e-9))
    return math.sqrt(float(np.sum(density[inside])) * rate / count)


def input_noise(bits, current, full_scale, rate, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """Input-referred rms noise in amperes between low_hz and high_hz.

    The error of each cycle is its bit times the full scale less the input current, which is
    one value or one for each cycle. A still input only sets the mean, which the band leaves out.
    """
    bits = _bitstream(bits)
    if not full_scale > 0:
        raise ReadingError(f"full scale of {full_scale} A is not positive")
    current = np.asarray(current, dtype=float)
    if current.ndim > 1 or (current.ndim == 1 and len(current) != len(bits)):
        raise ReadingError(f"input current of shape {current.shape} for {len(bits)} bits")
    return band_rms(bits * full_scale - current, rate, low_hz, high_hz)


def _still_bits(loop, drive, dac_noise, threshold_noise, decision_noise_v, seed):
    """Bits of one seed of DAC, threshold and decision noise, seeded as the SNDR figures are."""
    # Draw the noise over a power of two of cycles and run the loop over its start. A record of
    # whole frames after the settling has large prime factors, on which the FFT is ten times slower.
    cycles = 2 ** math.ceil(math.log2(len(drive)))
    errors = loop.dac_errors(dac_noise, cycles, seed)
    thresholds = loop.threshold_noise(threshold_noise, cycles, seed + THRESHOLD_SEED)
    thresholds = thresholds + loop.decision_noise(decision_noise_v, cycles, seed + DECISION_SEED)
    _, bits = loop.run_series(drive, errors=errors, thresholds=thresholds, keep_bits=True)
    return bits


def drift_figures(pulse, offset_v, dac_noise, threshold_noise, decision_noise_v, current=DRIFT_CURRENT_A, fs=FS_HZ,
                  cell=None, seeds=DRIFT_SEEDS, taus=ALLAN_TAUS_S, record_s=None, band=(BAND_LOW_HZ, BAND_HIGH_HZ)):
    """Drift and noise of the readings at a still input current, in pA.

    Every seed runs the loop with the DAC, threshold and decision noise, and again with the
    white parts of both spectra alone. The white runs draw the same random numbers, so they
    differ from the full runs by the 1/f parts only. Allan and band variances are averaged
    over the seeds before the square root. Unless record_s is given, the record is RECORD_TAUS
    times the longest tau and at least one period of the band's low edge.
    """
    if dac_noise is None or threshold_noise is None:
        raise ValueError("the drift figures need both the DAC and the comparator noise spectra")
    if not seeds:
        raise ValueError("the drift figures need at least one noise seed")
    if len(taus) == 0:
        raise ValueError("the drift figures need at least one tau")
    low_hz, high_hz = band
    longest = max(taus)
    if record_s is None:
        record_s = max(RECORD_TAUS * longest, 1 / low_hz)
    loop = Loop.of_cell(pulse, fs, cell or Cell(), offset_v)
    rate = fs / DECIMATION

    # settle the loop, then run whole frames for the readings
    count = math.ceil(record_s * rate - 1e-9)
    for tau in taus:
        _samples_per_tau(tau, rate, count)
    _check_band(count * DECIMATION, fs, low_hz, high_hz)
    skip = loop.settle_cycles()
    cycles = skip + (count + UNSETTLED_WORDS) * DECIMATION
    drive = np.full(cycles, float(loop.constant_drive(current)))
    white_dac = Psd(0.0, dac_noise.exponent, dac_noise.white)
    white_threshold = Psd(0.0, threshold_noise.exponent, threshold_noise.white)

    # Run the seeds one at a time through run_series. run_inputs would share one noise series
    # across its inputs, and with a single input it is some 25 times slower.
    allan, white_allan, band_power, spread = [], [], [], []
    for seed in seeds:
        bits = _still_bits(loop, drive, dac_noise, threshold_noise, decision_noise_v, seed)[skip:]
        values = readings(bits, loop.full_scale)
        allan.append(allan_deviation(values, rate, taus) ** 2)
        band_power.append(input_noise(bits, current, loop.full_scale, fs, low_hz, high_hz) ** 2)
        spread.append(float(np.var(values)))

        bits = _still_bits(loop, drive, white_dac, white_threshold, decision_noise_v, seed)[skip:]
        values = readings(bits, loop.full_scale)
        white_allan.append(allan_deviation(values, rate, [longest])[0] ** 2)

    # average the variances over the seeds
    allan = np.mean(allan, axis=0)
    found = {f"allan_{tau:g}s_pa": 1e12 * math.sqrt(variance) for tau, variance in zip(taus, allan)}
    found[f"allan_{longest:g}s_white_pa"] = 1e12 * math.sqrt(np.mean(white_allan))
    found["noise_band_pa"] = 1e12 * math.sqrt(np.mean(band_power))
    found["reading_rms_pa"] = 1e12 * math.sqrt(np.mean(spread))
    found["drift_current_ua"] = 1e6 * current
    found["drift_record_s"] = count / rate
    found["drift_seeds"] = len(seeds)
    return found
