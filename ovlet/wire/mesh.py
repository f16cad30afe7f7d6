import math
from dataclasses import dataclass, field

import numpy as np
import triangle

from ovlet.wire import WireError
from ovlet.wire.fem import FieldError

MIN_ANGLE = 30
NATURAL = 1
INTERFACE = 0
DIGITS = 7


class MeshError(WireError):
    pass


@dataclass
class Outline:
    """Planar outline for Triangle.

    outer is the domain polygon, counter-clockwise, and outer_tags names for
    each of its edges the electrode that holds it, or None for a natural
    boundary. holes are the conductors, convex polygons that become electrodes
    of their own name. lines are material interfaces, which must not enter a hole.
    """

    outer: list
    outer_tags: list
    holes: dict
    lines: list = field(default_factory=list)
    size: float = 0.1
    outer_size: float | None = None
    corner_size: float | None = None
    sizer: object = None


@dataclass
class Mesh:
    points: np.ndarray
    triangles: np.ndarray
    segments: np.ndarray
    markers: np.ndarray
    tags: list
    level: int = 0

    def electrode_nodes(self):
        """Node indices of each tag, from the segments that carry it."""
        nodes = {}
        for index, tag in enumerate(self.tags):
            chosen = self.segments[self.markers == index + 2]
            nodes[tag] = np.unique(chosen.ravel())
        return nodes

    def centroids(self):
        return self.points[self.triangles].mean(axis=1)


def _key(point):
    return (round(float(point[0]), DIGITS) + 0.0, round(float(point[1]), DIGITS) + 0.0)


def _on_segment(point, start, end, tolerance):
    start, end, point = np.asarray(start), np.asarray(end), np.asarray(point)
    direction = end - start
    length = math.hypot(*direction)
    offset = point - start
    along = float(offset @ direction) / length
    across = abs(direction[0] * offset[1] - direction[1] * offset[0]) / length
    return across <= tolerance and tolerance < along < length - tolerance, along


def _graded(length, size, corner, growth):
    """Cuts of an interval, corner long at each end and growing by growth up to size."""
    if corner >= size:
        pieces = max(1, math.ceil(length / size - 1e-9))
        return [length * piece / pieces for piece in range(1, pieces)]
    near = []
    position, step = 0.0, corner
    while position + step < length / 2:
        position += step
        near.append(position)
        step = min(step * growth, size)
    cuts = near + [length - cut for cut in near]
    if near and length - 2 * near[-1] > step:
        middle = math.ceil((length - 2 * near[-1]) / step - 1e-9)
        cuts += [near[-1] + (length - 2 * near[-1]) * k / middle for k in range(1, middle)]
    return sorted(cuts)


def _split(start, end, special, size, tolerance, corner=None, growth=1.5):
    """Points of a segment: its ends, every special point on it, and enough more for the size.

    With a corner length the pieces shrink towards every stop, to resolve
    the field's singularity at a conductor's corner.
    """
    stops = [0.0]
    for point in special:
        inside, along = _on_segment(point, start, end, tolerance)
        if inside:
            stops.append(along)
    length = math.dist(start, end)
    stops.append(length)
    stops = sorted(set(round(stop, 12) for stop in stops))
    direction = (np.asarray(end, dtype=float) - np.asarray(start, dtype=float)) / length
    points = []
    for low, high in zip(stops, stops[1:]):
        for cut in [0.0] + _graded(high - low, size, corner or size, growth):
            points.append(np.asarray(start) + direction * (low + cut))
    points.append(np.asarray(end, dtype=float))
    return points


def _convex(polygon):
    polygon = np.asarray(polygon, dtype=float)
    if len(polygon) < 3:
        return False
    edges = np.roll(polygon, -1, axis=0) - polygon
    following = np.roll(edges, -1, axis=0)
    cross = edges[:, 0] * following[:, 1] - edges[:, 1] * following[:, 0]
    return bool(np.all(cross > 0))


def area(polygon):
    x, y = np.asarray(polygon, dtype=float).T
    return 0.5 * float(np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)))


