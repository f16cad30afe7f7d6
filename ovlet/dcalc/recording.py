import json
import math
import numbers
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ovlet.dcalc import DelayError
from ovlet.spice.waves import WaveError, is_real, reals, samples
from ovlet.spice.waves import decimate as decimate_wave

FORMAT = "ovlet-stage-recordings"
VERSION = 2
EDGES = ("rise", "fall")
# points along the voltage travel of a resampled wave
COUNT = 1000
# written times are rounded to 1e-5 ns and shares to 1e-4 of vdd
TIME_DIGITS = 5
SHARE_DIGITS = 4
TIME_UNITS = 10 ** TIME_DIGITS
SHARE_UNITS = 10 ** SHARE_DIGITS


class RecordingError(DelayError):
    """A stage recording that is missing, garbled or asked outside its index."""


def _wave_checked(function, *args):
    try:
        return function(*args)
    except WaveError as error:
        raise RecordingError(str(error)) from None


def _reals(values, what):
    return _wave_checked(reals, values, what)


def _samples(times, shares):
    return _wave_checked(samples, times, shares)


def _index(values, what, unit):
    index = _reals(values, what)
    if not all(map(math.isfinite, index)) or any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise RecordingError(f"{what} index {', '.join(f'{value:g}' for value in index)} {unit} must increase")
    return index


def _bracket(value, index, what, unit):
    """The interval of index that holds value, as its lower position; the last interval holds the last value."""
    if not (is_real(value) and index[0] <= value <= index[-1]):
        shown = f"{value:g}" if is_real(value) else repr(value)
        raise RecordingError(f"{what} {shown} {unit} lies outside the recorded index, "
                             f"{index[0]:g} to {index[-1]:g} {unit}")
    return min(bisect_right(index, float(value)) - 1, len(index) - 2)


def _linear(value, index, what, unit):
    lower = _bracket(value, index, what, unit)
    weight = (float(value) - index[lower]) / (index[lower + 1] - index[lower])
    return [(lower, 1.0 - weight), (lower + 1, weight)]


def decimate(times, shares, tolerance):
    """Samples kept by Ramer-Douglas-Peucker, measured vertically, so lines between them stay within tolerance."""
    return _wave_checked(decimate_wave, times, shares, tolerance)


@dataclass(eq=False)
class Wave:
    """A piecewise-linear node voltage, times in ns from the input's 50 % crossing and shares of vdd."""

    times: np.ndarray
    shares: np.ndarray

    def __post_init__(self):
        self.times, self.shares = _samples(self.times, self.shares)

    def value(self, t):
        return np.interp(t, self.times, self.shares)


def resample(wave, count=COUNT):
    """The wave's end points around count + 1 points equally spaced in its voltage travel, as (times, shares)."""
    if not isinstance(count, numbers.Integral) or count < 1:
        raise RecordingError(f"resample count {count!r} must be a whole number of at least 1")
    t, v = wave.times, wave.shares
    travel = np.concatenate(([0.0], np.cumsum(np.abs(np.diff(v)))))
    total = travel[-1]

    if total == 0:
        times = np.linspace(t[0], t[-1], count + 1)
        shares = np.full(count + 1, v[0])
    else:
        levels = total * np.linspace(0.0, 1.0, count + 1)
        # level 0 is placed on the first segment that moves, so a flat start keeps its length
        first_moving = np.searchsorted(travel, 0.0, side="right") - 1
        segment = np.maximum(np.searchsorted(travel, levels, side="left") - 1, first_moving)
        fraction = (levels - travel[segment]) / (travel[segment + 1] - travel[segment])
        times = t[segment] + fraction * (t[segment + 1] - t[segment])
        shares = v[segment] + fraction * (v[segment + 1] - v[segment])

    return np.concatenate(([t[0]], times, [t[-1]])), np.concatenate(([v[0]], shares, [v[-1]]))


def blend(waves, weights, count=COUNT):
    """Weighted point-by-point blend of the resampled waves, in time and in share."""
    if not waves or len(waves) != len(weights):
        raise RecordingError(f"{len(waves)} waves were given with {len(weights)} weights")
    if not all(is_real(weight) and weight >= 0 for weight in weights):
        raise RecordingError(f"blend weights {list(weights)} must be numbers of at least 0")
    if abs(sum(weights) - 1.0) > 1e-9:
        raise RecordingError(f"blend weights {list(weights)} sum to {sum(weights):g}, not 1")

    times = shares = 0.0
    for wave, weight in zip(waves, weights):
        if weight == 0:
            continue
        wave_times, wave_shares = resample(wave, count)
        times = times + weight * wave_times
        shares = shares + weight * wave_shares

    # the end points can meet the first or last resampled point, so every
    # point that does not come after all earlier ones is dropped, keeping the first
    keep = np.ones(times.size, dtype=bool)
    keep[1:] = times[1:] > np.maximum.accumulate(times)[:-1]
    return Wave(times[keep], shares[keep])


