import json
import re
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from ovlet.dcalc import DelayError
from ovlet.dcalc.calculator import RC_FLAG_SHARE, Result, Thresholds, miller, rc_ns
from ovlet.dcalc.mutual import Side, pair
from ovlet.dcalc.neighbour import Neighbour, parse
from ovlet.dcalc.net import Net, Wire, receiver_capacitance, wire_net
from ovlet.dcalc.waveform import (END, START, Trajectories, Victim, hold_conductance, held_offsets,
                                  last_crossings, strength, waveform)
from ovlet.kit import Header
from ovlet.models import ecsm
from ovlet.models.ecsm import EcsmTable
from ovlet.spice.measure import FRACTIONS

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sg13g2_dfrbp_2"
LATCH = "sg13g2_dlhq_1"
SLEW = 0.0966
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
UNLIMITED = float("inf")


@cache
def committed(cell, arc, edge):
    _, tables = ecsm.read(ROOT / "ecsm" / "tt" / f"{cell}.json")
    return next(t for t in tables if f"{t.related_pin}->{t.pin}" == arc and t.output_edge == edge and not t.when)


def hold(cell, arc, edge):
    return hold_conductance(committed(cell, arc, OTHER[edge]), SLEW)


@pytest.fixture(scope="module")
def thresholds(kit):
    header, _ = kit.header("tt")
    return {edge: Thresholds.from_header(header, edge) for edge in EDGES}


# synthetic table, crossing time OFFSET + SPAN * u at every corner

SLEWS = [0.05, 0.25]
LOADS = [0.01, 0.02, 0.05]
OFFSET = np.array([[0.010, 0.020, 0.045], [0.030, 0.041, 0.068]])
SPAN = np.array([[0.080, 0.150, 0.330], [0.100, 0.175, 0.362]])


def synthetic():
    times = OFFSET[:, :, None] + SPAN[:, :, None] * np.array(FRACTIONS)
    return EcsmTable("Q", "CLK", "rising_edge", "non_unate", "rise", list(SLEWS), list(LOADS),
                     list(FRACTIONS), times)


def crossing(j, u):
    return OFFSET[0, j] + SPAN[0, j] * u


@pytest.mark.parametrize("u, t, segment", [(0.45, 0.06, 0), (0.94, 0.25, 1)],
                         ids=["first intervals", "last intervals"])
def test_current_between_loads_and_fractions(u, t, segment):
    trajectories = Trajectories(synthetic(), SLEWS[0])
    light, heavy = crossing(segment, u), crossing(segment + 1, u)
    share = (t - light) / (heavy - light)
    load = LOADS[segment] + share * (LOADS[segment + 1] - LOADS[segment])
    slope = SPAN[0, segment] + share * (SPAN[0, segment + 1] - SPAN[0, segment])
    assert 0 < share < 1

    found, index, found_share = trajectories.equivalent(t, u)
    assert index == segment
    assert found_share == pytest.approx(share, rel=1e-9)
    assert found == pytest.approx(load, rel=1e-9)

    current, at = trajectories.current(t, u)
    assert at == pytest.approx(load, rel=1e-9)
    assert current == pytest.approx(load / slope, rel=1e-9)


def test_current_outside_the_fractions():
    trajectories = Trajectories(synthetic(), SLEWS[0])

    at_end, _ = trajectories.current(0.25, END)
    beyond, _ = trajectories.current(0.25, 0.99)
    assert beyond == pytest.approx(at_end * (1 - 0.99) / (1 - END), rel=1e-12)

    assert trajectories.floor == START
    at_start, _ = trajectories.current(0.03, START)
    below, _ = trajectories.current(0.03, 0.01)
    assert below == at_start


@pytest.mark.parametrize("t, side", [(crossing(0, 0.5) - 1e-6, "below"), (crossing(2, 0.5) + 1e-6, "above")])
def test_current_just_outside_the_load_range(t, side):
    trajectories = Trajectories(synthetic(), SLEWS[0])
    assert trajectories.current(t, 0.5) == (None, None)
    assert trajectories.outside(t, 0.5) == side


