import numpy as np

from ovlet.models.ecsm import bilinear

# the slew index starts below the kit's own first point because the clock gate
# drives edges of about 13 ps at ff
FIRST_SLEW_NS = 0.01
ERROR_PCT = 5.0
ERROR_PS = 2.0
# points are added until interpolation is within this share of the bound
REFINE_SHARE = 0.5
REFINE_ROUNDS = 5
# an interval whose ends differ by more than this ratio is also probed at its
# geometric midpoint, because the bound is relative and tables bend most at
# their low end: at ss a point at a tenth of the first load interval of
# sg13g2_dfrbp_2 (1 fF to 46.8 fF) missed its slew by 0.997 of the bound
# while the interval's midpoint was within half of it
GEOMETRIC_RATIO = 3.0


def slew_index(kit_slews):
    return sorted({round(FIRST_SLEW_NS, 6), *[round(x, 6) for x in kit_slews]})


def load_index(kit_loads, max_capacitance):
    loads = sorted({round(x, 6) for x in kit_loads if x <= max_capacitance})
    if not loads:
        raise ValueError(f"no kit load lies at or below the max capacitance {max_capacitance}")
    if loads[-1] < max_capacitance:
        loads.append(round(max_capacitance, 6))
    return loads


def midpoints(index):
    return [round(0.5 * (a + b), 7) for a, b in zip(index, index[1:])]


def probe_positions(index):
    """Midpoint of every interval, with the geometric one where the interval spans more than GEOMETRIC_RATIO."""
    positions = []
    for a, b in zip(index, index[1:]):
        positions.append(round(0.5 * (a + b), 7))
        if a > 0 and b / a > GEOMETRIC_RATIO:
            positions.append(round((a * b) ** 0.5, 7))
    return positions


def allowed(value_ns, share=1.0):
    return share * max(ERROR_PCT / 100.0 * abs(value_ns), ERROR_PS * 1e-3)


def check_points(slews, loads):
    """Probe positions of every interval along each axis, on the other axis's grid lines."""
    points = []
    for slew in probe_positions(slews):
        points += [(slew, load) for load in loads]
    for load in probe_positions(loads):
        points += [(slew, load) for slew in slews]
    return points


def worst_misses(slews, loads, grid_values, probe_values, share=REFINE_SHARE):
    """Compare interpolation with simulated midpoints.

    grid_values maps (slew, load) on the grid to a vector of crossing times and
    slews in ns; probe_values does the same for the midpoints. Returns the
    slew and load midpoints that miss, and the worst miss as a share of the
    bound.
    """
    table = np.array([[grid_values[(s, c)] for c in loads] for s in slews])
    add_slews, add_loads = set(), set()
    worst = 0.0
    worst_at = None
    for (slew, load), simulated in probe_values.items():
        simulated = np.asarray(simulated)
        estimate = bilinear(slews, loads, table, slew, load)
        limits = np.array([allowed(v) for v in simulated])
        ratio = float(np.max(np.abs(estimate - simulated) / limits))
        if ratio > worst:
            worst, worst_at = ratio, (slew, load)
        if ratio > share:
            if slew not in slews:
                add_slews.add(slew)
            if load not in loads:
                add_loads.add(load)
    return sorted(add_slews), sorted(add_loads), worst, worst_at
