import numpy as np
import pytest

from ovlet.wire import WireError, extract as extract_module
from ovlet.wire.checks import CLOSED_FORM_BOUND, coax, line_over_plane, plates, two_wire
from ovlet.wire.extract import (Capacitance, ConvergenceError, converge, extract, settle_margin, solve,
                                worst_change)
from ovlet.wire.fem import EPSILON_0, Field, FieldError, simplex_gradients, stiffness
from ovlet.wire.mesh import MeshError, Outline, refine, triangulate
from ovlet.wire.section import (Line, Section, SectionError, offset_lines, overlap_lines, stack_lines,
                                uniform)
from ovlet.wire.stack import StackError, kit_stack

METAL2_MARGIN = 23.12


@pytest.fixture(scope="module")
def stack():
    return kit_stack()


# element code

def test_triangle_gradients_by_hand():
    points = np.array([[0.0, 0.0], [2.0, 0.0], [0.0, 1.0]])
    gradients, volumes = simplex_gradients(points, np.array([[0, 1, 2]]))
    assert volumes == pytest.approx([1.0])
    assert gradients[0] == pytest.approx(np.array([[-0.5, -1.0], [0.5, 0.0], [0.0, 1.0]]))


def test_tetrahedron_gradients_by_hand():
    points = np.array([[0.0, 0.0, 0.0], [1.0, 0.0, 0.0], [0.0, 1.0, 0.0], [0.0, 0.0, 3.0]])
    gradients, volumes = simplex_gradients(points, np.array([[0, 1, 2, 3]]))
    assert volumes == pytest.approx([0.5])
    assert gradients[0] == pytest.approx(np.array([[-1, -1, -1 / 3], [1, 0, 0], [0, 1, 0], [0, 0, 1 / 3]]))


def test_stiffness_rows_sum_to_zero_in_two_and_three_dimensions():
    square = np.array([[0.0, 0.0], [1.0, 0.0], [1.0, 1.0], [0.0, 1.0]])
    flat = stiffness(square, np.array([[0, 1, 2], [0, 2, 3]]), 3.9).toarray()
    assert flat.sum(axis=1) == pytest.approx(np.zeros(4), abs=1e-12)
    assert np.allclose(flat, flat.T)
    cube = np.array([[0, 0, 0], [1, 0, 0], [0, 1, 0], [0, 0, 1], [1, 1, 1]], dtype=float)
    solid = stiffness(cube, np.array([[0, 1, 2, 3], [1, 2, 3, 4]]), [1.0, 2.0]).toarray()
    assert solid.sum(axis=1) == pytest.approx(np.zeros(5), abs=1e-12)


def test_flat_element_raises():
    points = np.array([[0.0, 0.0], [1.0, 0.0], [2.0, 0.0]])
    with pytest.raises(FieldError, match="no volume"):
        simplex_gradients(points, np.array([[0, 1, 2]]))


def test_wrong_node_count_raises():
    with pytest.raises(FieldError, match="3 nodes"):
        simplex_gradients(np.zeros((4, 2)), np.array([[0, 1, 2, 3]]))


def test_field_refuses_shared_and_missing_electrodes():
    points = np.array([[0.0, 0.0], [1.0, 0.0], [1.0, 1.0], [0.0, 1.0], [0.5, 0.5]])
    cells = np.array([[0, 1, 4], [1, 2, 4], [2, 3, 4], [3, 0, 4]])
    with pytest.raises(FieldError, match="shares nodes"):
        Field(points, cells, 1.0, {"top": [2, 3]}, [0, 1, 2])
    with pytest.raises(FieldError, match="no node"):
        Field(points, cells, 1.0, {"top": []}, [0, 1])
    with pytest.raises(FieldError, match="no ground"):
        Field(points, cells, 1.0, {"top": [2, 3]}, [])
    with pytest.raises(FieldError, match="no electrode"):
        Field(points, cells, 1.0, {}, [0, 1])


# closed forms

def test_plates_one_dielectric():
    solved, exact = plates(2.0, [(0.5, 3.9)])
    assert abs(solved / exact - 1) <= CLOSED_FORM_BOUND
    # a uniform field is exact in linear elements, so only rounding is left
    assert solved == pytest.approx(exact, rel=1e-9)
    assert exact == pytest.approx(EPSILON_0 * 3.9 * 2.0 / 0.5)


