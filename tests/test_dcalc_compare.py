from types import SimpleNamespace

import pytest

from ovlet.dcalc import DelayError
from ovlet.dcalc.calculator import Thresholds
from ovlet.dcalc.compare import (BOUNDS, EDGE_SLEWS, INPUT_SLEW, MIDSWING, MIDSWING_VICTIMS, ONE_LINE_VICTIMS,
                                  REFUSALS, Case, Outcome, arrival_time, class_worst, matrix, neighbours_of,
                                  refusal_key, report_text, verdict, worst)
from ovlet.dcalc.recording import ArcRecording, Wave
from ovlet.dcalc.stage import swing_refusal

RANGE = "delay:stage-recording-range"
SWING = "delay:stage-swing"
MESSAGES = {
    RANGE: "sg13g2_dfrbp_2 CLK->Q rise: input slew 2.5 ns lies outside the recorded index, 0.01 to 1.8852 ns",
    SWING: "stage mode refused: sg13g2_dfrbp_2 Q went 3.2 % of vdd beyond a rail, past the 0 % over which its "
           "cut was measured, so its reduced deck does not represent that swing",
}


def case(kind="miller", activity="quiet", edge="rise", slew=None, arrival=None):
    return Case(kind, "sg13g2_dfrbp_2", "CLK->Q", edge, "coupling", activity, slew, arrival)


def outcome(delay, slew=None, direct=(0.1, 0.05), kind="miller", activity="quiet", refused=None):
    slew = direct[1] if slew is None else slew
    model = None if refused else SimpleNamespace(delay=delay, slew=slew)
    return Outcome(case(kind, activity), {"delay": direct[0], "slew": direct[1]}, model, refused)


# bounds

def test_bounds():
    assert BOUNDS == {"miller": (0.05, 0.002), "stage": (0.05, 0.002), "driven": (0.05, 0.002)}


@pytest.mark.parametrize("delay, passed", [
    (0.105 + 1e-6, False), (0.105 - 1e-6, True), (0.095 + 1e-6, True), (0.095 - 1e-6, False),
])
def test_share_bound_just_past_each_side(delay, passed):
    found = outcome(delay)
    assert found.errors()["delay"] == (pytest.approx((delay - 0.1) / 0.1), passed)
    assert found.errors()["slew"] == (0.0, True)
    assert found.passed is passed


@pytest.mark.parametrize("slew, passed", [
    (0.012 + 1e-6, False), (0.012 - 1e-6, True), (0.008 + 1e-6, True), (0.008 - 1e-6, False),
])
def test_floor_just_past_each_side(slew, passed):
    # 5 % of a 10 ps slew lies under the 2 ps floor
    found = outcome(0.1, slew, direct=(0.1, 0.010))
    assert found.errors()["slew"][1] is passed
    assert found.passed is passed


@pytest.mark.parametrize("kind", ["stage", "driven"])
@pytest.mark.parametrize("delay, passed", [
    (0.105 + 1e-6, False), (0.105 - 1e-6, True), (0.095 + 1e-6, True), (0.095 - 1e-6, False),
])
def test_stage_and_driven_bounds_are_five_percent(kind, delay, passed):
    assert outcome(delay, kind=kind).errors()["delay"][1] is passed


def test_refused_outcome_has_not_passed():
    assert not outcome(None, refused=MESSAGES[SWING]).passed


# refusals

@pytest.mark.parametrize("key", [RANGE, SWING])
def test_refusal_key(key):
    assert refusal_key(MESSAGES[key]) == key
    assert refusal_key(f"fall edge: {MESSAGES[key]}") == key


def test_refusal_keys_of_the_messages_as_made():
    waves = [[{"net4": Wave([-0.1, 1.0], [1.0, 1.0])}] for _ in range(2)]
    recording = ArcRecording(arc="CLK->Q", output="Q", edge="rise", input="CLK", input_rising=True, side={},
                             cut=("net4",), boundary=("net4",), initial={}, victim_load=0.02, slews=(0.01, 1.8852),
                             other_loads=(), waves=waves, window=(-0.1, 1.0))
    with pytest.raises(DelayError) as error:
        recording.at(1.8852 * (1 + 1e-6))
    assert refusal_key(str(error.value)) == RANGE
    assert refusal_key(swing_refusal("sg13g2_dfrbp_2", "Q", 1.0)) == SWING


def test_unknown_refusal_has_no_key():
    assert refusal_key("stage mode: ngspice stopped at 0.2500 ns") is None


def test_refusals_cover_the_keys():
    assert [key for _, key in REFUSALS] == [RANGE, SWING]


