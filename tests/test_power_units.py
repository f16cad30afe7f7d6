import json
from dataclasses import replace

import numpy as np
import pytest

from ovlet.characterize.cells import CELLS, spec
from ovlet.characterize.power import (PowerError, PowerTable, applies, arc_energy, check_groups, condition,
                                      leakage_condition, leakage_sources, load_share, supply_energy)
from ovlet.characterize.run import TableError, check_energy_groups
from ovlet.spice.measure import MeasureError, mean_power, window_integral

# powers of two keep every step of the energy sums exact
UNIT = 2.0**-50
VDD = 1.25

FLOP = spec("sg13g2_dfrbp_2")
LATCH = spec("sg13g2_dlhq_1")


# supply and load
def test_delivering_supply_has_negative_charge():
    assert supply_energy(-2.0 * UNIT, VDD) == 2.5 * UNIT
    assert supply_energy(2.0 * UNIT, VDD) == -2.5 * UNIT
    assert supply_energy(-1e-13, 1.2) == pytest.approx(1.2e-13, rel=1e-12)


def test_load_share_on_rising_output():
    assert load_share(4 * UNIT, VDD, True) == 6.25 * UNIT
    assert load_share(10e-15, 1.2, True) == pytest.approx(14.4e-15, rel=1e-12)


def test_load_share_on_falling_output():
    assert load_share(4 * UNIT, VDD, False) == 0.0
    assert load_share(10e-15, 1.2, False) == 0.0


# leakage of 2^-20 W over a window of 2^-30 s is one unit
@pytest.mark.parametrize("rising, expected", [(True, 14.875), (False, 18.0)])
def test_arc_energy_by_hand(rising, expected):
    energy = arc_energy(40 * UNIT, 2.0**-20, 2.0**-30, 4 * UNIT, VDD, rising, 3 * UNIT, 2)
    assert energy == expected * UNIT


def test_arc_energy_of_one_output():
    energy = arc_energy(40 * UNIT, 2.0**-20, 2.0**-30, 4 * UNIT, VDD, True, 3 * UNIT, 1)
    assert energy == 29.75 * UNIT


def test_arc_energy_terms_each_count_once():
    base = arc_energy(40 * UNIT, 0.0, 0.0, 0.0, VDD, True, 0.0, 1)
    assert base == 40 * UNIT
    assert arc_energy(40 * UNIT, 2.0**-20, 2.0**-29, 0.0, VDD, True, 0.0, 1) == 38 * UNIT
    assert arc_energy(40 * UNIT, 0.0, 0.0, 8 * UNIT, VDD, True, 0.0, 1) == 27.5 * UNIT
    assert arc_energy(40 * UNIT, 0.0, 0.0, 8 * UNIT, VDD, False, 0.0, 1) == 40 * UNIT
    assert arc_energy(40 * UNIT, 0.0, 0.0, 0.0, VDD, True, 5 * UNIT, 1) == 35 * UNIT


# conditions
@pytest.mark.parametrize("when, state, expected", [
    ("RESET_B&!D", {"RESET_B": 1, "D": 0, "CLK": 1}, True),
    ("RESET_B&!D", {"RESET_B": 1, "D": 1, "CLK": 1}, False),
    ("RESET_B&!D", {"RESET_B": 0, "D": 0, "CLK": 1}, False),
    ("!CLK", {"CLK": 0}, True),
    ("!CLK", {"CLK": 1}, False),
    ("RESET_B & D", {"RESET_B": 1, "D": 1}, True),
    ("CLK&!SCE", {"CLK": 1, "SCE": 0, "D": 1}, True),
    ("CLK&!SCE", {"CLK": 1, "SCE": 1, "D": 1}, False),
    ("CLK&!SCE", {"CLK": 0, "SCE": 0, "D": 1}, False),
    ("!CLK&SCE", {"CLK": 0, "SCE": 1}, True),
    (None, {}, True),
    ("", {"D": 0}, True),
])
def test_applies(when, state, expected):
    assert applies(when, state) is expected


@pytest.mark.parametrize("when", ["RESET_B&!D", "!D&RESET_B", "GATE", "!CLK&SCE"])
@pytest.mark.parametrize("state", [{"D": 0}, {"D": 1}])
def test_applies_with_pin_the_state_does_not_name_raises(when, state):
    with pytest.raises(PowerError, match="does not set"):
        applies(when, state)


# energy groups of one pin
SCAN = spec("sg13g2_sdfrbp_1")


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_energy_groups_of_every_cell_pass(cell):
    check_energy_groups(spec(cell))


@pytest.mark.parametrize("pin, selected", [("D", 0), ("SCD", 1)])
def test_scan_data_pin_has_one_group_in_each_clock_and_select_state(pin, selected):
    whens = [item.when for item in SCAN.pin_power if item.pin == pin]
    for clock in (0, 1):
        for select in (0, 1):
            state = {"CLK": clock, "SCE": select}
            [taken] = [item for item in SCAN.pin_power if item.pin == pin and applies(item.when, state)]
            # the group of a passed pin carries the update at the closed clock level
            assert (taken.settles_on == "CLK") == (select == selected and clock == 1)
            # measured with SCE where the group applies
            assert taken.plan["SCE"][-1][1] == select
    check_groups(pin, whens, complete=True)