def test_plates_two_dielectrics_in_series():
    solved, exact = plates(2.0, [(0.3, 3.9), (0.2, 7.0)])
    assert abs(solved / exact - 1) <= CLOSED_FORM_BOUND
    assert solved == pytest.approx(exact, rel=1e-9)
    swapped, _ = plates(2.0, [(0.2, 7.0), (0.3, 3.9)])
    assert swapped == pytest.approx(solved, rel=1e-9)
    one, _ = plates(2.0, [(0.5, 3.9)])
    assert solved > one


def test_coax_with_polygonal_circles():
    solved, exact = coax(1.0, 3.0, 2.0)
    assert abs(solved / exact - 1) <= CLOSED_FORM_BOUND
    finer, _ = coax(1.0, 3.0, 2.0, level=1)
    assert abs(finer / exact - 1) < abs(solved / exact - 1)


def test_two_wire_line():
    solved, exact = two_wire(1.0, 4.0, 200.0, level=1)
    assert abs(solved / exact - 1) <= CLOSED_FORM_BOUND


def test_line_over_plane_against_the_fit():
    section = Section([Line("line", 0.0, 1.0, 1.0, 1.0)], uniform(3.9, 2.0))
    result = extract(section).result
    # the fit is empirical; the bound catches a factor of 2, a wrong unit or a lost dielectric
    assert result.ground("line") == pytest.approx(line_over_plane(1.0, 1.0, 1.0, 3.9), rel=0.1)


# Maxwell matrix

def test_charge_solves_are_symmetric_and_match_the_energies(stack):
    result = solve(stack_lines(stack, "Metal2").with_margin(METAL2_MARGIN), 0)
    assert result.asymmetry() < 1e-9
    assert np.allclose(result.energy, result.charge, rtol=1e-8, atol=1e-8 * result.energy.max())
    assert result.coupling("left", "line") > 0
    assert result.coupling("left", "right") > 0
    assert result.ground("line") == pytest.approx(result.energy[1].sum())
    assert result.total("line") == pytest.approx(result.ground("line") + result.coupling("line", "left")
                                                 + result.coupling("line", "right"))


def test_mirror_lines_match(stack):
    result = solve(stack_lines(stack, "Metal2").with_margin(METAL2_MARGIN), 1)
    assert result.ground("left") == pytest.approx(result.ground("right"), rel=2e-3)
    assert result.coupling("line", "left") == pytest.approx(result.coupling("line", "right"), rel=2e-3)


def test_asymmetry_is_read_from_the_charge_matrix():
    charge = np.array([[100.0, -20.0], [-21.0, 90.0]])
    result = Capacitance(["a", "b"], charge, charge)
    assert result.asymmetry() == pytest.approx(1.0 / 90.0)
    result = Capacitance(["a", "b"], charge.T, charge.T)
    assert result.asymmetry() == pytest.approx(1.0 / 90.0)


# convergence under uniform refinement

def test_values_converge_under_uniform_refinement(stack):
    section = stack_lines(stack, "Metal2").with_margin(METAL2_MARGIN)
    results = [solve(section, level) for level in range(3)]
    changes = [worst_change(a.values(), b.values())[1] for a, b in zip(results, results[1:])]
    assert all(later < earlier for earlier, later in zip(changes, changes[1:]))
    assert changes[-1] < extract_module.LIMIT
    for before, after in zip(results, results[1:]):
        assert after.elements == 4 * before.elements


def test_refinement_keeps_electrode_edges():
    outline = Outline([(0, 0), (4, 0), (4, 3), (0, 3)], ["ground", None, None, None],
                      {"wire": [(1, 1), (2, 1), (2, 2), (1, 2)]}, size=0.25)
    mesh = triangulate(outline)
    finer = refine(mesh)
    coarse, fine = mesh.electrode_nodes(), finer.electrode_nodes()
    assert len(fine["wire"]) == 2 * len(coarse["wire"])
    assert len(fine["ground"]) == 2 * len(coarse["ground"]) - 1
    for marker in set(mesh.markers.tolist()):
        assert (finer.markers == marker).sum() == 2 * (mesh.markers == marker).sum()
    wire = finer.points[finer.electrode_nodes()["wire"]]
    on_edge = np.isclose(wire[:, 0], 1) | np.isclose(wire[:, 0], 2) | np.isclose(wire[:, 1], 1) | np.isclose(wire[:, 1], 2)
    assert on_edge.all()


def test_worst_change_picks_the_largest_in_either_order():
    before = {"a": 100.0, "b": 10.0}
    assert worst_change(before, {"a": 101.0, "b": 10.0}) == ("a", pytest.approx(1 / 101))
    assert worst_change(before, {"a": 100.0, "b": 10.2}) == ("b", pytest.approx(0.2 / 10.2))
    assert worst_change({"b": 10.0, "a": 100.0}, {"b": 10.2, "a": 101.0}) == ("b", pytest.approx(0.2 / 10.2))
    assert worst_change({"a": 100.0, "b": 10.0}, {"a": 103.0, "b": 10.2})[0] == "a"


