import math

import pytest

from ovlet.characterize.search import (ITP_SLACK, PROBES, REACH_NS, TOLERANCE_NS, BracketError, Outcome,
                                       Search)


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


def plateau(limit, passing=4.8, failing=-2.303):
    """A hold or removal: the output barely moves until it flips, so the margin is flat on both sides."""
    return lambda value: Outcome(value >= limit, passing if value >= limit else failing)


def saturating(limit, width=0.05):
    """A pulse whose swing grows smoothly below the limit and stops at the rail above it."""
    def outcome(value):
        reach = min(1.0, 0.9 + 0.1 * (value - limit) / width)
        return Outcome(reach >= 0.9, math.log(max(reach, 1e-4) / 0.9))

    return outcome


def drive(search, outcome):
    while (value := search.next()) is not None:
        search.record(value, outcome(value))
    return search.result()


def passes(search):
    return [value for value, outcome in search.history if outcome.passed]


def fails(search):
    return [value for value, outcome in search.history if not outcome.passed]


def test_first_probe_is_the_guess_then_one_step_towards_the_limit():
    above = Search(0.1, 0.02)
    assert above.next() == 0.1
    above.record(0.1, Outcome(False))
    assert above.next() == pytest.approx(0.12)

    below = Search(0.1, 0.02)
    below.record(below.next(), Outcome(True, 2.0))
    assert below.next() == pytest.approx(0.08)


def test_step_doubles_until_the_limit_is_bracketed():
    search = Search(0.0, 0.01)
    drive(search, binary(0.1234))
    probed = [value for value, _ in search.history[:5]]
    assert probed == pytest.approx([0.0, 0.01, 0.03, 0.07, 0.15])
    assert search.history[4][1].passed and not search.history[3][1].passed


@pytest.mark.parametrize("outcome, limit", [
    (plateau(-0.0786), -0.0786),
    (plateau(0.4512, passing=6.2, failing=-2.303), 0.4512),
    (saturating(0.0671), 0.0671),
    (push_out(0.4516, 0.40), 0.4516),
], ids=["plateau", "plateau far", "saturating", "push-out"])
def test_margin_that_flattens_ends_within_1ps(outcome, limit):
    search = Search(0.1, 0.05)
    result = drive(search, outcome)
    assert limit <= result <= limit + TOLERANCE_NS
    assert search.width <= TOLERANCE_NS
    assert len(search.history) <= PROBES


def test_recorded_removal_point_ends_within_1ps():
    # the first removal point of sg13g2_dfrbpq_1 at tt: every probe kept Q within 0.12 % of
    # its rail or lost it, and regula falsi stopped at 8 probes with a 35.9 ps bracket
    search = Search(0.1, 0.05)
    result = drive(search, plateau(-0.0992, passing=4.7))
    assert -0.0992 <= result <= -0.0982
    assert len(search.history) <= 14


def test_narrowing_never_takes_more_than_bisection_and_its_slack():
    for limit in (0.0131, 0.0479, 0.0999, 0.1412):
        search = Search(0.1, 0.05)
        drive(search, plateau(limit))
        bracketing = next(k for k, (value, _) in enumerate(search.history)
                          if any(o.passed for _, o in search.history[:k + 1])
                          and any(not o.passed for _, o in search.history[:k + 1])) + 1
        first = search.history[:bracketing]
        width = min(v for v, o in first if o.passed) - max(v for v, o in first if not o.passed)
        narrowing = len(search.history) - bracketing
        assert narrowing <= math.ceil(math.log2(width / TOLERANCE_NS)) + ITP_SLACK


def test_probe_limit_without_the_tolerance_fails():
    search = Search(0.1, 0.05, probes=6)
    with pytest.raises(BracketError, match="still .* ps wide after the limit of 6 probes"):
        drive(search, binary(0.0123))
    assert len(search.history) == 6
    assert search.bracketed and search.width > TOLERANCE_NS


def test_probe_limit_just_reached_with_the_tolerance_passes():
    reference = Search(0.1, 0.05)
    drive(reference, binary(0.0123))
    used = len(reference.history)

    exact = Search(0.1, 0.05, probes=used)
    assert drive(exact, binary(0.0123)) == reference.result()
    with pytest.raises(BracketError, match="after the limit"):
        drive(Search(0.1, 0.05, probes=used - 1), binary(0.0123))


def test_bracket_ends_in_both_orders():
    first = Search(0.3, 0.1)
    first.record(0.25, Outcome(False, -1.0))
    first.record(0.35, Outcome(True, 0.5))
    second = Search(0.3, 0.1)
    second.record(0.35, Outcome(True, 0.5))
    second.record(0.25, Outcome(False, -1.0))
    assert first.failing == second.failing == (0.25, -1.0)
    assert first.passing == second.passing == (0.35, 0.5)
    assert first.next() == second.next()
    assert 0.25 < first.next() < 0.35


