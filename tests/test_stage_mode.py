import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ovlet.characterize import families
from ovlet.characterize.cells import CELLS, Cut, spec
from ovlet.characterize.run import Characterizer
from ovlet.dcalc import DelayError
from ovlet.dcalc.compare import refusal_key
from ovlet.dcalc.cut import region
from ovlet.dcalc.neighbour import Neighbour, ramp_span
from ovlet.dcalc.net import Net
from ovlet.dcalc.recording import ArcRecording, Wave
from ovlet.dcalc.stage import (QUIET_FLOOR_NS, QUIET_SHARE, TOLERANCE, Driver, SecondCell, cut_region, excursion,
                               other_index, parse_other_loads, quiet_misses, stage_point, swing_refusal)
from ovlet.models import ecsm
from ovlet.spice.measure import measure_edge

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sg13g2_dfrbp_2"
LATCH = "sg13g2_dlhq_1"
VDD = 1.2
NS = families.NS
WINDOW = (-0.3, 1.5)
SLEWS = (0.05, 0.2)
OTHER_LOADS = (0.0, 0.02, 0.05)
NET = Net(0.0018, 0.0017, {"left": 0.012, "right": 0.012})
LINE = Net(0.0038, 0.0017, {"line": 0.012, "right": 0.0014})

# boundary nodes as (50 % time in ns, rising) or a still level, in shares of vdd
FLOP_MOVES = {"net4": (0.1, False), "clkpos": (0.02, True), "clkneg": (0.0, False), "RESET_B": 1.0}
LATCH_MOVES = {"qint": (0.08, True), "GATE_BB": (0.02, True), "GATE_B": (0.0, False)}


def arc_of(cell, name):
    return next(arc for arc in spec(cell).arcs if arc.name == name)


CLOCK_TO_Q = arc_of(FLOP, "CLK->Q")
GATE_TO_Q = arc_of(LATCH, "GATE->Q")


@pytest.fixture(scope="module")
def characterizer(kit):
    characterizer = Characterizer(kit, "tt", runner=None)
    characterizer.setup([FLOP, LATCH])
    return characterizer


# hand-drawn recordings

def still(level):
    return Wave(list(WINDOW), [level, level])


def ramp(middle, rising, width=0.04):
    low, high = (0.0, 1.0) if rising else (1.0, 0.0)
    return Wave([WINDOW[0], middle - width / 2, middle + width / 2, WINDOW[1]], [low, low, high, high])


def recording(part, arc, edge, moves, other_loads=OTHER_LOADS):
    """Boundary waves that switch later for a slower input and a heavier other output."""
    columns = len(other_loads) or 1

    def wave(node, i, j):
        move = moves[node]
        if isinstance(move, float):
            return still(move)
        return ramp(move[0] + 0.03 * i + 0.01 * j, move[1])

    waves = [[{node: wave(node, i, j) for node in part.boundary} for j in range(columns)] for i in range(len(SLEWS))]
    initial = {node: round(0.05 + 0.1 * k, 2) for k, node in enumerate((*part.inside, arc.output))}
    return ArcRecording(arc=arc.name, output=arc.output, edge=edge, input=arc.related, input_rising=True, side={},
                        cut=part.cut, boundary=part.boundary, initial=initial, victim_load=0.02, slews=SLEWS,
                        other_loads=other_loads, waves=waves, window=WINDOW,
                        c0=(0.01, 0.012) if other_loads else ())


@pytest.fixture(scope="module")
def flop_part(kit):
    return cut_region(kit, FLOP, "Q")


@pytest.fixture(scope="module")
def latch_part(kit):
    return cut_region(kit, LATCH, "Q")


@pytest.fixture(scope="module")
def victim(flop_part):
    return Driver(FLOP, CLOCK_TO_Q, "rise", 0.1, 0.03, recording(flop_part, CLOCK_TO_Q, "rise", FLOP_MOVES))


@pytest.fixture(scope="module")
def second(latch_part):
    driver = Driver(LATCH, GATE_TO_Q, "fall", 0.08, None,
                    recording(latch_part, GATE_TO_Q, "fall", LATCH_MOVES, other_loads=()), offset=0.05)
    return SecondCell("left", driver, LINE)


# deck reading

def top_lines(deck):
    return deck.split("\n.temp", 1)[1].splitlines()[1:]


def element(deck, name):
    found = [line for line in top_lines(deck) if line.split() and line.split()[0] == name]
    assert len(found) == 1, f"{name}: {found}"
    return found[0]