@pytest.mark.parametrize("after", [{"a": 1.0}, {"a": 1.0, "b": float("nan")}, {"a": 1.0, "b": 0.0}])
def test_worst_change_refuses_missing_or_broken_values(after):
    with pytest.raises(ConvergenceError):
        worst_change({"a": 1.0, "b": 2.0}, after)


def _scripted(monkeypatch, values):
    """solve() that returns the given ground values in turn."""
    calls = []

    def fake(section, level=0, size=None):
        value = values[len(calls)]
        calls.append((section.margin, level))
        return Capacitance(["line"], np.array([[value]]), np.array([[value]]), level=level,
                           margin=section.margin)

    monkeypatch.setattr(extract_module, "solve", fake)
    return calls


def _line():
    return Section([Line("line", 0.0, 1.0, 1.0, 1.0)], uniform(3.9, 2.0))


def test_margin_is_taken_once_doubling_moves_no_value_past_the_limit(monkeypatch):
    # 100 -> 101 moves 0.99 %, 101 -> 101.6 moves 0.59 %, 101.6 -> 102.1 moves 0.49 %
    calls = _scripted(monkeypatch, [100.0, 101.0, 101.6, 102.1])
    margin, steps = settle_margin(_line().with_margin(1.0))
    assert margin == 4.0
    assert [call[0] for call in calls] == [1.0, 2.0, 4.0, 8.0]


def test_margin_just_past_the_limit_is_doubled_again(monkeypatch):
    # 100 -> 100.503 moves 0.5005 %, then 100.503 -> 100.6 moves 0.096 %
    calls = _scripted(monkeypatch, [100.0, 100.503, 100.6])
    margin, _ = settle_margin(_line().with_margin(1.0))
    assert margin == 2.0
    assert len(calls) == 3


def test_margin_that_never_settles_raises(monkeypatch):
    _scripted(monkeypatch, [100.0 * 1.1 ** k for k in range(10)])
    with pytest.raises(ConvergenceError, match="doublings"):
        settle_margin(_line().with_margin(1.0), doublings=3)


def test_refinement_stops_at_the_first_level_within_the_limit(monkeypatch):
    _scripted(monkeypatch, [100.0, 102.0, 102.4, 102.45])
    result, steps = converge(_line())
    assert result.level == 2
    assert len(steps) == 3


def test_refinement_that_never_settles_raises(monkeypatch):
    _scripted(monkeypatch, [100.0, 102.0, 104.0, 106.0, 108.0, 110.0])
    with pytest.raises(ConvergenceError, match="mesh levels"):
        converge(_line(), levels=4)


def test_doubled_margin_moves_no_value_past_the_limit(stack):
    section = stack_lines(stack, "Metal3", neighbours=0, names=["line"])
    margin, steps = settle_margin(section)
    taken = [step for step in steps if step[0] == margin][0][1]
    doubled = solve(section.with_margin(2 * margin), 1)
    assert worst_change(taken.values(), doubled.values())[1] <= extract_module.LIMIT


# structures

def test_parallel_lines_between_two_planes():
    from ovlet.wire.section import parallel_lines

    section = parallel_lines(1.0, 1.0, 1.0, 1.0, 3.0, 3.9)
    result = solve(section.with_margin(8.0), 1)
    assert result.coupling("1", "2") == pytest.approx(result.coupling("2", "3"), rel=5e-3)
    assert result.coupling("1", "3") < 0.2 * result.coupling("1", "2")
    # the top plane takes charge, so the middle line's ground exceeds that of a line without it
    open_top = Section(section.lines, uniform(3.9, 3.0), margin=8.0)
    assert result.ground("2") > solve(open_top, 1).ground("2")


def test_self_capacitance_falls_as_overlap_falls():
    offsets = [-0.8, -0.4, 0.0, 0.4, 0.8]
    totals = []
    for offset in offsets:
        result = solve(overlap_lines(1.8, 1.0, 1.0, 1.0, offset, 3.9).with_margin(20.0), 1)
        totals.append((result.total("1"), result.total("2")))
    for earlier, later in zip(totals, totals[1:]):
        assert later[0] < earlier[0]
        assert later[1] < earlier[1]


def test_offset_lines_on_the_stack(stack):
    section = offset_lines(stack, "Metal2", "Metal3", -0.1)
    lower, upper = section.lines
    assert (lower.bottom, upper.bottom) == (stack.layer("Metal2").bottom, stack.layer("Metal3").bottom)
    assert upper.x == pytest.approx(lower.right - 0.1)


