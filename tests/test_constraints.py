import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from ovlet.characterize.cells import spec
from ovlet.characterize.constraints import (EXCURSION, FIRST_GUESS_NS, LOG_FLOOR, PUSH_OUT, RAIL, ConstraintError,
                                            ConstraintTable, PointTask, judge, judge_full_swing, judge_kept,
                                            judge_push_out, judge_stored, log_margin, prerequisites, run_searches,
                                            slowest_side, start_of, stored)
from ovlet.characterize.probes import TOP_S, ProbeError, Source, flop_probe, latch_probe
from ovlet.characterize.search import FIRST_STEP_NS, PROBES, STEP_FLOOR_NS, STEP_SHARE, TOLERANCE_NS

NS = 1e-9
FLOP = spec("sg13g2_dfrbp_2")
LATCH = spec("sg13g2_dlhq_1")


def output(t50, final, excursion=0.0, relapse=0.0):
    return {"t50": t50, "final": final, "excursion": excursion, "relapse": relapse}


def bench(t_ref, **outputs):
    return {"t_ref": t_ref, "outputs": outputs}


# push-out judge
# integer times keep every difference exact, so only the judge itself rounds
REFERENCE = bench(1000.0, Q=output(1100.0, 1.0, 1.0))


def test_push_out_of_exactly_ten_percent_passes():
    outcome = judge_push_out(bench(1000.0, Q=output(1110.0, 1.0, 1.0)), REFERENCE, {"Q": 1})
    assert outcome.passed, outcome.note
    assert outcome.margin == pytest.approx(0.0, abs=1e-12)


def test_push_out_just_above_ten_percent_fails():
    outcome = judge_push_out(bench(1000.0, Q=output(1110.01, 1.0, 1.0)), REFERENCE, {"Q": 1})
    assert not outcome.passed
    assert outcome.margin < 0


def test_push_out_just_below_ten_percent_passes():
    outcome = judge_push_out(bench(1000.0, Q=output(1109.99, 1.0, 1.0)), REFERENCE, {"Q": 1})
    assert outcome.passed
    assert outcome.margin > 0


def test_push_out_is_timed_from_each_probe_reference():
    # the probe's own reference edge lies 500 later than in the ample-margin probe
    outcome = judge_push_out(bench(1500.0, Q=output(1605.0, 1.0, 1.0)), REFERENCE, {"Q": 1})
    assert outcome.passed
    assert outcome.margin == pytest.approx(np.log(2.0))


def test_output_that_does_not_store_fails():
    missing = judge_push_out(bench(1000.0, Q=output(None, 0.0)), REFERENCE, {"Q": 1})
    late = judge_push_out(bench(1000.0, Q=output(1105.0, 0.5, 0.6)), REFERENCE, {"Q": 1})
    assert not missing.passed and missing.margin is None
    assert not late.passed and late.margin is None


@pytest.mark.parametrize("reference", [
    bench(1000.0, Q=output(None, 0.0)),
    bench(1000.0, Q=output(1100.0, 0.5, 0.6)),
], ids=["no crossing", "not at the rail"])
def test_ample_probe_that_did_not_store_raises(reference):
    with pytest.raises(ConstraintError, match="ample-margin"):
        judge_push_out(bench(1000.0, Q=output(1105.0, 1.0, 1.0)), reference, {"Q": 1})


def test_ample_delay_that_is_not_positive_raises():
    with pytest.raises(ConstraintError, match="not positive"):
        judge_push_out(REFERENCE, bench(1000.0, Q=output(1000.0, 1.0, 1.0)), {"Q": 1})


# Q pushed out 5 %, Q_N 20 %, and then the other way round
@pytest.mark.parametrize("q, q_n", [(1105.0, 1120.0), (1120.0, 1105.0)])
@pytest.mark.parametrize("order", [("Q", "Q_N"), ("Q_N", "Q")])
def test_push_out_takes_the_worse_output(q, q_n, order):
    reference = bench(1000.0, Q=output(1100.0, 1.0, 1.0), Q_N=output(1100.0, 0.0, 1.0))
    probe = bench(1000.0, Q=output(q, 1.0, 1.0), Q_N=output(q_n, 0.0, 1.0))
    levels = {node: {"Q": 1, "Q_N": 0}[node] for node in order}
    outcome = judge_push_out(probe, reference, levels)
    assert not outcome.passed
    assert outcome.margin == pytest.approx(np.log(0.1 / 0.2))
    assert "20.00 %" in outcome.note


