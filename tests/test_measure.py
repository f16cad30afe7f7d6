import numpy as np
import pytest

from ovlet.spice.measure import MeasureError, crossing, edge_times, last_crossing, measure_edge

NS = 1e-9
VDD = 1.2

# 0 V at 1 ns to 1.2 V at 1.1 ns, flat on either side, sampled unevenly
RAMP_TIME = np.array([0.0, 0.5, 1.000, 1.013, 1.021, 1.034, 1.047, 1.052, 1.066,
                      1.071, 1.083, 1.090, 1.100, 1.3, 2.0]) * NS
RISE = np.interp(RAMP_TIME, [1.0 * NS, 1.1 * NS], [0.0, VDD])
FALL = VDD - RISE


def ramp_time(level, rising=True):
    share = level / VDD if rising else 1.0 - level / VDD
    return 1.0 * NS + share * 0.1 * NS


@pytest.mark.parametrize("level", [0.06, 0.3, 0.45, 0.6, 0.75, 1.14])
def test_rising_crossing_on_straight_ramp(level):
    assert crossing(RAMP_TIME, RISE, level, True) == pytest.approx(ramp_time(level), abs=1e-18)


@pytest.mark.parametrize("level", [0.06, 0.3, 0.45, 0.6, 0.75, 1.14])
def test_falling_crossing_on_straight_ramp(level):
    assert crossing(RAMP_TIME, FALL, level, False) == pytest.approx(ramp_time(level, False), abs=1e-18)


def test_crossing_at_ramp_values():
    # 0.6 V is 1.05 ns, 0.3 V is 1.025 ns on the rise
    assert crossing(RAMP_TIME, RISE, 0.6, True) == pytest.approx(1.05 * NS, abs=1e-18)
    assert crossing(RAMP_TIME, RISE, 0.3, True) == pytest.approx(1.025 * NS, abs=1e-18)
    assert crossing(RAMP_TIME, FALL, 0.3, False) == pytest.approx(1.075 * NS, abs=1e-18)


# the six samples around these levels all lie on the ramp, so the spline is the line
@pytest.mark.parametrize("level", [0.45, 0.6, 0.75])
def test_smooth_crossing_on_straight_ramp(level):
    rise = crossing(RAMP_TIME, RISE, level, True, smooth=True)
    fall = crossing(RAMP_TIME, FALL, level, False, smooth=True)
    assert rise == pytest.approx(ramp_time(level), abs=1e-17)
    assert fall == pytest.approx(ramp_time(level, False), abs=1e-17)


def test_crossing_with_wrong_sense_is_missing():
    with pytest.raises(MeasureError):
        crossing(RAMP_TIME, RISE, 0.6, False)
    with pytest.raises(MeasureError):
        crossing(RAMP_TIME, FALL, 0.6, True)


def test_level_never_reached_is_missing():
    with pytest.raises(MeasureError):
        crossing(RAMP_TIME, RISE, 1.3, True)


# two rising edges, at 1 ns and at 3 ns
PULSE_TIME = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0, 3.1, 4.0]) * NS
PULSE = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])


def test_start_skips_the_first_edge():
    assert crossing(PULSE_TIME, PULSE, 0.6, True) == pytest.approx(1.05 * NS, abs=1e-18)
    assert crossing(PULSE_TIME, PULSE, 0.6, True, start=2.5 * NS) == pytest.approx(3.05 * NS, abs=1e-18)


def test_stop_before_the_edge_finds_nothing():
    with pytest.raises(MeasureError):
        crossing(PULSE_TIME, PULSE, 0.6, True, start=2.5 * NS, stop=2.9 * NS)
    assert crossing(PULSE_TIME, PULSE, 0.6, False, stop=2.9 * NS) == pytest.approx(2.05 * NS, abs=1e-18)


def test_crossing_before_start_is_not_returned():
    # the crossing at 0.5 ns lies in the interval that start falls into
    time = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(MeasureError):
        crossing(time, [0.0, VDD, VDD], 0.6, True, start=0.7 * NS)


def test_crossing_after_stop_is_not_returned():
    # the crossing at 1.5 ns lies in the interval that stop falls into
    time = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(MeasureError):
        crossing(time, [0.0, 0.0, VDD], 0.6, True, stop=1.2 * NS)


