import math
import tempfile

import pytest

from pathlib import Path

from ovlet.characterize.run import (TMAX_REPEAT_PS, CellResult, Characterizer, TableError, merge_sides,
                                    repeat_moved, side_summary, slowest_per_point)
from ovlet.models.ecsm import EcsmTable
from ovlet.spice.runner import SimulationError

ROOT = Path(__file__).resolve().parents[1]

PS = 1e-12


def run(rise_times, fall_times):
    return {"rise": {"times": rise_times}, "fall": {"times": fall_times}}


FIRST = run([1.0e-9, 1.05e-9, 1.1e-9], [2.0e-9, 2.04e-9, 2.09e-9])


def test_repeat_limit_is_a_fifth_of_a_ps():
    assert TMAX_REPEAT_PS == 0.2


def test_repeat_move_just_under_the_limit():
    second = run([1.0e-9, 1.05e-9, 1.1e-9], [2.0e-9, 2.04e-9 + 0.199 * PS, 2.09e-9])
    moved = repeat_moved(FIRST, second, ("rise", "fall"))
    assert moved == pytest.approx(0.199, abs=1e-6)
    assert moved <= TMAX_REPEAT_PS


def test_repeat_move_just_over_the_limit():
    second = run([1.0e-9, 1.05e-9 - 0.201 * PS, 1.1e-9], [2.0e-9, 2.04e-9, 2.09e-9])
    moved = repeat_moved(FIRST, second, ("rise", "fall"))
    assert moved == pytest.approx(0.201, abs=1e-6)
    assert moved > TMAX_REPEAT_PS


def test_repeat_move_takes_the_largest_edge():
    second = run([1.0e-9 + 0.05 * PS, 1.05e-9, 1.1e-9], [2.0e-9, 2.04e-9, 2.09e-9 + 0.15 * PS])
    assert repeat_moved(FIRST, second, ("rise", "fall")) == pytest.approx(0.15, abs=1e-6)


def test_repeat_move_only_looks_at_named_edges():
    second = run([1.0e-9, 1.05e-9, 1.1e-9], [2.0e-9, 2.04e-9 + 1.0 * PS, 2.09e-9])
    assert repeat_moved(FIRST, second, ("rise",)) == 0.0


# ---------------------------------------------------------------------------
# slowest side state per point

def test_slowest_per_point_unequal_values_in_both_orders():
    delays = [[0.10, 0.30, 0.25], [0.20, 0.25, 0.30]]
    assert slowest_per_point(delays).tolist() == [1, 0, 1]
    assert slowest_per_point(delays[::-1]).tolist() == [0, 1, 0]


def test_slowest_per_point_tie_takes_the_first_state():
    assert slowest_per_point([[0.2, 0.1], [0.2, 0.3], [0.2, 0.3]]).tolist() == [0, 1]


@pytest.mark.parametrize("delays", [[], [[]], [0.1, 0.2]])
def test_slowest_per_point_without_delays_raises(delays):
    with pytest.raises(ValueError):
        slowest_per_point(delays)


def test_slowest_per_point_with_nan_raises():
    with pytest.raises(ValueError):
        slowest_per_point([[0.1, math.nan], [0.1, 0.2]])


def answer(rise_mid, fall_mid, charge, stretch=1.0):
    """A point's result whose crossings sit 10 ps apart around the 50 % one (index 5)."""
    return {
        "rise": {"times": [rise_mid + (k - 5) * 10 * PS for k in range(11)]},
        "fall": {"times": [fall_mid + (k - 5) * 10 * PS for k in range(11)]},
        "rise_supply": {"charge": charge},
        "fall_supply": {"charge": -charge},
        "stretch": stretch,
    }


THRESHOLDS = {"rise": 5, "fall": 5}
POINTS = [(0.1, 0.01), (0.5, 0.01)]


