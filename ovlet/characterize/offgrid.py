import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ovlet.characterize import constraints, families
from ovlet.characterize.cells import spec
from ovlet.characterize.unseen import BoundedError, UnseenError, _numbers, _text
from ovlet.kit import _unit_scale
from ovlet.models.ecsm import GridError, bilinear

KINDS = ("first", "first-last", "last-first", "last")
EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}
VARIABLES = ("constrained_pin_transition", "related_pin_transition")
CSV_COLUMNS = ("corner", "cell", "table", "edge", "kind", "constrained_ns", "related_ns", "search_ps", "table_ps",
               "error_ps", "bound_ps")


def off_index_points(index_1, index_2=None, name="table"):
    """The geometric midpoint of the first interval and the midpoint of the last, on each axis.

    Returns (kind, point) pairs: "first" and "last" on both axes, and for a
    two-axis table the two mixed points, "first-last" naming the
    constrained axis first.
    """
    axes = [index_1] if index_2 is None else [index_1, index_2]
    ends = []
    for index in axes:
        index = [float(x) for x in index]
        if len(index) < 2:
            raise UnseenError(f"{name}: a table needs two points on each axis")
        if np.any(np.diff(index) <= 0) or index[0] <= 0:
            raise UnseenError(f"{name}: a constraint index must be positive and increasing")
        first = round(math.sqrt(index[0] * index[1]), 6)
        last = round(0.5 * (index[-2] + index[-1]), 6)
        for value in (first, last):
            if value in index:
                raise UnseenError(f"{name}: the point {value} ns lies on the index")
        ends.append((first, last))
    if index_2 is None:
        return [("first", (ends[0][0],)), ("last", (ends[0][1],))]
    (first_1, last_1), (first_2, last_2) = ends
    return [("first", (first_1, first_2)), ("first-last", (first_1, last_2)),
            ("last-first", (last_1, first_2)), ("last", (last_1, last_2))]


@dataclass
class LibertyTable:
    index_1: list
    index_2: list | None
    values: np.ndarray

    def at(self, point):
        """Linear in each axis, as STA reads a table between its points."""
        if self.index_2 is None:
            if not self.index_1[0] <= point[0] <= self.index_1[-1]:
                raise GridError(f"{point[0]} lies outside index_1")
            return float(np.interp(point[0], self.index_1, self.values))
        return float(bilinear(self.index_1, self.index_2, self.values, *point))


