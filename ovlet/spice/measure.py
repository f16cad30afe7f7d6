import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

# bump when the measuring code changes what it returns, so cached points go stale
MEASURE_VERSION = 7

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


def last_crossing(time, volts, level, rising, start=None, stop=None, smooth=False):
    """Last time in the window that the waveform crosses level in the given sense.

    A coupled output can cross a level several times when a neighbour pushes it
    back, and the edge is over only at its last crossing.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasureError("time and voltage vectors differ in shape or are too short")
    inside = np.ones(len(time), dtype=bool)
    if stop is not None:
        inside &= time <= stop
    last = int(np.nonzero(inside)[0][-1]) if inside.any() else 0
    if rising:
        hits = (volts[:last] < level) & (volts[1:last + 1] >= level)
    else:
        hits = (volts[:last] > level) & (volts[1:last + 1] <= level)
    found = np.nonzero(hits)[0]
    if len(found) == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V in the window")
    after = found[-1]
    if start is not None and time[after + 1] < start:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V in the window")
    return crossing(time, volts, level, rising, start=float(time[after]), stop=stop, smooth=smooth)


def edge_times(time, volts, vdd, rising, fractions, start=None, stop=None, smooth=True, last=False):
    """Times at which an edge completes each fraction of the swing.

    A rising edge reaches fraction f at f*vdd, a falling one at (1-f)*vdd, so the
    times grow with f for both senses. With last set each fraction takes its
    last crossing in the window.
    """
    times = []
    for fraction in fractions:
        level = fraction * vdd if rising else (1.0 - fraction) * vdd
        if last:
            times.append(last_crossing(time, volts, level, rising, start, stop, smooth))
        else:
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
                 fractions, start, stop, rail_tolerance=0.1, last=False, held=None):
    """Crossing times of an output edge from the input's 50 % crossing.

    The window opens where the input ramp starts. The output must lie within
    rail_tolerance of its starting rail there and within it of the other rail
    at stop. On a coupled net, where a neighbour can push the output back
    across a level, last takes each fraction's last crossing in the window.

    A neighbour that starts to move before the input edge pushes the output
    off its rail before the window opens. held, no later than start, is then
    the time before any neighbour moves: the starting rail is checked there,
    and the crossings are searched from there.
    """
    t_in = crossing(time, input_volts, 0.5 * vdd, input_rising, start, stop)
    first = 0.0 if output_rising else vdd
    end = vdd if output_rising else 0.0
    if held is None:
        held, moment = start, "when the input edge began"
    elif held > start:
        raise MeasureError("the output's state is checked after the input edge began")
    else:
        moment = "before the first neighbour moved"
    if not settled(time, output_volts, held, first, rail_tolerance * vdd):
        raise MeasureError(f"output was not at its starting rail {moment}")
    if not settled(time, output_volts, stop, end, rail_tolerance * vdd):
        raise MeasureError("output did not reach the other rail before the window closed")
    times = edge_times(time, output_volts, vdd, output_rising, fractions, held, stop, last=last)
    return t_in, times - t_in


def probe(time, reference_volts, reference_rising, outputs, vdd, start, stop, rail_tolerance=0.1):
    """Outcome of one constraint probe, as data.

    outputs maps a node name to (volts, from_level), from_level being 0 or 1.
    Each output reports its first 50 % crossing away from that level after the
    reference edge (None when it never crosses), its level at stop, its
    largest excursion from the starting rail and, once it has come within
    rail_tolerance of the other rail, how far it falls back from there (None
    when it never comes that close), all as shares of vdd. A missing
    reference edge or an output that does not start at its rail is a deck
    error and raises.
    """
    t_ref = crossing(time, reference_volts, 0.5 * vdd, reference_rising, start, stop)
    found = {}
    for node, (volts, from_level) in outputs.items():
        volts = np.asarray(volts, dtype=float)
        rail = from_level * vdd
        if not settled(time, volts, start, rail, rail_tolerance * vdd):
            raise MeasureError(f"{node} was not at its starting rail when the probe began")
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise MeasureError("too few time points in the probe window")
        excursion = float(np.max(np.abs(volts[inside] - rail))) / vdd
        away = from_level == 0
        try:
            t50 = crossing(time, volts, 0.5 * vdd, away, t_ref, stop, smooth=True)
        except MeasureError:
            t50 = None
        relapse = None
        target = (1 - from_level) * vdd
        near = (1 - rail_tolerance) * vdd if away else rail_tolerance * vdd
        try:
            arrived = crossing(time, volts, near, away, t_ref, stop)
        except MeasureError:
            arrived = None
        if arrived is not None:
            after = (time >= arrived) & (time <= stop)
            if after.sum() >= 1:
                relapse = float(np.max(np.abs(volts[after] - target))) / vdd
        found[node] = {
            "t50": t50,
            "final": float(np.interp(stop, time, volts)) / vdd,
            "excursion": excursion,
            "relapse": relapse,
        }
    return {"t_ref": t_ref, "outputs": found}


def window_integral(time, values, start, stop):
    """Integral of a sampled current or power between two times.

    Source currents from trapezoidal integration ring from one time point to
    the next while the trapezoid between two points stays right, so the
    running integral is taken over the samples and interpolated at the ends,
    never the current itself.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and value vectors differ in shape or are too short")
    # the tran command carries the stop time to seven digits, so the last
    # time point can fall a few fs short of it
    slack = 1e-12
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    if ((time >= start) & (time <= stop)).sum() < 3:
        raise MeasureError("too few time points in the window")
    running = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    return float(np.interp(stop, time, running) - np.interp(start, time, running))


def mean_power(time, sources, start, stop):
    """Mean power delivered by voltage sources over a window.

    sources is a list of (node volts, branch current) pairs. A source's branch
    current flows into its positive node, so a source that delivers power has a
    negative current.
    """
    total = np.zeros(len(time))
    for volts, current in sources:
        total -= np.asarray(volts) * np.asarray(current)
    return window_integral(time, total, start, stop) / (stop - start)
