import csv
import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ovlet.characterize import families, grid
from ovlet.characterize.cells import spec
from ovlet.kit import _unit_scale
from ovlet.models import ecsm
from ovlet.models.ecsm import GridError, bilinear

# the further points of each table are drawn from this seed and a hash of the
# table's name, so every run and every machine checks the same points
LIST_SEED = 1481
LIST_POINTS = 8
# position of the last-interval points along that interval, away from its midpoint
LAST_AT = 0.75
KINDS = ("centre", "last", "list")
CSV_COLUMNS = ("corner", "cell", "arc", "when", "edge", "kind", "slew_ns", "load_pf", "quantity", "model",
               "direct_ps", "model_ps", "error_ps", "error_pct", "bound_ps")
NLDM_NAMES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class UnseenError(Exception):
    """An unseen-point check that can't run: a missing or garbled model, or a point on the grid."""


def bound_ps(direct_ps):
    return max(grid.ERROR_PCT / 100.0 * abs(direct_ps), grid.ERROR_PS)


def _table_seed(name):
    return int(hashlib.sha256(name.encode()).hexdigest()[:12], 16)


def unseen_points(slews, loads, name, count=LIST_POINTS):
    """Points of a table's range that lie on none of its index lines.

    Every point a characterisation run simulates has its slew or its load on
    the final index, because the refinement rounds probe midpoints on the
    grid lines and only ever add points. A point off both is never simulated.
    Returns (kind, slew, load) for the centre of every cell of the grid, the
    last interval of each axis at LAST_AT against the other axis's midpoints,
    and count points drawn evenly in log slew and log load.
    """
    slews = [float(x) for x in slews]
    loads = [float(x) for x in loads]
    if len(slews) < 2 or len(loads) < 2:
        raise UnseenError(f"{name}: a table needs two points on each axis")
    if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        raise UnseenError(f"{name}: table indices must increase")
    slew_mids = grid.midpoints(slews)
    load_mids = grid.midpoints(loads)
    points = [("centre", s, c) for s in slew_mids for c in load_mids]

    last_slew = round(slews[-2] + LAST_AT * (slews[-1] - slews[-2]), 7)
    last_load = round(loads[-2] + LAST_AT * (loads[-1] - loads[-2]), 7)
    points += [("last", last_slew, c) for c in load_mids]
    points += [("last", s, last_load) for s in slew_mids[:-1]]

    # draws that land on a grid line after rounding are drawn again
    rng = np.random.default_rng([LIST_SEED, _table_seed(name)])
    drawn = []
    while len(drawn) < count:
        u, v = rng.random(2)
        s = round(math.exp(math.log(slews[0]) + u * (math.log(slews[-1]) - math.log(slews[0]))), 6)
        c = round(math.exp(math.log(loads[0]) + v * (math.log(loads[-1]) - math.log(loads[0]))), 7)
        if s in slews or c in loads or (s, c) in drawn:
            continue
        drawn.append((s, c))
    points += [("list", s, c) for s, c in drawn]

    for kind, s, c in points:
        if s in slews or c in loads:
            raise UnseenError(f"{name}: the {kind} point ({s} ns, {c} pF) lies on an index line")
        if not (slews[0] < s < slews[-1] and loads[0] < c < loads[-1]):
            raise UnseenError(f"{name}: the {kind} point ({s} ns, {c} pF) lies outside the table")
    return points


@dataclass
class NldmTable:
    index_1: list
    index_2: list
    values: np.ndarray

    def at(self, x, y):
        return float(bilinear(self.index_1, self.index_2, self.values, x, y))


def _text(value):
    return str(value).strip().strip('"')


def _numbers(group, key, path):
    try:
        rows = group.get_array(key)
        return np.array(rows, dtype=float)
    except Exception:
        raise UnseenError(f"{path}: unreadable {key} in a {group.group_name} table") from None


