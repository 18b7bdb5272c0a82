"""Inputs outside the loop's range, and the decimator's flags for them

The loop holds the electrode only while 0 < Iin < Q fs. Beyond either end every bit is one (or
zero), and the decimator flags a word over (or under) range when one of its two frames or the frame
before them held no zero (or no one), as model.reading.range_flags does. Two figures follow:

- where each flag first rises, scanning the input outwards from inside the range: the leak through
  Rct at the comparator's offset moves the loop's real ends away from Q fs and 0, so a flag can
  rise just inside either end or just beyond it;
- the error of the first unflagged word after an excursion, against the settled words before it,
  which shows whether the loop's repayment of the lost charge still biases a word that the flags
  pass.
"""

import numpy as np

from model.figures import DECISION_SEED, FS_HZ, SEED, THRESHOLD_SEED
from model.modulator import Loop
from model.pulse import Cell
from model.reading import DECIMATION, WORD_FULL_SCALE, range_flags, sinc2_words

# threshold scan: inputs from SCAN_SPAN_A inside each end to SCAN_SPAN_A beyond it, every SCAN_STEP_A,
# each judged on FLAG_WORDS words after the loop has settled
SCAN_SPAN_A = 5e-9
SCAN_STEP_A = 0.01e-9
FLAG_WORDS = 35

