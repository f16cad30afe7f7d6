import math
from types import SimpleNamespace

import numpy as np
import pytest

from ovlet.characterize import grid
from ovlet.characterize.constraints import (ConstraintError, ConstraintTable, Refining, check_value, grid_points,
                                            refine)

KIT_INDEX = [0.0186, 0.51636, 1.263, 2.5074]


def bent(point):
    """A limit that rises steeply over the first interval of both axes, in ns, so a chord lies below it."""
    value = 0.05 + 0.04 * math.log(point[0] / 0.0186)
    if len(point) > 1:
        value += 0.03 * math.log(point[1] / 0.0186) - 0.004 * point[0] * point[1]
    return value


def plane(point):
    return 0.1 + 0.02 * point[0] - 0.03 * (point[1] if len(point) > 1 else 0.0)


def constraint(sides=({},), histories=(None,)):
    return SimpleNamespace(pin="D", related="CLK", timing_type="setup_rising", name="setup_rising:D",
                           kind="setup", sides=list(sides), edges=("rise",),
                           states=[(side, history) for side in sides for history in histories])


def state_of(limit, pulse=False, sides=({},), histories=(None,)):
    index_2 = None if pulse else list(KIT_INDEX)
    points = grid_points(KIT_INDEX, index_2)
    shape = (4,) if pulse else (4, 4)
    values = np.array([limit(p) for p in points]).reshape(shape)
    table = ConstraintTable("D", "CLK", "setup_rising", "rise", list(KIT_INDEX), index_2, values,
                            np.full(shape, 6), [])
    return Refining.from_table(constraint(sides, histories), table)


def fake(limit, log=None):
    def check(requests):
        if log is not None:
            log.append(len(requests))
        return [value >= limit(point) for _, point, value in requests]

    def search(requests):
        # the passing end of a bracket of at most 1 ps, as a search gives it
        return [(round(limit(point) + 0.0004, 6), "", 7) for _, point, _, _ in requests]

    return check, search


@pytest.mark.parametrize("pulse", [False, True])
def test_refinement_holds_every_check_point(pulse):
    state = state_of(bent, pulse)
    log = refine([state], *fake(bent))
    assert state.rounds, "a bent table must grow"
    assert log[-1]["failed"] == 0
    for point in state.check_points():
        assert state.at(point) >= bent(point) - grid.allowed(bent(point), grid.REFINE_SHARE)
    assert state.table().values.shape == state.shape


def test_the_geometric_midpoint_of_the_first_interval_is_added():
    state = state_of(bent)
    refine([state], *fake(bent))
    first = round(math.sqrt(KIT_INDEX[0] * KIT_INDEX[1]), 7)
    assert first in state.index_1 and first in state.index_2
    assert state.rounds[0] == {"index_1": state.rounds[0]["index_1"], "index_2": state.rounds[0]["index_2"]}
    assert first in state.rounds[0]["index_1"]


def test_a_pessimistic_chord_adds_nothing():
    # a convex limit lies below its chords, so the table errs on the safe side
    def convex(point):
        return 0.05 - 0.04 * math.log(point[0] / 0.0186)

    state = state_of(convex)
    refine([state], *fake(convex))
    assert state.rounds == []


def test_a_plane_adds_nothing():
    state = state_of(plane)
    log = refine([state], *fake(plane))
    assert state.rounds == [] and state.index_1 == KIT_INDEX and state.index_2 == KIT_INDEX
    assert [row["failed"] for row in log] == [0]
    assert log[0]["checks"] == len(grid.check_points(KIT_INDEX, KIT_INDEX))


def test_replay_gives_the_same_index_and_values_without_a_check():
    made = state_of(bent)
    refine([made], *fake(bent))
    again = state_of(bent)
    check, search = fake(bent)

    def no_check(requests):
        raise AssertionError("a replay runs no check")

    refine([again], no_check, search, replay=[made.rounds])
    assert (again.index_1, again.index_2) == (made.index_1, made.index_2)
    assert np.array_equal(again.array(), made.array())


def test_the_round_limit_raises():
    with pytest.raises(ConstraintError, match="still misses after 1 rounds"):
        refine([state_of(bent)], *fake(bent), rounds=1)


