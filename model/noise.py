"""Noise records, fits and series"""

import collections
import math

import numpy as np

MINIMUM_POINTS = 8

# S(f) = coefficient / f**exponent + white, one-sided, in unit^2/Hz
Psd = collections.namedtuple("Psd", "coefficient exponent white")


class NoiseError(Exception):
    pass


def read_record(path):
    """Frequency and density columns of an ngspice wrdata record of a .noise sweep."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if not lines:
        raise NoiseError(f"{path}: empty")

    # skip one header line of vector names
    if not any(_is_number(field) for field in lines[0][1]):
        lines = lines[1:]

    frequency = []
    density = []
    for number, fields in lines:
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, expected frequency and density")
        if not all(_is_number(field) for field in fields):
            raise NoiseError(f"{path}:{number}: field is not a finite number: {' '.join(fields)}")
        frequency.append(float(fields[0]))
        density.append(float(fields[1]))

    frequency = np.array(frequency)
    density = np.array(density)
    check(frequency, density, path)
    return frequency, density


def _is_number(field):
    try:
        return math.isfinite(float(field))
    except ValueError:
        return False


def check(frequency, density, name="noise record"):
    """Fail unless the points can be fitted."""
    if len(frequency) < MINIMUM_POINTS:
        raise NoiseError(f"{name}: {len(frequency)} points, need at least {MINIMUM_POINTS}")
    if np.any(frequency <= 0):
        raise NoiseError(f"{name}: frequency not positive")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{name}: frequency not increasing")
    if np.any(density <= 0):
        raise NoiseError(f"{name}: density not positive")


def psd(spectrum, frequency):
    frequency = np.asarray(frequency, dtype=float)
    return spectrum.coefficient / frequency**spectrum.exponent + spectrum.white


def fit(frequency, density, exponents=(0.5, 2.0)):
    """Fit S(f) = A / f**alpha + W to densities in unit/sqrt(Hz), returning Psd(A, alpha, W).

    For each alpha, A and W come from a non-negative least-squares fit of the relative error,
    and alpha is the one with the least squared log error, on a grid and then refined.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check(frequency, density)
    target = density**2

    def cost(exponent):
        coefficient, white = _levels(frequency, target, exponent)
        model = coefficient / frequency**exponent + white
        if not np.all(model > 0):
            return math.inf
        return float(np.sum(np.log(model / target) ** 2))

    # scan the exponent grid
    low, high = exponents
    grid = np.linspace(low, high, 301)
    costs = [cost(exponent) for exponent in grid]
    best = int(np.argmin(costs))

    # refine by golden section between the neighbours
    left = grid[max(best - 1, 0)]
    right = grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if cost(inner_left) <= cost(inner_right):
            right = inner_right
        else:
            left = inner_left
    exponent = (left + right) / 2
    if cost(grid[best]) < cost(exponent):
        exponent = float(grid[best])

    coefficient, white = _levels(frequency, target, exponent)
    return Psd(coefficient, float(exponent), white)


def _levels(frequency, target, exponent):
    """Non-negative A and W of the least relative error for one exponent."""
    columns = np.column_stack((frequency**-exponent, np.ones_like(frequency))) / target[:, None]
    ones = np.ones_like(frequency)

    def residual(solution):
        return float(np.sum((columns @ solution - ones) ** 2))

    solution, *_ = np.linalg.lstsq(columns, ones, rcond=None)
    if np.all(solution >= 0):
        return float(solution[0]), float(solution[1])

    # fall back to one term alone
    candidates = []
    for index in (0, 1):
        column = columns[:, index]
        single = np.zeros(2)
        single[index] = max(float(column @ ones / (column @ column)), 0.0)
        candidates.append((residual(single), single))
    single = min(candidates, key=lambda candidate: candidate[0])[1]
    return float(single[0]), float(single[1])


def series(spectrum, count, rate, seed):
    """Seeded Gaussian series at rate whose one-sided PSD is the given spectrum.

    White noise of unit variance has a one-sided PSD of 2 / rate, so each bin is scaled by
    sqrt(S(f) rate / 2). The DC bin is set to zero because A / f**alpha has no value there.
    """
    if count < 2:
        raise NoiseError(f"series of {count} samples")
    white = np.random.default_rng(seed).standard_normal(count)
    bins = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(count, 1 / rate)
    scale = np.zeros_like(frequency)
    scale[1:] = np.sqrt(psd(spectrum, frequency[1:]) * rate / 2)
    return np.fft.irfft(bins * scale, n=count)