@dataclass
class ArcRecording:
    """Recorded boundary waves of one arc and output edge over input slew and other-output load.

    c0 holds one load in pF for each input slew, the other output's intrinsic
    slew over its slew per pF, and sets the blend between other loads. A cell
    with one output has neither other loads nor c0.
    """

    arc: str
    output: str
    edge: str
    input: str
    input_rising: bool
    side: dict
    cut: tuple
    boundary: tuple
    initial: dict
    victim_load: float
    slews: tuple
    other_loads: tuple
    waves: list
    window: tuple
    c0: tuple = ()

    def __post_init__(self):
        # pins and levels
        if self.edge not in EDGES:
            raise RecordingError(f"output edge {self.edge!r} must be rise or fall")
        if not isinstance(self.input_rising, bool):
            raise RecordingError(f"input_rising {self.input_rising!r} must be true or false")
        if not isinstance(self.side, dict) or not all(
                isinstance(pin, str) and (level is None or (not isinstance(level, bool) and level in (0, 1)))
                for pin, level in self.side.items()):
            raise RecordingError(f"side inputs {self.side!r} must map pins to 0, 1 or null")

        # nodes
        self.cut, self.boundary = tuple(self.cut), tuple(self.boundary)
        if not all(isinstance(node, str) for node in self.cut + self.boundary) \
                or len(set(self.boundary)) != len(self.boundary) or not set(self.cut) <= set(self.boundary):
            raise RecordingError(f"boundary {self.boundary} must name every cut node {self.cut} exactly once")
        if not isinstance(self.initial, dict) or not all(
                isinstance(node, str) and is_real(share) and math.isfinite(share)
                for node, share in self.initial.items()):
            raise RecordingError("initial levels must map node names to finite shares")
        self.initial = {node: float(share) for node, share in self.initial.items()}

        # indices
        if not (is_real(self.victim_load) and math.isfinite(self.victim_load) and self.victim_load > 0):
            raise RecordingError(f"victim load {self.victim_load!r} pF must be positive")
        self.victim_load = float(self.victim_load)
        self.slews = _index(self.slews, "input slew", "ns")
        if len(self.slews) < 2:
            raise RecordingError("input slew index must hold at least 2 values")
        self.other_loads = _index(self.other_loads, "other-output load", "pF")
        if self.other_loads and (len(self.other_loads) < 2 or self.other_loads[0] != 0.0):
            raise RecordingError("other-output load index must start at 0 pF and hold at least 2 values")
        self.c0 = _reals(self.c0, "c0")
        if not self.other_loads and self.c0:
            raise RecordingError("c0 belongs to a cell with other outputs, and this recording has no other-output "
                                 "load index")
        if self.other_loads and (len(self.c0) != len(self.slews)
                                 or not all(math.isfinite(c0) and c0 > 0 for c0 in self.c0)):
            raise RecordingError(f"c0 {', '.join(f'{c0:g}' for c0 in self.c0) or 'none'} pF must hold one positive "
                                 f"finite load for each of the {len(self.slews)} input slews")
        self.window = _reals(self.window, "window")
        if len(self.window) != 2 or not all(map(math.isfinite, self.window)) or self.window[0] >= self.window[1]:
            raise RecordingError(f"window {self.window} must be a start and a later stop in ns")

        # recordings
        columns = max(1, len(self.other_loads))
        if len(self.waves) != len(self.slews):
            raise RecordingError(f"{len(self.waves)} rows of recordings for {len(self.slews)} input slews")
        start, stop = self.window
        for i, row in enumerate(self.waves):
            if len(row) != columns:
                raise RecordingError(f"input slew {self.slews[i]:g} ns has {len(row)} recordings "
                                     f"for {columns} other-output loads")
            for j, recording in enumerate(row):
                where = f"recording [{i}][{j}]"
                if set(recording) != set(self.boundary):
                    raise RecordingError(f"{where} holds {', '.join(sorted(recording))}, "
                                         f"not the boundary {', '.join(self.boundary)}")
                for node, wave in recording.items():
                    if not isinstance(wave, Wave):
                        raise RecordingError(f"{where} node {node} is not a wave")
                    if wave.times[0] > start or wave.times[-1] < stop:
                        raise RecordingError(f"{where} node {node} runs from {wave.times[0]:g} to "
                                             f"{wave.times[-1]:g} ns, short of the window {start:g} to {stop:g} ns")

    def weights(self, slew, other_load=None):
        """Weight of each recording [i][j] at an input slew in ns and other-output load in pF, as ((i, j), weight).

        The blend is linear in slew, and between two other loads linear in
        u = C / (C + c0) with the c0 of each slew's own row. The cut nodes follow
        the other output's edge rate, which goes as 1 / (C + c0), so they move
        most at light loads and a straight line in C misses them there.
        """
        rows = _linear(slew, self.slews, "input slew", "ns")
        if not self.other_loads:
            if other_load is not None:
                raise RecordingError(f"{self.arc} {self.edge} belongs to a cell with no other output, "
                                     f"so other-output load {other_load!r} pF cannot be asked")
            return [((i, 0), weight) for i, weight in rows]
        if other_load is None:
            raise RecordingError(f"{self.arc} {self.edge} needs a load on the cell's other outputs")
        lower = _bracket(other_load, self.other_loads, "other-output load", "pF")
        found = []
        for i, row_weight in rows:
            c0 = self.c0[i]
            u, u_lower, u_upper = (load / (load + c0) for load in
                                   (float(other_load), self.other_loads[lower], self.other_loads[lower + 1]))
            weight = (u - u_lower) / (u_upper - u_lower)
            found += [((i, lower), row_weight * (1.0 - weight)), ((i, lower + 1), row_weight * weight)]
        return found

    def at(self, slew, other_load=None):
        """Boundary waves at an input slew in ns and other-output load in pF, blended between recordings."""
        corners = self.weights(slew, other_load)
        weights = [weight for _, weight in corners]
        return {node: blend([self.waves[i][j][node] for (i, j), _ in corners], weights) for node in self.boundary}