def test_merge_takes_each_edge_and_point_from_its_slowest_state():
    found = {
        (0, 0.1, 0.01): answer(100 * PS, 200 * PS, -1.0),
        (1, 0.1, 0.01): answer(101 * PS, 199 * PS, -2.0, stretch=2.0),
        (0, 0.5, 0.01): answer(150 * PS, 250 * PS, -3.0),
        (1, 0.5, 0.01): answer(149 * PS, 251 * PS, -4.0),
    }
    merged = merge_sides(("rise", "fall"), 2, POINTS, found, THRESHOLDS)
    assert merged[(0.1, 0.01)]["side"] == {"rise": 1, "fall": 0}
    assert merged[(0.5, 0.01)]["side"] == {"rise": 0, "fall": 1}
    # the slew and supply charge come from the same state as the delay
    assert merged[(0.1, 0.01)]["rise"] is found[(1, 0.1, 0.01)]["rise"]
    assert merged[(0.1, 0.01)]["rise_supply"]["charge"] == -2.0
    assert merged[(0.1, 0.01)]["stretch"] == {"rise": 2.0, "fall": 1.0}
    assert merged[(0.5, 0.01)]["fall_supply"]["charge"] == 4.0


def test_merge_given_the_states_in_the_other_order():
    found = {
        (1, 0.1, 0.01): answer(100 * PS, 200 * PS, -1.0),
        (0, 0.1, 0.01): answer(101 * PS, 199 * PS, -2.0),
        (1, 0.5, 0.01): answer(150 * PS, 250 * PS, -3.0),
        (0, 0.5, 0.01): answer(149 * PS, 251 * PS, -4.0),
    }
    merged = merge_sides(("rise", "fall"), 2, POINTS, found, THRESHOLDS)
    assert merged[(0.1, 0.01)]["side"] == {"rise": 0, "fall": 1}
    assert merged[(0.5, 0.01)]["side"] == {"rise": 1, "fall": 0}


def test_merge_uses_the_edge_threshold_not_the_first_crossing():
    # state 1 starts earlier but crosses the threshold later
    late = answer(100 * PS, 100 * PS, 0.0)
    late["rise"]["times"] = [50 * PS] + late["rise"]["times"][1:]
    early = answer(99 * PS, 100 * PS, 0.0)
    found = {(0, 0.1, 0.01): early, (1, 0.1, 0.01): late}
    merged = merge_sides(("rise",), 2, POINTS[:1], found, THRESHOLDS)
    assert merged[(0.1, 0.01)]["side"] == {"rise": 1}


def test_merge_of_no_points_is_empty():
    # a refinement round whose added points were all simulated as midpoints
    assert merge_sides(("rise",), 2, [], {}, THRESHOLDS) == {}


def test_merge_refuses_a_state_without_a_result():
    found = {(0, 0.1, 0.01): answer(100 * PS, 200 * PS, 0.0)}
    with pytest.raises(TableError, match="side state 1 has no result"):
        merge_sides(("rise",), 2, POINTS[:1], found, THRESHOLDS)


def test_side_summary_counts_and_spread():
    delays = [[0.100, 0.300, 0.040], [0.103, 0.290, 0.040]]
    chosen = slowest_per_point(delays)
    summary = side_summary(["!D", "D"], delays, chosen, ["a", "b", "c"])
    assert summary["won"] == {"!D": 2, "D": 1}
    assert summary["spread_ps"] == pytest.approx(10.0)
    assert summary["at"] == "b"
    assert summary["over_bound"] == 0


@pytest.mark.parametrize("spread_ps, over", [(4.99, 0), (5.01, 1)])
def test_side_summary_five_percent_bound_at_100_ps(spread_ps, over):
    delays = [[0.1], [0.1 - spread_ps * 1e-3]]
    summary = side_summary(["!D", "D"], delays, [0], ["a"])
    assert summary["over_bound"] == over


@pytest.mark.parametrize("spread_ps, over", [(1.99, 0), (2.01, 1)])
def test_side_summary_two_ps_bound_at_20_ps(spread_ps, over):
    delays = [[0.020 + spread_ps * 1e-3], [0.020]]
    summary = side_summary(["!D", "D"], delays, [0], ["a"])
    assert summary["over_bound"] == over
    assert summary["first_over"] == ("a" if over else None)


def test_side_summary_refuses_mismatched_input():
    with pytest.raises(ValueError):
        side_summary(["!D", "D"], [[0.1, 0.2]], [0, 0], ["a", "b"])