# verdict

def test_verdict_clean():
    outcomes = [outcome(0.1), outcome(None, refused=MESSAGES[SWING])]
    assert verdict(outcomes, {SWING}, complete=False) == []


def test_missed_bound_is_a_problem():
    problems = verdict([outcome(0.106), outcome(0.1)], set(), complete=False)
    assert len(problems) == 1
    assert case().label in problems[0] and "+6.00 %" in problems[0]


def test_refusal_without_its_pending_row_is_a_problem():
    problems = verdict([outcome(None, refused=MESSAGES[RANGE])], {SWING}, complete=False)
    assert len(problems) == 1
    assert RANGE in problems[0]


def test_unknown_refusal_is_a_problem():
    message = "stage mode: ngspice stopped at 0.2500 ns"
    problems = verdict([outcome(None, refused=message)], {RANGE, SWING}, complete=False)
    assert len(problems) == 1
    assert message in problems[0]


@pytest.mark.parametrize("complete", [True, False])
def test_pending_row_with_nothing_refused(complete):
    outcomes = [outcome(0.1), outcome(None, refused=MESSAGES[SWING])]
    problems = verdict(outcomes, {SWING, RANGE, "delay:spef-writer"}, complete=complete)
    if complete:
        assert len(problems) == 1
        assert RANGE in problems[0]
    else:
        assert problems == []


# worst errors

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude(order):
    outcomes = [outcome(0.103, 0.0485, activity="same"), outcome(0.096, 0.051, activity="opposite")][::order]
    found = worst(outcomes, "miller")
    assert found["delay"] == (pytest.approx(-0.04), case(activity="opposite").label)
    assert found["slew"] == (pytest.approx(-0.03), case(activity="same").label)


def test_worst_skips_refused_and_other_kinds():
    outcomes = [outcome(0.101), outcome(None, refused=MESSAGES[SWING], activity="same"),
                outcome(0.2, kind="driven", activity="opposite")]
    assert worst(outcomes, "miller") == {"delay": (pytest.approx(0.01), case().label),
                                         "slew": (0.0, case().label)}
    assert worst([outcomes[1]], "miller") == {}


def test_class_worst_counts():
    outcomes = [outcome(0.101), outcome(None, refused=MESSAGES[RANGE], activity="same"),
                outcome(0.097, activity="opposite"), outcome(0.2, kind="driven")]
    found = class_worst(outcomes, "miller")
    assert (found["cases"], found["answered"], found["refused"]) == (3, 2, 1)
    assert found["delay"] == (pytest.approx(-0.03), case(activity="opposite").label)


# comparison matrix

def test_matrix_counts():
    # every victim edge has 6 Miller cases, 36 stage cases and 4 at the edge slews, every flop edge 4 more,
    # each edge of the three midswing victims 6, each edge of the two one-line victims 2, and the review's case
    assert len(matrix(("miller",))) == 4 * 6 == 24
    assert len(matrix(("stage",))) == 4 * (36 + 4) + 2 * 4 + 6 * 6 + 4 * 2 + 1 == 213
    assert len(matrix()) == 237
    assert len(matrix(geometries=("coupling",))) == 4 * 3 + 4 * (18 + 4) + 2 * 3 + 36 + 9 == 151
    assert len(matrix(geometries=("ground",))) == 4 * 3 + 4 * 18 == 84
    assert len(matrix(geometries=("metal3",))) == 2
    assert len(matrix(("stage",), ("coupling", "ground"))) == 213 - 2


def test_midswing_class():
    cases = [item for item in matrix() if item.arrival == MIDSWING]
    assert len(cases) == 36
    assert {(item.cell, item.arc) for item in cases} == set(MIDSWING_VICTIMS) == {
        ("sg13g2_dfrbp_2", "CLK->Q"), ("sg13g2_dlhq_1", "GATE->Q"), ("sg13g2_lgcp_1", "CLK->GCLK")}
    for cell, arc in MIDSWING_VICTIMS:
        mine = [item for item in cases if item.cell == cell]
        assert {(item.edge, item.activity, item.slew) for item in mine} == {
            (edge, direction, slew) for edge in ("rise", "fall") for direction in ("same", "opposite")
            for slew in (0.02, 0.1, 0.3)}
        assert {(item.kind, item.geometry, item.input_slew, item.other) for item in mine} == {
            ("stage", "coupling", INPUT_SLEW, None)}
    assert not [item for item in matrix(geometries=("ground",)) if item.arrival == MIDSWING]


