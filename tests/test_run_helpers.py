import math

import pytest

from ovlet.characterize.run import TMAX_REPEAT_PS, repeat_moved, slowest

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


def test_slowest_side_given_last():
    best, beaten = slowest([[0.10, 0.20, 0.30], [0.10, 0.21, 0.30]])
    assert best == 1
    assert beaten == []


def test_slowest_side_given_first():
    best, beaten = slowest([[0.10, 0.21, 0.30], [0.10, 0.20, 0.30]])
    assert best == 0
    assert beaten == []


def test_slowest_tie_picks_the_first():
    best, beaten = slowest([[0.10, 0.20], [0.20, 0.10]])
    assert best == 0
    assert beaten == [0]


def test_slowest_reports_points_where_another_side_is_later():
    best, beaten = slowest([[0.10, 0.30, 0.30], [0.12, 0.20, 0.20]])
    assert best == 0
    assert beaten == [0]


@pytest.mark.parametrize("delays", [[], [[]], [0.1, 0.2]])
def test_slowest_without_delays_raises(delays):
    with pytest.raises(ValueError):
        slowest(delays)


def test_slowest_with_nan_raises():
    with pytest.raises(ValueError):
        slowest([[0.1, math.nan], [0.1, 0.2]])
