import json
from pathlib import Path

import numpy as np
import pytest

from ovlet.wire import cross as cross_module
from ovlet.wire.cross import (Box, CrossError, CrossResult, Crossover, converge, extract_crossover, graded, halve,
                              kit_crossover, kuhn, settle_margin, solve_blocks, solve_crossover)
from ovlet.wire.cross_report import converged_record
from ovlet.wire.extract import LIMIT, ConvergenceError, extract
from ovlet.wire.fem import EPSILON_0, FieldError, Multigrid, simplex_gradients, stiffness
from ovlet.wire.section import Line, Section, uniform
from ovlet.wire.stack import kit_stack

CONVERGED = Path(__file__).parent / "cases" / "crossover_converged.json"


@pytest.fixture(scope="module")
def stack():
    return kit_stack()


def plain(upper_width=1.0, margin=3.0, **options):
    """Two 1 um lines crossing in one dielectric, the upper 0.5 um over the lower."""
    lower = Line("lower", -0.5, 1.0, 1.0, 0.5)
    upper = Line("upper", -upper_width / 2, upper_width, 2.0, 0.5)
    return Crossover(lower, upper, uniform(3.9, 2.5), margin=margin, **options)


# grid and elements

def test_graded_planes_hold_every_stop_and_grow_from_the_faces():
    planes = graded(0.0, 10.0, [2.0, 2.5, 7.0], [2.0, 2.5], 0.1, 0.3)
    for stop in (0.0, 2.0, 2.5, 7.0, 10.0):
        assert np.min(np.abs(planes - stop)) < 1e-12
    steps = np.diff(planes)
    assert np.all(steps > 0)
    at_face = np.argmin(np.abs(planes - 2.5))
    assert 0.08 < steps[at_face] < 0.125
    assert steps[-1] > 5 * steps[at_face]
    assert steps[at_face + 3] > steps[at_face + 1]


def test_halving_keeps_every_plane():
    planes = graded(-3.0, 4.0, [0.0, 0.4], [0.0, 0.4], 0.2, 0.5)
    finer = halve(planes)
    assert len(finer) == 2 * len(planes) - 1
    assert np.all(np.isin(planes, finer))
    assert np.diff(finer) == pytest.approx(np.repeat(np.diff(planes) / 2, 2))


def test_coinciding_stops_are_refused():
    with pytest.raises(CrossError, match="coincide"):
        graded(0.0, 1.0, [0.5, 0.5 + 1e-12], [0.5], 0.1, 0.3)


def test_six_tetrahedra_fill_each_box():
    axes = (np.array([0.0, 1.0, 3.0]), np.array([0.0, 0.5, 1.0, 2.5]), np.array([0.0, 0.2, 0.7, 1.0, 2.0]))
    shape = tuple(len(axis) for axis in axes)
    keep = np.ones(tuple(n - 1 for n in shape), dtype=bool)
    cells = kuhn(shape, keep)
    assert cells.dtype == np.int32
    assert len(cells) == 6 * keep.size
    x, y, z = np.meshgrid(*axes, indexing="ij")
    points = np.stack([x.ravel(), y.ravel(), z.ravel()], axis=1)
    _, volumes = simplex_gradients(points, cells)
    assert volumes.sum() == pytest.approx(3.0 * 2.5 * 2.0)
    keep[1, 2, 3] = False
    assert len(kuhn(shape, keep)) == 6 * (keep.size - 1)


def test_box_stiffness_has_indices_of_32_bits():
    axes = (np.linspace(0, 1, 4),) * 3
    x, y, z = np.meshgrid(*axes, indexing="ij")
    points = np.stack([x.ravel(), y.ravel(), z.ravel()], axis=1)
    cells = kuhn((4, 4, 4), np.ones((3, 3, 3), dtype=bool))
    matrix = stiffness(points, cells, 1.0, chunk=7)
    assert matrix.indices.dtype == np.int32 and matrix.indptr.dtype == np.int32
    assert np.allclose(matrix.toarray(), stiffness(points, cells, 1.0).toarray())