def triangulate(outline):
    """Mesh of an outline, every polygon edge and interface line a constrained segment."""
    tags = []
    for tag in list(outline.outer_tags) + list(outline.holes):
        if tag is not None and tag not in tags:
            tags.append(tag)
    if len(outline.outer_tags) != len(outline.outer):
        raise MeshError("the outer polygon needs one tag an edge")
    if area(outline.outer) <= 0:
        raise MeshError("the outer polygon must run counter-clockwise and enclose an area")
    for name, polygon in outline.holes.items():
        if area(polygon) <= 0 or not _convex(polygon):
            raise MeshError(f"conductor {name} must be a convex polygon, counter-clockwise, with an area")

    extent = np.ptp(np.asarray(outline.outer, dtype=float), axis=0).max()
    tolerance = 1e-9 * extent
    special = [tuple(p) for p in outline.outer]
    for polygon in outline.holes.values():
        special += [tuple(p) for p in polygon]
    for start, end in outline.lines:
        special += [tuple(start), tuple(end)]

    vertices = {}
    segments = []
    markers = []

    def vertex(point):
        key = _key(point)
        if key not in vertices:
            vertices[key] = len(vertices)
        return vertices[key]

    def add(start, end, size, marker, corner=None):
        points = _split(start, end, special, size, tolerance, corner)
        for low, high in zip(points, points[1:]):
            a, b = vertex(low), vertex(high)
            if a != b:
                segments.append((a, b))
                markers.append(marker)

    outer_size = outline.outer_size or extent / 8
    outer = list(outline.outer)
    for index, tag in enumerate(outline.outer_tags):
        marker = NATURAL if tag is None else tags.index(tag) + 2
        add(outer[index], outer[(index + 1) % len(outer)], outer_size, marker)
    hole_points = []
    for name, polygon in outline.holes.items():
        polygon = list(polygon)
        for index in range(len(polygon)):
            add(polygon[index], polygon[(index + 1) % len(polygon)], outline.size, tags.index(name) + 2,
                outline.corner_size)
        hole_points.append(np.mean(np.asarray(polygon, dtype=float), axis=0))
    for start, end in outline.lines:
        add(start, end, outer_size, INTERFACE)

    # a segment that two edges share keeps the electrode's marker
    chosen = {}
    for (a, b), marker in zip(segments, markers):
        key = (min(a, b), max(a, b))
        if key in chosen and chosen[key] >= 2 and marker >= 2 and chosen[key] != marker:
            raise MeshError("two electrodes share an edge")
        chosen[key] = max(chosen.get(key, marker), marker)
    points = np.array(sorted(vertices, key=vertices.get), dtype=float)
    data = {
        "vertices": points,
        "segments": np.array(list(chosen), dtype=np.int32),
        "segment_markers": np.array(list(chosen.values()), dtype=np.int32).reshape(-1, 1),
    }
    if hole_points:
        data["holes"] = np.array(hole_points)
    result = triangle.triangulate(data, f"pq{MIN_ANGLE}Q")
    if "triangles" not in result or len(result["triangles"]) == 0:
        raise MeshError("Triangle returned no element")
    if outline.sizer is not None:
        # a second pass refines near the conductors, where a target edge length is given
        corners = result["vertices"][result["triangles"]]
        edge = outline.sizer(corners.mean(axis=1))
        target = np.where(np.isfinite(edge), np.sqrt(3) / 4 * edge ** 2, -1.0)
        again = {key: result[key] for key in ("vertices", "triangles", "segments", "segment_markers")}
        again["triangle_max_area"] = target.reshape(-1, 1)
        if hole_points:
            again["holes"] = data["holes"]
        result = triangle.triangulate(again, f"rpq{MIN_ANGLE}Qa")
    mesh = Mesh(result["vertices"], result["triangles"].astype(np.int32), result["segments"].astype(np.int32),
                result["segment_markers"].ravel().astype(np.int32), tags)
    _check_nodes(mesh, len(points))
    return mesh


def _check_nodes(mesh, given):
    used = np.zeros(len(mesh.points), dtype=bool)
    used[mesh.triangles.ravel()] = True
    if not used[:given].all():
        raise MeshError("a vertex of the outline is in no element; a conductor may lie outside the domain")
    owner = {}
    for tag, nodes in mesh.electrode_nodes().items():
        for node in nodes:
            if node in owner and owner[node] != tag:
                raise MeshError(f"{tag} and {owner[node]} touch")
            owner[node] = tag


def refine(mesh):
    """Uniform refinement: each triangle into four at its edge midpoints."""
    triangles = mesh.triangles
    edges = np.concatenate([triangles[:, [0, 1]], triangles[:, [1, 2]], triangles[:, [2, 0]]])
    edges.sort(axis=1)
    unique, inverse = np.unique(edges, axis=0, return_inverse=True)
    inverse = inverse.ravel()
    middle = len(mesh.points) + inverse
    points = np.concatenate([mesh.points, mesh.points[unique].mean(axis=1)])
    count = len(triangles)
    ab, bc, ca = middle[:count], middle[count:2 * count], middle[2 * count:]
    a, b, c = triangles.T
    children = np.concatenate([
        np.stack([a, ab, ca], axis=1),
        np.stack([ab, b, bc], axis=1),
        np.stack([ca, bc, c], axis=1),
        np.stack([ab, bc, ca], axis=1),
    ]).astype(np.int32)

    lookup = {tuple(edge): index for index, edge in enumerate(unique.tolist())}
    segments = []
    for (start, end) in mesh.segments.tolist():
        key = (min(start, end), max(start, end))
        if key not in lookup:
            raise FieldError(f"segment {key} is not an edge of the mesh")
        mid = len(mesh.points) + lookup[key]
        segments += [(start, mid), (mid, end)]
    return Mesh(points, children, np.array(segments, dtype=np.int32), np.repeat(mesh.markers, 2), mesh.tags,
                mesh.level + 1)