@pytest.mark.parametrize("order", [("Q", "Q_N"), ("Q_N", "Q")])
def test_push_out_margin_follows_the_worse_passing_output(order):
    reference = bench(1000.0, Q=output(1100.0, 1.0, 1.0), Q_N=output(1100.0, 0.0, 1.0))
    probe = bench(1000.0, Q=output(1102.0, 1.0, 1.0), Q_N=output(1108.0, 0.0, 1.0))
    levels = {node: {"Q": 1, "Q_N": 0}[node] for node in order}
    outcome = judge_push_out(probe, reference, levels)
    assert outcome.passed
    assert outcome.margin == pytest.approx(np.log(0.1 / 0.08))


# excursion judge
def test_excursion_of_ten_percent_fails():
    outcome = judge_kept(bench(0.0, Q=output(None, 0.0, 0.1)), {"Q": 0})
    assert EXCURSION == 0.1
    assert not outcome.passed
    assert outcome.margin == 0.0


def test_excursion_just_under_ten_percent_passes():
    outcome = judge_kept(bench(0.0, Q=output(None, 0.0, 0.0999)), {"Q": 0})
    assert outcome.passed
    assert outcome.margin > 0


def test_excursion_takes_the_worse_output():
    for first, second in [(0.02, 0.2), (0.2, 0.02)]:
        probe = bench(0.0, Q=output(None, 0.0, first), Q_N=output(None, 1.0, second))
        outcome = judge_kept(probe, {"Q": 0, "Q_N": 1})
        assert not outcome.passed
        assert outcome.margin == pytest.approx(np.log(0.1 / 0.2))


def test_kept_output_that_lost_its_level_fails_with_no_margin():
    outcome = judge_kept(bench(0.0, Q=output(None, 0.0, 0.01), Q_N=output(0.2, 0.0, 1.0)), {"Q": 0, "Q_N": 1})
    assert not outcome.passed
    assert outcome.margin is None
    assert "Q_N" in outcome.note


# full-swing judge of a clock gate's pulse
SWING_STARTS = {"GCLK": 0, "x1.int_GATE": 1}


def test_swing_of_exactly_ninety_percent_passes():
    outcome = judge_full_swing(bench(0.0, GCLK=output(None, 0.0, 1 - RAIL), **{"x1.int_GATE": output(None, 1.0)}),
                               SWING_STARTS, ("GCLK",))
    assert outcome.passed
    assert outcome.margin == pytest.approx(0.0, abs=1e-12)


def test_swing_just_short_of_ninety_percent_fails():
    outcome = judge_full_swing(bench(0.0, GCLK=output(None, 0.0, 0.8999), **{"x1.int_GATE": output(None, 1.0)}),
                               SWING_STARTS, ("GCLK",))
    assert not outcome.passed
    assert outcome.margin < 0


def test_swing_that_does_not_return_fails():
    outcome = judge_full_swing(bench(0.0, GCLK=output(None, 0.2, 1.0), **{"x1.int_GATE": output(None, 1.0)}),
                               SWING_STARTS, ("GCLK",))
    assert not outcome.passed and outcome.margin is None
    assert "GCLK" in outcome.note


def test_swing_with_a_lost_enable_fails():
    outcome = judge_full_swing(bench(0.0, GCLK=output(None, 0.0, 1.0), **{"x1.int_GATE": output(None, 0.85)}),
                               SWING_STARTS, ("GCLK",))
    assert not outcome.passed
    assert "int_GATE" in outcome.note


def test_swing_takes_the_shorter_node_in_both_orders():
    starts = {"A": 0, "B": 1}
    for first, second in [(0.95, 0.85), (0.85, 0.95)]:
        probe = bench(0.0, A=output(None, 0.0, first), B=output(None, 1.0, second))
        outcome = judge_full_swing(probe, starts, ("A", "B"))
        assert not outcome.passed
        assert outcome.margin == pytest.approx(np.log(0.85 / 0.9))


def test_swing_with_no_node_named_fails():
    with pytest.raises(ConstraintError, match="names no node"):
        judge_full_swing(bench(0.0, GCLK=output(None, 0.0, 1.0)), {"GCLK": 0}, ())