def test_level_held_before_start_is_not_a_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    volts = np.array([0.0, 0.6, 0.6, 0.0, 1.2])
    assert crossing(time, volts, 0.6, True, start=1.5 * NS) == pytest.approx(3.5 * NS, abs=1e-18)


def test_mismatched_shapes_raise():
    with pytest.raises(MeasureError):
        crossing(RAMP_TIME, RISE[:-1], 0.6, True)
    with pytest.raises(MeasureError):
        crossing(RAMP_TIME.reshape(3, 5), RISE.reshape(3, 5), 0.6, True)


def test_too_short_vectors_raise():
    with pytest.raises(MeasureError):
        crossing([1.0 * NS], [0.0], 0.6, True)
    with pytest.raises(MeasureError):
        crossing([], [], 0.6, True)


def test_time_going_backwards_raises():
    time = RAMP_TIME.copy()
    time[5], time[6] = time[6], time[5]
    with pytest.raises(MeasureError):
        crossing(time, RISE, 0.6, True)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_times_grow_with_fraction(rising):
    volts = RISE if rising else FALL
    times = edge_times(RAMP_TIME, volts, VDD, rising, (0.2, 0.5, 0.8), smooth=False)
    assert times == pytest.approx([1.02 * NS, 1.05 * NS, 1.08 * NS], abs=1e-18)


def test_edge_times_out_of_order_raise():
    # in the window the edge already sits at 0.5 V, reaches 80 % and dips to 0 before 20 %
    time = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0, 3.1]) * NS
    volts = np.array([0.6, 0.6, VDD, VDD, 0.0, 0.0, VDD])
    with pytest.raises(MeasureError):
        edge_times(time, volts, VDD, True, (0.2, 0.8), smooth=False)


# input rises 1.0 to 1.1 ns, output falls 1.08 to 1.18 ns, sampled every 1 ps
EDGE_TIME = np.linspace(0.0, 2.0 * NS, 2001)
INPUT = np.interp(EDGE_TIME, [1.0 * NS, 1.1 * NS], [0.0, VDD])
OUTPUT = np.interp(EDGE_TIME, [1.08 * NS, 1.18 * NS], [VDD, 0.0])


def test_measure_edge_from_input_half_crossing():
    t_in, times = measure_edge(EDGE_TIME, INPUT, OUTPUT, VDD, True, False,
                               (0.2, 0.5, 0.8), 1.0 * NS, 2.0 * NS)
    assert t_in == pytest.approx(1.05 * NS, abs=1e-18)
    assert times == pytest.approx([0.05 * NS, 0.08 * NS, 0.11 * NS], abs=1e-16)


def test_measure_edge_with_rising_output():
    t_in, times = measure_edge(EDGE_TIME, VDD - INPUT, VDD - OUTPUT, VDD, False, True,
                               (0.2, 0.5, 0.8), 1.0 * NS, 2.0 * NS)
    assert t_in == pytest.approx(1.05 * NS, abs=1e-18)
    assert times == pytest.approx([0.05 * NS, 0.08 * NS, 0.11 * NS], abs=1e-16)


def test_measure_edge_output_not_at_starting_rail():
    with pytest.raises(MeasureError, match="starting rail"):
        measure_edge(EDGE_TIME, INPUT, VDD - OUTPUT, VDD, True, False,
                     (0.2, 0.5, 0.8), 1.0 * NS, 2.0 * NS)


# a neighbour pushes the falling output down from 0.6 ns; it is at 0.84 V, still recovering, when
# the input edge starts at 1 ns, and it has passed 98 % and 90 % of its own fall by then
PUSHED = np.interp(EDGE_TIME, [0.6 * NS, 0.7 * NS, 1.08 * NS, 1.18 * NS], [VDD, 0.72, 0.84, 0.0])


