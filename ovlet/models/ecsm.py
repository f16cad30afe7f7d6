import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class GridError(Exception):
    pass


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation on a rectangular grid; points outside are refused.

    values has shape (len(index_1), len(index_2), ...) and any trailing axes are
    interpolated together.
    """
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape[:2] != (len(index_1), len(index_2)):
        raise GridError("table shape does not match its indices")
    if len(index_1) < 2 or len(index_2) < 2:
        raise GridError("a table needs two points on each axis")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise GridError("table indices must increase")
    if not (index_1[0] <= x <= index_1[-1]):
        raise GridError(f"{x} lies outside index_1 [{index_1[0]}, {index_1[-1]}]")
    if not (index_2[0] <= y <= index_2[-1]):
        raise GridError(f"{y} lies outside index_2 [{index_2[0]}, {index_2[-1]}]")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, len(index_1) - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def monotonic(times):
    """Crossing times that never fall as the voltage fraction grows."""
    return np.maximum.accumulate(np.asarray(times, dtype=float))


@dataclass
class EcsmTable:
    """Output crossing times of one arc and output edge, from the input's 50 % crossing."""

    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    output_edge: str
    index_1: list
    index_2: list
    fractions: list
    times: np.ndarray
    when: str | None = None
    input_edge: str | None = None
    # the side state taken at each point, for a conditional arc with more than one
    states: list | None = None
    # transient step limit of the table's runs; files written before it was
    # recorded ran at their family's step
    tmax_ps: float | None = None

    def waveform(self, slew, load):
        return monotonic(bilinear(self.index_1, self.index_2, self.times, slew, load))

    def crossing(self, fraction, slew, load):
        if fraction not in self.fractions:
            raise GridError(f"fraction {fraction} is not in the table")
        return float(self.waveform(slew, load)[self.fractions.index(fraction)])

    def delay(self, slew, load, threshold=0.5):
        return self.crossing(threshold, slew, load)

    def slew(self, slew, load, lower=0.2, upper=0.8, derate=1.0):
        wave = self.waveform(slew, load)
        return float(wave[self.fractions.index(upper)] - wave[self.fractions.index(lower)]) * derate

    def nldm(self, lower, middle, upper, derate):
        """Delay and slew tables at the grid points."""
        times = np.asarray(self.times)
        k_low = self.fractions.index(lower)
        k_mid = self.fractions.index(middle)
        k_up = self.fractions.index(upper)
        return times[:, :, k_mid], (times[:, :, k_up] - times[:, :, k_low]) * derate

    def to_json(self):
        record = {
            "pin": self.pin,
            "related_pin": self.related_pin,
            "timing_type": self.timing_type,
            "timing_sense": self.timing_sense,
            "output_edge": self.output_edge,
            "index_1": [float(x) for x in self.index_1],
            "index_2": [float(x) for x in self.index_2],
            "times": np.round(np.asarray(self.times, dtype=float), 6).tolist(),
        }
        if self.when:
            record["when"] = self.when
        if self.input_edge:
            record["input_edge"] = self.input_edge
        if self.states is not None:
            record["states"] = [list(row) for row in self.states]
        if self.tmax_ps is not None:
            record["tmax_ps"] = float(self.tmax_ps)
        return record

    @classmethod
    def from_json(cls, record, fractions):
        times = np.asarray(record["times"], dtype=float)
        if times.shape != (len(record["index_1"]), len(record["index_2"]), len(fractions)):
            raise GridError(f"table {record['related_pin']}->{record['pin']} has the wrong shape")
        states = record.get("states")
        if states is not None and (len(states) != times.shape[0]
                                   or any(len(row) != times.shape[1] for row in states)
                                   or not all(isinstance(x, str) and x for row in states for x in row)):
            raise GridError(f"table {record['related_pin']}->{record['pin']} has states of the wrong shape")
        tmax_ps = record.get("tmax_ps")
        if tmax_ps is not None and (isinstance(tmax_ps, bool) or not isinstance(tmax_ps, (int, float))
                                    or not 0 < tmax_ps < float("inf")):
            raise GridError(f"table {record['related_pin']}->{record['pin']} has a tmax_ps of {tmax_ps!r}")
        return cls(record["pin"], record["related_pin"], record["timing_type"], record["timing_sense"],
                   record["output_edge"], list(record["index_1"]), list(record["index_2"]),
                   list(fractions), times, record.get("when"), record.get("input_edge"), states,
                   None if tmax_ps is None else float(tmax_ps))


SECTIONS = ("constraints", "power", "leakage")


def _compact(value, indent):
    """JSON with a line a key and a line a row, numbers of a row side by side."""
    pad = " " * indent
    if isinstance(value, dict):
        items = [f'{pad} {json.dumps(k)}: {_compact(v, indent + 1).lstrip()}' for k, v in value.items()]
        return pad + "{\n" + ",\n".join(items) + "\n" + pad + "}"
    if isinstance(value, list) and value and all(isinstance(v, (list, dict)) for v in value):
        items = [_compact(v, indent + 1) for v in value]
        return pad + "[\n" + ",\n".join(items) + "\n" + pad + "]"
    return pad + json.dumps(value)


def _dump(record):
    """JSON with one line a table row of crossing times, so files stay short and diff well."""
    lines = ["{"]
    head = {k: v for k, v in record.items() if k != "tables" and k not in SECTIONS}
    for key, value in head.items():
        lines.append(f" {json.dumps(key)}: {json.dumps(value)},")
    lines.append(' "tables": [')
    for number, table in enumerate(record["tables"]):
        lines.append("  {")
        for key, value in table.items():
            if key in ("times", "states"):
                continue
            lines.append(f"   {json.dumps(key)}: {json.dumps(value)},")
        if "states" in table:
            lines.append('   "states": [')
            lines.append(",\n".join("    " + json.dumps(row) for row in table["states"]))
            lines.append("   ],")
        rows = []
        for by_load in table["times"]:
            rows.append("    [" + ", ".join(json.dumps(times) for times in by_load) + "]")
        lines.append('   "times": [')
        lines.append(",\n".join(rows))
        lines.append("   ]")
        lines.append("  }" + ("," if number < len(record["tables"]) - 1 else ""))
    sections = [key for key in SECTIONS if key in record]
    lines.append(" ]" + ("," if sections else ""))
    for number, key in enumerate(sections):
        text = _compact(record[key], 1).lstrip()
        lines.append(f" {json.dumps(key)}: {text}" + ("," if number < len(sections) - 1 else ""))
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path, cell, corner, header_info, fractions, tables, generator, sections=None):
    """Write the model file of a cell; sections holds its constraint, power and
    leakage records, already in JSON form."""
    record = {
        "comment": f"generated by {generator}",
        "cell": cell,
        "corner": corner,
        **header_info,
        "fractions": list(fractions),
        "tables": [table.to_json() for table in tables],
    }
    for key in SECTIONS:
        if sections and sections.get(key):
            record[key] = sections[key]
    write_record(path, record)


def write_record(path, record):
    """Write a model file from its record, such as one read from a file and partly replaced."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = _dump(record)
    if json.loads(text) != json.loads(json.dumps(record)):
        raise ValueError("ECSM file did not read back equal")
    path.write_text(text)


def read(path):
    record = json.loads(Path(path).read_text())
    fractions = record["fractions"]
    tables = [EcsmTable.from_json(item, fractions) for item in record["tables"]]
    return record, tables