def test_clock_gate_pulse_that_takes_a_new_enable_is_timed():
    starts = {"GCLK": 1, "x1.int_GATE": 1}
    targets = {"GCLK": 0, "x1.int_GATE": 0}
    reference = bench(1000.0, GCLK=output(1050.0, 0.0, 1.0), **{"x1.int_GATE": output(1100.0, 0.0, 1.0)})
    taken = bench(1000.0, GCLK=output(1050.0, 0.0, 1.0), **{"x1.int_GATE": output(1105.0, 0.0, 1.0)})
    outcome = judge("gate_pulse", taken, reference, starts, targets, ("GCLK",))
    assert outcome.passed and outcome.margin == pytest.approx(np.log(0.1 / 0.05))

    glitch = bench(1000.0, GCLK=output(1050.0, 0.0, 1.0, relapse=0.3), **{"x1.int_GATE": output(1105.0, 0.0, 1.0)})
    assert not judge("gate_pulse", glitch, reference, starts, targets, ("GCLK",)).passed
    missed = bench(1000.0, GCLK=output(1050.0, 1.0, 1.0), **{"x1.int_GATE": output(None, 1.0, 0.3)})
    assert not judge("gate_pulse", missed, reference, starts, targets, ("GCLK",)).passed


def test_stored_judge():
    kept = judge_stored(bench(0.0, Q=output(None, 0.95)), {"Q": 1})
    lost = judge_stored(bench(0.0, Q=output(0.3, 0.2)), {"Q": 1})
    assert kept.passed and kept.margin is None
    assert not lost.passed and lost.margin is None


def test_stored_band():
    assert stored(output(None, 0.95), 1)
    assert stored(output(None, 0.05), 0)
    assert not stored(output(None, 0.85), 1)
    assert not stored(output(None, 0.15), 0)


def test_log_margin():
    assert log_margin(PUSH_OUT, PUSH_OUT) == 0.0
    assert log_margin(0.1, 0.05) == pytest.approx(np.log(2.0))
    assert log_margin(0.1, 0.0) == pytest.approx(np.log(0.1 / LOG_FLOOR))
    assert log_margin(0.1, -0.3) == log_margin(0.1, 0.0)


# a timed kind judges the new level, the opposite of where each output started
def test_judge_dispatch():
    starts = {"Q": 0, "Q_N": 1}
    reference = bench(1000.0, Q=output(1100.0, 1.0, 1.0), Q_N=output(1100.0, 0.0, 1.0))
    moved = bench(1000.0, Q=output(1105.0, 1.0, 1.0), Q_N=output(1105.0, 0.0, 1.0))
    still = bench(1000.0, Q=output(None, 0.0, 0.02), Q_N=output(None, 1.0, 0.03))
    flipped = {"Q": 1, "Q_N": 0}
    for kind in ("setup", "recovery", "pulse", "latch_setup"):
        assert judge(kind, moved, reference, starts, flipped).passed
        assert not judge(kind, still, reference, starts, flipped).passed
    for kind in ("hold", "removal", "latch_hold"):
        assert judge(kind, still, None, starts, starts).passed
        assert not judge(kind, moved, None, starts, starts).passed


# a hold probe whose edge changes the output is judged by push-out
def test_hold_with_a_changing_output_is_timed(header):
    starts = {"Q": 0, "Q_N": 1}
    flipped = {"Q": 1, "Q_N": 0}
    reference = bench(1000.0, Q=output(1100.0, 1.0, 1.0), Q_N=output(1100.0, 0.0, 1.0))
    late = bench(1000.0, Q=output(1111.0, 1.0, 1.0), Q_N=output(1100.0, 0.0, 1.0))
    assert not judge("hold", late, reference, starts, flipped).passed
    assert judge("hold", reference, reference, starts, flipped).passed

    # a probe is timed when its outputs must move
    def timed(kind, edge, side):
        probe = flop_probe("D", kind, edge, 0.1, 0.3, 0.02, side, header, "tt", FLOP)
        return probe.targets != probe.outputs

    assert timed("hold", "fall", {"Q": 0}) and not timed("hold", "fall", {"Q": 1})
    assert timed("hold", "rise", {"Q": 1}) and not timed("hold", "rise", {"Q": 0})
    assert not timed("hold", "rise", None) and timed("setup", "rise", None)


def test_output_falling_back_after_its_edge_fails():
    assert judge_push_out(bench(1000.0, Q=output(1105.0, 1.0, 1.0, 0.099)), REFERENCE, {"Q": 1}).passed
    outcome = judge_push_out(bench(1000.0, Q=output(1105.0, 1.0, 1.0, 0.1)), REFERENCE, {"Q": 1})
    assert not outcome.passed and "fell back" in outcome.note
    assert not judge_push_out(bench(1000.0, Q=output(1105.0, 1.0, 1.0, None)), REFERENCE, {"Q": 1}).passed


