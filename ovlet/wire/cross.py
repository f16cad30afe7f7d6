import math
import time
from dataclasses import dataclass, field, replace
from itertools import permutations

import numpy as np

from ovlet.wire import WireError
from ovlet.wire import extract
from ovlet.wire.extract import LIMIT
from ovlet.wire.fem import Field
from ovlet.wire.section import Line, Section, SectionError, stack_bands, stack_line

DOUBLINGS = 4
LEVELS = 4
SAMPLES = 1025


class CrossError(WireError):
    pass


@dataclass(frozen=True)
class Box:
    """The solved volume: x0 to x1 along the lower line, y0 to y1 along the upper, and up to top."""

    x0: float
    x1: float
    y0: float
    y1: float
    top: float


@dataclass
class Crossover:
    """Two lines crossing at right angles on two levels over the grounded substrate.

    The lower line runs along x and the upper along y. Each is a Line as seen
    in its own cross-section, so the lower line's x is its left edge in y and
    the upper line's x is its left edge in x. Unless a box is given, the box
    reaches margin past the crossing on each side and margin above the upper
    line, and its sides and top are natural boundaries.
    """

    lower: Line
    upper: Line
    bands: list
    margin: float | None = None
    box: Box | None = None
    size: float | None = None
    rate: float = 0.3
    far: float = 0.7

    def __post_init__(self):
        self.validate()

    @property
    def names(self):
        return [self.lower.name, self.upper.name]

    def validate(self):
        if self.lower.name == self.upper.name:
            raise CrossError(f"both lines are named {self.lower.name}")
        for line in (self.lower, self.upper):
            try:
                Section([line], self.bands)
            except SectionError as error:
                raise CrossError(str(error)) from None
        if not self.upper.bottom > self.lower.top:
            raise CrossError(f"line {self.upper.name} ({self.upper.bottom:g} to {self.upper.top:g} um) does not "
                             f"clear line {self.lower.name} ({self.lower.bottom:g} to {self.lower.top:g} um), "
                             "so the two overlap where they cross")
        if self.margin is not None and not (math.isfinite(self.margin) and self.margin > 0):
            raise CrossError(f"the margin is {self.margin} um and must be positive and finite")
        if self.size is not None and not (math.isfinite(self.size) and self.size > 0):
            raise CrossError(f"the mesh size is {self.size} um and must be positive and finite")
        if self.box is not None:
            box = self.box
            if not all(math.isfinite(value) for value in (box.x0, box.x1, box.y0, box.y1, box.top)):
                raise CrossError("the box must have finite sides and top")
            crossing = (self.upper.x, self.upper.right, self.lower.x, self.lower.right)
            if not (box.x0 < crossing[0] and crossing[1] < box.x1 and box.y0 < crossing[2] and crossing[3] < box.y1):
                raise CrossError(f"the crossing ({crossing[0]:g} to {crossing[1]:g} um in x, {crossing[2]:g} to "
                                 f"{crossing[3]:g} um in y) is not inside the box ({box.x0:g} to {box.x1:g}, "
                                 f"{box.y0:g} to {box.y1:g})")
            if not box.top > self.upper.top:
                raise CrossError(f"the box's top at {box.top:g} um does not clear line {self.upper.name}")

    def with_margin(self, margin):
        return replace(self, margin=margin, box=None)

    def default_margin(self):
        return 4.0 * max(self.lower.width, self.upper.width, self.upper.top - self.lower.bottom)

    def default_size(self):
        """Step at the faces on the coarsest level, a third of the smallest feature."""
        features = (self.lower.width, self.upper.width, self.lower.thickness, self.upper.thickness,
                    self.upper.bottom - self.lower.top)
        return min(features) / 3.0

    def extent(self):
        if self.box is not None:
            return self.box
        margin = self.margin or self.default_margin()
        return Box(self.upper.x - margin, self.upper.right + margin, self.lower.x - margin, self.lower.right + margin,
                   self.upper.top + margin)

    def permittivity(self, z):
        values = np.full(len(z), np.nan)
        for band in self.bands:
            values[(z >= band.bottom) & (z < band.top)] = band.permittivity
        values[z >= self.bands[-1].top] = self.bands[-1].permittivity
        if np.isnan(values).any():
            raise CrossError("a cell lies outside every dielectric")
        return values

    def region(self):
        """Part of the box that is solved, and how many copies of it make the box.

        A box centred on a line is mirrored about that line's centre, so a
        box centred on the crossing is solved as a quarter.
        """
        box = self.extent()
        centre_x = 0.5 * (self.upper.x + self.upper.right)
        centre_y = 0.5 * (self.lower.x + self.lower.right)
        copies = 1
        x0, y0 = box.x0, box.y0
        if abs(box.x0 + box.x1 - 2 * centre_x) <= 1e-9 * (box.x1 - box.x0):
            x0, copies = centre_x, copies * 2
        if abs(box.y0 + box.y1 - 2 * centre_y) <= 1e-9 * (box.y1 - box.y0):
            y0, copies = centre_y, copies * 2
        return Box(x0, box.x1, y0, box.y1, box.top), copies

    def grid(self, level=0):
        """Grid planes of the solved region along x, y and z, graded from every face and halved level times."""
        region, _ = self.region()
        size = self.size or self.default_size()
        interfaces = [upper.bottom for lower, upper in zip(self.bands, self.bands[1:])
                      if lower.permittivity != upper.permittivity]
        across = [face for face in (self.upper.x, self.upper.right) if face > region.x0]
        along = [face for face in (self.lower.x, self.lower.right) if face > region.y0]
        faces = [self.lower.bottom, self.lower.top, self.upper.bottom, self.upper.top]
        knee = self.default_margin()
        axes = (graded(region.x0, region.x1, across, across, size, self.rate, knee, self.far),
                graded(region.y0, region.y1, along, along, size, self.rate, knee, self.far),
                graded(0.0, region.top, interfaces + faces, faces, size, self.rate, knee, self.far))
        for _ in range(level):
            axes = tuple(halve(axis) for axis in axes)
        return axes


