import json
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from ovlet.dcalc import DelayError
from ovlet.dcalc.calculator import RC_FLAG_SHARE, Result, Thresholds, miller, rc_ns
from ovlet.dcalc.neighbour import Neighbour, parse
from ovlet.dcalc.net import Net, Wire, receiver_capacitance, wire_net
from ovlet.kit import Header
from ovlet.models import ecsm
from ovlet.spice.measure import FRACTIONS

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sg13g2_dfrbp_2"
SLEW = 0.0966
EDGES = ("rise", "fall")


@cache
def committed(cell, arc, edge):
    _, tables = ecsm.read(ROOT / "ecsm" / "tt" / f"{cell}.json")
    return next(t for t in tables if f"{t.related_pin}->{t.pin}" == arc and t.output_edge == edge and not t.when)


@pytest.fixture(scope="module")
def thresholds(kit):
    header, _ = kit.header("tt")
    return {edge: Thresholds.from_header(header, edge) for edge in EDGES}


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


def run_miller(neighbours, thresholds):
    return miller(committed(FLOP, "CLK->Q", "rise"), SLEW, UNEQUAL, neighbours, thresholds["rise"])


SWAPS = [
    ("opposite", "quiet", 0.029, 0.023),
    ("same", "quiet", 0.009, 0.015),
    ("opposite", "same", 0.025, 0.013),
]


@pytest.mark.parametrize("first, second, loaded, swapped", SWAPS)
def test_miller_factors_on_unequal_sides(thresholds, first, second, loaded, swapped):
    results = []
    for activities in ({"left": first, "right": second}, {"right": first, "left": second}):
        result = run_miller(coupled(activities), thresholds)
        assert result.factors == {name: FACTOR[activity] for name, activity in activities.items()}
        assert set(result.factors.values()) <= {0.0, 1.0, 2.0}
        results.append(result)

    effective = [UNEQUAL.miller_load(result.factors) for result in results]
    assert effective == pytest.approx([loaded, swapped], abs=1e-15)
    assert effective[0] - effective[1] == pytest.approx(loaded - swapped, abs=1e-15)
    for result, load in zip(results, effective):
        assert result.rc == pytest.approx(100.0 * load * 1e-3, rel=1e-12)
        assert result.load == pytest.approx(load, abs=1e-15)


def test_miller_reads_the_table_at_c_eff(thresholds):
    neighbours = list(reversed(coupled({"left": "opposite", "right": "same"})))
    result = run_miller(neighbours, thresholds)
    table = committed(FLOP, "CLK->Q", "rise")
    np.testing.assert_array_equal(result.times, table.waveform(SLEW, 0.025))
    assert result.delay == table.delay(SLEW, 0.025)
    assert result.slew == pytest.approx(table.slew(SLEW, 0.025), rel=1e-12)


def test_miller_left_out_neighbour_is_quiet(thresholds):
    result = run_miller(coupled({"right": "opposite"}), thresholds)
    assert result.factors == {"left": 1.0, "right": 2.0}
    assert result.load == pytest.approx(0.023, abs=1e-15)


@pytest.mark.parametrize("neighbour, words", [
    (Neighbour("left", 0.010, "ramp", "rise", 0.1, 0.02), "stage mode takes ramps"),
    (Neighbour("top", 0.010, "quiet"), "no neighbour top"),
])
def test_miller_refuses_neighbour(thresholds, neighbour, words):
    with pytest.raises(DelayError, match=words):
        run_miller([neighbour], thresholds)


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
