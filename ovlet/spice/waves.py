import math
import numbers

import numpy as np


class WaveError(Exception):
    """A sampled wave or a decimation tolerance that cannot be used."""


def is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def reals(values, what):
    if isinstance(values, np.ndarray):
        values = values.tolist()
    if not isinstance(values, (list, tuple)) or not all(is_real(value) for value in values):
        raise WaveError(f"{what} must be a list of numbers")
    return tuple(float(value) for value in values)


def samples(times, shares):
    arrays = []
    for values, what in ((times, "times"), (shares, "shares")):
        if not (isinstance(values, np.ndarray) and values.dtype.kind in "iuf"):
            values = reals(values, f"wave {what}")
        arrays.append(np.array(values, dtype=float))
    times, shares = arrays
    if times.ndim != 1 or times.shape != shares.shape:
        raise WaveError(f"wave has {times.size} times but {shares.size} shares")
    if times.size < 2:
        raise WaveError(f"wave has {times.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(shares))):
        raise WaveError("wave holds a time or share that is not finite")
    steps = np.flatnonzero(np.diff(times) <= 0)
    if steps.size:
        k = steps[0]
        raise WaveError(f"wave times must increase, but {times[k + 1]:g} ns follows {times[k]:g} ns")
    return times, shares


def decimate(times, shares, tolerance):
    """Samples kept by Ramer-Douglas-Peucker, measured vertically, so lines between them stay within tolerance."""
    times, shares = samples(times, shares)
    if not (is_real(tolerance) and math.isfinite(tolerance) and tolerance >= 0):
        raise WaveError(f"decimation tolerance {tolerance!r} must be a finite share of at least 0")

    keep = np.zeros(times.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, times.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        slope = (shares[last] - shares[first]) / (times[last] - times[first])
        line = shares[first] + slope * (times[inner] - times[first])
        deviation = np.abs(shares[inner] - line)
        worst = int(np.argmax(deviation))
        if deviation[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return times[keep], shares[keep]