def test_judge_of_unknown_kind_raises():
    with pytest.raises(ConstraintError, match="no rule"):
        judge("skew", bench(0.0), None, {}, {})


# slowest side
@pytest.mark.parametrize("swap", [False, True])
def test_slowest_side_per_point(swap):
    first = np.array([[0.1, 0.3], [0.5, 0.2]])
    second = np.array([[0.2, 0.1], [0.4, 0.6]])
    sides = [second, first] if swap else [first, second]
    values, chosen = slowest_side(sides)
    assert values.tolist() == [[0.2, 0.3], [0.5, 0.6]]
    expected = np.array([[1, 0], [0, 1]])
    assert chosen.tolist() == ((1 - expected) if swap else expected).tolist()


def test_slowest_side_tie_takes_the_first_state():
    values, chosen = slowest_side([np.array([0.1, 0.2, 0.3]), np.array([0.1, 0.4, 0.3]), np.array([0.1, 0.4, 0.2])])
    assert values.tolist() == [0.1, 0.4, 0.3]
    assert chosen.tolist() == [0, 1, 0]


@pytest.mark.parametrize("sides", [
    [np.array([0.1, np.nan]), np.array([0.2, 0.3])],
    [np.array([0.1, 0.2]), np.array([np.inf, 0.3])],
    [],
    np.zeros((0, 3)),
    np.array([0.1, 0.2]),
], ids=["nan", "inf", "empty", "no state", "flat"])
def test_slowest_side_rejects_bad_input(sides):
    with pytest.raises(ValueError):
        slowest_side(sides)


# search order and starting points
def test_prerequisites_in_two_dimensions():
    assert prerequisites((0, 0)) == []
    assert prerequisites((1, 0)) == [(0, 0)]
    assert prerequisites((3, 0)) == [(2, 0)]
    assert prerequisites((0, 1)) == [(0, 0)]
    assert prerequisites((0, 3)) == [(0, 2)]
    assert prerequisites((2, 3)) == [(2, 2), (1, 3)]


def test_prerequisites_in_one_dimension():
    assert prerequisites((0,)) == []
    assert prerequisites((1,)) == [(0,)]
    assert prerequisites((5,)) == [(4,)]


def test_every_point_waits_on_points_finished_before_it():
    order = []
    pending = [(i, j) for i in range(4) for j in range(4)]
    while pending:
        ready = [point for point in pending if all(p in order for p in prerequisites(point))]
        assert ready
        order += ready
        pending = [point for point in pending if point not in ready]
    assert len(order) == 16


SLEWS = [0.0186, 0.51636, 1.263, 2.5074]


def test_inner_point_moves_as_the_row_above_did():
    found = {(0, 0): 0.100, (0, 1): 0.140, (1, 0): 0.210}
    guess, step = start_of((1, 1), found, (SLEWS, SLEWS))
    assert guess == pytest.approx(0.250)
    assert step == pytest.approx(STEP_SHARE * 0.040)


def test_inner_point_step_is_floored():
    found = {(0, 0): 0.100, (0, 1): 0.1001, (1, 0): 0.210}
    guess, step = start_of((1, 1), found, (SLEWS, SLEWS))
    assert guess == pytest.approx(0.2101)
    assert step == STEP_FLOOR_NS


def test_first_column_extrapolates_in_slew():
    found = {(0, 0): 0.100, (1, 0): 0.200}
    guess, step = start_of((2, 0), found, (SLEWS, SLEWS))
    change = 0.100 * (1.263 - 0.51636) / (0.51636 - 0.0186)
    assert guess == pytest.approx(0.200 + change)
    assert step == pytest.approx(STEP_SHARE * change)


def test_first_row_extrapolates_in_the_related_slew():
    related = [0.1, 0.2, 0.4, 0.8]
    found = {(0, 0): 0.300, (0, 1): 0.280, (0, 2): 0.250}
    guess, step = start_of((0, 3), found, (SLEWS, related))
    assert guess == pytest.approx(0.250 - 0.030 * 2)
    assert step == pytest.approx(STEP_SHARE * 0.060)


def test_second_point_of_a_line_starts_at_the_first():
    guess, step = start_of((1, 0), {(0, 0): -0.2}, (SLEWS, SLEWS))
    assert guess == -0.2 and step == pytest.approx(STEP_SHARE * 0.2)
    guess, step = start_of((1,), {(0,): 0.001}, (SLEWS,))
    assert guess == 0.001 and step == STEP_FLOOR_NS