@pytest.mark.parametrize("input_edge, lower, upper", [("rise", 0.2, 0.8), ("fall", 0.3, 0.7)])
def test_midswing_neighbour_crosses_half_where_the_input_ramp_starts(input_edge, lower, upper):
    # the input ramp runs over slew / (upper - lower), so its start lies half of that before its 50 % crossing
    table = SimpleNamespace(input_edge=input_edge, output_edge="fall")
    thresholds = {"rise": Thresholds(0.2, 0.5, 0.8), "fall": Thresholds(0.3, 0.5, 0.7)}
    assert arrival_time(table, 0.02, MIDSWING, thresholds, 0.0966) == pytest.approx(-0.0966 / (upper - lower) / 2)


def test_matrix_order_and_labels():
    cases = matrix()
    assert cases == matrix()
    labels = [item.label for item in cases]
    assert len(set(labels)) == len(labels)
    assert labels[:4] == ["sg13g2_dfrbp_2 CLK->Q rise, coupling, quiet", "sg13g2_dfrbp_2 CLK->Q rise, coupling, same",
                          "sg13g2_dfrbp_2 CLK->Q rise, coupling, opposite", "sg13g2_dfrbp_2 CLK->Q rise, ground, quiet"]
    assert labels[6] == "sg13g2_dfrbp_2 CLK->Q rise, coupling, same 20 ps before"
    assert labels[42:44] == ["sg13g2_dfrbp_2 CLK->Q rise, coupling, input 0.0143 ns, same 20 ps during",
                             "sg13g2_dfrbp_2 CLK->Q rise, coupling, input 0.0143 ns, opposite 20 ps during"]
    assert labels[-13:-9] == ["sg13g2_dfrbp_2 CLK->Q fall, metal3, opposite 20 ps during",
                              "sg13g2_dfrbp_2 CLK->Q fall, coupling, Q_N open, same 20 ps during",
                              "sg13g2_dfrbp_2 CLK->Q fall, coupling, Q_N open, opposite 20 ps during",
                              "sg13g2_dfrbp_2 CLK->Q fall, coupling, opposite 20 ps during on Q_N's net"]
    assert labels[-9] == "sg13g2_dfrbp_2 CLK->Q rise, coupling, left same 20 ps during, right quiet"
    assert labels[-2:] == ["sg13g2_dllr_1 GATE_N->Q_N fall, coupling, left opposite 20 ps during, right quiet",
                           "sg13g2_dfrbp_2 CLK->Q fall, coupling, left same 20 ps at 215 ps, right quiet"]
    assert [item for item in cases if item.kind == "miller"] == matrix(("miller",))
    assert [item for item in cases if item.kind == "stage"] == matrix(("stage",))
    assert {item.kind for item in cases} == {"miller", "stage"}


def test_one_line_class():
    cases = [item for item in matrix() if item.moving]
    assert len(cases) == 9
    assert [item for item in matrix(geometries=("coupling",)) if item.moving] == cases
    assert not [item for item in matrix(geometries=("ground",)) if item.moving]
    assert {(item.cell, item.arc) for item in cases} == set(ONE_LINE_VICTIMS) == {
        ("sg13g2_dfrbp_2", "CLK->Q"), ("sg13g2_dllr_1", "GATE_N->Q_N")}
    for cell, arc in ONE_LINE_VICTIMS:
        mine = [item for item in cases if item.cell == cell and item.arrival == "during"]
        assert {(item.edge, item.activity) for item in mine} == {
            (edge, direction) for edge in ("rise", "fall") for direction in ("same", "opposite")}
        assert {(item.kind, item.geometry, item.slew, item.input_slew, item.other, item.other_net, item.moving)
                for item in mine} == {("stage", "coupling", 0.02, INPUT_SLEW, None, False, "left")}
    review = [item for item in cases if item.arrival != "during"]
    assert review == [Case("stage", "sg13g2_dfrbp_2", "CLK->Q", "fall", "coupling", "same", 0.02, 0.215,
                           moving="left")]


def fake_table(output_edge):
    from ovlet.spice.measure import FRACTIONS

    times = [0.1 + 0.01 * k for k in range(len(FRACTIONS))]
    return SimpleNamespace(output_edge=output_edge, input_edge="rise", fractions=list(FRACTIONS),
                           waveform=lambda slew, load: times)


