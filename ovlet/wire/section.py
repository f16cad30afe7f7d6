import math
from dataclasses import dataclass, replace

import numpy as np

from ovlet.wire import WireError
from ovlet.wire.mesh import Outline

GROUND = "ground"


class SectionError(WireError):
    pass


@dataclass(frozen=True)
class Band:
    name: str
    bottom: float
    top: float
    permittivity: float


@dataclass(frozen=True)
class Line:
    """A wire seen in cross-section: left edge x, width, bottom and thickness in um."""

    name: str
    x: float
    width: float
    bottom: float
    thickness: float
    layer: str | None = None
    sheet_resistance: float | None = None

    @property
    def right(self):
        return self.x + self.width

    @property
    def top(self):
        return self.bottom + self.thickness

    def polygon(self):
        return [(self.x, self.bottom), (self.right, self.bottom), (self.right, self.top), (self.x, self.top)]


@dataclass
class Section:
    """Lines in layered dielectrics over a grounded substrate at z = 0.

    ceiling is the height of a grounded top plane, or None for a natural top.
    Without a ceiling the top band runs on to the domain's top. margin is the
    distance from the lines to the natural sides and top.
    """

    lines: list
    bands: list
    ceiling: float | None = None
    margin: float | None = None
    size: float | None = None
    grounded: tuple = ()
    corner_share: float = 0.125
    near_scale: float = 2.0
    growth: float = 0.15

    def __post_init__(self):
        self.validate()

    @property
    def names(self):
        return [line.name for line in self.lines if line.name not in self.grounded]

    def extent(self):
        left = min(line.x for line in self.lines)
        right = max(line.right for line in self.lines)
        top = max(line.top for line in self.lines)
        return left, right, top

    def default_margin(self):
        left, right, top = self.extent()
        return 4.0 * max(right - left, top)

    def default_size(self):
        """Edge length on the lines at the coarsest level, a twelfth of the smallest feature."""
        features = [line.width for line in self.lines] + [line.thickness for line in self.lines]
        ordered = sorted(self.lines, key=lambda line: line.x)
        for index, line in enumerate(ordered):
            for other in ordered[index + 1:]:
                if other.x >= line.right and _overlap(line.bottom, line.top, other.bottom, other.top) > 0:
                    features.append(other.x - line.right)
        for line in self.lines:
            features.append(line.bottom)
            if self.ceiling is not None:
                features.append(self.ceiling - line.top)
            for other in self.lines:
                if other is not line and other.bottom >= line.top and _overlap(line.x, line.right, other.x, other.right) > 0:
                    features.append(other.bottom - line.top)
        return min(features) / 12.0

    def validate(self):
        if not self.lines:
            raise SectionError("a cross-section needs at least one line")
        names = [line.name for line in self.lines]
        for name in names:
            if names.count(name) > 1:
                raise SectionError(f"line {name} is given twice")
            if name == GROUND:
                raise SectionError(f"{GROUND} is the substrate's name and can't name a line")
        for name in self.grounded:
            if name not in names:
                raise SectionError(f"grounded line {name} is not in the cross-section")
        if not [name for name in names if name not in self.grounded]:
            raise SectionError("every line is grounded, so there is nothing to solve")
        for line in self.lines:
            if not (math.isfinite(line.x) and math.isfinite(line.bottom)):
                raise SectionError(f"line {line.name} has no finite position")
            for value, what in ((line.width, "width"), (line.thickness, "thickness")):
                if not (math.isfinite(value) and value > 0):
                    raise SectionError(f"line {line.name} has {what} {value}, which must be positive")
            if not line.bottom > 0:
                raise SectionError(f"line {line.name} at {line.bottom} um touches the grounded substrate")
            if self.ceiling is not None and not line.top < self.ceiling:
                raise SectionError(f"line {line.name} reaches the top plane at {self.ceiling} um")
        for index, line in enumerate(self.lines):
            for other in self.lines[index + 1:]:
                across = _gap(line.x, line.right, other.x, other.right)
                up = _gap(line.bottom, line.top, other.bottom, other.top)
                if across <= 0 and up <= 0:
                    raise SectionError(f"lines {line.name} and {other.name} overlap or touch")
        if not self.bands:
            raise SectionError("a cross-section needs at least one dielectric")
        if abs(self.bands[0].bottom) > 1e-9:
            raise SectionError("the lowest dielectric must start on the substrate")
        for lower, upper in zip(self.bands, self.bands[1:]):
            if abs(lower.top - upper.bottom) > 1e-9:
                raise SectionError(f"dielectrics {lower.name} and {upper.name} leave a gap or overlap")
        for band in self.bands:
            if not band.top > band.bottom or not band.permittivity >= 1.0:
                raise SectionError(f"dielectric {band.name} has no thickness or a permittivity below 1")
        if self.margin is not None and not (math.isfinite(self.margin) and self.margin > 0):
            raise SectionError(f"the margin is {self.margin} um and must be positive and finite")
        if self.ceiling is not None and not math.isfinite(self.ceiling):
            raise SectionError(f"the top plane at {self.ceiling} um must be finite")

    def with_margin(self, margin):
        return replace(self, margin=margin)

    def outline(self, size=None):
        size = size or self.size or self.default_size()
        margin = self.margin or self.default_margin()
        left, right, top = self.extent()
        x0, x1 = left - margin, right + margin
        z1 = self.ceiling if self.ceiling is not None else max(top + margin, self.bands[-1].top)
        outer = [(x0, 0.0), (x1, 0.0), (x1, z1), (x0, z1)]
        tags = [GROUND, None, GROUND if self.ceiling is not None else None, None]

        interfaces = []
        for band in self.bands[1:]:
            z = band.bottom
            if z >= z1:
                break
            # a line that only touches the interface still blocks it, so its edge is not drawn twice
            blocked = [(line.x, line.right) for line in self.lines
                       if line.bottom - 1e-9 <= z <= line.top + 1e-9]
            for start, end in _clip(x0, x1, blocked):
                interfaces.append(((start, z), (end, z)))
        holes = {line.name: line.polygon() for line in self.lines}
        return Outline(outer, tags, holes, interfaces, size=size, corner_size=size * self.corner_share,
                       outer_size=max(margin, right - left, z1) / 4.0, sizer=self.sizer(size))

    def sizer(self, size):
        """Target edge length at a point: the lines' own size, growing with the distance from them."""
        boxes = np.array([(line.x, line.bottom, line.right, line.top) for line in self.lines])

        def target(points):
            points = np.asarray(points)
            dx = np.maximum(np.maximum(boxes[None, :, 0] - points[:, None, 0], points[:, None, 0] - boxes[None, :, 2]), 0)
            dz = np.maximum(np.maximum(boxes[None, :, 1] - points[:, None, 1], points[:, None, 1] - boxes[None, :, 3]), 0)
            distance = np.hypot(dx, dz).min(axis=1)
            return size * self.near_scale + self.growth * distance

        return target

    def permittivity(self, centroids):
        z = np.asarray(centroids)[:, 1]
        values = np.full(len(z), np.nan)
        for band in self.bands:
            values[(z >= band.bottom) & (z < band.top)] = band.permittivity
        values[z >= self.bands[-1].top] = self.bands[-1].permittivity
        if np.isnan(values).any():
            raise SectionError("an element lies outside every dielectric")
        return values