def test_start_without_its_points_fails():
    with pytest.raises(KeyError):
        start_of((1, 1), {(0, 0): 0.1, (0, 1): 0.2}, (SLEWS, SLEWS))


# searches driven in rounds
SETUP = SimpleNamespace(name="setup_rising:D", kind="setup")
HOLD = SimpleNamespace(name="hold_rising:D", kind="hold")
PULSE = SimpleNamespace(name="min_pulse_width:CLK", kind="pulse")
INDEX = [0.1, 0.5]
PULSE_INDEX = [0.1, 0.5, 1.0]
STARTS = {"Q": 0, "Q_N": 1}


def limits():
    table = {}
    for i in range(2):
        for j in range(2):
            table[(SETUP.name, (i, j))] = 0.05 + 0.04 * i - 0.01 * j
            table[(HOLD.name, (i, j))] = -0.02 + 0.01 * i + 0.015 * j
    for i in range(3):
        table[(PULSE.name, (i,))] = 0.06 + 0.02 * i
    return table


def tasks_of(constraint, side=None):
    if constraint.kind == "pulse":
        grid = [((i,), (slew,)) for i, slew in enumerate(PULSE_INDEX)]
        least = 0.001
    else:
        grid = [((i, j), (slew, related)) for i, slew in enumerate(INDEX) for j, related in enumerate(INDEX)]
        least = None
    # the hold here has no side on Q, so it keeps its output and is the only one not timed
    timed = constraint.kind in ("setup", "pulse")
    index = (PULSE_INDEX,) if constraint.kind == "pulse" else (INDEX, INDEX)
    return [PointTask(constraint, "rise", side, point, slews, index, least, timed) for point, slews in grid]


class FakeBench:
    """Answers probes from a push-out or excursion that grows as the value nears a pole.

    The pole lies 0.1 ns below each point's limit, and at or below it the output does not store.
    """

    def __init__(self, table, inverted=()):
        self.table = table
        self.inverted = set(inverted)
        self.batches = []

    def probe_point(self, task, value):
        side = "".join(f"{pin}{level}" for pin, level in sorted((task.side or {}).items()))
        targets = {node: 1 - level for node, level in STARTS.items()} if task.timed else dict(STARTS)
        return {"key": f"{task.constraint.name} {side} {task.point} {value!r}", "task": task, "value": value,
                "measure": [{"outputs": dict(STARTS), "targets": targets}]}

    def simulate(self, points):
        self.batches.append(points)
        return {point["key"]: {"probe": self.answer(point["task"], point["value"])} for point in points}

    def answer(self, task, value):
        if value is None:
            return bench(1.0, Q=output(1.1, 1.0, 1.0), Q_N=output(1.1, 0.0, 1.0))
        limit = self.table[(task.constraint.name, task.point)]
        if (task.constraint.name, task.point) in self.inverted:
            value = 2 * limit - value
        pole = limit - 0.1
        share = (limit - pole) / (value - pole) if value > pole else None
        if task.timed:
            if share is None:
                return bench(1.0, Q=output(None, 0.0, 0.3), Q_N=output(None, 1.0, 0.3))
            push = 0.1 * share
            return bench(1.0, Q=output(1.0 + 0.1 * (1 + push), 1.0, 1.0),
                         Q_N=output(1.0 + 0.1 * (1 + push / 2), 0.0, 1.0))
        excursion = 1.0 if share is None else 0.1 * share**2
        final = 1.0 if excursion >= 0.5 else 0.0
        return bench(1.0, Q=output(None, final, excursion), Q_N=output(None, 1 - final, excursion / 2))


def guess_of(task):
    return FIRST_GUESS_NS[task.constraint.kind]


def run(tasks, fake):
    return run_searches(tasks, fake.simulate, fake.probe_point, guess_of)


def test_searches_find_every_limit():
    table = limits()
    tasks = tasks_of(SETUP) + tasks_of(HOLD) + tasks_of(PULSE)
    fake = FakeBench(table)
    rounds = run(tasks, fake)

    assert rounds == len(fake.batches)
    for task in tasks:
        search = task.search
        limit = table[(task.constraint.name, task.point)]
        assert task.value == search.result()
        assert task.value in [value for value, outcome in search.history if outcome.passed]
        assert limit - 1e-12 <= task.value <= limit + (search.passing[0] - search.failing[0])
        assert len(search.history) <= PROBES