def graded(low, high, stops, faces, size, rate, knee=math.inf, far=0.0):
    """Planes from low to high through every stop.

    Planes are about size apart at each face, and the step grows by rate per um of
    distance from the nearest face, and by far more past knee.
    """
    stops = sorted({low, high, *(stop for stop in stops if low < stop < high)})
    faces = np.asarray(faces, dtype=float)
    planes = [low]
    for start, end in zip(stops, stops[1:]):
        s = np.linspace(start, end, SAMPLES)
        distance = np.abs(s[:, None] - faces[None, :]).min(axis=1)
        density = 1.0 / (size + rate * distance + far * np.maximum(distance - knee, 0.0))
        cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (density[1:] + density[:-1]) * np.diff(s))])
        pieces = max(1, math.ceil(cumulative[-1] - 1e-9))
        planes += list(np.interp(np.linspace(0.0, cumulative[-1], pieces + 1)[1:-1], cumulative, s)) + [end]
    planes = np.array(planes)
    if np.any(np.diff(planes) <= 1e-9 * (high - low)):
        raise CrossError("two grid planes coincide; a stop lies on another")
    return planes


def halve(planes):
    return np.sort(np.concatenate([planes, 0.5 * (planes[1:] + planes[:-1])]))


def _index(planes, value):
    index = int(np.argmin(np.abs(planes - value)))
    if abs(planes[index] - value) > 1e-9 * max(1.0, abs(value)):
        raise CrossError(f"{value} um is not a grid plane")
    return index


def _span(planes, low, high):
    return _index(planes, low), _index(planes, high)


def kuhn(shape, keep):
    """Six tetrahedra of each kept box of a tensor grid, all of them on the box's main diagonal."""
    nx, ny, nz = shape
    i, j, k = np.nonzero(keep)
    base = ((i * ny + j) * nz + k).astype(np.int32)
    steps = (ny * nz, nz, 1)
    cells = []
    for order in permutations(steps):
        first = base + order[0]
        second = first + order[1]
        cells.append(np.stack([base, first, second, second + order[2]], axis=1))
    return np.concatenate(cells).astype(np.int32)


def solve_blocks(axes, blocks, permittivity, tolerance=1e-10):
    """Maxwell matrix in aF of box-shaped conductors on a tensor grid, the plane z = 0 grounded.

    blocks maps each conductor's name to its ((x0, x1), (y0, y1), (z0, z1)),
    every face on a grid plane. The cells inside a conductor are left out.
    Returns the matrices from energies and from charges, the node and
    element counts and the iterations of each solve.
    """
    xs, ys, zs = axes
    shape = (len(xs), len(ys), len(zs))
    middles = [0.5 * (axis[1:] + axis[:-1]) for axis in axes]
    keep = np.ones(tuple(n - 1 for n in shape), dtype=bool)
    electrodes = {}
    for name, bounds in blocks.items():
        spans = [_span(axis, low, high) for axis, (low, high) in zip(axes, bounds)]
        inside = [(middle > low) & (middle < high) for middle, (low, high) in zip(middles, bounds)]
        keep &= ~(inside[0][:, None, None] & inside[1][None, :, None] & inside[2][None, None, :])
        electrodes[name] = _nodes(shape, *spans)
    ground = _nodes(shape, (0, shape[0] - 1), (0, shape[1] - 1), (0, 0))
    cells = kuhn(shape, keep)
    eps = np.tile(permittivity(middles[2][np.nonzero(keep)[2]]), 6)
    del keep
    x, y, z = np.meshgrid(xs, ys, zs, indexing="ij")
    points = np.stack([x.ravel(), y.ravel(), z.ravel()], axis=1)
    del x, y, z
    solved = Field(points, cells, eps, electrodes, ground, solver="cg", tolerance=tolerance)
    elements = len(cells)
    del cells, eps
    energy, charge = solved.maxwell()
    return energy, charge, len(points), elements, list(solved.solve_free.counts)


