import time
from dataclasses import dataclass, field

import numpy as np

from ovlet.wire import WireError
from ovlet.wire.fem import Field
from ovlet.wire.mesh import refine, triangulate
from ovlet.wire.section import GROUND

# a reported value may move by at most this much when the natural sides and
# top are moved twice as far out, and between the last two mesh levels
LIMIT = 0.005
DOUBLINGS = 6
LEVELS = 5


class ConvergenceError(WireError):
    pass


@dataclass
class Capacitance:
    """Maxwell matrix of the lines against ground, per length in aF/um."""

    names: list
    energy: np.ndarray
    charge: np.ndarray
    nodes: int = 0
    elements: int = 0
    level: int = 0
    margin: float = 0.0
    seconds: float = 0.0

    @property
    def maxwell(self):
        return self.energy

    def ground(self, name):
        index = self.names.index(name)
        return float(self.energy[index].sum())

    def coupling(self, name, other):
        return float(-self.energy[self.names.index(name), self.names.index(other)])

    def total(self, name):
        index = self.names.index(name)
        return float(self.energy[index, index])

    def values(self):
        """Every reported value: ground of each line and coupling of each pair."""
        values = {f"ground {name}": self.ground(name) for name in self.names}
        for i, name in enumerate(self.names):
            for other in self.names[i + 1:]:
                values[f"coupling {name} {other}"] = self.coupling(name, other)
        return values

    def asymmetry(self):
        """Largest |C_ij - C_ji| of the charge matrix over the smaller diagonal term."""
        worst = 0.0
        for i in range(len(self.names)):
            for j in range(len(self.names)):
                scale = min(self.charge[i, i], self.charge[j, j])
                worst = max(worst, abs(self.charge[i, j] - self.charge[j, i]) / scale)
        return worst


def worst_change(previous, current):
    """The reported value that moved most, relative to its newer value: (name, change)."""
    if set(previous) != set(current):
        raise ConvergenceError("the two solves report different values")
    worst = (None, -1.0)
    for name, value in current.items():
        before = previous[name]
        if not (np.isfinite(value) and np.isfinite(before)) or value == 0.0:
            raise ConvergenceError(f"{name} is {value} after {before}, so no change can be taken")
        change = abs(value - before) / abs(value)
        if change > worst[1]:
            worst = (name, change)
    return worst


def solve_outline(outline, permittivity, names, grounds, level=0):
    """Capacitance of the named electrodes of an outline, grounds held at 0 V.

    permittivity maps element centroids to relative permittivities.
    """
    started = time.process_time()
    mesh = triangulate(outline)
    for _ in range(level):
        mesh = refine(mesh)
    nodes = mesh.electrode_nodes()
    missing = [name for name in list(names) + list(grounds) if name not in nodes or len(nodes[name]) == 0]
    if missing:
        raise ConvergenceError(f"the outline has no edge of {', '.join(missing)}")
    ground = np.concatenate([nodes[name] for name in grounds])
    field_ = Field(mesh.points, mesh.triangles, permittivity(mesh.centroids()),
                   {name: nodes[name] for name in names}, ground)
    energy, charge = field_.maxwell()
    return Capacitance(list(names), energy, charge, len(mesh.points), len(mesh.triangles), level,
                       0.0, time.process_time() - started)


def solve(section, level=0, size=None):
    """Capacitance of a cross-section on its coarse mesh refined uniformly level times."""
    result = solve_outline(section.outline(size), section.permittivity, section.names,
                           [GROUND] + list(section.grounded), level)
    result.margin = section.margin or section.default_margin()
    return result


@dataclass
class Extraction:
    """A converged capacitance with the solves that led to it."""

    result: Capacitance
    margins: list = field(default_factory=list)
    levels: list = field(default_factory=list)


def settle_margin(section, level=1, limit=LIMIT, doublings=DOUBLINGS, solver=None):
    """Double the distance to the natural sides and top until no value moves by more than the limit.

    Returns the accepted margin and the steps as (margin, result, change).
    A cross-section with a grounded top and sides at fixed walls has nothing to settle.
    solver(structure, level) gives a result with values(); the default solves a cross-section.
    """
    solver = solver or solve
    margin = section.margin or section.default_margin()
    previous = solver(section.with_margin(margin), level)
    steps = [(margin, previous, None)]
    for _ in range(doublings):
        current = solver(section.with_margin(2 * margin), level)
        change = worst_change(previous.values(), current.values())
        steps.append((2 * margin, current, change))
        if change[1] <= limit:
            return margin, steps
        margin *= 2
        previous = current
    raise ConvergenceError(f"after {doublings} doublings of the margin to {margin:.4g} um, "
                           f"{change[0]} still moved {100 * change[1]:.3f} %")


def converge(section, limit=LIMIT, levels=LEVELS, start=0, solver=None):
    """Refine uniformly until no value moves by more than the limit between two levels.

    Returns the finest result and the steps as (result, change).
    """
    solver = solver or solve
    previous = solver(section, start)
    steps = [(previous, None)]
    for level in range(start + 1, start + levels):
        current = solver(section, level)
        change = worst_change(previous.values(), current.values())
        steps.append((current, change))
        if change[1] <= limit:
            return current, steps
        previous = current
    raise ConvergenceError(f"after {levels} mesh levels {change[0]} still moved {100 * change[1]:.3f} %")


def extract(section, limit=LIMIT, solver=None):
    """The domain rule, unless the margin or a box is given, then uniform refinement at the accepted margin."""
    if section.margin is None and getattr(section, "box", None) is None:
        margin, margins = settle_margin(section, limit=limit, solver=solver)
        section = section.with_margin(margin)
    else:
        margins = []
    result, levels = converge(section, limit=limit, solver=solver)
    return Extraction(result, margins, levels)