def test_searches_start_from_the_points_before_them():
    tasks = tasks_of(SETUP) + tasks_of(PULSE)
    run(tasks, FakeBench(limits()))

    for task in tasks:
        if not task.after:
            assert task.search.guess == FIRST_GUESS_NS[task.constraint.kind]
            assert task.search.step == FIRST_STEP_NS
        else:
            found = {other.point: other.value for other in tasks if other.constraint is task.constraint}
            guess, step = start_of(task.point, found, task.index)
            assert task.search.guess == max(guess, task.least or guess)
            assert task.search.step == step


def test_every_search_ends_within_the_tolerance():
    tasks = tasks_of(SETUP) + tasks_of(HOLD) + tasks_of(PULSE)
    run(tasks, FakeBench(limits()))
    for task in tasks:
        assert task.search.width <= TOLERANCE_NS * (1 + 1e-9)


def test_each_table_reports_its_counts_and_ends_once():
    tasks = tasks_of(SETUP) + tasks_of(HOLD)
    reports = []
    fake = FakeBench(limits())
    run_searches(tasks, fake.simulate, fake.probe_point, guess_of, on_round=lambda *counts: reports.append(counts))

    for name in (SETUP.name, HOLD.name):
        label = f"{name} rise"
        mine = [counts for counts in reports if counts[0] == label]
        assert all(planned == 4 for _, _, planned, _ in mine)
        finished = [done for _, done, _, _ in mine]
        probes = [count for _, _, _, count in mine]
        assert finished == sorted(finished) and probes == sorted(probes)
        assert finished.count(4) == 1 and finished[-1] == 4
        assert len(set(zip(finished, probes))) == len(mine)
        assert probes[-1] == sum(len(task.search.history) for task in tasks if task.constraint is
                                 (SETUP if name == SETUP.name else HOLD))


def test_rounds_hold_one_probe_of_each_search():
    tasks = tasks_of(SETUP) + tasks_of(HOLD)
    fake = FakeBench(limits())
    run(tasks, fake)

    references = {}
    for number, batch in enumerate(fake.batches):
        probed = [id(point["task"]) for point in batch if point["value"] is not None]
        assert len(probed) == len(set(probed))
        for point in batch:
            if point["value"] is None:
                references.setdefault(point["task"].point, []).append(number)

    # the reference of a timed search runs once, beside its first probe
    timed = [task for task in tasks if task.timed]
    assert sorted(references) == sorted(task.point for task in timed)
    for task in timed:
        [number] = references[task.point]
        first = [point for point in fake.batches[number] if point["task"] is task and point["value"] is not None]
        assert [point["value"] for point in first] == [task.search.history[0][0]]


def test_sides_are_searched_apart():
    tasks = tasks_of(SETUP, {"CLK": 0}) + tasks_of(SETUP, {"CLK": 1})
    run(tasks, FakeBench(limits()))
    low = [task.value for task in tasks if task.side == {"CLK": 0}]
    high = [task.value for task in tasks if task.side == {"CLK": 1}]
    assert low == high


def test_search_out_of_reach_names_its_point():
    table = limits()
    table[(SETUP.name, (1, 1))] = 50.0
    with pytest.raises(ConstraintError, match=re.escape("setup_rising:D rise !CLK at 0.5 ns, 0.5 ns:")):
        run(tasks_of(SETUP, {"CLK": 0}), FakeBench(table))


def test_search_with_pass_below_fail_names_its_point():
    with pytest.raises(ConstraintError, match=re.escape("min_pulse_width:CLK rise at 0.5 ns:")):
        run(tasks_of(PULSE), FakeBench(limits(), inverted=[(PULSE.name, (1,))]))


def test_pulse_passing_at_its_least_value_names_its_point():
    table = limits()
    table[(PULSE.name, (2,))] = -0.5
    with pytest.raises(ConstraintError, match=re.escape("min_pulse_width:CLK rise at 1.0 ns:") + ".*least"):
        run(tasks_of(PULSE), FakeBench(table))


# constraint tables as records
def setup_table():
    return ConstraintTable("D", "CLK", "setup_rising", "rise", [0.1, 0.5], [0.1, 0.5, 1.0],
                           np.array([[0.061, 0.052, 0.043], [0.101, 0.093, 0.08]]),
                           np.array([[6, 5, 5], [7, 4, 5]]),
                           [["CLK", "!CLK", "CLK"], ["CLK", "CLK", "!CLK"]])


