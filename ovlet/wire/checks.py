import math

import numpy as np

from ovlet.wire.extract import solve_outline
from ovlet.wire.fem import EPSILON_0
from ovlet.wire.mesh import Outline

CLOSED_FORM_BOUND = 0.02


def plates(width, layers, level=0, size=None):
    """Parallel plates with side walls at the plate edges, so no fringe.

    layers is a list of (thickness, relative permittivity) from the grounded
    plate up. Returns (solved, closed form) in aF/um.
    """
    gap = sum(thickness for thickness, _ in layers)
    outer = [(0.0, 0.0), (width, 0.0), (width, gap), (0.0, gap)]
    interfaces = []
    bounds = []
    height = 0.0
    for thickness, permittivity in layers:
        bounds.append((height, height + thickness, permittivity))
        height += thickness
        if height < gap - 1e-12:
            interfaces.append(((0.0, height), (width, height)))

    def permittivity(centroids):
        z = centroids[:, 1]
        values = np.full(len(z), np.nan)
        for low, high, value in bounds:
            values[(z >= low) & (z < high)] = value
        return values

    outline = Outline(outer, ["ground", None, "plate", None], {}, interfaces, size=size or gap / 4)
    result = solve_outline(outline, permittivity, ["plate"], ["ground"], level)
    exact = EPSILON_0 * width / sum(thickness / permittivity for thickness, permittivity in layers)
    return result.total("plate"), exact


def circle(radius, sides):
    return [(radius * math.cos(2 * math.pi * k / sides), radius * math.sin(2 * math.pi * k / sides))
            for k in range(sides)]


def coax(inner, outer, permittivity, sides=96, level=0):
    """Coaxial line with polygonal circles; returns (solved, closed form) in aF/um."""
    outline = Outline(circle(outer, sides), ["ground"] * sides, {"inner": circle(inner, sides)},
                      size=2 * math.pi * inner / sides)
    result = solve_outline(outline, lambda centroids: np.full(len(centroids), permittivity),
                           ["inner"], ["ground"], level)
    exact = 2 * math.pi * EPSILON_0 * permittivity / math.log(outer / inner)
    return result.total("inner"), exact


def two_wire(radius, distance, shell, sides=96, level=0):
    """Two round wires inside a far grounded shell.

    Returns (solved, closed form) in aF/um for the capacitance between the
    wires, which is the coupling plus half of either wire's ground
    capacitance when the wires are alike. The shell takes a little from the
    closed form, which has no ground.
    """
    left = [(x - distance / 2, y) for x, y in circle(radius, sides)]
    right = [(x + distance / 2, y) for x, y in circle(radius, sides)]
    outline = Outline(circle(shell, 2 * sides), ["ground"] * (2 * sides), {"left": left, "right": right},
                      size=2 * math.pi * radius / sides)
    result = solve_outline(outline, lambda centroids: np.ones(len(centroids)), ["left", "right"],
                           ["ground"], level)
    solved = result.coupling("left", "right") + result.ground("left") / 2
    exact = math.pi * EPSILON_0 / math.acosh(distance / (2 * radius))
    return solved, exact


def line_over_plane(width, thickness, height, permittivity):
    """Capacitance per length of an isolated line over a plane in aF/um.

    This is the empirical fit of Sakurai and Tamaru (1983) for one dielectric,
    meant for width and thickness between about 0.3 and 10 times the height.
    """
    return EPSILON_0 * permittivity * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)
