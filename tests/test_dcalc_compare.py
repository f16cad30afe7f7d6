from types import SimpleNamespace

import pytest

from ovlet.dcalc.compare import BOUNDS, REFUSALS, Case, Outcome, class_worst, matrix, refusal_key, verdict, worst

STRENGTH = "delay:waveform-strength"
LOAD_RANGE = "delay:waveform-load-range"
SETTLING = "delay:pair-settling"
MESSAGES = {
    STRENGTH: "waveform mode refused: the ramps (left=rise,0.2,0.02) have strength 0.917, above 0.4",
    LOAD_RANGE: "waveform mode refused: at 0.2385 ns the victim is lighter than the lightest load, 1 fF of the "
                "table while neighbour left (left=rise,0.24,0.005) moves; the trajectory left the table's load range",
    SETTLING: "the pair did not settle in 6 rounds; the last round moved a 50 % crossing by 0.31 ps",
}


def case(kind="miller", activity="quiet", edge="rise", slew=None, arrival=None):
    return Case(kind, "sg13g2_dfrbp_2", "CLK->Q", edge, "coupling", activity, slew, arrival)


def outcome(delay, slew=None, direct=(0.1, 0.05), kind="miller", activity="quiet", refused=None):
    slew = direct[1] if slew is None else slew
    model = None if refused else SimpleNamespace(delay=delay, slew=slew)
    return Outcome(case(kind, activity), {"delay": direct[0], "slew": direct[1]}, model, refused)


# bounds

def test_bounds():
    assert BOUNDS == {"miller": (0.05, 0.002), "waveform": (0.05, 0.002), "driven": (0.10, 0.002)}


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


def test_driven_bound_is_ten_percent():
    assert outcome(0.109, kind="driven").errors()["delay"][1]
    assert not outcome(0.111, kind="driven").errors()["delay"][1]


def test_refused_outcome_has_not_passed():
    assert not outcome(None, refused=MESSAGES[STRENGTH]).passed


# refusals

@pytest.mark.parametrize("key", [STRENGTH, LOAD_RANGE, SETTLING])
def test_refusal_key(key):
    assert refusal_key(MESSAGES[key]) == key
    assert refusal_key(f"round 2, neighbour left: {MESSAGES[key]}") == key


def test_unknown_refusal_has_no_key():
    assert refusal_key("waveform mode: the integration failed at 0.2500 ns") is None


def test_refusals_cover_the_keys():
    assert [key for _, key in REFUSALS] == [STRENGTH, LOAD_RANGE, SETTLING]


# verdict

def test_verdict_clean():
    outcomes = [outcome(0.1), outcome(None, refused=MESSAGES[STRENGTH])]
    assert verdict(outcomes, {STRENGTH}, complete=False) == []


def test_missed_bound_is_a_problem():
    problems = verdict([outcome(0.106), outcome(0.1)], set(), complete=False)
    assert len(problems) == 1
    assert case().label in problems[0] and "+6.00 %" in problems[0]


def test_refusal_without_its_pending_row_is_a_problem():
    problems = verdict([outcome(None, refused=MESSAGES[LOAD_RANGE])], {STRENGTH}, complete=False)
    assert len(problems) == 1
    assert LOAD_RANGE in problems[0]


def test_unknown_refusal_is_a_problem():
    message = "waveform mode: the integration failed at 0.2500 ns"
    problems = verdict([outcome(None, refused=message)], {STRENGTH, LOAD_RANGE, SETTLING}, complete=False)
    assert len(problems) == 1
    assert message in problems[0]


@pytest.mark.parametrize("complete", [True, False])
def test_pending_row_with_nothing_refused(complete):
    outcomes = [outcome(0.1), outcome(None, refused=MESSAGES[STRENGTH])]
    problems = verdict(outcomes, {STRENGTH, LOAD_RANGE, "delay:spef-writer"}, complete=complete)
    if complete:
        assert len(problems) == 1
        assert LOAD_RANGE in problems[0]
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
    outcomes = [outcome(0.101), outcome(None, refused=MESSAGES[STRENGTH], activity="same"),
                outcome(0.2, kind="driven", activity="opposite")]
    assert worst(outcomes, "miller") == {"delay": (pytest.approx(0.01), case().label),
                                         "slew": (0.0, case().label)}
    assert worst([outcomes[1]], "miller") == {}


def test_class_worst_counts():
    outcomes = [outcome(0.101), outcome(None, refused=MESSAGES[STRENGTH], activity="same"),
                outcome(0.097, activity="opposite"), outcome(0.2, kind="driven")]
    found = class_worst(outcomes, "miller")
    assert (found["cases"], found["answered"], found["refused"]) == (3, 2, 1)
    assert found["delay"] == (pytest.approx(-0.03), case(activity="opposite").label)


# comparison matrix

def test_matrix_counts():
    assert len(matrix(("miller",))) == 24
    assert len(matrix(("waveform",))) == 144
    assert len(matrix()) == 168
    assert len(matrix(geometries=("coupling",))) == 84


def test_matrix_order_and_labels():
    cases = matrix()
    assert cases == matrix()
    labels = [item.label for item in cases]
    assert len(set(labels)) == len(labels)
    assert labels[:4] == ["sg13g2_dfrbp_2 CLK->Q rise, coupling, quiet", "sg13g2_dfrbp_2 CLK->Q rise, coupling, same",
                          "sg13g2_dfrbp_2 CLK->Q rise, coupling, opposite", "sg13g2_dfrbp_2 CLK->Q rise, ground, quiet"]
    assert labels[6] == "sg13g2_dfrbp_2 CLK->Q rise, coupling, same 20 ps before"
    assert labels[-1] == "sg13g2_dlhq_1 GATE->Q fall, ground, opposite 300 ps after"
    assert [item for item in cases if item.kind == "miller"] == matrix(("miller",))
    assert [item for item in cases if item.kind == "waveform"] == matrix(("waveform",))
