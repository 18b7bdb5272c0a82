"""DC transfer and dead zones"""

import numpy as np

from model.modulator import Loop

STEP_FS = 1e-4
COUNT_CYCLES = 2**16


class TransferError(Exception):
    pass


def dc_transfer(loop, step_fs=STEP_FS, count_cycles=COUNT_CYCLES, settle_taus=10):
    """Ones counted over count_cycles at inputs from 0 to full scale, after settling."""
    if not 0 < step_fs <= STEP_FS:
        raise TransferError(f"input step {step_fs} of full scale is above {STEP_FS}")
    points = int(round(1 / step_fs)) + 1
    fractions = np.linspace(0.0, 1.0, points)
    skip = loop.settle_cycles(settle_taus)
    ones = loop.run_inputs(fractions * loop.full_scale, skip + count_cycles, count_from=skip)
    return fractions, ones


def flat_steps(fractions, ones):
    """Runs of consecutive inputs with the same count of ones, as (first, last) indices."""
    fractions = np.asarray(fractions, dtype=float)
    ones = np.asarray(ones)
    if len(fractions) < 2 or fractions.shape != ones.shape:
        raise TransferError("transfer needs at least two inputs with one count each")
    steps = np.diff(fractions)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-9:
        raise TransferError("inputs must rise in equal steps")
    changes = np.flatnonzero(np.diff(ones) != 0)
    firsts = np.concatenate(([0], changes + 1))
    lasts = np.concatenate((changes, [len(ones) - 1]))
    return firsts, lasts


def widest_flat_step(fractions, ones, count=COUNT_CYCLES):
    """Widest flat step, whose width is (points in the run - 1) times the input step.

    Runs of no ones and of all count ones are left out: where the offset holds the loop at either
    end, that band is no dead zone of the leak (see end_bands).
    """
    fractions = np.asarray(fractions, dtype=float)
    ones = np.asarray(ones)
    firsts, lasts = flat_steps(fractions, ones)
    inner = [(first, last) for first, last in zip(firsts, lasts) if 0 < ones[first] < count]
    if not inner:
        raise TransferError("the transfer has no flat step between no ones and all ones")
    first, last = max(inner, key=lambda run: run[1] - run[0])
    step = fractions[1] - fractions[0]
    return {
        "width_pct": round(float(100 * (last - first) * step), 6),
        "from_fs": float(fractions[first]),
        "to_fs": float(fractions[last]),
        "ones": int(ones[first]),
    }


def end_bands(fractions, ones, count=COUNT_CYCLES):
    """Widths in % of full scale of the run of no ones from the lowest input and of all ones up to
    the highest, 0 where the transfer does not start or end there."""
    fractions = np.asarray(fractions, dtype=float)
    ones = np.asarray(ones)
    firsts, lasts = flat_steps(fractions, ones)
    step = fractions[1] - fractions[0]
    low = 100 * lasts[0] * step if ones[0] == 0 else 0.0
    high = 100 * (len(ones) - 1 - firsts[-1]) * step if ones[-1] == count else 0.0
    return {"low_pct": round(float(low), 6), "high_pct": round(float(high), 6)}


def dead_zone(pulse, fs, cell=None, offset=0.0):
    """Widest dead zone of the noise-free transfer, with the pulse retimed to the clock fs."""
    fractions, ones = dc_transfer(Loop.of_cell(pulse, fs, cell, offset))
    return widest_flat_step(fractions, ones)