@pytest.mark.parametrize("whens, match", [
    (["!CLK&!SCE", "CLK&!SCE", "SCE", "CLK&SCE"], "2 energy groups of D apply with CLK&SCE"),
    (["CLK&SCE", "!CLK&!SCE", "CLK&!SCE", "SCE"], "2 energy groups of D apply with CLK&SCE"),
    (["!CLK&!SCE", "CLK&!SCE"], "no energy group of D applies with !CLK&SCE"),
    (["!CLK", "CLK&!SCE"], "no energy group of D applies with CLK&SCE"),
    ([None, "CLK"], "2 energy groups of D apply with CLK"),
    ([None, None], "2 energy groups of D apply with every state"),
])
def test_energy_groups_that_overlap_or_leave_a_state_out_raise(whens, match):
    with pytest.raises(PowerError, match=match):
        check_groups("D", whens, complete=True)


def test_energy_groups_of_a_related_pin_may_leave_a_state_out():
    check_groups("CLK", ["!GATE"], complete=False)
    with pytest.raises(PowerError, match="2 energy groups of CLK apply with !GATE"):
        check_groups("CLK", ["!GATE", "!GATE"], complete=False)


def test_cell_whose_data_pin_misses_a_state_raises():
    groups = tuple(item for item in SCAN.pin_power if (item.pin, item.when) != ("SCD", "!SCE"))
    with pytest.raises(TableError, match="sg13g2_sdfrbp_1: no energy group of SCD applies with !CLK&!SCE"):
        check_energy_groups(replace(SCAN, pin_power=groups))


def test_condition_strings():
    assert condition({"RESET_B": 1, "CLK": 0, "D": 1}) == "RESET_B&!CLK&D"
    assert condition({"RESET_B": 1, "CLK": 0, "D": 1}, 1) == "RESET_B&!CLK&D&Q"
    assert condition({"GATE": 0, "D": 0}, 0) == "!GATE&!D&!Q"


def test_leakage_condition_names_q_only_where_it_is_free():
    assert leakage_condition(FLOP, {"RESET_B": 1, "CLK": 0, "D": 1}, 0) == "RESET_B&!CLK&D&!Q"
    assert leakage_condition(FLOP, {"RESET_B": 0, "CLK": 1, "D": 0}, 1) == "!RESET_B&CLK&!D"
    assert leakage_condition(LATCH, {"GATE": 0, "D": 1}, 0) == "!GATE&D&!Q"
    assert leakage_condition(LATCH, {"GATE": 1, "D": 1}, 1) == "GATE&D"


def crossings(points, rising):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < 0.5 <= v1) if rising else (v0 > 0.5 >= v1):
            found.append(t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0))
    return found