# closed form and extrusion

@pytest.mark.parametrize("layers", [[(0.5, 3.9)], [(0.3, 3.9), (0.2, 7.0)]])
def test_plates_in_a_box_with_side_walls(layers):
    gap = sum(thickness for thickness, _ in layers)
    interfaces = list(np.cumsum([thickness for thickness, _ in layers])[:-1])
    axes = (graded(0.0, 2.0, [], [0.0], 0.3, 0.5), graded(0.0, 1.5, [], [1.5], 0.2, 0.5),
            graded(0.0, gap + 0.1, interfaces + [gap], [gap], 0.05, 0.3))

    def permittivity(z):
        values = np.full(len(z), layers[-1][1])
        bottom = 0.0
        for thickness, value in layers:
            values[(z >= bottom) & (z < bottom + thickness)] = value
            bottom += thickness
        return values

    energy, charge, *_ = solve_blocks(axes, {"plate": ((0.0, 2.0), (0.0, 1.5), (gap, gap + 0.1))}, permittivity)
    exact = EPSILON_0 * 2.0 * 1.5 / sum(thickness / value for thickness, value in layers)
    assert abs(energy[0, 0] / exact - 1) <= 0.02
    # a uniform field is exact in linear elements
    assert energy[0, 0] == pytest.approx(exact, rel=1e-6)
    assert charge[0, 0] == pytest.approx(exact, rel=1e-6)


def test_extruded_lines_match_the_2d_solver():
    lines = [Line("a", -1.25, 1.0, 1.0, 0.5), Line("b", 0.25, 1.0, 1.0, 0.5)]
    section = Section(lines, uniform(3.9, 1.5), margin=3.0)
    reference = extract(section).result
    faces = [-1.25, -0.25, 0.25, 1.25]
    axes = (np.linspace(0.0, 2.0, 3), graded(-4.25, 4.25, faces, faces, 0.125, 0.3),
            graded(0.0, 4.5, [1.0, 1.5], [1.0, 1.5], 0.125, 0.3))
    axes = halve(halve(axes[0])), halve(halve(axes[1])), halve(halve(axes[2]))
    blocks = {"a": ((0.0, 2.0), (-1.25, -0.25), (1.0, 1.5)), "b": ((0.0, 2.0), (0.25, 1.25), (1.0, 1.5))}
    energy, *_ = solve_blocks(axes, blocks, lambda z: np.full(len(z), 3.9))
    length = 2.0
    assert energy[0].sum() / length == pytest.approx(reference.ground("a"), rel=0.01)
    assert energy[1].sum() / length == pytest.approx(reference.ground("b"), rel=0.01)
    assert -energy[0, 1] / length == pytest.approx(reference.coupling("a", "b"), rel=0.01)


# crossover

def test_crossing_values_from_separate_solves_agree():
    result = solve_crossover(plain(), 0)
    assert result.asymmetry() < 1e-8
    assert np.allclose(result.energy, result.charge, rtol=1e-7)
    assert result.copies == 4
    assert result.coupling() > 0
    # a grounded line nearby can only add to a line's self-capacitance
    assert result.excess("lower") > 0 and result.excess("upper") > 0


def test_coupling_of_wide_lines_against_the_plate_estimate():
    lower = Line("lower", -2.0, 4.0, 1.0, 0.5)
    upper = Line("upper", -2.0, 4.0, 1.6, 0.5)
    result = solve_crossover(Crossover(lower, upper, uniform(3.9, 2.1), margin=4.0), 0)
    plate = EPSILON_0 * 3.9 * 4.0 * 4.0 / 0.1
    # the overlap's plate plus the fringe at its edges, 27 % here; a factor of 2 or a lost dielectric falls outside
    assert 1.0 < result.coupling() / plate < 1.6


