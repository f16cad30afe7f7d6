import numpy as np
import pytest

from ovlet.characterize.grid import (REFINE_SHARE, allowed, check_points, load_index, probe_positions, slew_index,
                                     worst_misses)

KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_LOADS = [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]


def test_slew_index_starts_at_ten_ps():
    slews = slew_index(KIT_SLEWS)
    assert slews[0] == 0.01
    assert slews[1:] == KIT_SLEWS


def test_load_index_ends_at_max_capacitance():
    assert load_index(KIT_LOADS, 0.6) == KIT_LOADS
    assert load_index(KIT_LOADS, 0.3) == [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.3]


def test_allowed_is_two_ps_below_40_ps():
    assert allowed(0.039) == pytest.approx(0.002)
    assert allowed(0.040) == pytest.approx(0.002)


def test_allowed_is_five_percent_above_40_ps():
    assert allowed(0.041) == pytest.approx(0.00205)
    assert allowed(1.0) == pytest.approx(0.05)
    assert allowed(-1.0) == pytest.approx(0.05)


def test_allowed_share():
    assert allowed(1.0, share=0.5) == pytest.approx(0.025)


def test_check_points_count():
    slews, loads = [0.01, 0.1, 0.5], [0.001, 0.01, 0.1, 0.3]
    points = check_points(slews, loads)
    # both slew intervals and the first two load intervals span more than 3 to 1
    assert len(points) == 4 * 4 + 5 * 3
    assert len(set(points)) == len(points)
    assert (0.055, 0.001) in points
    assert (0.5, 0.2) in points
    assert (0.0316228, 0.3) in points
    assert (0.01, 0.0031623) in points


@pytest.mark.parametrize("high, geometric", [(2.999, False), (3.0, False), (3.001, True), (100.0, True)])
def test_geometric_probe_just_past_its_ratio(high, geometric):
    positions = probe_positions([1.0, high])
    assert positions[0] == pytest.approx(0.5 * (1.0 + high))
    assert (len(positions) == 2) is geometric
    if geometric:
        assert positions[1] == pytest.approx(high ** 0.5, abs=1e-7)


def test_no_geometric_probe_from_zero():
    assert probe_positions([0.0, 1.0]) == [0.5]


# linear in both axes, so bilinear estimates are exact and every value lies
# under 40 ps, where the bound is a flat 2 ps
SLEWS = [0.01, 0.05]
LOADS = [0.001, 0.051]


def linear(slew, load):
    return np.array([0.01 + 0.1 * slew + 0.1 * load, 0.02 + 0.1 * slew])


GRID = {(s, c): linear(s, c) for s in SLEWS for c in LOADS}


def probe(slew, load, miss_ps):
    return linear(slew, load) + np.array([miss_ps * 1e-3, 0.0])


def test_probe_just_past_refine_share_is_added():
    miss = REFINE_SHARE * 2.0 * 1.01
    probes = {(0.03, 0.001): probe(0.03, 0.001, miss)}
    add_slews, add_loads, worst, worst_at = worst_misses(SLEWS, LOADS, GRID, probes)
    assert add_slews == [0.03]
    assert add_loads == []
    assert worst == pytest.approx(REFINE_SHARE * 1.01)
    assert worst_at == (0.03, 0.001)


def test_probe_just_under_refine_share_is_not_added():
    miss = REFINE_SHARE * 2.0 * 0.99
    probes = {(0.01, 0.026): probe(0.01, 0.026, miss)}
    add_slews, add_loads, worst, _ = worst_misses(SLEWS, LOADS, GRID, probes)
    assert add_slews == [] and add_loads == []
    assert worst == pytest.approx(REFINE_SHARE * 0.99)


def test_load_midpoint_past_share_adds_a_load():
    probes = {(0.05, 0.026): probe(0.05, 0.026, 1.5)}
    add_slews, add_loads, _, _ = worst_misses(SLEWS, LOADS, GRID, probes)
    assert add_slews == [] and add_loads == [0.026]


def test_worst_miss_given_first():
    probes = {(0.03, 0.001): probe(0.03, 0.001, 1.6), (0.01, 0.026): probe(0.01, 0.026, 1.2)}
    add_slews, add_loads, worst, worst_at = worst_misses(SLEWS, LOADS, GRID, probes)
    assert worst_at == (0.03, 0.001)
    assert worst == pytest.approx(0.8)
    assert add_slews == [0.03] and add_loads == [0.026]


def test_worst_miss_given_last():
    probes = {(0.01, 0.026): probe(0.01, 0.026, 1.2), (0.03, 0.001): probe(0.03, 0.001, 1.6)}
    _, _, worst, worst_at = worst_misses(SLEWS, LOADS, GRID, probes)
    assert worst_at == (0.03, 0.001)
    assert worst == pytest.approx(0.8)


def test_exact_probes_miss_nothing():
    probes = {point: linear(*point) for point in check_points(SLEWS, LOADS)}
    add_slews, add_loads, worst, _ = worst_misses(SLEWS, LOADS, GRID, probes)
    assert add_slews == [] and add_loads == []
    assert worst == pytest.approx(0.0, abs=1e-9)