def _nodes(shape, xr, yr, zr):
    i = np.arange(xr[0], xr[1] + 1)
    j = np.arange(yr[0], yr[1] + 1)
    k = np.arange(zr[0], zr[1] + 1)
    return ((i[:, None, None] * shape[1] + j[None, :, None]) * shape[2] + k[None, None, :]).ravel()


@dataclass
class CrossResult:
    """Totals of the two lines in the box in aF, with what the crossing adds to them.

    alone holds each line's self-capacitance in the same box on the same grid
    with the other line taken out, which is the box's length times the line's
    per-length value on that grid.
    """

    names: list
    energy: np.ndarray
    charge: np.ndarray
    lengths: tuple
    alone: tuple
    box: Box = None
    nodes: int = 0
    elements: int = 0
    level: int = 0
    seconds: float = 0.0
    iterations: list = field(default_factory=list)
    copies: int = 1

    def total(self, name):
        index = self.names.index(name)
        return float(self.energy[index, index])

    def coupling(self):
        return float(-self.energy[0, 1])

    def per_length(self, name):
        index = self.names.index(name)
        return self.alone[index] / self.lengths[index]

    def excess(self, name):
        """Self-capacitance in the box less the box's length times the line's per-length value."""
        return self.total(name) - self.alone[self.names.index(name)]

    def values(self):
        lower, upper = self.names
        return {f"excess {lower}": self.excess(lower), f"excess {upper}": self.excess(upper),
                "coupling": self.coupling()}

    def asymmetry(self):
        scale = min(self.charge[0, 0], self.charge[1, 1])
        return abs(self.charge[0, 1] - self.charge[1, 0]) / scale


def solve_crossover(crossover, level=0, tolerance=1e-10):
    """Maxwell matrix of the two lines in the box on the grid refined level times, and each line alone."""
    started = time.process_time()
    box = crossover.extent()
    region, copies = crossover.region()
    axes = crossover.grid(level)
    lower, upper = crossover.lower, crossover.upper
    blocks = {
        lower.name: ((region.x0, region.x1), (max(lower.x, region.y0), lower.right), (lower.bottom, lower.top)),
        upper.name: ((max(upper.x, region.x0), upper.right), (region.y0, region.y1), (upper.bottom, upper.top)),
    }
    energy, charge, nodes, elements, iterations = solve_blocks(axes, blocks, crossover.permittivity, tolerance)
    alone = []
    for name in crossover.names:
        single = solve_blocks(axes, {name: blocks[name]}, crossover.permittivity, tolerance)
        alone.append(copies * float(single[0][0, 0]))
        iterations += single[4]
    return CrossResult(crossover.names, copies * energy, copies * charge, (box.x1 - box.x0, box.y1 - box.y0),
                       tuple(alone), box, nodes, elements, level, time.process_time() - started, iterations,
                       copies)


def settle_margin(crossover, level=1, limit=LIMIT, doublings=DOUBLINGS):
    """Double the box's reach past the crossing until no excess or coupling moves by more than the limit."""
    return extract.settle_margin(crossover, level, limit, doublings, solver=solve_crossover)


def converge(crossover, limit=LIMIT, levels=LEVELS, start=0):
    return extract.converge(crossover, limit, levels, start, solver=solve_crossover)


def extract_crossover(crossover, limit=LIMIT):
    """The domain rule on the excess, unless a margin or box is given, then uniform refinement."""
    return extract.extract(crossover, limit, solver=solve_crossover)


def line_per_length(crossover):
    """Each line's self-capacitance per length alone, from the 2D solver's converged extraction, in aF/um."""
    return {line.name: extract.extract(Section([line], crossover.bands)).result.total(line.name)
            for line in (crossover.lower, crossover.upper)}


def kit_crossover(stack, lower, upper, lower_width=None, upper_width=None, names=("lower", "upper"), margin=None):
    """Two lines of the kit's stack crossing at the origin, at minimum width by default."""
    lower_width = stack.layer(lower).min_width if lower_width is None else lower_width
    upper_width = stack.layer(upper).min_width if upper_width is None else upper_width
    return Crossover(stack_line(stack, names[0], lower, -lower_width / 2, lower_width),
                     stack_line(stack, names[1], upper, -upper_width / 2, upper_width),
                     stack_bands(stack), margin=margin)