def test_quarter_and_whole_box_agree():
    quarter = solve_crossover(plain(), 0)
    box = quarter.box
    shift = 0.05
    whole = solve_crossover(plain(margin=None, box=Box(box.x0 + shift, box.x1 + shift, box.y0 - shift,
                                                       box.y1 - shift, box.top)), 0)
    assert quarter.copies == 4 and whole.copies == 1
    for key, value in quarter.values().items():
        assert whole.values()[key] == pytest.approx(value, rel=0.02)


def test_coupling_rises_as_the_upper_line_widens(stack):
    couplings = []
    for width in (0.2, 0.4, 0.8):
        crossover = kit_crossover(stack, "Metal1", "Metal2", upper_width=width, margin=3.0)
        couplings.append(solve_crossover(crossover, 0).coupling())
    assert couplings[0] < couplings[1] < couplings[2]


def test_excess_is_taken_against_each_line_alone():
    result = CrossResult(["a", "b"], np.array([[110.0, -30.0], [-30.0, 95.0]]), np.eye(2), (10.0, 8.0),
                         (100.0, 80.0))
    assert result.values() == {"excess a": 10.0, "excess b": 15.0, "coupling": 30.0}
    assert result.per_length("a") == 10.0 and result.per_length("b") == 10.0


@pytest.mark.parametrize("change, message", [
    ({"upper": Line("upper", -0.5, 1.0, 1.3, 0.5)}, "overlap where they cross"),
    ({"upper": Line("upper", -0.5, 0.0, 2.0, 0.5)}, "width 0.0"),
    ({"lower": Line("lower", -0.5, 1.0, 1.0, -0.5)}, "thickness"),
    ({"upper": Line("lower", -0.5, 1.0, 2.0, 0.5)}, "both lines are named"),
    ({"margin": None, "box": Box(1.0, 5.0, -3.0, 3.0, 6.0)}, "not inside the box"),
    ({"margin": None, "box": Box(-3.0, 3.0, -3.0, 3.0, 2.2)}, "does not clear"),
    ({"margin": 0.0}, "margin"),
])
def test_broken_crossovers_are_refused(change, message):
    options = {"lower": Line("lower", -0.5, 1.0, 1.0, 0.5), "upper": Line("upper", -0.5, 1.0, 2.0, 0.5),
               "bands": uniform(3.9, 2.5), "margin": 3.0}
    options.update(change)
    with pytest.raises(CrossError, match=message):
        Crossover(**options)


def test_a_crossing_that_reaches_past_the_box_is_refused():
    with pytest.raises(CrossError, match="not inside the box"):
        plain(margin=None, box=Box(-0.4, 3.0, -3.0, 3.0, 6.0))


def test_conjugate_gradients_that_stop_short_raise():
    axes = (np.linspace(0, 1, 6),) * 3
    x, y, z = np.meshgrid(*axes, indexing="ij")
    points = np.stack([x.ravel(), y.ravel(), z.ravel()], axis=1)
    matrix = stiffness(points, kuhn((6, 6, 6), np.ones((5, 5, 5), dtype=bool)), 1.0)
    matrix = matrix + 1e-3 * np.eye(matrix.shape[0])
    from scipy.sparse import csr_matrix

    solver = Multigrid(csr_matrix(matrix), 1e-14, 1)
    with pytest.raises(FieldError, match="stopped after 1 iterations"):
        solver(np.random.default_rng(7).normal(size=matrix.shape[0]))


# domain rule and refinement

def _scripted(monkeypatch, values):
    calls = []

    def fake(crossover, level=0, tolerance=1e-10):
        value = values[len(calls)]
        calls.append((crossover.margin, level))
        return CrossResult(["lower", "upper"], np.array([[value + 100.0, -value], [-value, value + 50.0]]),
                           np.eye(2), (1.0, 1.0), (100.0, 50.0), level=level)

    monkeypatch.setattr(cross_module, "solve_crossover", fake)
    return calls