def _gap(low, high, other_low, other_high):
    return max(other_low - high, low - other_high)


def _overlap(low, high, other_low, other_high):
    return min(high, other_high) - max(low, other_low)


def _clip(x0, x1, blocked):
    """Parts of [x0, x1] outside the open blocked intervals."""
    pieces = []
    start = x0
    for low, high in sorted(blocked):
        if low > start:
            pieces.append((start, low))
        start = max(start, high)
    if start < x1:
        pieces.append((start, x1))
    return pieces


def uniform(permittivity, top):
    return [Band("dielectric", 0.0, top, permittivity)]


def stack_bands(stack):
    return [Band(d.name, d.bottom, d.bottom + d.thickness, d.permittivity) for d in stack.dielectrics]


def stack_line(stack, name, layer, x, width):
    conductor = stack.layer(layer)
    return Line(name, x, width, conductor.bottom, conductor.thickness, layer, conductor.sheet_resistance)


def neighbour_names(neighbours):
    if neighbours == 1:
        return ["left", "line", "right"]
    return ([f"left{neighbours - i}" for i in range(neighbours)] + ["line"]
            + [f"right{i + 1}" for i in range(neighbours)])


def stack_lines(stack, layer, width=None, spacing=None, neighbours=1, names=None):
    """A line on a layer of the stack with neighbours on each side, at minimum width and spacing by default."""
    conductor = stack.layer(layer)
    width = conductor.min_width if width is None else width
    spacing = conductor.min_spacing if spacing is None else spacing
    count = 2 * neighbours + 1
    if names is None:
        names = neighbour_names(neighbours)
    if len(names) != count:
        raise SectionError(f"{count} lines need {count} names")
    pitch = width + spacing
    lines = [stack_line(stack, names[i], layer, (i - neighbours) * pitch - width / 2, width) for i in range(count)]
    return Section(lines, stack_bands(stack))


def offset_lines(stack, lower, upper, offset, width_lower=None, width_upper=None):
    """Two lines on two layers; offset from the lower line's right edge to the upper's left, negative overlaps."""
    low = stack.layer(lower)
    high = stack.layer(upper)
    width_lower = low.min_width if width_lower is None else width_lower
    width_upper = high.min_width if width_upper is None else width_upper
    lines = [stack_line(stack, "lower", lower, 0.0, width_lower),
             stack_line(stack, "upper", upper, width_lower + offset, width_upper)]
    return Section(lines, stack_bands(stack))


def parallel_lines(width, thickness, spacing, height, ceiling, permittivity):
    """Three lines side by side between the substrate and a grounded top plane."""
    pitch = width + spacing
    lines = [Line(str(i + 1), (i - 1) * pitch - width / 2, width, height, thickness) for i in range(3)]
    return Section(lines, uniform(permittivity, ceiling), ceiling=ceiling)


def overlap_lines(width, thickness, height, separation, offset, permittivity):
    """Two lines on two levels in one dielectric; offset from line 1's right edge to line 2's left."""
    upper = height + thickness + separation
    lines = [Line("1", 0.0, width, height, thickness),
             Line("2", width + offset, width, upper, thickness)]
    return Section(lines, uniform(permittivity, upper + thickness))
