import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

# bump when the measuring code changes what it returns, so cached points go stale
MEASURE_VERSION = 5

FRACTIONS = (0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.98)


class MeasureError(Exception):
    pass


def crossing(time, volts, level, rising, start=None, stop=None, smooth=False):
    """First time after start that the waveform crosses level in the given sense.

    Sources are straight lines between their samples, so their crossings are
    interpolated linearly. Cell outputs bend between samples, and on fast edges a
    straight line through the two samples around the crossing was up to 0.6 ps
    off, so with smooth set the crossing is taken from a cubic spline through
    the six samples around it.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasureError("time and voltage vectors differ in shape or are too short")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time vector is not monotonic")
    if rising:
        hits = (volts[:-1] < level) & (volts[1:] >= level)
    else:
        hits = (volts[:-1] > level) & (volts[1:] <= level)
    for k in np.nonzero(hits)[0]:
        span = volts[k + 1] - volts[k]
        linear = float(time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / span)
        if (start is None or linear >= start) and (stop is None or linear <= stop):
            break
    else:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V in the window")
    if not smooth:
        return linear
    first, last = max(k - 2, 0), min(k + 4, len(time))
    window_time = time[first:last]
    if len(window_time) < 4 or np.any(np.diff(window_time) <= 0):
        return linear
    spline = CubicSpline(window_time, volts[first:last])
    low, high = time[k], time[k + 1]
    if (spline(low) - level) * (spline(high) - level) > 0:
        return linear
    return float(brentq(lambda t: spline(t) - level, low, high, xtol=1e-18))


def edge_times(time, volts, vdd, rising, fractions, start=None, stop=None, smooth=True):
    """Times at which an edge completes each fraction of the swing.

    A rising edge reaches fraction f at f*vdd, a falling one at (1-f)*vdd, so the
    times grow with f for both senses.
    """
    times = []
    for fraction in fractions:
        level = fraction * vdd if rising else (1.0 - fraction) * vdd
        times.append(crossing(time, volts, level, rising, start, stop, smooth))
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise MeasureError("crossing times are not in order; the edge is not monotonic")
    return times


def settled(time, volts, at, level, tolerance):
    """True if the waveform at time `at` lies within tolerance of level."""
    value = float(np.interp(at, time, volts))
    return abs(value - level) <= tolerance


def measure_edge(time, input_volts, output_volts, vdd, input_rising, output_rising,
                 fractions, start, stop, rail_tolerance=0.1):
    """Crossing times of an output edge from the input's 50 % crossing.

    The window opens where the input ramp starts. The output must lie within
    rail_tolerance of its starting rail there and within it of the other rail
    at stop.
    """
    t_in = crossing(time, input_volts, 0.5 * vdd, input_rising, start, stop)
    begin = 0.0 if output_rising else vdd
    end = vdd if output_rising else 0.0
    if not settled(time, output_volts, start, begin, rail_tolerance * vdd):
        raise MeasureError("output was not at its starting rail when the input edge began")
    if not settled(time, output_volts, stop, end, rail_tolerance * vdd):
        raise MeasureError("output did not reach the other rail before the window closed")
    times = edge_times(time, output_volts, vdd, output_rising, fractions, start, stop)
    return t_in, times - t_in