def test_margin_is_taken_once_a_doubling_moves_no_excess_past_the_limit(monkeypatch):
    # 100 -> 101 moves 0.99 %, 101 -> 101.51 moves 0.502 %, 101.51 -> 102.0 moves 0.48 %
    calls = _scripted(monkeypatch, [100.0, 101.0, 101.51, 102.0])
    margin, steps = settle_margin(plain(margin=1.0))
    assert margin == 4.0
    assert [call[0] for call in calls] == [1.0, 2.0, 4.0, 8.0]
    assert all(call[1] == 1 for call in calls)
    assert steps[-1][2][1] <= LIMIT < steps[-2][2][1]


def test_margin_that_never_settles_raises(monkeypatch):
    _scripted(monkeypatch, [100.0, 102.0, 104.0, 106.0, 108.0])
    with pytest.raises(ConvergenceError, match="doublings"):
        settle_margin(plain(margin=1.0))


def test_refinement_stops_at_the_first_level_within_the_limit(monkeypatch):
    calls = _scripted(monkeypatch, [100.0, 101.0, 101.49, 200.0])
    result, steps = converge(plain())
    assert [call[1] for call in calls] == [0, 1, 2]
    assert result.level == 2
    assert steps[-1][1][1] == pytest.approx(0.49 / 101.49)


def test_refinement_goes_on_past_a_change_just_over_the_limit(monkeypatch):
    # 100 -> 100.51 moves 0.507 %, 100.51 -> 100.99 moves 0.475 %
    calls = _scripted(monkeypatch, [100.0, 100.51, 100.99])
    result, _ = converge(plain())
    assert [call[1] for call in calls] == [0, 1, 2]
    assert result.level == 2


def test_refinement_that_never_settles_raises(monkeypatch):
    _scripted(monkeypatch, [100.0, 102.0, 104.0, 106.0])
    with pytest.raises(ConvergenceError, match="mesh levels"):
        converge(plain())


def test_a_given_margin_skips_the_domain_rule(monkeypatch):
    calls = _scripted(monkeypatch, [100.0, 100.1])
    extraction = extract_crossover(plain(margin=2.5))
    assert extraction.margins == []
    assert [call[0] for call in calls] == [2.5, 2.5]


# the coarse solve against the committed study

def _level(value, level):
    return CrossResult(["lower", "upper"], np.array([[value + 100.0, -value], [-value, value + 50.0]]), np.eye(2),
                       (1.0, 1.0), (100.0, 50.0), level=level)


def test_study_record_takes_the_coarse_distance_from_the_finest_level():
    rows = [(_level(20.0, 0), 0.3, None), (_level(11.0, 1), 0.3, ("coupling", 0.8)),
            (_level(10.0, 2), 0.5, ("coupling", 0.1))]
    record = converged_record("case", plain(), rows)
    assert record["level"] == 2
    assert record["converged"] == {"excess lower": 10.0, "excess upper": 10.0, "coupling": 10.0}
    assert record["coarse_difference"] == {"excess lower": 10.0, "excess upper": 10.0, "coupling": 10.0}
    assert record["changes"] == [0.8, 0.1]
    # a coarse level below the finest gives the same distance
    rows[0] = (_level(1.0, 0), 0.3, None)
    assert converged_record("case", plain(), rows)["coarse_difference"]["coupling"] == 9.0


def test_coarse_solve_against_the_converged_study(stack):
    record = json.loads(CONVERGED.read_text())
    case = next(case for case in record["cases"] if case["case"] == "Metal1 under Metal2")
    assert case["level"] == 3
    assert case["changes"][-1] < LIMIT
    assert all(later < earlier for earlier, later in zip(case["changes"], case["changes"][1:]))
    result = solve_crossover(kit_crossover(stack, "Metal1", "Metal2", margin=case["margin"]), 0)
    for key, value in result.values().items():
        assert abs(value - case["converged"][key]) <= case["coarse_difference"][key] * (1 + 1e-6) + 1e-9


def test_study_record_holds_both_cases():
    record = json.loads(CONVERGED.read_text())
    assert [case["case"] for case in record["cases"]] == ["Metal1 under Metal2", "Metal2 under Metal3"]
    for case in record["cases"]:
        assert set(case["converged"]) == {"excess lower", "excess upper", "coupling"}
        assert case["changes"][-1] < LIMIT