def test_a_check_is_just_past_its_share_of_the_bound():
    # value 100 ps: the check probe lies 2.5 ps above it
    assert check_value(0.1) == pytest.approx(0.1025)
    assert check_value(-0.2) == pytest.approx(-0.195)
    assert check_value(0.01) == pytest.approx(0.011)


def test_a_failed_check_adds_only_its_off_grid_axis():
    state = state_of(plane)
    assert state.positions([(0.098, 1.263), (2.5074, 1.8852)]) == ([0.098], [1.8852])
    pulse = state_of(plane, pulse=True)
    assert pulse.positions([(0.098,)]) == ([0.098], [])


def test_grown_points_start_from_the_table_before():
    state = state_of(plane)
    starts = state.grow([0.098], [])
    assert len(starts) == 4
    for point, guess, step in starts:
        assert guess == pytest.approx(plane(point), abs=1e-6)
        assert step == pytest.approx(max(0.005, grid.allowed(guess)), abs=1e-6)
    with pytest.raises(ConstraintError, match="already on the index"):
        state.grow([0.098], [])


def test_side_labels_follow_the_winning_state():
    state = state_of(bent, sides=({"Q": 0}, {"Q": 1}))
    check, _ = fake(bent)

    def search(requests):
        return [(bent(point) + 0.001, "Q", 9) for _, point, _, _ in requests]

    refine([state], check, search)
    table = state.table()
    added = state.rounds[0]["index_1"][0]
    row = state.index_1.index(added)
    assert table.sides[row][0] == "Q" and table.sides[0][0] == ""
    assert table.probes[row][0] == 9


def test_history_labels_follow_the_winning_search():
    state = state_of(bent, histories=(None, "idle"))
    check, _ = fake(bent)

    def search(requests):
        return [(bent(point) + 0.001, "idle", 8) for _, point, _, _ in requests]

    refine([state], check, search)
    table = state.table()
    row = state.index_1.index(state.rounds[0]["index_1"][0])
    assert table.sides[row][0] == "idle" and table.sides[0][0] == ""
    assert ConstraintTable.from_json(table.to_json()).sides == table.sides


def test_a_table_round_trips_with_its_rounds():
    state = state_of(bent)
    refine([state], *fake(bent))
    record = state.table().to_json()
    back = ConstraintTable.from_json(record)
    assert back.rounds == state.rounds
    assert back.index_1 == state.index_1
    record["rounds"][0]["index_1"] = [0.3]
    with pytest.raises(ValueError, match="its index lacks"):
        ConstraintTable.from_json(record)


def test_a_short_answer_from_the_simulator_fails():
    state = state_of(bent)
    with pytest.raises(ConstraintError, match="outcomes"):
        refine([state], lambda requests: [], fake(bent)[1])
    with pytest.raises(ConstraintError, match="searches gave"):
        refine([state_of(bent)], fake(bent)[0], lambda requests: [])


def island_state(limit, point, found):
    """A table whose value at one point of its index lies below the limit, as a search that stopped on a
    short run of passing values gives it."""
    state = state_of(limit)
    state.values[point] = found
    return state


def test_a_point_of_the_index_whose_own_probe_fails_is_searched_again_first():
    point = (1.263, 0.51636)
    state = island_state(plane, point, round(plane(point) - 0.004, 6))
    searched = []
    check, search = fake(plane)

    def logged(requests):
        searched.extend(requests)
        return search(requests)

    log = refine([state], check, logged)
    assert state.rounds[0] == {"again": [[1.263, 0.51636]]}
    (request,) = [r for r in searched if r[1] == point]
    # the search starts at the failed probe, the old value plus half the bound
    assert request[2] == pytest.approx(check_value(plane(point) - 0.004), abs=1e-6)
    assert state.values[point] == pytest.approx(plane(point) + 0.0004, abs=1e-6)
    assert log[0]["again"] == [point] and log[0]["added_1"] == [] and log[0]["added_2"] == []
    # a plane needs no more points once its own point is right
    assert state.index_1 == KIT_INDEX and state.index_2 == KIT_INDEX


