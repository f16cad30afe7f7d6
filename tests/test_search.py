import math

import pytest

from ovlet.characterize.search import BRACKET_FLOOR_NS, BracketError, Outcome, Search

MOST_PROBES = 8


def push_out(limit, pole):
    """Outcome of a probe whose push-out falls as 1/(value - pole) and is 10 % at limit.

    At or below the pole the output never stores, so there is no margin.
    """
    scale = 0.1 * (limit - pole)

    def outcome(value):
        if value <= pole:
            return Outcome(False, None, "no store")
        found = scale / (value - pole)
        return Outcome(found <= 0.1, math.log(0.1 / found), f"push-out {100 * found:.2f} %")

    return outcome


def binary(limit):
    return lambda value: Outcome(value >= limit)


def drive(search, outcome):
    while (value := search.next()) is not None:
        search.record(value, outcome(value))
    return search.result()


def passes(search):
    return [value for value, outcome in search.history if outcome.passed]


def fails(search):
    return [value for value, outcome in search.history if not outcome.passed]


def bracket(search):
    return search.passing[0] - search.failing[0]


def test_first_bracket_holds_the_limit():
    search = Search(1.0)
    result = drive(search, push_out(0.9, 0.5))

    probed = [value for value, _ in search.history]
    assert probed[:2] == pytest.approx([0.7, 1.3])
    assert all(0.7 < value < 1.3 for value in probed[2:])
    assert 0.9 <= result <= 0.9 + bracket(search)
    assert bracket(search) <= search.tolerance
    assert len(search.history) <= MOST_PROBES


def test_small_guess_takes_the_floor_half_width():
    search = Search(0.0)
    first = search.next()
    search.record(first, Outcome(False))
    second = search.next()
    assert first == pytest.approx(-BRACKET_FLOOR_NS)
    assert second == pytest.approx(BRACKET_FLOOR_NS)


def test_bracket_widens_upward_when_the_limit_lies_above():
    search = Search(0.1)
    result = drive(search, push_out(0.3, 0.0))

    probed = [value for value, _ in search.history]
    assert probed[:2] == pytest.approx([0.07, 0.13])
    assert probed[2] > 0.13
    assert min(passes(search)) > 0.3
    assert 0.3 <= result <= 0.3 + bracket(search)
    assert bracket(search) < 0.005
    assert len(search.history) <= MOST_PROBES


def test_bracket_widens_downward_when_the_limit_lies_below():
    search = Search(0.1)
    result = drive(search, push_out(0.03, -0.05))

    probed = [value for value, _ in search.history]
    assert probed[:2] == pytest.approx([0.07, 0.13])
    assert probed[2] < 0.07
    assert 0.03 <= result <= 0.03 + bracket(search)
    assert bracket(search) <= search.tolerance
    assert len(search.history) <= MOST_PROBES


def test_limit_out_of_reach_above_raises():
    search = Search(0.1)
    with pytest.raises(BracketError, match="no pass and fail"):
        drive(search, push_out(2.0, 0.0))
    assert len(search.history) == MOST_PROBES
    assert not passes(search)


def test_limit_out_of_reach_below_raises():
    search = Search(0.1)
    with pytest.raises(BracketError, match="no pass and fail"):
        drive(search, binary(-100.0))
    assert len(search.history) == MOST_PROBES
    assert not fails(search)


def test_pass_below_a_fail_raises():
    search = Search(1.0)
    with pytest.raises(BracketError, match="above a pass"):
        drive(search, lambda value: Outcome(value < 1.0, 1.0 - value))
    assert len(search.history) == 2


def test_pass_below_an_earlier_fail_raises():
    search = Search(1.0)
    search.record(0.7, Outcome(False, -1.0))
    search.record(1.3, Outcome(True, 1.0))
    with pytest.raises(BracketError, match="below a fail"):
        search.record(0.6, Outcome(True, 0.5))


def test_pulse_passing_at_its_least_value_raises():
    search = Search(0.15, least=0.001)
    with pytest.raises(BracketError, match="least value"):
        drive(search, binary(-1.0))
    assert search.history[-1][0] == 0.001
    assert len(search.history) <= MOST_PROBES


def test_pulse_search_stays_above_its_least_value():
    search = Search(0.15, least=0.001)
    result = drive(search, push_out(0.02, 0.0))
    assert min(value for value, _ in search.history) >= 0.001
    assert 0.02 <= result <= 0.02 + bracket(search)


def test_binary_outcome_is_bisected():
    search = Search(0.1)
    result = drive(search, binary(0.123))

    # every probe after the first bracket halves the bracket it was taken from
    for count in range(2, len(search.history)):
        earlier = search.history[:count]
        low = max(value for value, outcome in earlier if not outcome.passed)
        high = min(value for value, outcome in earlier if outcome.passed)
        assert search.history[count][0] == pytest.approx(0.5 * (low + high), abs=1e-15)

    assert len(search.history) == MOST_PROBES
    assert bracket(search) == pytest.approx(0.06 / 2**6)
    assert 0.123 <= result <= 0.123 + bracket(search)


def test_binary_outcome_stops_at_the_tolerance():
    search = Search(0.01)
    result = drive(search, binary(0.0123))
    assert len(search.history) == 7
    assert bracket(search) == pytest.approx(0.02 / 2**5)
    assert bracket(search) <= search.tolerance
    assert 0.0123 <= result <= 0.0123 + bracket(search)


CASES = {
    "first bracket": (1.0, None, push_out(0.9, 0.5)),
    "widened upward": (0.1, None, push_out(0.3, 0.0)),
    "widened downward": (0.1, None, push_out(0.03, -0.05)),
    "near the pole": (0.2, None, push_out(0.101, 0.1)),
    "binary": (0.1, None, binary(0.123)),
    "pulse": (0.15, 0.001, push_out(0.05, 0.01)),
    "zero guess": (0.0, None, push_out(-0.02, -0.1)),
}


@pytest.mark.parametrize("name", CASES)
def test_result_is_the_least_probed_pass(name):
    guess, least, outcome = CASES[name]
    search = Search(guess, least=least)
    result = drive(search, outcome)
    assert result in passes(search)
    assert result == min(passes(search))
    assert outcome(result).passed
    assert len(search.history) <= MOST_PROBES
    assert max(fails(search)) < result