def read_nldm(path, cell):
    """Delay and slew tables of a written Liberty, in ns, by (pin, related_pin, timing_type, when, edge)."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"no Liberty at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise UnseenError(f"{path} cannot be parsed: {error}") from None
    try:
        time_scale = _unit_scale(_text(library["time_unit"]), "s") / families.NS
        unit = library.get("capacitive_load_unit")
        cap_scale = float(unit[0]) * {"pf": 1.0, "ff": 1e-3}[_text(unit[1]).lower()]
    except Exception:
        raise UnseenError(f"{path} has no readable time_unit or capacitive_load_unit") from None
    cells = [g for g in library.get_groups("cell") if _text(g.args[0]) == cell]
    if not cells:
        raise UnseenError(f"{path} has no cell {cell}")
    tables = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing.get("when")
            key = (_text(pin.args[0]), _text(timing.get("related_pin")), _text(timing.get("timing_type")),
                   None if when is None else _text(when))
            for edge, names in NLDM_NAMES.items():
                found = [timing.get_groups(name) for name in names]
                if not any(found):
                    continue
                if not all(len(groups) == 1 for groups in found):
                    raise UnseenError(f"{path}: {key[1]}->{key[0]} has {edge} delay without slew or the reverse")
                pair = []
                for (group,), scale in zip(found, (time_scale, time_scale)):
                    index_1 = _numbers(group, "index_1", path).ravel()
                    index_2 = _numbers(group, "index_2", path).ravel() * cap_scale
                    values = _numbers(group, "values", path) * scale
                    if values.shape != (len(index_1), len(index_2)):
                        raise UnseenError(f"{path}: a {group.group_name} table of {key[1]}->{key[0]} "
                                          f"has the wrong shape")
                    pair.append(NldmTable(list(index_1), list(index_2), values))
                tables[(*key, edge)] = tuple(pair)
    return tables


class BoundedError:
    """Error of a figure against its direct run, as a share of the 5 % or 2 ps bound.

    The row gives error_ps and direct_ps.
    """

    @property
    def error_pct(self):
        return 100.0 * self.error_ps / self.direct_ps if self.direct_ps else math.inf

    @property
    def bound_ps(self):
        return bound_ps(self.direct_ps)

    @property
    def share(self):
        """Error as a share of the bound; above 1 misses."""
        return abs(self.error_ps) / self.bound_ps


@dataclass
class Row(BoundedError):
    corner: str
    cell: str
    arc: str
    when: str
    edge: str
    kind: str
    slew_ns: float
    load_pf: float
    quantity: str
    model: str
    direct_ps: float
    model_ps: float

    @property
    def error_ps(self):
        return self.model_ps - self.direct_ps

    def csv_row(self):
        return [self.corner, self.cell, self.arc, self.when, self.edge, self.kind, f"{self.slew_ns:g}",
                f"{self.load_pf:g}", self.quantity, self.model, f"{self.direct_ps:.4f}", f"{self.model_ps:.4f}",
                f"{self.error_ps:.4f}", f"{self.error_pct:.4f}", f"{self.bound_ps:.4f}"]


def worst(rows):
    """The row whose error is the largest share of its bound; the first such row on a tie."""
    if not rows:
        raise UnseenError("no unseen point was compared")
    best = rows[0]
    for row in rows[1:]:
        if row.share > best.share:
            best = row
    return best


def misses(rows):
    return [row for row in rows if row.share > 1.0]


def _arc_label(arc):
    return f"{arc.related}->{arc.output}"


def _model_tables(tables, arc):
    return [t for t in tables if (t.pin, t.related_pin, t.timing_type, t.when)
            == (arc.output, arc.related, arc.timing_type, arc.when)]


def arc_tables(tables, arc, path, error=UnseenError):
    """The model's tables of an arc, one an output edge on a common index; empty when it lacks the arc."""
    found = _model_tables(tables, arc)
    if not found:
        return found
    if sorted(t.output_edge for t in found) != sorted(arc.edges):
        raise error(f"{path}: {arc.name} has tables for {[t.output_edge for t in found]}")
    first = found[0]
    if any(list(t.index_1) != list(first.index_1) or list(t.index_2) != list(first.index_2) for t in found):
        raise error(f"{path}: the edges of {arc.name} have different indices")
    return found