def level_at(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


# each state is set by a plain model of the flop and the latch
@pytest.mark.parametrize("clock", [0, 1])
@pytest.mark.parametrize("data", [0, 1])
@pytest.mark.parametrize("kept", [0, 1])
def test_flop_leakage_sequence_stores_its_state(clock, data, kept):
    levels = {"RESET_B": 1, "CLK": clock, "D": data}
    plan = leakage_sources(FLOP, levels, kept, 0.02)
    for pin, steps in plan.items():
        times = [time for time, _ in steps]
        assert all(b > a for a, b in zip(times, times[1:]))
        assert steps[-1][1] == levels[pin]
    edges = crossings(plan["CLK"], True)
    assert level_at(plan["RESET_B"], edges[-1]) == 1
    assert level_at(plan["D"], edges[-1]) == kept


@pytest.mark.parametrize("data", [0, 1])
def test_latch_leakage_sequence_stores_its_state(data):
    plan = leakage_sources(LATCH, {"GATE": 0, "D": data}, 1 - data, 0.02)
    closes = crossings(plan["GATE"], False)
    assert level_at(plan["D"], closes[-1]) == 1 - data
    assert plan["D"][-1][1] == data


def test_open_latch_holding_other_than_d_raises():
    with pytest.raises(PowerError):
        leakage_sources(LATCH, {"GATE": 1, "D": 1}, 0, 0.02)


def test_leakage_of_unknown_kind_raises():
    # the state is one a flop can hold, so only the kind can raise
    mux = replace(FLOP, kind="mux")
    with pytest.raises(PowerError, match="no leakage sequence"):
        leakage_sources(mux, {"RESET_B": 1, "CLK": 0, "D": 0}, 0, 0.02)


# energy tables as records
def arc_table():
    return PowerTable("Q", "CLK", None, [0.01, 0.1, 0.5], [0.001, 0.05],
                      np.array([[1.5, 2.25], [1.625, 2.5], [2.0, 3.125]]),
                      np.array([[1.25, 1.75], [1.375, 2.0], [1.875, 2.75]]))


def pin_table():
    return PowerTable("D", None, "RESET_B&!CLK", [0.01, 0.1, 0.5], None, np.array([0.5, 0.625, 1.0]), None)


@pytest.mark.parametrize("make", [arc_table, pin_table])
def test_power_table_round_trip(make):
    table = make()
    record = json.loads(json.dumps(table.to_json()))
    again = PowerTable.from_json(record)
    for name in ("pin", "related_pin", "when", "index_1", "index_2"):
        assert getattr(again, name) == getattr(table, name)
    for edge in ("rise", "fall"):
        if getattr(table, edge) is None:
            assert getattr(again, edge) is None
        else:
            assert np.array_equal(getattr(again, edge), getattr(table, edge))
    assert again.to_json() == table.to_json()


@pytest.mark.parametrize("make, change", [
    (arc_table, {"rise": [[1.5, 2.25], [1.625, 2.5]]}),
    (arc_table, {"fall": [1.25, 1.375, 1.875]}),
    (arc_table, {"index_2": [0.001, 0.05, 0.1]}),
    (pin_table, {"rise": [[0.5, 0.625, 1.0]]}),
    (pin_table, {"index_1": [0.01, 0.1]}),
], ids=["rows", "flat", "index_2", "nested", "index_1"])
def test_power_table_of_wrong_shape_raises(make, change):
    record = {**make().to_json(), **change}
    with pytest.raises(PowerError, match="wrong shape"):
        PowerTable.from_json(record)


def test_power_table_with_neither_edge_raises():
    record = arc_table().to_json()
    del record["rise"], record["fall"]
    with pytest.raises(PowerError, match="neither edge"):
        PowerTable.from_json(record)


@pytest.mark.parametrize("missing", ["pin", "index_1"])
def test_power_table_with_missing_field_raises(missing):
    record = arc_table().to_json()
    del record[missing]
    with pytest.raises((KeyError, PowerError)):
        PowerTable.from_json(record)


# window integral
# 10 nA of mean current under a 1 uA ring that flips sign at every time point,
# on uneven steps of 7 ps and 13 ps
MEAN = 10e-9
STEPS = np.resize([7e-12, 13e-12], 200)
TIME = np.concatenate(([0.0], np.cumsum(STEPS)))
RINGING = MEAN + 1e-6 * (-1.0) ** np.arange(len(TIME))


@pytest.mark.parametrize("start, stop", [(0.1234e-9, 0.9876e-9), (0.0031e-9, 1.9969e-9), (0.5e-9, 0.55e-9)])
def test_ringing_current_averages_to_its_mean(start, stop):
    assert not np.isin([start, stop], TIME).any()
    charge = window_integral(TIME, RINGING, start, stop)
    assert charge / (stop - start) == pytest.approx(MEAN, rel=0.01)


def test_window_integral_of_a_straight_line():
    time = np.linspace(0.0, 1e-9, 11)
    assert window_integral(time, 2.0 * time, 0.25e-9, 0.75e-9) == pytest.approx(0.5e-18, rel=1e-9)


def test_window_may_end_a_rounding_step_past_the_run():
    charge = window_integral(TIME, RINGING, 0.5e-9, TIME[-1] + 1e-16)
    assert charge / (TIME[-1] - 0.5e-9) == pytest.approx(MEAN, rel=0.01)


@pytest.mark.parametrize("start, stop", [(-0.1e-9, 1e-9), (0.5e-9, TIME[-1] + 0.1e-9), (3e-9, 4e-9), (1e-9, 0.5e-9)],
                         ids=["before", "after", "beyond", "reversed"])
def test_window_outside_the_run_raises(start, stop):
    with pytest.raises(MeasureError, match="outside the run"):
        window_integral(TIME, RINGING, start, stop)


def test_window_with_too_few_points_raises():
    # 1 ps to 12 ps holds the single time point at 7 ps
    with pytest.raises(MeasureError, match="too few"):
        window_integral(TIME, RINGING, 1e-12, 12e-12)


@pytest.mark.parametrize("time, values", [([0.0], [1.0]), ([0.0, 1.0, 2.0], [1.0, 2.0])], ids=["short", "unequal"])
def test_window_of_bad_vectors_raises(time, values):
    with pytest.raises(MeasureError):
        window_integral(time, values, 0.1, 0.9)


# mean power
def test_delivering_source_has_positive_power():
    volts = np.full(len(TIME), 1.2)
    current = np.full(len(TIME), -2e-3)
    assert mean_power(TIME, [(volts, current)], 0.5e-9, 1.5e-9) == pytest.approx(2.4e-3, rel=1e-12)


def test_absorbing_source_has_negative_power():
    volts = np.full(len(TIME), 1.2)
    current = np.full(len(TIME), 1e-3)
    assert mean_power(TIME, [(volts, current)], 0.5e-9, 1.5e-9) == pytest.approx(-1.2e-3, rel=1e-12)


def test_mean_power_sums_the_sources():
    supply = (np.full(len(TIME), 1.2), -RINGING)
    data = (np.full(len(TIME), 0.6), np.full(len(TIME), 5e-9))
    power = mean_power(TIME, [supply, data], 0.1234e-9, 0.9876e-9)
    assert power == pytest.approx(1.2 * MEAN - 0.6 * 5e-9, rel=0.01)