def pulse_table():
    return ConstraintTable("CLK", "CLK", "min_pulse_width", "fall", [0.1, 0.5, 1.0], None,
                           np.array([0.071, 0.09, 0.122]), np.array([6, 5, 5]))


@pytest.mark.parametrize("make", [setup_table, pulse_table])
def test_constraint_table_round_trip(make):
    table = make()
    record = json.loads(json.dumps(table.to_json()))
    again = ConstraintTable.from_json(record)
    for name in ("pin", "related_pin", "timing_type", "edge", "index_1", "index_2", "sides"):
        assert getattr(again, name) == getattr(table, name)
    assert np.array_equal(again.values, table.values)
    assert np.array_equal(again.probes, table.probes)
    assert again.to_json() == table.to_json()


@pytest.mark.parametrize("change", [
    {"values": [[0.061, 0.052], [0.101, 0.093]]},
    {"values": [0.061, 0.052, 0.043]},
    {"index_2": [0.1, 0.5]},
], ids=["narrow", "flat", "index"])
def test_constraint_table_of_wrong_shape_raises(change):
    record = {**setup_table().to_json(), **change}
    with pytest.raises(ValueError):
        ConstraintTable.from_json(record)


def test_constraint_table_with_probes_of_wrong_shape_raises():
    record = {**setup_table().to_json(), "probes": [6, 5, 5]}
    with pytest.raises(ValueError):
        ConstraintTable.from_json(record)


def test_pulse_table_with_two_dimensional_values_raises():
    record = {**pulse_table().to_json(), "values": [[0.071, 0.09, 0.122]]}
    with pytest.raises(ValueError):
        ConstraintTable.from_json(record)


@pytest.mark.parametrize("missing", ["pin", "related_pin", "timing_type", "edge", "index_1", "values", "probes"])
def test_constraint_table_with_missing_field_raises(missing):
    record = setup_table().to_json()
    del record[missing]
    with pytest.raises((KeyError, ValueError)):
        ConstraintTable.from_json(record)


# probe sources
def pairs(flat):
    return list(zip(flat[::2], flat[1::2]))