def test_a_point_of_the_index_just_inside_half_the_bound_is_kept_and_just_outside_is_searched_again():
    point = (0.51636, 1.263)
    # the 5 % term rules at 72 ps: the probe lies at 1.025 times the value
    limit = plane(point)
    assert grid.allowed(limit) > grid.ERROR_PS * 1e-3
    inside = round(limit / (1 + grid.REFINE_SHARE * grid.ERROR_PCT / 100) + 2e-6, 6)
    outside = round(inside - 4e-6, 6)
    assert check_value(outside) < limit <= check_value(inside)
    kept = island_state(plane, point, inside)
    refine([kept], *fake(plane))
    assert kept.rounds == []
    again = island_state(plane, point, outside)
    refine([again], *fake(plane))
    assert again.rounds == [{"again": [[0.51636, 1.263]]}]


def test_a_pulse_width_point_is_searched_again():
    state = state_of(plane, pulse=True)
    state.values[(1.263,)] = round(plane((1.263,)) - 0.01, 6)
    refine([state], *fake(plane))
    assert state.rounds == [{"again": [[1.263]]}]
    assert state.values[(1.263,)] == pytest.approx(plane((1.263,)) + 0.0004, abs=1e-6)


def test_replay_searches_the_same_points_again():
    point = (1.263, 0.51636)
    made = island_state(bent, point, round(bent(point) - 0.02, 6))
    refine([made], *fake(bent))
    assert made.rounds[0] == {"again": [[1.263, 0.51636]]}
    again = island_state(bent, point, round(bent(point) - 0.02, 6))

    def no_check(requests):
        raise AssertionError("a replay runs no check")

    refine([again], no_check, fake(bent)[1], replay=[made.rounds])
    assert (again.index_1, again.index_2) == (made.index_1, made.index_2)
    assert np.array_equal(again.array(), made.array())


def test_a_point_to_search_again_must_lie_on_the_index():
    state = state_of(plane)
    with pytest.raises(ConstraintError, match="not a point of the index"):
        state.again([(0.098, 1.263)])
    with pytest.raises(ConstraintError, match="no point to search again"):
        state.again([])


def test_a_table_whose_rounds_search_again_off_its_index_fails_to_read():
    point = (1.263, 0.51636)
    state = island_state(plane, point, round(plane(point) - 0.004, 6))
    refine([state], *fake(plane))
    record = state.table().to_json()
    assert ConstraintTable.from_json(record).rounds == [{"again": [[1.263, 0.51636]]}]
    record["rounds"][0]["again"] = [[1.263, 0.3]]
    with pytest.raises(ValueError, match="off its index"):
        ConstraintTable.from_json(record)
    record["rounds"][0]["again"] = [[1.263]]
    with pytest.raises(ValueError, match="off its index"):
        ConstraintTable.from_json(record)
    # a replay would do only one of the two, so such a round is refused
    record["rounds"][0] = {"again": [[1.263, 0.51636]], "index_1": [0.51636]}
    with pytest.raises(ValueError, match="both adds to its index and searches again"):
        ConstraintTable.from_json(record)


def test_the_report_lists_the_points_searched_again(tmp_path):
    from ovlet.cli import write_report

    point = (1.263, 0.51636)
    state = island_state(plane, point, round(plane(point) - 0.004, 6))
    log = refine([state], *fake(plane))
    item = {"cell": "sg13g2_lgcp_1", "corner": "fs", "points": 1, "cache_hits": 0, "seconds": 0.1,
            "refinement": [], "repeats": [], "sides": {}, "searches": [], "constraint_rounds": log,
            "leakage": [], "notes": []}
    path = tmp_path / "report.md"
    write_report(path, [item], ["characterize"], 1, 1.0)
    text = path.read_text()
    assert "searched again:" in text
    assert "| sg13g2_lgcp_1 | setup_rising:D rise | 0 | 1.263, 0.51636 |" in text
    # a table that searched nothing again has no such list
    plain = dict(item, constraint_rounds=refine([state_of(plane)], *fake(plane)))
    write_report(path, [plain], ["characterize"], 1, 1.0)
    assert "searched again:" not in path.read_text()


def test_a_state_label_names_the_side_then_the_history():
    from ovlet.characterize.constraints import state_label

    assert state_label(None) == "" and state_label({}) == ""
    assert state_label({"Q": 0, "SCD": 1}) == "!Q&SCD"
    assert state_label(None, "idle") == "idle"
    assert state_label({"GATE": 1}, "idle") == "GATE idle"