@dataclass
class CellRecordings:
    """Every stage recording of one cell at one corner, and the command that made them."""

    cell: str
    corner: str
    vdd: float
    generator: str
    arcs: list

    def __post_init__(self):
        if not (is_real(self.vdd) and math.isfinite(self.vdd) and self.vdd > 0):
            raise RecordingError(f"vdd {self.vdd!r} V must be positive")
        if not all(isinstance(arc, ArcRecording) for arc in self.arcs):
            raise RecordingError("arcs must be arc recordings")

    def find(self, arc, edge):
        matches = [recording for recording in self.arcs if recording.arc == arc and recording.edge == edge]
        if len(matches) != 1:
            count = "no recording" if not matches else f"{len(matches)} recordings"
            raise RecordingError(f"{self.cell} at {self.corner} holds {count} of {arc} with output {edge}, "
                                 f"where exactly one is needed")
        return matches[0]


def _dumps(value, depth=0):
    pad = "\n" + " " * (depth + 1)
    end = "\n" + " " * depth
    if isinstance(value, dict) and value:
        items = [f"{json.dumps(key)}: {_dumps(item, depth + 1)}" for key, item in value.items()]
        return "{" + pad + ("," + pad).join(items) + end + "}"
    if isinstance(value, list) and any(isinstance(item, (dict, list)) for item in value):
        return "[" + pad + ("," + pad).join(_dumps(item, depth + 1) for item in value) + end + "]"
    return json.dumps(value, separators=(",", ":"), allow_nan=False)


def _dump_wave(wave):
    """A wave as its first point and integer steps, times in 10 fs and shares in 1e-4 of vdd."""
    times = [round(t * TIME_UNITS) for t in wave.times.tolist()]
    shares = [round(v * SHARE_UNITS) for v in wave.shares.tolist()]
    # rounding can merge points less than 10 fs apart, so the later of two equal times is dropped
    kept = [0] + [k for k in range(1, len(times)) if times[k] > times[k - 1]]
    times = [times[k] for k in kept]
    shares = [shares[k] for k in kept]
    return {"start": times[0], "first": shares[0],
            "steps": [b - a for a, b in zip(times, times[1:])],
            "moves": [b - a for a, b in zip(shares, shares[1:])]}