def pwl(deck, name):
    values = [float(x) for x in re.search(r"pwl\((.*)\)", element(deck, name)).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def origin(deck):
    """Time in s of the reference's 50 % crossing, which stands for the victim input's."""
    times, volts = pwl(deck, "vref")
    assert list(volts) == [0.0, 0.0, VDD]
    return (times[1] + times[2]) / 2


def block(deck, name):
    lines = deck.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    last = lines.index(f".ends {name}")
    return lines[first], lines[first + 1:last]


def nodesets(deck):
    line = next(line for line in deck.splitlines() if line.startswith(".nodeset "))
    return {name: float(value) for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", line)}


def kit_lines(kit, cell, part):
    _, text = kit.netlist(cell)
    names = {device.name for device in part.devices}
    return [line for line in text.splitlines() if line.split() and line.split()[0] in names]


def check_sources(deck, prefix, driver, part, start):
    """Every boundary node has a PWL source that follows its blended recording from start, in s."""
    for node in part.boundary:
        times, volts = pwl(deck, f"v{prefix}_{node}")
        wave = driver.waves[node]
        assert times[0] == 0 and volts[0] == volts[1]
        assert times[1] == pytest.approx(start + wave.times[0] * NS, abs=1e-16)
        played = (times[1:] - start) / NS
        assert np.allclose(volts[1:], wave.value(played) * VDD, atol=1e-6)
        drift = np.interp(wave.times, played, volts[1:]) - wave.shares * VDD
        assert np.max(np.abs(drift)) <= TOLERANCE * VDD + 1e-6


# other-output load index

@pytest.mark.parametrize("loads, expected", [
    ([0.001, 0.005, 0.012, 0.02, 0.05, 0.1, 0.2], (0.0, 0.012, 0.02, 0.2)),
    ([0.001, 0.005, 0.012, 0.02, 0.05, 0.1], (0.0, 0.012, 0.02, 0.1)),
], ids=["odd", "even"])
def test_other_index(loads, expected):
    assert other_index(loads) == expected


def test_other_index_of_the_flop_table():
    _, tables = ecsm.read(ROOT / "ecsm" / "tt" / f"{FLOP}.json")
    table = next(t for t in tables if (t.pin, t.related_pin, t.output_edge, t.when) == ("Q", "CLK", "rise", None))
    loads = [float(load) for load in table.index_2]
    assert other_index(loads) == (0.0, 0.0239, 0.078, 0.6)
    assert other_index(loads)[1:3] == (loads[2], loads[len(loads) // 2])


@pytest.mark.parametrize("loads", [[], [0.001, 0.005], [0.001, 0.005, 0.02, 0.05, 0.1], [0.0, 0.0, 0.0, 0.01],
                                   [0.001, 0.005, 0.05, 0.02, 0.01, 0.1]])
def test_other_index_without_a_third_load_below_the_middle_fails(loads):
    with pytest.raises(DelayError, match="no third load between open and its middle"):
        other_index(loads)


def flop_tables():
    _, tables = ecsm.read(ROOT / "ecsm" / "tt" / f"{FLOP}.json")
    return tables


@pytest.mark.parametrize("edge, opposite", [("rise", "fall"), ("fall", "rise")])
def test_intrinsic_load_by_hand(edge, opposite):
    from ovlet.dcalc.stage import intrinsic_load

    tables = flop_tables()
    other = next(t for t in tables if (t.pin, t.related_pin, t.output_edge, t.when) == ("Q_N", "CLK", opposite, None))
    light, heavy = other.index_2[0], other.index_2[2]
    slew = other.index_1[3]
    # slews from the 20 % and 80 % crossings at the first and third loads
    fractions = list(other.fractions)
    slews = [other.times[3, k, fractions.index(0.8)] - other.times[3, k, fractions.index(0.2)] for k in (0, 2)]
    per_pf = (slews[1] - slews[0]) / (heavy - light)
    expected = (slews[0] - per_pf * light) / per_pf
    assert intrinsic_load(FLOP, tables, CLOCK_TO_Q, edge, slew, (0.2, 0.8)) == pytest.approx(expected, rel=1e-12)
    assert 0.005 < expected < 0.02


def test_intrinsic_load_takes_the_arc_condition():
    from ovlet.dcalc.stage import intrinsic_load

    tables = flop_tables()
    arcs = [arc for arc in spec(FLOP).arcs if arc.output == "Q" and arc.related == "RESET_B"]
    found = [intrinsic_load(FLOP, tables, arc, "fall", 0.1, (0.2, 0.8)) for arc in arcs]
    assert len(found) == 2 and found[0] != found[1]


def test_intrinsic_load_refuses_a_missing_table_or_a_flat_slew():
    from ovlet.dcalc.stage import intrinsic_load

    tables = flop_tables()
    without = [t for t in tables if not (t.pin == "Q_N" and t.related_pin == "CLK" and t.output_edge == "fall")]
    with pytest.raises(DelayError, match="0 tables of the other output Q_N from CLK at its fall edge"):
        intrinsic_load(FLOP, without, CLOCK_TO_Q, "rise", 0.1, (0.2, 0.8))
    other = next(t for t in tables if (t.pin, t.related_pin, t.output_edge, t.when) == ("Q_N", "CLK", "fall", None))
    flat = replace(other, times=np.repeat(other.times[:, :1, :], len(other.index_2), axis=1))
    with pytest.raises(DelayError, match="gives c0 nan pF at input slew 0.1 ns, where a positive load is needed"):
        intrinsic_load(FLOP, [flat], CLOCK_TO_Q, "rise", 0.1, (0.2, 0.8))
    with pytest.raises(DelayError, match="0 tables of the other output none"):
        intrinsic_load(LATCH, tables, GATE_TO_Q, "rise", 0.1, (0.2, 0.8))


# other-output loads

def test_bare_load_goes_on_every_other_output():
    assert parse_other_loads(["0.03"], FLOP, "Q") == {(None, "Q_N"): 0.03}
    assert parse_other_loads(["0"], FLOP, "Q_N") == {(None, "Q"): 0.0}


def test_named_loads():
    assert parse_other_loads(["Q_N=0.03"], FLOP, "Q") == {(None, "Q_N"): 0.03}
    assert parse_other_loads(["left.Q_N=0.02"], LATCH, "Q", "left", FLOP, "Q") == {("left", "Q_N"): 0.02}
    assert parse_other_loads([], FLOP, "Q") == {} and parse_other_loads(None, FLOP, "Q") == {}


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_loads_in_either_order(order):
    texts = ["Q_N=0.01", "left.Q_N=0.04"][::order]
    found = parse_other_loads(texts, FLOP, "Q", "left", FLOP, "Q")
    assert found == {(None, "Q_N"): 0.01, ("left", "Q_N"): 0.04}


def test_bare_load_with_a_second_cell_stays_on_the_victim():
    assert parse_other_loads(["0.02"], FLOP, "Q", "left", FLOP, "Q") == {(None, "Q_N"): 0.02}


@pytest.mark.parametrize("texts, cell, output, second, words", [
    (["Q=0.01"], FLOP, "Q", None, "Q is not another output"),
    (["Q_N=0.01"], FLOP, "Q_N", None, "Q_N is not another output"),
    (["QB=0.01"], FLOP, "Q", None, "QB is not another output"),
    (["left.Q_N=0.01"], FLOP, "Q", None, "left.Q_N is not another output"),
    (["right.Q_N=0.01"], FLOP, "Q", ("left", FLOP, "Q"), "right.Q_N is not another output"),
    (["left.Q=0.01"], FLOP, "Q", ("left", FLOP, "Q"), "left.Q is not another output"),
    (["=0.01"], FLOP, "Q", None, "is not another output"),
    (["-1e-9"], FLOP, "Q", None, "zero or positive"),
    (["Q_N=-0.001"], FLOP, "Q", None, "zero or positive"),
    (["Q_N=nan"], FLOP, "Q", None, "zero or positive"),
    (["Q_N=inf"], FLOP, "Q", None, "zero or positive"),
    (["Q_N=big"], FLOP, "Q", None, "'big' is not a load"),
    (["Q_N"], FLOP, "Q", None, "is not a load"),
    (["Q_N=0.01", "Q_N=0.02"], FLOP, "Q", None, "gives Q_N twice"),
    (["0.01", "Q_N=0.01"], FLOP, "Q", None, "gives Q_N twice"),
    (["left.Q_N=0.01", "left.Q_N=0.01"], FLOP, "Q", ("left", FLOP, "Q"), "gives left.Q_N twice"),
    (["0.01"], LATCH, "Q", None, "sg13g2_dlhq_1 has no output besides Q"),
    (["0.01"], LATCH, "Q", ("left", FLOP, "Q"), "has no output besides Q"),
], ids=["own output", "own output Q_N", "unknown pin", "no second cell", "unknown neighbour",
        "second cell's own output", "no pin", "negative bare", "negative named", "nan", "inf", "not a number",
        "no sign", "given twice", "bare and named", "second given twice", "latch bare", "latch bare with second"])
def test_garbled_other_load_fails(texts, cell, output, second, words):
    with pytest.raises(DelayError, match=words):
        parse_other_loads(texts, cell, output, *(second or ()))


# the quiet check

def check_one(found, expected):
    return quiet_misses([found], [expected], [0.5])


@pytest.mark.parametrize("expected, limit", [(0.2, 0.2 * QUIET_SHARE), (0.05, QUIET_FLOOR_NS)],
                         ids=["share", "floor"])
@pytest.mark.parametrize("sign", [1, -1], ids=["late", "early"])
def test_quiet_limit_just_past_each_side(expected, limit, sign):
    assert QUIET_SHARE == 0.01 and QUIET_FLOOR_NS == 0.001
    inside = expected + sign * limit * (1 - 1e-6)
    outside = expected + sign * limit * (1 + 1e-6)
    assert check_one(inside, expected) == []
    assert check_one(outside, expected) == [(0.5, outside, expected)]


def test_quiet_misses_name_only_the_missed_fractions():
    found = quiet_misses([0.01, 0.2031, 0.4], [0.0095, 0.2, 0.4], [0.1, 0.5, 0.9])
    assert found == [(0.5, 0.2031, 0.2)]


@pytest.mark.parametrize("stage, table, fractions", [
    ([0.1, 0.2], [0.1], [0.5]),
    ([0.1], [0.1, 0.2], [0.5]),
    ([0.1], [0.1], [0.5, 0.9]),
    ([float("nan")], [0.1], [0.5]),
    ([0.1], [float("inf")], [0.5]),
], ids=["stage longer", "table longer", "fractions longer", "nan", "inf"])
def test_garbled_quiet_crossings_fail(stage, table, fractions):
    with pytest.raises(DelayError):
        quiet_misses(stage, table, fractions)


# swing beyond a rail

@pytest.mark.parametrize("cell, output", [(cell, output) for cell, item in CELLS.items() for output in item.cuts])
def test_swing_just_past_the_cut(cell, output):
    limit = CELLS[cell].cuts[output].swing
    assert swing_refusal(cell, output, limit) is None
    assert swing_refusal(cell, output, limit - 1e-6) is None
    message = swing_refusal(cell, output, limit + 1e-6)
    assert f"{cell} {output}" in message
    assert refusal_key(message) == "delay:stage-swing"


def test_swing_of_a_wider_cut(monkeypatch):
    cell = CELLS[FLOP]
    monkeypatch.setitem(CELLS, FLOP, replace(cell, cuts={**cell.cuts, "Q": Cut(cell.cuts["Q"].nodes, 0.05)}))
    assert swing_refusal(FLOP, "Q", 0.05 * (1 - 1e-9)) is None
    message = swing_refusal(FLOP, "Q", 0.05 * (1 + 1e-9))
    assert "5.0 % of vdd beyond a rail" in message and "past the 5 %" in message


def test_swing_of_an_output_without_a_cut_fails():
    with pytest.raises(KeyError):
        swing_refusal(FLOP, "GCLK", 0.01)


@pytest.mark.parametrize("levels, expected", [
    ({"low": -0.03, "high": 1.01}, 0.03),
    ({"low": -0.01, "high": 1.04}, 0.04),
    ({"low": 0.0, "high": 1.0}, 0.0),
    ({"low": 0.02, "high": 0.97}, 0.0),
], ids=["low side larger", "high side larger", "at the rails", "inside the rails"])
def test_excursion(levels, expected):
    assert excursion(levels) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("levels", [{"low": -0.01}, {"high": 1.01}, {}])
def test_excursion_without_both_levels_fails(levels):
    with pytest.raises(KeyError):
        excursion(levels)


# drivers

def test_driver_blends_its_recording(victim):
    assert victim.other_load == 0.03
    assert set(victim.waves) == set(FLOP_MOVES)
    assert victim.waves["RESET_B"].value(0.5) == 1.0


def test_latch_driver_has_no_other_load(latch_part):
    driver = Driver(LATCH, GATE_TO_Q, "fall", 0.1, 0.03,
                    recording(latch_part, GATE_TO_Q, "fall", LATCH_MOVES, other_loads=()))
    assert driver.other_load is None


@pytest.mark.parametrize("slew, other, words", [
    (0.0, 0.03, "must be positive"),
    (float("nan"), 0.03, "must be positive"),
    (0.1, None, "give the load on Q_N"),
    (0.1, -0.001, "zero or positive"),
    (SLEWS[0] * (1 - 1e-6), 0.03, "outside the recorded index"),
    (SLEWS[-1] * (1 + 1e-6), 0.03, "outside the recorded index"),
    (0.1, OTHER_LOADS[-1] * (1 + 1e-6), "outside the recorded index"),
], ids=["zero slew", "nan slew", "no other load", "negative other load", "slew below the index",
        "slew above the index", "other load above the index"])
def test_garbled_driver_fails(flop_part, slew, other, words):
    recorded = recording(flop_part, CLOCK_TO_Q, "rise", FLOP_MOVES)
    with pytest.raises(DelayError, match=words) as error:
        Driver(FLOP, CLOCK_TO_Q, "rise", slew, other, recorded)
    if "index" in words:
        assert refusal_key(str(error.value)) == "delay:stage-recording-range"


def test_driver_at_the_index_ends(flop_part):
    recorded = recording(flop_part, CLOCK_TO_Q, "rise", FLOP_MOVES)
    Driver(FLOP, CLOCK_TO_Q, "rise", SLEWS[0], 0.0, recorded)
    Driver(FLOP, CLOCK_TO_Q, "rise", SLEWS[-1], OTHER_LOADS[-1], recorded)


# stage deck of one cell

def test_region_lines_are_the_kit_s(kit, characterizer, victim, flop_part):
    deck = stage_point(characterizer, victim, NET, [])["deck"]
    head, body = block(deck, "v_region")
    assert head == ".subckt v_region net4 clkpos clkneg RESET_B Q Q_N VDD VSS"
    assert body == kit_lines(kit, FLOP, flop_part)
    assert len(body) == len(flop_part.devices)
    assert f"\n.lib cornerMOSlv.lib {characterizer.corner.section}\n" in deck


def test_every_boundary_node_is_driven(characterizer, victim, flop_part):
    deck = stage_point(characterizer, victim, NET, [])["deck"]
    start = origin(deck)
    check_sources(deck, "v", victim, flop_part, start)
    assert element(deck, "xv") == "xv v_net4 v_clkpos v_clkneg v_RESET_B victim Q_N_V VDD VSS v_region"
    assert element(deck, "cq_n_v").split()[1:] == ["Q_N_V", "0", "3.0000000e-14"]


def test_nodeset_names_every_inside_node(characterizer, victim, flop_part):
    deck = stage_point(characterizer, victim, NET, [])["deck"]
    initial = victim.recording.initial
    expected = {("Q_N_V" if node == "Q_N" else f"xv.{node}"): initial[node] * VDD for node in flop_part.inside}
    expected["victim"] = initial["Q"] * VDD
    assert set(flop_part.inside) == {"Q_N", "net1", "net11", "net12", "net2", "net3", "net5"}
    assert nodesets(deck) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("edge, arrival", [("fall", 0.15), ("rise", -0.05)])
def test_ramp_crosses_half_at_the_input_plus_its_arrival(characterizer, victim, edge, arrival):
    slew = 0.04
    point = stage_point(characterizer, victim, NET, [Neighbour("left", 0.012, "ramp", edge, arrival, slew)])
    deck = point["deck"]
    times, volts = pwl(deck, "vleft")
    first, last = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    assert list(volts) == [first, first, last]
    assert (times[1] + times[2]) / 2 == pytest.approx(origin(deck) + arrival * NS, abs=1e-16)
    header = characterizer.header
    span = ramp_span(slew, header.pct(f"slew_lower_threshold_pct_{edge}"),
                     header.pct(f"slew_upper_threshold_pct_{edge}"), header.slew_derate)
    assert times[2] - times[1] == pytest.approx(span * NS, abs=1e-16)
    assert element(deck, "vright") == "vright nright 0 0"
    assert element(deck, "cleft") == "cleft victim nleft 1.2000000e-14"
    measure = point["measure"][0]
    assert (measure["input"], measure["output"], measure["output_rising"]) == ("REF", "victim", True)


def test_same_and_opposite_neighbours_follow_the_victim(characterizer, victim):
    deck = stage_point(characterizer, victim, NET, [Neighbour("left", 0.012, "same"),
                                                    Neighbour("right", 0.012, "opposite")])["deck"]
    assert element(deck, "eleft") == "eleft nleft 0 victim 0 1"
    assert element(deck, "eright") == "eright nright 0 VDD victim 1"


@pytest.mark.parametrize("neighbours, words", [
    ([Neighbour("top", 0.012, "quiet")], "no neighbour 'top'"),
    ([Neighbour("left", 0.012, "quiet"), Neighbour("left", 0.012, "same")], "given twice"),
    ([Neighbour("left", 0.011, "quiet")], "couples"),
])
def test_garbled_neighbours_fail(characterizer, victim, neighbours, words):
    with pytest.raises(DelayError, match=words):
        stage_point(characterizer, victim, NET, neighbours)


@pytest.mark.parametrize("name", ["ground", "dd"])
def test_neighbour_named_like_a_deck_element_fails(characterizer, victim, name):
    # cground and vdd are elements of the deck already, so such a neighbour would write a second element of that name
    net = Net(0.0018, 0.0017, {name: 0.012})
    with pytest.raises(DelayError):
        stage_point(characterizer, victim, net, [])


def test_recording_of_another_cut_fails(characterizer, kit):
    # a recording made before the cut moved still blends, but its boundary is not the region's
    _, text = kit.netlist(FLOP)
    master = region(text, "Q", ("net6", "clkpos", "clkneg"), spec(FLOP).outputs)
    moves = {"net6": (0.1, True), "clkpos": (0.02, True), "clkneg": (0.0, False), "RESET_B": 1.0}
    with pytest.raises(DelayError, match="made with the cut net6, clkpos, clkneg"):
        Driver(FLOP, CLOCK_TO_Q, "rise", 0.1, 0.03, recording(master, CLOCK_TO_Q, "rise", moves))


# a second cell

def test_second_cell_adds_its_region(kit, characterizer, victim, second, latch_part):
    point = stage_point(characterizer, victim, NET, [Neighbour("right", 0.012, "quiet")], second=second)
    deck = point["deck"]
    head, body = block(deck, "n_region")
    assert head == ".subckt n_region qint GATE_BB GATE_B Q VDD VSS"
    assert body == kit_lines(kit, LATCH, latch_part)
    assert block(deck, "v_region")[1] == kit_lines(kit, FLOP, cut_region(kit, FLOP, "Q"))
    assert element(deck, "xn") == "xn n_qint n_GATE_BB n_GATE_B nleft VDD VSS n_region"
    check_sources(deck, "n", second.driver, latch_part, origin(deck) + 0.05 * NS)

    sets = nodesets(deck)
    initial = second.driver.recording.initial
    assert sets["nleft"] == pytest.approx(initial["Q"] * VDD, abs=1e-6)
    for node in latch_part.inside:
        assert sets[f"xn.{node}"] == pytest.approx(initial[node] * VDD, abs=1e-6)

    neighbour = point["measure"][3]
    assert (neighbour["name"], neighbour["output"], neighbour["output_rising"]) == ("neighbour", "nleft", False)


def test_second_cell_couples_through_one_capacitor(characterizer, victim, second):
    deck = stage_point(characterizer, victim, NET, [], second=second)["deck"]
    joining = [line for line in top_lines(deck) if {"victim", "nleft"} <= set(line.split())]
    assert joining == ["cleft victim nleft 1.2000000e-14"]
    assert not [line for line in top_lines(deck) if line.split() and line.split()[0] in ("vleft", "eleft")]
    assert element(deck, "cleftground").split()[1:] == ["nleft", "0", "5.5000000e-15"]
    assert element(deck, "cleftright").split()[1:] == ["nleft", "0", "1.4000000e-15"]
    assert not [line for line in top_lines(deck) if line.startswith("cleftline")]


@pytest.mark.parametrize("change, words", [
    ({"name": "top"}, "no neighbour 'top' for the second cell"),
    ({"victim_name": "middle"}, "no coupling named middle"),
])
def test_garbled_second_cell_fails(characterizer, victim, second, change, words):
    with pytest.raises(DelayError, match=words):
        stage_point(characterizer, victim, NET, [], second=replace(second, **change))


def test_second_cell_given_also_as_a_source_fails(characterizer, victim, second):
    with pytest.raises(DelayError, match="both as a source and as a second cell"):
        stage_point(characterizer, victim, NET, [Neighbour("left", 0.012, "quiet")], second=second)


# a net on the other output

def other_net(edge="rise"):
    return (Net(0.0018, 0.0017, {"left": 0.012, "right": 0.012}),
            [Neighbour("left", 0.012, "ramp", edge, 0.1, 0.02)])


def test_other_net_inside_the_region(characterizer, victim):
    deck = stage_point(characterizer, victim, NET, [], other_net=other_net())["deck"]
    assert element(deck, "cq_n_v").split()[1:] == ["Q_N_V", "0", "3.5000000e-15"]
    assert element(deck, "coleft") == "coleft Q_N_V oleft 1.2000000e-14"
    assert element(deck, "voright") == "voright oright 0 0"
    times, volts = pwl(deck, "voleft")
    assert list(volts) == [0.0, 0.0, VDD]
    assert (times[1] + times[2]) / 2 == pytest.approx(origin(deck) + 0.1 * NS, abs=1e-16)


def test_other_net_on_an_output_outside_the_region_fails(characterizer, monkeypatch):
    cell = CELLS[FLOP]
    monkeypatch.setitem(CELLS, FLOP, replace(cell, cuts={**cell.cuts, "Q": Cut(("net5",), 0.0)}))
    part = cut_region(characterizer.kit, FLOP, "Q")
    assert part.outputs == ("Q",) and part.boundary == ("net5",)
    driver = Driver(FLOP, CLOCK_TO_Q, "rise", 0.1, 0.03,
                    recording(part, CLOCK_TO_Q, "rise", {"net5": (0.05, False)}))
    stage_point(characterizer, driver, NET, [])
    with pytest.raises(DelayError, match="leaves Q_N outside the reduced deck"):
        stage_point(characterizer, driver, NET, [], other_net=other_net())


def test_other_net_of_a_single_output_cell_fails(characterizer, second):
    with pytest.raises(DelayError, match="leaves no output outside the reduced deck"):
        stage_point(characterizer, second.driver, NET, [], other_net=other_net())


# the last crossing

def test_victim_crossing_half_three_times_takes_the_last():
    drawn = ([0.0, 1.0, 2.0, 2.5, 3.0, 3.5, 4.5, 5.0], [0.0, 0.0, 0.7, 0.38, 0.65, 0.45, 1.0, 1.0])
    time = np.linspace(0.0, 5.0, 5001) * NS
    output = np.interp(time, np.array(drawn[0]) * NS, np.array(drawn[1]) * VDD)
    source = np.interp(time, np.array([0.0, 0.5, 0.7, 5.0]) * NS, [0.0, 0.0, VDD, VDD])
    rises = np.nonzero((output[:-1] < VDD / 2) & (output[1:] >= VDD / 2))[0]
    assert len(rises) == 3

    fractions = [0.3, 0.4, 0.5, 0.6]
    t_in, last = measure_edge(time, source, output, VDD, True, True, fractions, 0.5 * NS, 5.0 * NS, last=True)
    _, first = measure_edge(time, source, output, VDD, True, True, [0.5], 0.5 * NS, 5.0 * NS)
    assert t_in == pytest.approx(0.6 * NS, abs=1e-15)
    half = 3.5 + 0.05 / 0.55
    assert (last[2] + t_in) / NS == pytest.approx(half, abs=1e-3)
    assert (first[0] + t_in) / NS == pytest.approx(1.0 + 0.5 / 0.7, abs=1e-3)
    assert (last[1] + t_in) / NS == pytest.approx(2.5 + 0.02 / 0.27 * 0.5, abs=1e-3)
    assert (last[0] + t_in) / NS == pytest.approx(1.0 + 0.3 / 0.7, abs=1e-3)


# rebuilt recordings

def shifted(part, arc, edge, node, step, slew_index=1, load_index=2):
    """The flop's recording with one node's edge moved by step ns at one point of the index."""
    found = recording(part, arc, edge, FLOP_MOVES)
    wave = found.waves[slew_index][load_index][node]
    found.waves[slew_index][load_index][node] = Wave(wave.times + np.where(
        (wave.times > WINDOW[0]) & (wave.times < WINDOW[1]), step, 0.0), wave.shares)
    return found


def cells(*recordings):
    from ovlet.dcalc.recording import CellRecordings

    return CellRecordings(cell=FLOP, corner="tt", vdd=VDD, generator="test", arcs=list(recordings))


@pytest.mark.parametrize("order", [1, -1])
def test_difference_finds_the_larger_of_two_moves_in_either_order(flop_part, order):
    from ovlet.dcalc.stage import difference

    arc = arc_of(FLOP, "CLK->Q")
    base = cells(recording(flop_part, arc, "rise", FLOP_MOVES), recording(flop_part, arc, "fall", FLOP_MOVES))
    # a 0.04 ns edge moved by 1 ps moves the wave by 1/40 of vdd, and by 0.5 ps by half of that
    moved = [shifted(flop_part, arc, "rise", "net4", 0.001), shifted(flop_part, arc, "fall", "clkpos", 0.0005)]
    other = cells(*moved[::order])
    gap, where = difference(base, other)
    assert gap == pytest.approx(0.025, rel=1e-6)
    assert where == "CLK->Q rise slew 0.2 ns, other 0.05 pF, net4"


def test_difference_of_other_indices_fails(flop_part):
    from ovlet.dcalc.recording import RecordingError
    from ovlet.dcalc.stage import difference

    arc = arc_of(FLOP, "CLK->Q")
    first = cells(recording(flop_part, arc, "rise", FLOP_MOVES))
    second = cells(recording(flop_part, arc, "rise", FLOP_MOVES, other_loads=(0.0, 0.02, 0.06)))
    with pytest.raises(RecordingError, match="different indices"):
        difference(first, second)
    with pytest.raises(RecordingError):
        difference(first, cells(recording(flop_part, arc, "fall", FLOP_MOVES)))


@pytest.mark.parametrize("gap, problem", [(0.002 * 1.001, True), (0.002 * 0.999, False), (float("nan"), True)])
def test_rebuild_limit_just_past_each_side(gap, problem):
    from ovlet.dcalc.stage import REBUILD_LIMIT, rebuild_problem

    assert REBUILD_LIMIT == 0.002
    found = rebuild_problem(gap, "somewhere")
    assert (found is not None) is problem
    if problem:
        assert "somewhere" in found


def test_merged_replaces_only_the_new_arc_edges(flop_part):
    from ovlet.dcalc.recording import CellRecordings
    from ovlet.dcalc.stage import merged

    arc = arc_of(FLOP, "CLK->Q")
    old = CellRecordings(cell=FLOP, corner="tt", vdd=VDD, generator="ovlet record --corner tt",
                         arcs=[recording(flop_part, arc, "rise", FLOP_MOVES),
                               recording(flop_part, arc, "fall", FLOP_MOVES)])
    new = CellRecordings(cell=FLOP, corner="tt", vdd=VDD, generator="ovlet record --arc CLK->Q",
                         arcs=[shifted(flop_part, arc, "fall", "net4", 0.001)])
    found = merged(old, new)
    assert [(a.arc, a.edge) for a in found.arcs] == [("CLK->Q", "rise"), ("CLK->Q", "fall")]
    assert found.arcs[0] is old.arcs[0] and found.arcs[1] is new.arcs[0]
    assert found.generator == "ovlet record --corner tt; ovlet record --arc CLK->Q"
    with pytest.raises(DelayError):
        merged(old, CellRecordings(cell=FLOP, corner="ss", vdd=VDD, generator="x", arcs=[]))


def test_record_report_gives_each_other_load_index(flop_part):
    from ovlet.dcalc.stage import record_report

    arc = arc_of(FLOP, "CLK->Q")
    lines = record_report([("tt", FLOP, 2, 64, 12.4)], [], "ovlet record --corner tt", 2, ", 64 runs simulated",
                          [("tt", FLOP, recording(flop_part, arc, "fall", FLOP_MOVES))])
    assert lines[2] == "Generated by `ovlet record --corner tt` with 2 workers, 64 runs simulated."
    assert "| tt | sg13g2_dfrbp_2 | 2 | 64 | 12 |" in lines
    assert lines[-1] == "| tt | sg13g2_dfrbp_2 | CLK->Q | fall | 0, 20, 50 | 10.00 to 12.00 |"
    assert not [line for line in record_report([], [], "x", 1) if "Other-output" in line]


@pytest.mark.parametrize("cell, arc_name", [(FLOP, "CLK->Q"), ("sg13g2_dllr_1", "GATE_N->Q_N"),
                                            ("sg13g2_dllr_1", "RESET_B->Q when GATE_N"), (LATCH, "GATE->Q")])
def test_committed_recordings_hold_the_index_and_c0_of_their_tables(characterizer, cell, arc_name):
    from ovlet.dcalc.stage import intrinsic_load, load_recordings

    _, tables = ecsm.read(ROOT / "ecsm" / "tt" / f"{cell}.json")
    arc = arc_of(cell, arc_name)
    table = next(t for t in tables if t.pin == arc.output and t.related_pin == arc.related)
    for edge in arc.edges:
        found = load_recordings(ROOT, "tt", cell).find(arc_name, edge)
        assert found.slews == tuple(table.index_1)
        if len(spec(cell).outputs) == 1:
            assert (found.other_loads, found.c0) == ((), ())
            continue
        opposite = {"rise": "fall", "fall": "rise"}[edge]
        thresholds = tuple(characterizer.header.pct(f"slew_{end}_threshold_pct_{opposite}")
                           for end in ("lower", "upper"))
        assert found.other_loads == other_index(table.index_2)
        assert found.c0 == pytest.approx([intrinsic_load(cell, tables, arc, edge, slew, thresholds)
                                          for slew in found.slews], rel=1e-12)