# ---------------------------------------------------------------------------
# the conditional arc's table, with a runner that answers without ngspice

ARC = "RESET_B->Q when !CLK"


class AnsweringRunner:
    """Answers each delay point from its label: the D state is 3 ps slower at
    slews above 0.5 ns, and a state named in fail never simulates."""

    def __init__(self, fail=None):
        self.fail = fail
        self.simulated = 0
        self.labels = []
        self.run_root = tempfile.mkdtemp(prefix="ovlet-answers-")

    def split(self, points):
        return [points]

    def run(self, jobs, failures=None):
        found = {}
        for point in (p for job in jobs for p in job):
            label = point["label"]
            self.labels.append(label)
            words = label.split()
            side = words[words.index("slew") - 1]
            slew = float(words[words.index("slew") + 1])
            load = float(words[words.index("load") + 1])
            if side == self.fail:
                failures.append((point, {"error": "timestep too small"}))
                continue
            late = 3 * PS if side == "!CLK&D" and slew > 0.5 else 0.0
            base = (100 + 50 * slew + 1000 * load) * PS + late
            found[point["key"]] = answer(base, base, -1e-14 * (1 + late / PS))
            self.simulated += 1
        return found


def reset_arc():
    from ovlet.characterize.cells import spec
    return next(a for a in spec("sg13g2_dfrbp_2").arcs if a.name == ARC)


def test_conditional_table_takes_the_slowest_state_per_point(kit):
    runner = AnsweringRunner()
    characterizer = Characterizer(kit, "tt", runner, index_from=ROOT)
    characterizer.setup(["sg13g2_dfrbp_2"])
    result = CellResult("sg13g2_dfrbp_2", "tt")
    characterizer.arc_tables("sg13g2_dfrbp_2", reset_arc(), result)
    # both states run at every point
    assert any("!CLK&D slew" in label for label in runner.labels)
    assert any("!CLK&!D slew" in label for label in runner.labels)
    table = result.tables[0]
    for i, slew in enumerate(table.index_1):
        for j, load in enumerate(table.index_2):
            want = "!CLK&D" if slew > 0.5 else "!CLK&!D"
            assert table.states[i][j] == want
            late = 3e-3 if slew > 0.5 else 0.0
            assert table.times[i, j, 5] == pytest.approx(0.1 + 0.05 * slew + load + late, abs=1e-9)
    assert result.events[0]["states"][-1][0] == {"CLK": 0, "D": 1}
    assert result.events[0]["states"][0][0] == {"CLK": 0, "D": 0}
    summary = result.sides[ARC]
    assert summary["spread_ps"] == pytest.approx(3.0)
    assert sum(summary["won"].values()) == summary["points"] == table.times.shape[0] * table.times.shape[1]
    # the states are written to and read back from the model file
    record = table.to_json()
    assert EcsmTable.from_json(record, table.fractions).states == table.states


@pytest.mark.parametrize("fail", ["!CLK&D", "!CLK&!D"])
def test_a_state_that_fails_fails_the_table(kit, fail):
    characterizer = Characterizer(kit, "tt", AnsweringRunner(fail=fail), index_from=ROOT)
    characterizer.setup(["sg13g2_dfrbp_2"])
    result = CellResult("sg13g2_dfrbp_2", "tt")
    with pytest.raises(SimulationError, match=f"{fail} slew") as raised:
        characterizer.arc_tables("sg13g2_dfrbp_2", reset_arc(), result)
    assert result.tables == []
    # one line, with every failed point's deck in the file it names
    message = str(raised.value)
    assert "\n" not in message and "timestep too small" in message and str(raised.value.path) in message
    written = raised.value.path.read_text()
    assert written.count("--- deck ---") == int(message.split()[0]) > 0
    assert "timestep too small" in written and fail in written