def test_off_grid_slew_is_linear_in_slew():
    table = synthetic()
    weight = 0.3
    slew = SLEWS[0] + weight * (SLEWS[1] - SLEWS[0])
    low, high = (Trajectories(table, value).times for value in SLEWS)
    np.testing.assert_allclose(Trajectories(table, slew).times, (1 - weight) * low + weight * high, rtol=1e-12)


@pytest.mark.parametrize("slew", [SLEWS[0] - 1e-9, SLEWS[-1] + 1e-9])
def test_slew_just_off_the_table(slew):
    with pytest.raises(DelayError, match="input slew"):
        Trajectories(synthetic(), slew)


def test_strength_is_share_times_slew_ratio():
    trajectories = Trajectories(synthetic(), SLEWS[0])
    net = Net(0.004, 0.002, {"left": 0.004, "right": 0.002, "top": 0.003})
    limits = {"rise": Thresholds(0.2, 0.5, 0.8, 0.5), "fall": Thresholds(0.1, 0.5, 0.9, 1.0)}
    neighbours = [Neighbour("left", 0.004, "ramp", "rise", 0.1, 0.02),
                  Neighbour("right", 0.002, "ramp", "fall", 0.1, 0.05),
                  Neighbour("top", 0.003, "quiet")]
    # the total lies halfway between the first two loads
    own = (0.8 - 0.2) * (SPAN[0, 0] + SPAN[0, 1]) / 2 * 0.5
    expected = 0.004 / 0.015 * own / 0.02 + 0.002 / 0.015 * own / 0.05
    assert net.total == pytest.approx(0.015)
    assert strength(trajectories, net, neighbours, limits, "rise") == pytest.approx(expected, rel=1e-9)