def test_closer_ends_replace_farther_ones_in_both_orders():
    search = Search(0.3, 0.1)
    for value, passed in [(0.2, False), (0.4, True), (0.25, False), (0.35, True), (0.22, False), (0.38, True)]:
        search.record(value, Outcome(passed))
    assert search.failing[0] == 0.25 and search.passing[0] == 0.35


def test_limit_out_of_reach_above_raises():
    search = Search(0.1, 0.05)
    with pytest.raises(BracketError, match="no pass and fail bracket the limit within 5 ns"):
        drive(search, push_out(1e6, 0.0))
    assert max(value for value, _ in search.history) - 0.1 <= REACH_NS
    assert not passes(search)


def test_limit_out_of_reach_below_raises():
    search = Search(0.1, 0.05)
    with pytest.raises(BracketError, match="no pass and fail bracket the limit within 5 ns"):
        drive(search, binary(-1e6))
    assert 0.1 - min(value for value, _ in search.history) <= REACH_NS
    assert not fails(search)


def test_limit_out_of_reach_stops_at_the_probe_limit_first():
    search = Search(0.1, 0.001, probes=8)
    with pytest.raises(BracketError, match="no pass and fail bracket the limit after the limit of 8"):
        drive(search, binary(2.0))
    assert len(search.history) == 8


def test_fail_above_a_pass_raises():
    search = Search(1.0, 0.3)
    search.record(0.8, Outcome(True, 0.5))
    with pytest.raises(BracketError, match="fails at 1 above a pass at 0.8"):
        search.record(1.0, Outcome(False, -0.5))


def test_pass_below_an_earlier_fail_raises():
    search = Search(1.0, 0.3)
    search.record(0.7, Outcome(False, -1.0))
    search.record(1.3, Outcome(True, 1.0))
    with pytest.raises(BracketError, match="below a fail"):
        search.record(0.6, Outcome(True, 0.5))


def test_pulse_passing_at_its_least_value_raises():
    search = Search(0.15, 0.05, least=0.001)
    with pytest.raises(BracketError, match="least value"):
        drive(search, binary(-1.0))
    assert search.history[-1][0] == 0.001


def test_pulse_search_stays_above_its_least_value():
    search = Search(0.15, 0.05, least=0.001)
    result = drive(search, push_out(0.02, 0.0))
    assert min(value for value, _ in search.history) >= 0.001
    assert 0.02 <= result <= 0.02 + TOLERANCE_NS


def test_guess_below_the_least_value_starts_at_it():
    search = Search(-0.2, 0.05, least=0.001)
    assert search.next() == 0.001


def test_binary_outcome_is_bisected():
    search = Search(0.1, 0.05)
    drive(search, binary(0.123))
    # once bracketed, every probe halves the bracket it was taken from
    for count in range(3, len(search.history)):
        earlier = search.history[:count]
        low = max(value for value, outcome in earlier if not outcome.passed)
        high = min(value for value, outcome in earlier if outcome.passed)
        assert search.history[count][0] == pytest.approx(0.5 * (low + high), abs=1e-15)


def test_result_before_the_tolerance_is_refused():
    search = Search(0.1, 0.05)
    search.record(0.1, Outcome(False))
    search.record(0.15, Outcome(True))
    with pytest.raises(BracketError, match="not met its tolerance"):
        search.result()


@pytest.mark.parametrize("step, tolerance, probes", [(0.0, 0.001, 20), (-0.01, 0.001, 20), (0.01, 0.0, 20),
                                                     (0.01, 0.001, 1)])
def test_garbled_search_settings_fail(step, tolerance, probes):
    with pytest.raises(BracketError):
        Search(0.1, step, tolerance=tolerance, probes=probes)


CASES = {
    "first bracket": (1.0, 0.3, None, push_out(0.9, 0.5)),
    "widened upward": (0.1, 0.03, None, push_out(0.3, 0.0)),
    "widened downward": (0.1, 0.03, None, push_out(0.03, -0.05)),
    "near the pole": (0.2, 0.05, None, push_out(0.101, 0.1)),
    "binary": (0.1, 0.03, None, binary(0.123)),
    "plateau": (0.0, 0.01, None, plateau(-0.27)),
    "pulse": (0.15, 0.05, 0.001, push_out(0.05, 0.01)),
    "zero guess": (0.0, 0.05, None, push_out(-0.02, -0.1)),
}


@pytest.mark.parametrize("name", CASES)
def test_result_is_the_least_probed_pass(name):
    guess, step, least, outcome = CASES[name]
    search = Search(guess, step, least=least)
    result = drive(search, outcome)
    assert result in passes(search)
    assert result == min(passes(search))
    assert outcome(result).passed
    assert len(search.history) <= PROBES
    assert max(fails(search)) < result
    assert result - max(fails(search)) <= TOLERANCE_NS