def test_measure_edge_held_before_a_neighbour_that_is_still_moving():
    with pytest.raises(MeasureError, match="when the input edge began"):
        measure_edge(EDGE_TIME, INPUT, PUSHED, VDD, True, False, (0.02, 0.1, 0.5, 0.8), 1.0 * NS, 2.0 * NS,
                     last=True)
    t_in, times = measure_edge(EDGE_TIME, INPUT, PUSHED, VDD, True, False, (0.02, 0.1, 0.5, 0.8), 1.0 * NS,
                               2.0 * NS, last=True, held=0.6 * NS)
    assert t_in == pytest.approx(1.05 * NS, abs=1e-18)
    # 98 % and 90 % of the swing were last crossed during the push, 50 % and 20 % on the edge itself
    expected = [0.6 + 0.1 * 0.024 / 0.48, 0.6 + 0.1 * 0.12 / 0.48, 1.08 + 0.1 * 0.24 / 0.84,
                1.08 + 0.1 * 0.6 / 0.84]
    assert times == pytest.approx([(x - 1.05) * NS for x in expected], abs=1e-15)


def test_measure_edge_held_state_is_checked():
    off = np.where(EDGE_TIME < 0.65 * NS, 0.9 * VDD - 0.01, PUSHED)
    with pytest.raises(MeasureError, match="before the first neighbour moved"):
        measure_edge(EDGE_TIME, INPUT, off, VDD, True, False, (0.5,), 1.0 * NS, 2.0 * NS, last=True, held=0.6 * NS)
    just_within = np.where(EDGE_TIME < 0.65 * NS, 0.9 * VDD + 0.01, PUSHED)
    measure_edge(EDGE_TIME, INPUT, just_within, VDD, True, False, (0.5,), 1.0 * NS, 2.0 * NS, last=True,
                 held=0.6 * NS)
    with pytest.raises(MeasureError, match="after the input edge began"):
        measure_edge(EDGE_TIME, INPUT, OUTPUT, VDD, True, False, (0.5,), 1.0 * NS, 2.0 * NS, held=1.01 * NS)


def test_measure_edge_output_never_reaches_other_rail():
    half_way = np.interp(EDGE_TIME, [1.08 * NS, 1.18 * NS], [VDD, 0.6])
    with pytest.raises(MeasureError, match="other rail"):
        measure_edge(EDGE_TIME, INPUT, half_way, VDD, True, False,
                     (0.2, 0.5, 0.8), 1.0 * NS, 2.0 * NS)


# rises through 0.48 V, falls back below it, then rises for good: three crossings of 40 %
TRIPLE_TIME = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 2.0]) * NS
TRIPLE = np.array([0.0, 0.0, 0.6, 0.3, 0.3, 0.9, VDD, VDD])


def test_last_crossing_takes_the_third_of_three():
    level = 0.4 * VDD
    first = crossing(TRIPLE_TIME, TRIPLE, level, True)
    last = last_crossing(TRIPLE_TIME, TRIPLE, level, True)
    falling = last_crossing(TRIPLE_TIME, TRIPLE, level, False)
    assert first == pytest.approx(1.08 * NS, abs=1e-18)
    assert falling == pytest.approx(1.14 * NS, abs=1e-18)
    assert last == pytest.approx(1.33 * NS, abs=1e-18)


def test_last_crossing_of_each_fraction_is_in_order():
    times = edge_times(TRIPLE_TIME, TRIPLE, VDD, True, (0.2, 0.4, 0.6, 0.9), smooth=False, last=True)
    first = edge_times(TRIPLE_TIME, TRIPLE, VDD, True, (0.2,), smooth=False)
    assert times[0] == pytest.approx(1.04 * NS, abs=1e-18)
    assert times[1] == pytest.approx(1.33 * NS, abs=1e-18)
    assert times[3] == pytest.approx(1.46 * NS, abs=1e-18)
    assert first[0] == pytest.approx(times[0], abs=1e-18)


def test_last_crossing_before_the_window_is_refused():
    with pytest.raises(MeasureError, match="no rising crossing"):
        last_crossing(TRIPLE_TIME, TRIPLE, 0.4 * VDD, True, start=1.6 * NS)
    with pytest.raises(MeasureError, match="no falling crossing"):
        last_crossing(TRIPLE_TIME, TRIPLE, 0.4 * VDD, False, stop=1.05 * NS)
    with pytest.raises(MeasureError, match="differ in shape"):
        last_crossing(TRIPLE_TIME, TRIPLE[:-1], 0.4 * VDD, True)