# impossible geometry

def test_overlapping_lines_raise():
    with pytest.raises(SectionError, match="overlap"):
        Section([Line("a", 0.0, 1.0, 1.0, 1.0), Line("b", 0.5, 1.0, 1.5, 1.0)], uniform(3.9, 3.0))


def test_touching_lines_raise():
    with pytest.raises(SectionError, match="overlap or touch"):
        Section([Line("a", 0.0, 1.0, 1.0, 1.0), Line("b", 1.0, 1.0, 1.0, 1.0)], uniform(3.9, 3.0))


def test_lines_a_hair_apart_are_taken():
    section = Section([Line("a", 0.0, 1.0, 1.0, 1.0), Line("b", 1.001, 1.0, 1.0, 1.0)], uniform(3.9, 3.0))
    assert section.names == ["a", "b"]


@pytest.mark.parametrize("width, thickness", [(0.0, 1.0), (-0.2, 1.0), (1.0, 0.0), (float("nan"), 1.0)])
def test_line_without_extent_raises(width, thickness):
    with pytest.raises(SectionError, match="must be positive"):
        Section([Line("a", 0.0, width, 1.0, thickness)], uniform(3.9, 3.0))


def test_line_on_the_substrate_or_the_top_plane_raises():
    with pytest.raises(SectionError, match="substrate"):
        Section([Line("a", 0.0, 1.0, 0.0, 1.0)], uniform(3.9, 3.0))
    with pytest.raises(SectionError, match="top plane"):
        Section([Line("a", 0.0, 1.0, 1.0, 2.0)], uniform(3.9, 3.0), ceiling=3.0)


def test_line_named_like_the_ground_or_twice_raises():
    with pytest.raises(SectionError, match="substrate"):
        Section([Line("ground", 0.0, 1.0, 1.0, 1.0)], uniform(3.9, 3.0))
    with pytest.raises(SectionError, match="twice"):
        Section([Line("a", 0.0, 1.0, 1.0, 1.0), Line("a", 3.0, 1.0, 1.0, 1.0)], uniform(3.9, 3.0))


def test_grounded_lines_must_leave_something_to_solve():
    lines = [Line("a", 0.0, 1.0, 1.0, 1.0)]
    with pytest.raises(SectionError, match="nothing to solve"):
        Section(lines, uniform(3.9, 3.0), grounded=("a",))
    with pytest.raises(SectionError, match="not in the cross-section"):
        Section(lines, uniform(3.9, 3.0), grounded=("b",))


def test_grounded_neighbour_is_ground():
    lines = [Line("a", 0.0, 1.0, 1.0, 1.0), Line("shield", 2.0, 1.0, 1.0, 1.0)]
    both = solve(Section(lines, uniform(3.9, 2.0), margin=8.0), 1)
    shielded = solve(Section(lines, uniform(3.9, 2.0), margin=8.0, grounded=("shield",)), 1)
    assert shielded.names == ["a"]
    assert shielded.total("a") == pytest.approx(both.total("a"), rel=1e-6)
    assert shielded.ground("a") == pytest.approx(both.ground("a") + both.coupling("a", "shield"), rel=1e-6)


def test_dielectrics_with_a_gap_raise():
    bands = uniform(3.9, 1.0) + [uniform(4.1, 1.0)[0].__class__("upper", 1.2, 3.0, 4.1)]
    with pytest.raises(SectionError, match="gap"):
        Section([Line("a", 0.0, 1.0, 0.5, 0.2)], bands)


def test_missing_layer_name_raises(stack):
    with pytest.raises(StackError, match="Metal9"):
        stack_lines(stack, "Metal9")
    with pytest.raises(WireError):
        offset_lines(stack, "Metal2", "Metal9", 0.0)


def test_mesher_refuses_bad_polygons():
    square = [(0, 0), (4, 0), (4, 4), (0, 4)]
    with pytest.raises(MeshError, match="counter-clockwise"):
        triangulate(Outline(square[::-1], ["ground", None, None, None], {"w": [(1, 1), (2, 1), (2, 2)]}))
    with pytest.raises(MeshError, match="convex"):
        triangulate(Outline(square, ["ground", None, None, None],
                            {"w": [(1, 1), (3, 1), (2, 1.5), (3, 3), (1, 3)]}))
    with pytest.raises(MeshError, match="one tag"):
        triangulate(Outline(square, ["ground"], {"w": [(1, 1), (2, 1), (2, 2)]}))