def _dump_arc(arc):
    return {
        "arc": arc.arc, "output": arc.output, "edge": arc.edge, "input": arc.input,
        "input_rising": arc.input_rising, "side": dict(arc.side),
        "cut": list(arc.cut), "boundary": list(arc.boundary),
        "initial": {node: round(share, SHARE_DIGITS) for node, share in arc.initial.items()},
        "victim_load": arc.victim_load, "slews": list(arc.slews), "other_loads": list(arc.other_loads),
        "c0": list(arc.c0),
        "window": [round(t, TIME_DIGITS) for t in arc.window],
        "waves": [[{node: _dump_wave(recording[node]) for node in arc.boundary} for recording in row]
                  for row in arc.waves],
    }


def write(path, recordings):
    data = {"format": FORMAT, "version": VERSION, "generator": recordings.generator,
            "cell": recordings.cell, "corner": recordings.corner, "vdd": recordings.vdd,
            "arcs": [_dump_arc(arc) for arc in recordings.arcs]}
    Path(path).write_text(_dumps(data) + "\n")


def _field(record, name, kind, where):
    if not isinstance(record, dict):
        raise RecordingError(f"{where} is not an object")
    if name not in record:
        raise RecordingError(f"{where} has no field '{name}'")
    value = record[name]
    if not isinstance(value, kind) or (isinstance(value, bool) and kind is not bool):
        raise RecordingError(f"{where} field '{name}' holds {value!r}, of the wrong type")
    return value


def _load_recording(record, where):
    if not isinstance(record, dict):
        raise RecordingError(f"{where} is not an object")
    recording = {}
    for node, item in record.items():
        here = f"{where} node {node}"
        start = _field(item, "start", int, here)
        first = _field(item, "first", int, here)
        steps = _field(item, "steps", list, here)
        moves = _field(item, "moves", list, here)
        if not all(type(step) is int for step in steps) or not all(type(move) is int for move in moves):
            raise RecordingError(f"{here}: steps and moves must be whole numbers")
        if len(steps) != len(moves):
            raise RecordingError(f"{here}: {len(steps)} steps but {len(moves)} moves")
        times = np.cumsum([start, *steps]) / TIME_UNITS
        shares = np.cumsum([first, *moves]) / SHARE_UNITS
        try:
            recording[node] = Wave(times, shares)
        except RecordingError as error:
            raise RecordingError(f"{here}: {error}") from None
    return recording


def _load_arc(record, number):
    where = f"arc {number + 1}"
    name = _field(record, "arc", str, where)
    edge = _field(record, "edge", str, where)
    where = f"arc {name} {edge}"
    fields = {"output": str, "input": str, "input_rising": bool, "side": dict, "cut": list, "boundary": list,
              "initial": dict, "victim_load": numbers.Real, "slews": list, "other_loads": list, "c0": list,
              "window": list}
    values = {field: _field(record, field, kind, where) for field, kind in fields.items()}

    waves = []
    for i, row in enumerate(_field(record, "waves", list, where)):
        if not isinstance(row, list):
            raise RecordingError(f"{where} row {i} of recordings is not a list")
        waves.append([_load_recording(item, f"{where} recording [{i}][{j}]") for j, item in enumerate(row)])

    try:
        return ArcRecording(arc=name, edge=edge, waves=waves, **values)
    except RecordingError as error:
        raise RecordingError(f"{where}: {error}") from None


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordingError(f"cannot read stage recordings {path}: {getattr(error, 'strerror', None) or error}") \
            from None
    try:
        data = json.loads(text)
    except ValueError as error:
        raise RecordingError(f"stage recordings {path} are not valid JSON: {error}") from None

    try:
        if not isinstance(data, dict):
            raise RecordingError("the file does not hold an object")
        if data.get("format") != FORMAT:
            raise RecordingError(f"format {data.get('format')!r} is not {FORMAT!r}")
        if type(data.get("version")) is not int or data["version"] != VERSION:
            raise RecordingError(f"version {data.get('version')!r} is not {VERSION}, which this Ovlet reads; "
                                 f"record the cell again with ovlet record")
        arcs = _field(data, "arcs", list, "the file")
        return CellRecordings(
            cell=_field(data, "cell", str, "the file"),
            corner=_field(data, "corner", str, "the file"),
            vdd=_field(data, "vdd", numbers.Real, "the file"),
            generator=_field(data, "generator", str, "the file"),
            arcs=[_load_arc(record, number) for number, record in enumerate(arcs)])
    except (RecordingError, OverflowError) as error:
        raise RecordingError(f"stage recordings {path}: {error}") from None