def test_held_offset_of_one_ramp():
    trajectories = Trajectories(synthetic(), SLEWS[0])
    net = Net(0.008, 0.003, {"left": 0.004})
    limits = {"rise": Thresholds(0.2, 0.5, 0.8), "fall": Thresholds(0.1, 0.5, 0.9)}
    ramp = Neighbour("left", 0.004, "ramp", "fall", 0.1, 0.04)
    victim = Victim(trajectories, net, [ramp], "rise", limits)
    conductance = 0.5

    # the fall thresholds (10 to 90 %) make a 50 ps ramp from 75 ps, against the victim
    start, end = 0.075, 0.125
    target = 0.004 * -1 / (end - start) / conductance
    tau = net.total / conductance
    peak = target * (1 - np.exp(-(end - start) / tau))
    times = [0.05, start, 0.09, end, 0.2]
    expected = [0.0, 0.0, target * (1 - np.exp(-(0.09 - start) / tau)), peak, peak * np.exp(-(0.2 - end) / tau)]
    np.testing.assert_allclose(held_offsets(victim, conductance, times), expected, rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("edge", EDGES)
def test_hold_conductance_from_the_heaviest_load(edge):
    table = committed(FLOP, "CLK->Q", edge)
    row = np.asarray(table.times)[table.index_1.index(SLEW), -1]
    late, last = FRACTIONS[-2], FRACTIONS[-1]
    expected = table.index_2[-1] * (last - late) / (row[-1] - row[-2]) / (1 - (late + last) / 2)
    assert hold_conductance(table, SLEW) == pytest.approx(expected, rel=1e-12)


# thresholds

def header(**attributes):
    return Header("made", attributes, 1e-9, 1e-12, 1.2, 25.0)


def test_thresholds_from_header():
    found = header(slew_lower_threshold_pct_rise="10", output_threshold_pct_rise="50",
                   slew_upper_threshold_pct_rise="90", slew_lower_threshold_pct_fall="30",
                   output_threshold_pct_fall="45", slew_upper_threshold_pct_fall="70",
                   slew_derate_from_library="0.6")
    assert Thresholds.from_header(found, "rise") == Thresholds(0.1, 0.5, 0.9, 0.6)
    assert Thresholds.from_header(found, "fall") == Thresholds(0.3, 0.45, 0.7, 0.6)


def test_thresholds_of_the_kit(thresholds):
    assert thresholds == {edge: Thresholds(0.2, 0.5, 0.8, 1.0) for edge in EDGES}


def test_header_without_a_threshold_fails():
    found = header(slew_lower_threshold_pct_rise="20", output_threshold_pct_rise="50",
                   slew_derate_from_library="1")
    with pytest.raises(KeyError):
        Thresholds.from_header(found, "rise")


# neighbour descriptions

COUPLINGS = {"left": 0.010, "right": 0.004}

GARBLED = {
    "no equals sign": "left",
    "no name": "=quiet",
    "nothing after the sign": "left=",
    "unknown name": "top=quiet",
    "unknown activity": "left=noisy",
    "ramp of two fields": "left=rise,0.1",
    "ramp of four fields": "left=rise,0.1,0.02,0.3",
    "arrival not a number": "left=rise,soon,0.02",
    "arrival not finite": "left=rise,nan,0.02",
    "slew not a number": "left=rise,0.1,fast",
    "zero slew": "left=rise,0.1,0",
    "negative slew": "left=rise,0.1,-0.02",
    "edge neither rise nor fall": "left=up,0.1,0.02",
}


@pytest.mark.parametrize("text", list(GARBLED.values()), ids=list(GARBLED))
def test_garbled_neighbour_fails(text):
    with pytest.raises(DelayError):
        parse(text, COUPLINGS)


def test_neighbour_takes_its_own_coupling():
    assert parse("left=opposite", COUPLINGS) == Neighbour("left", 0.010, "opposite")
    ramp = parse(" right = fall, 0.05 ,0.02", COUPLINGS)
    assert ramp == Neighbour("right", 0.004, "ramp", "fall", 0.05, 0.02)
    assert ramp.label() == "right=fall,0.05,0.02"


# miller mode

UNEQUAL = Net(0.003, 0.002, {"left": 0.010, "right": 0.004}, 100.0)
FACTOR = {"quiet": 1.0, "same": 0.0, "opposite": 2.0}


def coupled(activities):
    return [Neighbour(name, UNEQUAL.couplings[name], activity) for name, activity in activities.items()]


def run_mode(mode, neighbours, thresholds):
    table = committed(FLOP, "CLK->Q", "rise")
    if mode == "miller":
        return miller(table, SLEW, UNEQUAL, neighbours, thresholds["rise"])
    return waveform(table, SLEW, UNEQUAL, neighbours, thresholds, hold(FLOP, "CLK->Q", "rise"))


SWAPS = [
    ("opposite", "quiet", 0.029, 0.023),
    ("same", "quiet", 0.009, 0.015),
    ("opposite", "same", 0.025, 0.013),
]


@pytest.mark.parametrize("mode", ["miller", "waveform"])
@pytest.mark.parametrize("first, second, loaded, swapped", SWAPS)
def test_miller_factors_on_unequal_sides(thresholds, mode, first, second, loaded, swapped):
    results = []
    for activities in ({"left": first, "right": second}, {"right": first, "left": second}):
        result = run_mode(mode, coupled(activities), thresholds)
        assert result.factors == {name: FACTOR[activity] for name, activity in activities.items()}
        assert set(result.factors.values()) <= {0.0, 1.0, 2.0}
        results.append(result)

    effective = [UNEQUAL.miller_load(result.factors) for result in results]
    assert effective == pytest.approx([loaded, swapped], abs=1e-15)
    assert effective[0] - effective[1] == pytest.approx(loaded - swapped, abs=1e-15)
    for result, load in zip(results, effective):
        assert result.rc == pytest.approx(100.0 * load * 1e-3, rel=1e-12)
        if mode == "miller":
            assert result.load == pytest.approx(load, abs=1e-15)


def test_miller_reads_the_table_at_c_eff(thresholds):
    neighbours = list(reversed(coupled({"left": "opposite", "right": "same"})))
    result = run_mode("miller", neighbours, thresholds)
    table = committed(FLOP, "CLK->Q", "rise")
    np.testing.assert_array_equal(result.times, table.waveform(SLEW, 0.025))
    assert result.delay == table.delay(SLEW, 0.025)
    assert result.slew == pytest.approx(table.slew(SLEW, 0.025), rel=1e-12)


def test_miller_left_out_neighbour_is_quiet(thresholds):
    result = run_mode("miller", coupled({"right": "opposite"}), thresholds)
    assert result.factors == {"left": 1.0, "right": 2.0}
    assert result.load == pytest.approx(0.023, abs=1e-15)


@pytest.mark.parametrize("neighbour, words", [
    (Neighbour("left", 0.010, "ramp", "rise", 0.1, 0.02), "waveform mode takes ramps"),
    (Neighbour("top", 0.010, "quiet"), "no neighbour top"),
])
def test_miller_refuses_neighbour(thresholds, neighbour, words):
    with pytest.raises(DelayError, match=words):
        run_mode("miller", [neighbour], thresholds)


def test_miller_refuses_a_threshold_off_the_fractions():
    with pytest.raises(DelayError, match="lower threshold 0.25"):
        miller(committed(FLOP, "CLK->Q", "rise"), SLEW, UNEQUAL, [], Thresholds(0.25, 0.5, 0.75))


@pytest.mark.parametrize("net, inside, outside", [
    (Net(0.0005, 0.0004, {"left": 0.0001 - 1e-7}), "opposite", "quiet"),
    (Net(0.3, 0.1, {"left": 0.1 + 1e-7}), "quiet", "opposite"),
], ids=["lightest", "heaviest"])
def test_miller_refuses_c_eff_just_off_the_table(thresholds, net, inside, outside):
    table = committed(FLOP, "CLK->Q", "rise")
    coupling = net.couplings["left"]
    miller(table, SLEW, net, [Neighbour("left", coupling, inside)], thresholds["rise"])
    with pytest.raises(DelayError, match=r"C_eff \S+ fF .* off the table"):
        miller(table, SLEW, net, [Neighbour("left", coupling, outside)], thresholds["rise"])


# waveform mode

QUIET_EDGES = [(FLOP, "CLK->Q", "rise"), (FLOP, "CLK->Q", "fall"), (LATCH, "GATE->Q", "rise")]
OFF_GRID = 0.0311

QUIET_NETS = {
    "no neighbours": (Net(0.0021, 0.002, {"left": 0.012, "right": 0.015}), []),
    "quiet neighbours": (Net(0.0021, 0.002, {"left": 0.012, "right": 0.015}),
                         [Neighbour("left", 0.012, "quiet"), Neighbour("right", 0.015, "quiet")]),
    "ramp of zero coupling": (Net(0.0041, 0.0, {"left": 0.0, "right": 0.027}),
                              [Neighbour("left", 0.0, "ramp", "fall", 0.28, 0.02)]),
}


@pytest.mark.parametrize("cell, arc, edge", QUIET_EDGES)
@pytest.mark.parametrize("setup", QUIET_NETS)
def test_quiet_neighbours_give_the_table(thresholds, cell, arc, edge, setup):
    net, neighbours = QUIET_NETS[setup]
    table = committed(cell, arc, edge)
    assert net.total == pytest.approx(OFF_GRID, abs=1e-15)
    assert SLEW in table.index_1 and not any(abs(load - OFF_GRID) < 1e-4 for load in table.index_2)

    result = waveform(table, SLEW, net, neighbours, thresholds, hold(cell, arc, edge))
    assert np.max(np.abs(result.times - table.waveform(SLEW, net.total))) <= 0.01e-3
    if not any(neighbour.is_ramp for neighbour in neighbours):
        assert result.factors == {"left": 1.0, "right": 1.0}


@pytest.mark.parametrize("total", [0.001 - 1e-6, 0.6 + 1e-6], ids=["lightest", "heaviest"])
def test_waveform_refuses_total_just_off_the_loads(thresholds, total):
    net = Net(total - 0.0005, 0.0005, {"left": 0.0})
    with pytest.raises(DelayError, match="outside the table's loads, 1 to 600 fF"):
        waveform(committed(FLOP, "CLK->Q", "rise"), SLEW, net, [], thresholds, hold(FLOP, "CLK->Q", "rise"))


# strength limit lifted, because it would refuse these ramps first
@pytest.mark.parametrize("net, ramp, side", [
    (Net(0.0005, 0.0005, {"left": 0.004}), Neighbour("left", 0.004, "ramp", "rise", 0.25, 0.005), "lighter"),
    (Net(0.0002, 0.0003, {"left": 0.0095}), Neighbour("left", 0.0095, "ramp", "fall", 1.0, 0.005), "heavier"),
], ids=["same direction", "opposite"])
def test_trajectory_pushed_out_of_the_loads(thresholds, net, ramp, side):
    table = committed(FLOP, "CLK->Q", "rise")
    with pytest.raises(DelayError) as error:
        waveform(table, SLEW, net, [ramp], thresholds, hold(FLOP, "CLK->Q", "rise"), limit=UNLIMITED)
    message = str(error.value)
    assert re.search(r"at \d+\.\d{4} ns", message), message
    assert f"neighbour left ({ramp.label()})" in message
    assert f"{side} than the" in message and "load range" in message


def test_strength_just_past_the_limit(thresholds):
    table = committed(FLOP, "CLK->Q", "rise")
    net = Net(0.0021, 0.002, {"left": 0.012, "right": 0.015})
    ramps = [Neighbour("right", 0.015, "ramp", "fall", 0.3, 0.2)]
    found = strength(Trajectories(table, SLEW), net, ramps, thresholds, "rise")
    conductance = hold(FLOP, "CLK->Q", "rise")

    waveform(table, SLEW, net, ramps, thresholds, conductance, limit=found * (1 + 1e-9))
    with pytest.raises(DelayError, match=r"strength \S+, above"):
        waveform(table, SLEW, net, ramps, thresholds, conductance, limit=found * (1 - 1e-9))


# last crossings

def test_last_crossing_of_a_level_crossed_three_times():
    times = np.arange(7.0)
    shares = np.array([0.02, 0.6, 0.4, 0.7, 0.45, 0.8, 1.0])
    found = last_crossings(times, shares, [0.02, 0.5, 0.9])
    assert found[0] == 0.0
    assert found[1] == pytest.approx(4.0 + 0.05 / 0.35, rel=1e-12)
    assert found[2] == pytest.approx(5.0 + 0.1 / 0.2, rel=1e-12)


def test_level_never_reached_fails():
    with pytest.raises(DelayError, match="never reaches 0.98"):
        last_crossings(np.arange(3.0), np.array([0.02, 0.5, 0.95]), [0.5, 0.98])


def test_waveform_takes_the_last_crossing_of_its_middle(thresholds, monkeypatch):
    seen = {}

    def keep(times, shares, fractions):
        seen["times"], seen["shares"] = times, shares
        return last_crossings(times, shares, fractions)

    monkeypatch.setattr("ovlet.dcalc.waveform.last_crossings", keep)
    net = Net(0.0002, 0.0003, {"left": 0.0095})
    ramp = Neighbour("left", 0.0095, "ramp", "fall", 0.35, 0.005)
    table = committed(FLOP, "CLK->Q", "rise")
    result = waveform(table, SLEW, net, [ramp], thresholds, hold(FLOP, "CLK->Q", "rise"), limit=UNLIMITED)

    times, shares = seen["times"], seen["shares"]
    rises = np.nonzero((shares[:-1] < 0.5) & (shares[1:] >= 0.5))[0]
    assert len(rises) >= 2
    k = rises[-1]
    last = times[k] + (0.5 - shares[k]) / (shares[k + 1] - shares[k]) * (times[k + 1] - times[k])
    assert result.delay == pytest.approx(last, abs=1e-12)
    assert result.delay > times[rises[0]] + 0.05


# two coupled nets

def pair_sides(victim_coupling=0.001, neighbour_coupling=0.001, victim_total=0.03, neighbour_total=0.03):
    victim = Side(committed(FLOP, "CLK->Q", "rise"), committed(FLOP, "CLK->Q", "fall"),
                  Net(victim_total - victim_coupling - 0.002, 0.002, {"left": victim_coupling}), SLEW, "line")
    neighbour = Side(committed(LATCH, "GATE->Q", "fall"), committed(LATCH, "GATE->Q", "rise"),
                     Net(neighbour_total - neighbour_coupling - 0.002, 0.002, {"line": neighbour_coupling}),
                     SLEW, "left")
    return victim, neighbour


def test_weakly_coupled_pair_settles(thresholds):
    result, ramp, rounds = pair(*pair_sides(), thresholds)
    assert rounds <= 3
    assert result.mode == "waveform" and result.edge == "rise"
    assert (ramp.name, ramp.edge, ramp.coupling) == ("left", "fall", 0.001)


@pytest.mark.parametrize("sides, words", [
    (dict(victim_coupling=0.02), "round 1, victim: .*strength"),
    (dict(neighbour_coupling=0.02, neighbour_total=0.025), "round 1, neighbour left: .*strength"),
    (dict(victim_total=0.6 + 1e-6), "round 1, victim: .*outside the table's loads"),
    (dict(neighbour_total=0.3 + 1e-6), "neighbour left"),
], ids=["victim too strong", "neighbour too strong", "victim off the loads", "neighbour off the loads"])
def test_pair_refuses_when_a_side_is_refused(thresholds, sides, words):
    with pytest.raises(DelayError, match=words):
        pair(*pair_sides(**sides), thresholds)


# lumped wire

def result_with(delay, rc):
    return Result("miller", "rise", delay, 0.05, list(FRACTIONS), np.zeros(len(FRACTIONS)), {}, 0.01, 44.0, rc)


def test_rc_flag_turns_on_just_past_one_percent():
    delay = 0.3
    assert not result_with(delay, RC_FLAG_SHARE * delay * (1 - 1e-9)).flagged
    assert result_with(delay, RC_FLAG_SHARE * delay * (1 + 1e-9)).flagged
    assert RC_FLAG_SHARE == 0.01


def test_receiver_capacitance_from_the_liberty():
    lib = ROOT / "lib" / "tt" / f"{FLOP}.lib"
    # the Liberty is written from the model's pin capacitances, rounded to 1e-9 pF
    stored = json.loads((ROOT / "ecsm" / "tt" / f"{FLOP}.json").read_text())["pin_capacitance"]["D"]
    assert receiver_capacitance(lib, FLOP, "D") == pytest.approx(0.5 * (stored["rise"] + stored["fall"]), abs=1e-9)
    assert receiver_capacitance(lib, FLOP, "D", "rise") == pytest.approx(stored["rise"], abs=1e-9)
    assert receiver_capacitance(lib, FLOP, "D", "fall") == pytest.approx(stored["fall"], abs=1e-9)
    assert stored["rise"] != stored["fall"]
    assert 0.001 < stored["rise"] < 0.003
    for pin in ("E", "Q"):
        with pytest.raises(DelayError, match=f"no input pin {pin}"):
            receiver_capacitance(lib, FLOP, pin)


@pytest.fixture(scope="module")
def metal2():
    return wire_net(Wire("Metal2", 100.0), 0.00172044)


def test_metal2_net_against_hand_figures(metal2, thresholds):
    # 0.088 ohm a square over 100 um of a 0.2 um line
    assert metal2.resistance == pytest.approx(44.0, rel=1e-12)
    for name, value in (("ground", metal2.ground), ("left", metal2.couplings["left"]),
                        ("right", metal2.couplings["right"])):
        assert value == pytest.approx(metal2.per_length[name] * 100.0 * 1e-6, rel=1e-12)
    # the Metal2 solve at minimum width and spacing, rounded as in test_dcalc_driven.py
    assert metal2.ground == pytest.approx(0.00175, rel=0.01)
    assert metal2.couplings["left"] == pytest.approx(0.01235, rel=0.01)
    assert metal2.couplings["right"] == pytest.approx(0.01235, rel=0.01)

    table = committed(FLOP, "CLK->Q", "rise")
    result = miller(table, SLEW, metal2, [Neighbour("left", metal2.couplings["left"], "opposite")],
                    thresholds["rise"])
    effective = metal2.pin + metal2.ground + 2 * metal2.couplings["left"] + metal2.couplings["right"]
    assert result.factors == {"left": 2.0, "right": 1.0}
    assert result.load == pytest.approx(effective, rel=1e-12)
    assert result.resistance == pytest.approx(44.0, rel=1e-12)
    assert result.rc == pytest.approx(44.0 * effective * 1e-3, rel=1e-12)
    assert result.rc == rc_ns(metal2.resistance, result.load)
    assert result.delay == table.delay(SLEW, effective)
    assert result.flagged == (result.rc > 0.01 * result.delay)