def crossings(points, level=0.5):
    """Times and senses at which straight lines through the points cross level."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < level <= v1 or v0 > level >= v1:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    return found


def level_at(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


RAMP = 100e-12
MIDDLE = 1e-9


@pytest.mark.parametrize("rising", [True, False], ids=["high", "low"])
@pytest.mark.parametrize("width", [250e-12, 100e-12, 20e-12, 1e-12], ids=["wide", "ramp", "narrow", "least"])
def test_pulse_crossings_lie_width_apart(width, rising):
    source = Source(0 if rising else 1)
    source.pulse(MIDDLE, width, 1 if rising else 0, RAMP)
    points = pairs(source.pwl(1.0, 2e-9))

    (first, first_rising), (second, second_rising) = crossings(points)
    assert (first_rising, second_rising) == (rising, not rising)
    assert second - first == pytest.approx(width, abs=1e-18)
    assert first == pytest.approx(MIDDLE, abs=1e-18)
    assert points[-1] == (2e-9, 0.0 if rising else 1.0)


def test_pulse_shorter_than_its_ramp_stays_below_the_rail():
    source = Source(0)
    source.pulse(MIDDLE, 20e-12, 1, RAMP)
    top = max(level for _, level in source.points)
    assert 0.5 < top < 1.0
    times = [time for time, _ in source.points]
    assert times[3] - times[2] == pytest.approx(2 * TOP_S)


def test_move_crosses_half_at_its_middle():
    source = Source(1)
    source.move(MIDDLE, 0, RAMP)
    [(time, rising)] = crossings(source.points)
    assert time == pytest.approx(MIDDLE, abs=1e-18)
    assert not rising
    assert source.level == 0.0


def test_pwl_scales_and_holds_to_stop():
    source = Source(0)
    source.move(MIDDLE, 1, RAMP)
    assert source.pwl(1.2, 3e-9) == pytest.approx([0.0, 0.0, 0.95e-9, 0.0, 1.05e-9, 1.2, 3e-9, 1.2])
    assert len(source.pwl(1.2, 1e-9)) == 6


@pytest.mark.parametrize("later", [0.5e-9, 1.05e-9], ids=["earlier", "same"])
def test_pwl_with_times_that_do_not_increase_raises(later):
    source = Source(0)
    source.move(MIDDLE, 1, RAMP)
    source.move(later, 0, RAMP)
    with pytest.raises(ProbeError, match="do not increase"):
        source.pwl(1.2, 3e-9)


# probe sequences
@pytest.fixture(scope="module")
def header(kit):
    header, _ = kit.header("tt", ("sg13g2_dfrbp_2",))
    return header


def flop_state(probe):
    """Value the flop holds when the probe window opens: D at the last clock edge with reset released."""
    clock, data, reset = (probe.sources[pin].points for pin in ("CLK", "D", "RESET_B"))
    edges = [time for time, rising in crossings(clock) if rising and time < probe.start]
    assert edges, "no clock edge stores a value before the probe"
    assert level_at(reset, edges[-1]) == 1.0
    assert level_at(reset, probe.start) == 1.0
    return round(level_at(data, edges[-1]))


def latch_state(probe):
    """Value the latch holds when the probe window opens: D while the gate is open, else D when it closed."""
    gate, data = probe.sources["GATE"].points, probe.sources["D"].points
    if level_at(gate, probe.start) > 0.5:
        return round(level_at(data, probe.start))
    closes = [time for time, rising in crossings(gate) if not rising and time < probe.start]
    assert closes, "the gate never closed before the probe"
    return round(level_at(data, closes[-1]))


@pytest.mark.parametrize("value", [0.05, -0.03])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_flop_probe_places_data_from_the_clock_edge(header, kind, edge, value):
    probe = flop_probe("D", kind, edge, 0.1, 0.3, value, None, header, "tt", FLOP)
    for source in probe.sources.values():
        source.pwl(header.voltage, probe.stop)

    measured = [time for time, rising in crossings(probe.sources["CLK"].points) if rising][-1]
    [(moved, rising)] = crossings(probe.sources["D"].points)
    assert rising == (edge == "rise")
    if kind == "setup":
        assert measured - moved == pytest.approx(value * NS, abs=1e-18)
    else:
        assert moved - measured == pytest.approx(value * NS, abs=1e-18)

    assert (probe.reference, probe.reference_rising) == ("CLK", True)
    assert probe.start <= min(measured, moved) < probe.stop

    state = flop_state(probe)
    assert state == (0 if edge == "rise" else 1)
    assert probe.outputs == {"Q": state, "Q_N": 1 - state}


@pytest.mark.parametrize("value", [0.05, -0.03])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", ["latch_setup", "latch_hold"])
def test_latch_probe_places_data_from_the_gate_closing(header, kind, edge, value):
    probe = latch_probe("D", kind, edge, 0.1, 0.3, value, None, header, "tt", LATCH)
    for source in probe.sources.values():
        source.pwl(header.voltage, probe.stop)

    closing = [time for time, rising in crossings(probe.sources["GATE"].points) if not rising][-1]
    [(moved, rising)] = crossings(probe.sources["D"].points)
    assert rising == (edge == "rise")
    if kind == "latch_setup":
        assert closing - moved == pytest.approx(value * NS, abs=1e-18)
        assert (probe.reference, probe.reference_rising) == ("D", rising)
    else:
        assert moved - closing == pytest.approx(value * NS, abs=1e-18)
        assert (probe.reference, probe.reference_rising) == ("GATE", False)
    assert probe.start <= min(closing, moved) < probe.stop

    state = latch_state(probe)
    assert state == (0 if edge == "rise" else 1)
    assert probe.outputs == {"Q": state}


# a hold probe with the other value held moves the output at the measured edge
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_flop_hold_with_the_other_value_held_changes_the_output_at_the_edge(header, edge):
    captured = 0 if edge == "rise" else 1
    probe = flop_probe("D", "hold", edge, 0.1, 0.3, 0.02, {"Q": 1 - captured}, header, "tt", FLOP)
    for source in probe.sources.values():
        source.pwl(header.voltage, probe.stop)

    assert flop_state(probe) == 1 - captured
    assert probe.outputs == {"Q": 1 - captured, "Q_N": captured}
    assert probe.targets == {"Q": captured, "Q_N": 1 - captured}

    measured = [time for time, rising in crossings(probe.sources["CLK"].points) if rising][-1]
    moves = crossings(probe.sources["D"].points)
    assert len(moves) == 2
    assert moves[0][0] < measured and moves[0][1] == (captured == 1)
    assert moves[1][0] - measured == pytest.approx(0.02 * NS, abs=1e-18)