# excursions from a settled in-range input, in parts of the corner's full scale (1.25 is 1.2 uA at
# tt), entering and leaving at these phases of a frame
IN_RANGE_FS = 0.3
EXCURSIONS_FS = {"over": 1.25, "under": -0.2}
EXCURSION_FRAMES = 4
LEAVE_PHASES = (0, DECIMATION // 2, DECIMATION - 1)
BEFORE_FRAMES = 8
AFTER_FRAMES = 8
# settled words before an excursion that set the reference: the first word after reset is dropped
# by sinc2_words, and the next is left out as well
REFERENCE_FROM = 1


class RangeError(Exception):
    pass


def _noise(loop, cycles, dac_noise, threshold_noise, decision_noise_v, seed):
    """DAC errors and thresholds of one seed, drawn as the SNDR figures draw them."""
    errors = loop.dac_errors(dac_noise, cycles, seed)
    thresholds = loop.threshold_noise(threshold_noise, cycles, seed + THRESHOLD_SEED)
    thresholds = thresholds + loop.decision_noise(decision_noise_v, cycles, seed + DECISION_SEED)
    return errors, thresholds


def flag_thresholds(loop, errors=None, thresholds=None, span=SCAN_SPAN_A, step=SCAN_STEP_A, words=FLAG_WORDS):
    """Inputs at which the over- and under-range flags first rise, scanning outwards.

    The inputs from span inside each end to span beyond it run side by side from rest, sharing
    one noise series, and each is judged on the given number of words after the loop settles. The
    over-range threshold is the lowest input of the scan whose words carry an over-range flag,
    given as its distance above Q fs; the under-range one the highest input with an under-range
    flag, given as its distance below zero. Both are in amperes, positive beyond the end and
    negative inside the range. A flag that never rises within the scan, or one that stands at the
    scan's inner end already, is an error.
    """
    skip = loop.settle_cycles()
    cycles = skip + (words + 1) * DECIMATION
    distances = np.arange(-round(span / step), round(span / step) + 1) * step
    found = {}
    for name, currents, which in (("over", loop.full_scale + distances, 0), ("under", -distances, 1)):
        _, bits = loop.run_inputs(currents, cycles, errors=errors, thresholds=thresholds, keep_bits=True)
        flagged = np.array([range_flags(bits[skip:, index])[which].any() for index in range(len(distances))])
        if not flagged.any():
            raise RangeError(f"no {name}-range flag within {span * 1e9:g} nA of the end")
        first = int(np.argmax(flagged))
        if first == 0:
            raise RangeError(f"the {name}-range flag stands {span * 1e9:g} nA inside the end already")
        found[name] = float(distances[first])
    return found


def excursion_error(loop, current, phase, errors=None, thresholds=None):
    """Error of the first unflagged word after an excursion, in parts of full scale.

    The loop settles at IN_RANGE_FS of full scale, runs BEFORE_FRAMES frames there from the
    decimator's reset, steps to current at the given phase of the next frame for EXCURSION_FRAMES
    frames, and comes back at the same phase for AFTER_FRAMES frames. The reference is the mean of
    the settled words before the excursion, and the word judged is the first unflagged one after
    the first flagged one. Returns the error and the count of flagged words.
    """
    skip = loop.settle_cycles()
    start = skip + BEFORE_FRAMES * DECIMATION + phase
    stop = start + EXCURSION_FRAMES * DECIMATION
    cycles = skip + (BEFORE_FRAMES + EXCURSION_FRAMES + AFTER_FRAMES) * DECIMATION
    inputs = np.full(cycles, IN_RANGE_FS * loop.full_scale)
    inputs[start:stop] = current
    _, bits = loop.run_series(loop.constant_drive(inputs), errors=errors, thresholds=thresholds, keep_bits=True)
    bits = bits[skip:]
    words = sinc2_words(bits)
    over, under = range_flags(bits)
    flagged = over | under

    # word k of sinc2_words closes frame k + 1; the last before the excursion closes frame BEFORE_FRAMES - 1
    before = words[REFERENCE_FROM : BEFORE_FRAMES - 1]
    if flagged[: BEFORE_FRAMES - 1].any():
        raise RangeError(f"a word before the excursion to {current * 1e6:g} uA is flagged")
    if not flagged.any():
        raise RangeError(f"no word of the excursion to {current * 1e6:g} uA is flagged")
    first = int(np.argmax(flagged))
    clear = np.nonzero(~flagged[first:])[0]
    if len(clear) == 0:
        raise RangeError(f"no unflagged word after the excursion to {current * 1e6:g} uA")
    after = first + int(clear[0])
    return float((words[after] - before.mean()) / WORD_FULL_SCALE), int(flagged.sum())


def worst_excursion(loop, current, phases=LEAVE_PHASES, errors=None, thresholds=None):
    """The largest first-unflagged-word error over the phases, signed, with its phase."""
    results = [(*excursion_error(loop, current, phase, errors, thresholds), phase) for phase in phases]
    return max(results, key=lambda result: abs(result[0]))


def range_figures(pulse, offset_v, dac_noise, threshold_noise, decision_noise_v, fs=FS_HZ, cell=None, seed=SEED):
    """Flag thresholds and excursion errors of the loop with one seed of its noise, in nA and in
    percent of full scale; excursion_word_error_pct is the larger error of the two excursions."""
    if dac_noise is None or threshold_noise is None:
        raise ValueError("the range figures need both the DAC and the comparator noise spectra")
    loop = Loop.of_cell(pulse, fs, cell or Cell(), offset_v)
    skip = loop.settle_cycles()
    longest = skip + max((FLAG_WORDS + 1), BEFORE_FRAMES + EXCURSION_FRAMES + AFTER_FRAMES) * DECIMATION
    errors, thresholds = _noise(loop, longest, dac_noise, threshold_noise, decision_noise_v, seed)

    found = flag_thresholds(loop, errors, thresholds)
    figures = {"over_flag_beyond_na": 1e9 * found["over"], "under_flag_beyond_na": 1e9 * found["under"]}
    for name, fraction in EXCURSIONS_FS.items():
        current = fraction * loop.full_scale
        error, flagged, phase = worst_excursion(loop, current, errors=errors, thresholds=thresholds)
        figures[f"{name}_first_word_error_pct"] = 100 * error
        figures[f"{name}_flagged_words"] = flagged
        figures[f"{name}_worst_phase"] = phase
    figures["excursion_word_error_pct"] = max(abs(figures[f"{name}_first_word_error_pct"]) for name in EXCURSIONS_FS)
    return figures