# loads charged in an event, every output carrying the table's load
@pytest.mark.parametrize("cell, output, edge, count", [
    ("sg13g2_dfrbp_2", "Q", "rise", 1), ("sg13g2_dfrbp_2", "Q", "fall", 1),
    ("sg13g2_dfrbp_2", "Q_N", "rise", 1), ("sg13g2_dllr_1", "Q_N", "fall", 1),
    ("sg13g2_dlhq_1", "Q", "rise", 1), ("sg13g2_dlhq_1", "Q", "fall", 0),
    ("sg13g2_lgcp_1", "GCLK", "rise", 1), ("sg13g2_lgcp_1", "GCLK", "fall", 0),
])
def test_rising_outputs(cell, output, edge, count):
    from ovlet.characterize.cells import spec
    from ovlet.characterize.run import rising_outputs

    assert rising_outputs(spec(cell), output, edge) == count


def test_every_output_of_a_delay_deck_carries_the_load(characterizer_tt):
    from ovlet.characterize.cells import spec

    arc = spec("sg13g2_dfrbp_2").arcs[0]
    deck = characterizer_tt.delay_point("sg13g2_dfrbp_2", arc, "Q", None, 0.1, 0.05)["deck"]
    assert "cload Q 0 5.0000000e-14" in deck and "cq_n Q_N 0 5.0000000e-14" in deck
    single = spec("sg13g2_dlhq_1").arcs[0]
    deck = characterizer_tt.delay_point("sg13g2_dlhq_1", single, "Q", None, 0.1, 0.05)["deck"]
    assert [line for line in deck.splitlines() if line.startswith("c")] == ["cload Q 0 5.0000000e-14"]


# a table whose halved-step repeat moves too far runs again at the halved step

class SteppedRunner(AnsweringRunner):
    """Answers as AnsweringRunner, every crossing late by shift_per_ps ps for each ps of tmax."""

    def __init__(self, shift_per_ps):
        super().__init__()
        self.shift = shift_per_ps

    def run(self, jobs, failures=None):
        found = super().run(jobs, failures)
        for point in (p for job in jobs for p in job):
            words = point["label"].split()
            tmax_ps = float(words[words.index("tmax") + 1]) / PS
            late = self.shift * tmax_ps * PS
            for edge in ("rise", "fall"):
                result = found[point["key"]][edge]
                found[point["key"]] = {**found[point["key"]],
                                       edge: {**result, "times": [t + late for t in result["times"]]}}
        return found


def stepped_tables(kit, shift_per_ps):
    runner = SteppedRunner(shift_per_ps)
    characterizer = Characterizer(kit, "tt", runner, index_from=ROOT)
    characterizer.setup(["sg13g2_dfrbp_2"])
    result = CellResult("sg13g2_dfrbp_2", "tt")
    characterizer.arc_tables("sg13g2_dfrbp_2", reset_arc(), result)
    return result


@pytest.mark.parametrize("moved_at_20_ps, steps", [
    (0.199, [20]), (0.201, [20, 10]), (0.399, [20, 10]), (0.401, [20, 10, 5]),
])
def test_halved_step_repeat_just_past_its_limit(kit, moved_at_20_ps, steps):
    # the repeat at tmax / 2 moves every crossing by shift x tmax / 2
    result = stepped_tables(kit, moved_at_20_ps / 10.0)
    assert [row["tmax_ps"] for row in result.repeats] == steps
    assert result.tables[0].tmax_ps == steps[-1]
    assert result.repeats[-1]["moved_ps"] <= TMAX_REPEAT_PS
    assert sum("ran again at" in note for note in result.notes) == len(steps) - 1


def test_table_still_moving_after_the_last_halving_is_refused(kit):
    with pytest.raises(TableError, match="halving tmax from 5 ps moved a crossing by 0.201"):
        stepped_tables(kit, 0.804 / 10.0)


def test_table_step_is_written_to_and_read_from_the_model(kit):
    result = stepped_tables(kit, 0.201 / 10.0)
    table = result.tables[0]
    record = table.to_json()
    assert record["tmax_ps"] == 10.0
    assert EcsmTable.from_json(record, table.fractions).tmax_ps == 10.0


@pytest.mark.parametrize("value", [0, -5.0, "10", True, float("nan")])
def test_garbled_table_step_fails(kit, value):
    from ovlet.models.ecsm import GridError

    table = stepped_tables(kit, 0.0).tables[0]
    record = table.to_json()
    record["tmax_ps"] = value
    with pytest.raises(GridError, match="tmax_ps"):
        EcsmTable.from_json(record, table.fractions)