@pytest.mark.parametrize("edge, activity, ramp_edge", [
    ("rise", "same", "rise"), ("rise", "opposite", "fall"), ("fall", "same", "fall"), ("fall", "opposite", "rise"),
])
def test_one_moving_line_ramps_the_left_line_only(edge, activity, ramp_edge):
    net = SimpleNamespace(couplings={"left": 0.0123, "right": 0.0124}, total=0.028)
    thresholds = {"rise": Thresholds(0.2, 0.5, 0.8), "fall": Thresholds(0.2, 0.5, 0.8)}
    item = Case("stage", "sg13g2_dllr_1", "GATE_N->Q_N", edge, "coupling", activity, 0.02, "during", moving="left")
    left, right = neighbours_of(item, net, fake_table(edge), thresholds)
    # during lies halfway from the 2 % crossing (0.1 ns) to the 50 % crossing (0.15 ns)
    assert (left.name, left.coupling, left.activity, left.edge, left.arrival, left.slew) == (
        "left", 0.0123, "ramp", ramp_edge, 0.125, 0.02)
    assert (right.name, right.coupling, right.activity) == ("right", 0.0124, "quiet")
    both = neighbours_of(Case("stage", "sg13g2_dllr_1", "GATE_N->Q_N", edge, "coupling", activity, 0.02, "during"),
                         net, fake_table(edge), thresholds)
    assert [n.activity for n in both] == ["ramp", "ramp"]


def test_review_case_keeps_its_own_arrival():
    net = SimpleNamespace(couplings={"left": 0.0123, "right": 0.0124}, total=0.028)
    thresholds = {"rise": Thresholds(0.2, 0.5, 0.8), "fall": Thresholds(0.2, 0.5, 0.8)}
    review = [item for item in matrix() if item.moving and item.arrival == 0.215][0]
    left, right = neighbours_of(review, net, fake_table("fall"), thresholds)
    assert (left.activity, left.edge, left.arrival, left.slew) == ("ramp", "fall", 0.215, 0.02)
    assert right.activity == "quiet"


def test_latch_has_no_flop_cases():
    cases = [item for item in matrix() if item.cell == "sg13g2_dlhq_1"]
    assert len(cases) == 2 * (6 + 40 + 6)
    assert not [item for item in cases if item.geometry == "metal3" or item.other or item.other_net]


def test_edge_slews_lie_in_the_first_and_last_table_interval():
    assert EDGE_SLEWS == (0.0143, 1.8852)
    edge_cases = [item for item in matrix() if item.input_slew != INPUT_SLEW]
    assert len(edge_cases) == 16
    assert {(item.input_slew, item.geometry, item.slew, item.arrival) for item in edge_cases} == {
        (slew, "coupling", 0.02, "during") for slew in EDGE_SLEWS}


def test_report_gives_each_stage_class_its_own_rows():
    ramp = Outcome(case("stage", "same", slew=0.02, arrival="during"), {"delay": 0.1, "slew": 0.05},
                   SimpleNamespace(delay=0.101, slew=0.05, rc=0.0, flagged=False))
    midswing = Outcome(case("stage", "opposite", slew=0.1, arrival=MIDSWING), {"delay": 0.1, "slew": 0.05},
                       SimpleNamespace(delay=0.103, slew=0.05, rc=0.0, flagged=False))
    driven = Outcome(SimpleNamespace(kind="driven", label="cell-driven", edge="rise"), {"delay": 0.1, "slew": 0.05},
                     SimpleNamespace(delay=0.098, slew=0.05, rc=0.0, flagged=False))
    driven.direct["neighbour"] = {"delay": 0.2, "slew": 0.04}
    one_line = Outcome(Case("stage", "sg13g2_dllr_1", "GATE_N->Q_N", "fall", "coupling", "same", 0.02, "during",
                            moving="left"), {"delay": 0.1, "slew": 0.05},
                       SimpleNamespace(delay=0.1, slew=0.048, rc=0.0, flagged=False))
    text = report_text([midswing, one_line, ramp, driven], {}, "a test")
    rows = [line for line in text.splitlines() if line.startswith("| Stage mode")]
    assert rows[0].startswith("| Stage mode, ideal ramps | 5 % or 2 ps | 1 | 1 | 0 | +1.00 (")
    assert rows[1].startswith("| Stage mode, neighbour in mid-swing as the input edge starts | 5 % or 2 ps | 1 | 1 | "
                              "0 | +3.00 (")
    assert rows[2].startswith("| Stage mode, one moving line | 5 % or 2 ps | 1 | 1 | 0 | +0.00 (")
    assert rows[2].endswith(f"| -4.00 ({one_line.case.label}) |")
    assert rows[3].startswith("| Stage mode, neighbour driven by a second cell | 5 % or 2 ps | 1 | 1 | 0 | -2.00 (")
    assert "## Stage mode, neighbour in mid-swing as the input edge starts" in text
    assert "## Stage mode, one moving line" in text