def read_constraints(path, cell):
    """Constraint and pulse-width tables of a written Liberty, in ns, by (pin, related_pin, timing_type, edge)."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"no Liberty at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise UnseenError(f"{path} cannot be parsed: {error}") from None
    try:
        scale = _unit_scale(_text(library["time_unit"]), "s") / families.NS
    except Exception:
        raise UnseenError(f"{path} has no readable time_unit") from None
    variables = {}
    for template in library.get_groups("lu_table_template"):
        found = [template.get(f"variable_{k}") for k in (1, 2)]
        variables[_text(template.args[0])] = tuple(_text(v) for v in found if v is not None)
    cells = [g for g in library.get_groups("cell") if _text(g.args[0]) == cell]
    if not cells:
        raise UnseenError(f"{path} has no cell {cell}")

    tables = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            timing_type = _text(timing.get("timing_type"))
            for group_name, edge in EDGES.items():
                for group in timing.get_groups(group_name):
                    template = _text(group.args[0])
                    if template not in variables:
                        raise UnseenError(f"{path}: {timing_type} of {_text(pin.args[0])} names no template "
                                          f"{template}")
                    index_1 = list(_numbers(group, "index_1", path).ravel() * scale)
                    two_axes = len(variables[template]) == 2
                    if variables[template] != VARIABLES[:len(variables[template])]:
                        raise UnseenError(f"{path}: template {template} has variables {variables[template]}")
                    index_2 = list(_numbers(group, "index_2", path).ravel() * scale) if two_axes else None
                    values = _numbers(group, "values", path) * scale
                    shape = (len(index_1), len(index_2)) if two_axes else (len(index_1),)
                    values = values.reshape(-1) if not two_axes and values.size == len(index_1) else values
                    if values.shape != shape:
                        raise UnseenError(f"{path}: a {group_name} table of {timing_type} of "
                                          f"{_text(pin.args[0])} has the wrong shape")
                    key = (_text(pin.args[0]), _text(timing.get("related_pin")), timing_type, edge)
                    if key in tables:
                        raise UnseenError(f"{path}: {key} stands twice")
                    tables[key] = LibertyTable(index_1, index_2, values)
    return tables


@dataclass
class Row(BoundedError):
    corner: str
    cell: str
    table: str
    edge: str
    kind: str
    point: tuple
    direct_ps: float
    model_ps: float

    @property
    def error_ps(self):
        """Table less search; below zero the table is optimistic."""
        return self.model_ps - self.direct_ps

    @property
    def optimism(self):
        """Optimism as a share of the bound; a pessimistic table scores zero."""
        return max(0.0, -self.error_ps) / self.bound_ps

    @property
    def missed(self):
        return self.optimism > 1.0

    def csv_row(self):
        related = f"{self.point[1]:g}" if len(self.point) > 1 else ""
        return [self.corner, self.cell, self.table, self.edge, self.kind, f"{self.point[0]:g}", related,
                f"{self.direct_ps:.4f}", f"{self.model_ps:.4f}", f"{self.error_ps:.4f}", f"{self.bound_ps:.4f}"]

    @property
    def label(self):
        where = "/".join(f"{x:g}" for x in self.point)
        return f"{self.cell} {self.corner} {self.table} {self.edge} at {where} ns"


def worst(rows):
    """The row whose optimism is the largest share of its bound; the first such row on a tie."""
    if not rows:
        raise UnseenError("no constraint point was compared")
    best = rows[0]
    for row in rows[1:]:
        if row.optimism > best.optimism:
            best = row
    return best


@dataclass
class Request:
    characterizer: object
    cell: str
    table: str
    edge: str
    kind: str
    point: tuple
    model: float
    tasks: list


def plan(characterizer, root, cell, wanted):
    """Searches of each wanted table at its off-index points, each starting from the Liberty's value.

    wanted lists (timing_type:pin, edge, kinds), and kinds None takes every
    point of the table. Every side state of the
    constraint is searched, and the largest value is the limit, as in the
    characterisation.
    """
    corner = characterizer.corner_name
    lib_path = Path(root) / "lib" / corner / f"{cell}.lib"
    tables = read_constraints(lib_path, cell)
    characterizer.setup([cell])
    cell_spec = spec(cell)

    requests = []
    for name, edge, kinds in wanted:
        matches = [item for item in cell_spec.constraints if item.name == name and edge in item.edges]
        if len(matches) != 1:
            raise UnseenError(f"{cell} has no constraint {name} {edge}")
        constraint = matches[0]
        key = (constraint.pin, constraint.related, constraint.timing_type, edge)
        if key not in tables:
            raise UnseenError(f"{lib_path} has no {edge} table of {name}")
        table = tables[key]
        points = off_index_points(table.index_1, table.index_2, f"{cell}/{corner}/{name}")
        kinds = [kind for kind, _ in points] if kinds is None else kinds
        unknown = set(kinds) - {kind for kind, _ in points}
        if unknown:
            raise UnseenError(f"{cell} {name} has no point {', '.join(sorted(unknown))}")
        for kind, point in points:
            if kind not in kinds:
                continue
            model = table.at(point)
            tasks = []
            for side, history in constraint.states:
                task = characterizer.constraint_task(cell, constraint, edge, side, point, point, history=history)
                task.start = constraints.search_start(model)
                tasks.append(task)
            requests.append(Request(characterizer, cell, name, edge, kind, point, model, tasks))
    return requests


def run(requests):
    """Every search of the requests together, a probe of each a round; a row a request.

    The requests' characterizers share one runner.
    """
    if not requests:
        raise UnseenError("no constraint point was asked for")
    owners = {id(task): request for request in requests for task in request.tasks}

    def probe_point(task, value):
        request = owners[id(task)]
        return request.characterizer.probe_point(request.cell, task, value)

    constraints.run_searches([task for request in requests for task in request.tasks],
                             requests[0].characterizer._simulate_probes, probe_point, lambda task: task.start[0])
    rows = []
    for request in requests:
        values, _ = constraints.slowest_side([[task.value] for task in request.tasks])
        rows.append(Row(request.characterizer.corner_name, request.cell, request.table, request.edge,
                        request.kind, request.point, 1e3 * float(values[0]), 1e3 * request.model))
    return rows