def check_cell(characterizer, root, cell, arcs=None, kinds=KINDS):
    """Rows comparing the written ECSM and NLDM tables of a cell with direct runs at unseen points.

    root holds ecsm/<corner>/<cell>.json and lib/<corner>/<cell>.lib. Every
    arc of the model is checked, or the named ones, which must be there.
    Returns the rows and the names of the cell's arcs that the model lacks.
    """
    corner = characterizer.corner_name
    root = Path(root)
    ecsm_path = root / "ecsm" / corner / f"{cell}.json"
    if not ecsm_path.is_file():
        raise UnseenError(f"no ECSM model at {ecsm_path}")
    try:
        info, tables = ecsm.read(ecsm_path)
    except (ValueError, KeyError, TypeError, IndexError, GridError) as error:
        raise UnseenError(f"{ecsm_path} cannot be read: {error}") from None
    if (info.get("cell"), info.get("corner")) != (cell, corner):
        raise UnseenError(f"{ecsm_path} holds {info.get('cell')} at {info.get('corner')}, not {cell} at {corner}")
    nldm = read_nldm(root / "lib" / corner / f"{cell}.lib", cell)
    characterizer.setup([cell])
    header = characterizer.header

    rows, absent = [], []
    for arc in spec(cell).arcs:
        if arcs is not None and arc.name not in arcs and arc.name.split(" when ")[0] not in arcs:
            continue
        found = arc_tables(tables, arc, ecsm_path)
        if not found:
            if arcs is not None:
                raise UnseenError(f"{ecsm_path} has no table for {arc.name}")
            absent.append(arc.name)
            continue
        first = found[0]
        for t in found:
            if (arc.output, arc.related, arc.timing_type, arc.when, t.output_edge) not in nldm:
                raise UnseenError(f"the Liberty of {cell} at {corner} has no {t.output_edge} tables of {arc.name}")

        name = f"{cell}/{corner}/{arc.name}"
        points = [p for p in unseen_points(first.index_1, first.index_2, name) if p[0] in kinds]
        tmax = first.tmax_ps * 1e-12 if first.tmax_ps else families.tmax(arc.family)
        coordinates = [(s, c) for _, s, c in points]
        merged = characterizer._sides(cell, arc, arc.output, coordinates, {}, tmax=tmax)

        for table in sorted(found, key=lambda t: t.output_edge != "rise"):
            edge = table.output_edge
            lower = round(header.pct(f"slew_lower_threshold_pct_{edge}"), 6)
            upper = round(header.pct(f"slew_upper_threshold_pct_{edge}"), 6)
            middle = round(header.pct(f"output_threshold_pct_{edge}"), 6)
            k_low, k_mid, k_up = (table.fractions.index(f) for f in (lower, middle, upper))
            delay_table, slew_table = nldm[(arc.output, arc.related, arc.timing_type, arc.when, edge)]
            for kind, s, c in points:
                times = np.array(merged[(s, c)][edge]["times"]) / families.NS
                direct = {"delay": times[k_mid], "slew": (times[k_up] - times[k_low]) * header.slew_derate}
                model = {
                    ("delay", "ecsm"): table.delay(s, c, middle),
                    ("slew", "ecsm"): table.slew(s, c, lower, upper, header.slew_derate),
                    ("delay", "nldm"): delay_table.at(s, c),
                    ("slew", "nldm"): slew_table.at(s, c),
                }
                for (quantity, source), value in model.items():
                    rows.append(Row(corner, cell, _arc_label(arc), arc.when or "", edge, kind, s, c, quantity,
                                    source, 1e3 * float(direct[quantity]), 1e3 * float(value)))
    return rows, absent


def write_csv(path, rows, columns=CSV_COLUMNS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow(row.csv_row())


def summary(rows):
    """Per cell, corner, arc and condition: points, worst share and where it lies."""
    groups = {}
    for row in rows:
        groups.setdefault((row.corner, row.cell, row.arc, row.when), []).append(row)
    lines = []
    for (corner, cell, arc, when), items in groups.items():
        top = worst(items)
        condition = f" when {when}" if when else ""
        points = len({(r.slew_ns, r.load_pf) for r in items})
        lines.append((corner, cell, f"{arc}{condition}", points, top))
    return lines
