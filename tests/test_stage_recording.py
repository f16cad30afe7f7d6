import json

import numpy as np
import pytest

from ovlet.dcalc.recording import (ArcRecording, CellRecordings, RecordingError, Wave, blend, decimate, read,
                                   resample, write)

SLEWS = (0.01, 0.05, 0.2)
LOADS = (0.0, 0.004, 0.012, 0.03)
# c0 of each slew in pF, rising then falling with slew
C0 = (0.006, 0.011, 0.008)
# 50 % crossings of the twelve recordings, in ns; no plane or bilinear surface fits them
CROSSINGS = np.array([[0.110, 0.131, 0.158, 0.197],
                      [0.152, 0.183, 0.214, 0.271],
                      [0.309, 0.362, 0.401, 0.518]])
WINDOW = (-0.5, 2.0)


def crossing(wave, level):
    t, v = wave.times, wave.shares
    for k in range(len(t) - 1):
        if min(v[k], v[k + 1]) <= level <= max(v[k], v[k + 1]) and v[k] != v[k + 1]:
            return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    raise AssertionError(f"wave never crosses {level}")


def ramp(middle, duration, rising=True):
    low, high = (0.0, 1.0) if rising else (1.0, 0.0)
    return Wave([WINDOW[0], middle - duration / 2, middle + duration / 2, WINDOW[1]], [low, low, high, high])


def still(level):
    return Wave(list(WINDOW), [level, level])


def arc_recording(other_loads=LOADS, arc="CLK->Q", edge="rise", c0=C0):
    columns = len(other_loads) or 1
    waves = [[{"net_m": ramp(CROSSINGS[i][j], 0.02 + 0.3 * SLEWS[i] + j * 0.01, rising=False),
               "D": still(1.0)} for j in range(columns)] for i in range(len(SLEWS))]
    return ArcRecording(arc=arc, output="Q", edge=edge, input="CLK", input_rising=True,
                        side={"D": 1, "RESET_B": None}, cut=("net_m",), boundary=("net_m", "D"),
                        initial={"net_m": 1.0, "net_s": -0.002}, victim_load=0.004, slews=SLEWS,
                        other_loads=other_loads, waves=waves, window=WINDOW, c0=c0 if other_loads else ())


def cell(*arcs):
    return CellRecordings(cell="sg13g2_dfrbp_1", corner="tt", vdd=1.2, generator="ovlet record --cell x",
                          arcs=list(arcs))


# decimation

def test_decimate_keeps_every_sample_within_tolerance():
    times = np.linspace(0.0, 1.0, 2001)
    shares = 0.5 + 0.5 * np.tanh((times - 0.4) / 0.03) + 0.01 * np.sin(40 * times)
    kept_times, kept_shares = decimate(times, shares, 1e-3)
    assert kept_times.size < 200
    assert (kept_times[0], kept_times[-1]) == (times[0], times[-1])
    assert np.max(np.abs(np.interp(times, kept_times, kept_shares) - shares)) <= 1e-3


@pytest.mark.parametrize("scale, kept", [(1.01, True), (0.99, False)])
def test_decimate_spike_at_tolerance(scale, kept):
    times = np.linspace(0.0, 1.0, 11)
    shares = times.copy()
    shares[4] += 0.01 * scale
    kept_times, _ = decimate(times, shares, 0.01)
    assert (times[4] in kept_times) == kept
    assert kept_times.size == (3 if kept else 2)


@pytest.mark.parametrize("times, shares", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, "1", 2.0], [0.0, 0.5, 1.0]),
])
def test_bad_samples_raise(times, shares):
    with pytest.raises(RecordingError):
        decimate(times, shares, 1e-3)
    with pytest.raises(RecordingError):
        Wave(times, shares)


def test_wave_value_holds_the_ends():
    wave = Wave([1.0, 2.0, 4.0], [0.1, 0.9, 0.5])
    assert np.allclose(wave.value([0.0, 1.5, 3.0, 9.0]), [0.1, 0.5, 0.7, 0.5])


# resampling and blending

def test_resample_ramp_keeps_its_ends():
    times, shares = resample(Wave([0.0, 1.0], [0.0, 1.0]), 10)
    assert times.size == 13
    assert (times[0], times[-1], shares[0], shares[-1]) == (0.0, 1.0, 0.0, 1.0)
    assert np.allclose(times[1:-1], np.linspace(0.0, 1.0, 11))


def test_resample_keeps_the_flats():
    times, shares = resample(Wave([0.0, 0.3, 0.5, 1.2], [0.2, 0.2, 0.9, 0.9]), 20)
    assert (times[0], shares[0]) == (0.0, 0.2)
    assert (times[1], shares[1]) == (0.3, 0.2)
    assert times[-2] == pytest.approx(0.5, abs=1e-15) and shares[-2] == pytest.approx(0.9, abs=1e-15)
    assert (times[-1], shares[-1]) == (1.2, 0.9)
    assert np.allclose(np.diff(shares[1:-1]), 0.7 / 20)


def test_resample_of_a_still_node():
    times, shares = resample(still(0.4), 4)
    assert np.allclose(times, [-0.5, -0.5, 0.125, 0.75, 1.375, 2.0, 2.0])
    assert np.all(shares == 0.4)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("weight", [0.0, 0.3, 1.0])
def test_blend_of_two_edges_blends_every_crossing(rising, weight):
    early, late = ramp(0.1, 0.04, rising), ramp(0.35, 0.2, rising)
    blended = blend([early, late], [weight, 1.0 - weight])
    assert np.all(np.diff(blended.times) > 0)
    for level in (0.001, 0.1, 0.37, 0.5, 0.9, 0.999):
        expected = weight * crossing(early, level) + (1.0 - weight) * crossing(late, level)
        assert crossing(blended, level) == pytest.approx(expected, abs=1e-12)
    assert (blended.times[0], blended.times[-1]) == WINDOW


@pytest.mark.parametrize("wave, count", [
    (Wave([0.0, 0.3, 0.5, 1.2], [0.2, 0.2, 0.9, 0.9]), 1003),
    (Wave([0.0, 1.2], [0.9, 0.2]), 1001),
])
def test_blend_with_weight_one_gives_the_resampled_wave(wave, count):
    times, shares = resample(wave)
    kept = np.concatenate(([True], np.diff(times) > 0))
    blended = blend([ramp(0.2, 0.1), wave], [0.0, 1.0])
    assert blended.times.size == count
    assert np.array_equal(blended.times, times[kept])
    assert np.array_equal(blended.shares, shares[kept])


@pytest.mark.parametrize("weights", [[0.5, 0.6], [1.2, -0.2], [1.0]])
def test_bad_blend_weights_raise(weights):
    with pytest.raises(RecordingError):
        blend([ramp(0.1, 0.1), ramp(0.2, 0.1)], weights)


# arc recordings

def u_weights(slew, load, c0=C0):
    """Weights linear in slew and, within each slew's row, linear in u = C / (C + c0)."""
    i = min(np.searchsorted(SLEWS, slew, side="right") - 1, 1)
    j = min(np.searchsorted(LOADS, load, side="right") - 1, 2)
    a = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    found = {}
    for row, row_weight in ((i, 1 - a), (i + 1, a)):
        u = [x / (x + c0[row]) for x in (load, LOADS[j], LOADS[j + 1])]
        b = (u[0] - u[1]) / (u[2] - u[1])
        found[(row, j)] = row_weight * (1 - b)
        found[(row, j + 1)] = row_weight * b
    return found


def blended_crossing(weights):
    return sum(weight * CROSSINGS[i, j] for (i, j), weight in weights.items())


def test_weights_by_hand_in_the_last_intervals():
    # slew 0.12 ns lies 7/15 of the way from 0.05 to 0.2 ns; at 17 fF, between 12 and 30 fF,
    # u is 17/28 between 12/23 and 30/41 for c0 11 fF, and 17/25 between 3/5 and 15/19 for c0 8 fF
    found = dict(arc_recording().weights(0.12, 0.017))
    expected = {(1, 2): 8 / 15 * 299 / 504, (1, 3): 8 / 15 * 205 / 504,
                (2, 2): 7 / 15 * 26 / 45, (2, 3): 7 / 15 * 19 / 45}
    assert found.keys() == expected.keys()
    for key, weight in expected.items():
        assert found[key] == pytest.approx(weight, rel=1e-12)
    # linear in C the upper load would take 5/18 in both rows
    assert found[(1, 3)] / (8 / 15) != pytest.approx(5 / 18, rel=0.1)


def test_weights_by_hand_in_the_first_intervals():
    # 2 fF between open and 4 fF: u is 1/4 of 2/5 for c0 6 fF and 2/13 of 4/15 for c0 11 fF
    found = dict(arc_recording().weights(0.02, 0.002))
    a = (0.02 - 0.01) / 0.04
    expected = {(0, 0): (1 - a) * 3 / 8, (0, 1): (1 - a) * 5 / 8, (1, 0): a * 11 / 26, (1, 1): a * 15 / 26}
    assert found.keys() == expected.keys()
    for key, weight in expected.items():
        assert found[key] == pytest.approx(weight, rel=1e-12)


@pytest.mark.parametrize("c0", [C0, C0[::-1]], ids=["rising", "falling"])
@pytest.mark.parametrize("slew, load", [
    (0.12, 0.017),
    (0.03, 0.001),
    (0.12, 0.008),
    (0.03, 0.025),
    (0.2, 0.03),
    (0.05, 0.012),
    (0.01, 0.0),
    (0.2, 0.007),
])
def test_at_blends_in_u(slew, load, c0):
    recording = arc_recording(c0=c0)
    weights = u_weights(slew, load, c0)
    assert dict(recording.weights(slew, load)) == pytest.approx(weights, rel=1e-12, abs=1e-15)
    waves = recording.at(slew, load)
    assert set(waves) == {"net_m", "D"}
    assert crossing(waves["net_m"], 0.5) == pytest.approx(blended_crossing(weights), abs=1e-12)
    assert np.all(waves["D"].shares == 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_c0_of_each_row_is_its_own(order):
    # swapping the rows' c0 moves the blend, so each row reads its own
    c0 = (0.006, 0.011, 0.03)[::order]
    found = dict(arc_recording(c0=c0).weights(0.12, 0.017))
    assert found == pytest.approx(u_weights(0.12, 0.017, c0), rel=1e-12)
    assert found != pytest.approx(u_weights(0.12, 0.017, c0[::-1]), rel=1e-3)


def test_at_on_a_grid_point_gives_that_recording():
    assert crossing(arc_recording().at(0.05, 0.004)["net_m"], 0.5) == pytest.approx(CROSSINGS[1, 1], abs=1e-15)
    assert crossing(arc_recording().at(0.2, 0.012)["net_m"], 0.5) == pytest.approx(CROSSINGS[2, 2], abs=1e-15)
    assert crossing(arc_recording().at(0.2, 0.03)["net_m"], 0.5) == pytest.approx(CROSSINGS[2, 3], abs=1e-15)


def test_at_without_other_outputs_is_linear_in_slew():
    recording = arc_recording(other_loads=())
    a = (0.15 - 0.05) / 0.15
    expected = (1 - a) * CROSSINGS[1, 0] + a * CROSSINGS[2, 0]
    assert recording.weights(0.15) == [((1, 0), pytest.approx(1 - a)), ((2, 0), pytest.approx(a))]
    assert crossing(recording.at(0.15)["net_m"], 0.5) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("slew, load, words", [
    (0.0099, 0.004, "input slew 0.0099 ns"),
    (0.2001, 0.004, "input slew 0.2001 ns"),
    (0.05, -1e-6, "other-output load -1e-06 pF"),
    (0.05, 0.0301, "other-output load 0.0301 pF"),
    (0.05, float("nan"), "other-output load nan pF"),
    (0.05, float("inf"), "other-output load inf pF"),
])
def test_at_outside_the_index_raises(slew, load, words):
    with pytest.raises(RecordingError, match=words) as error:
        arc_recording().at(slew, load)
    assert "outside the recorded index" in str(error.value)


def test_at_other_load_must_match_the_cell():
    with pytest.raises(RecordingError, match="no other output"):
        arc_recording(other_loads=()).at(0.05, 0.0)
    with pytest.raises(RecordingError, match="needs a load"):
        arc_recording().at(0.05)


def test_arc_recording_checks_its_shape():
    recording = arc_recording()
    with pytest.raises(RecordingError, match="3 recordings for 4"):
        ArcRecording(**{**vars(recording), "waves": [row[:3] for row in recording.waves]})
    with pytest.raises(RecordingError, match="start at 0 pF"):
        ArcRecording(**{**vars(recording), "other_loads": (0.001, 0.004, 0.012, 0.03)})
    with pytest.raises(RecordingError, match="must increase"):
        ArcRecording(**{**vars(recording), "other_loads": (0.0, 0.012, 0.004, 0.03)})
    with pytest.raises(RecordingError, match="not the boundary"):
        ArcRecording(**{**vars(recording), "boundary": ("net_m",)})
    with pytest.raises(RecordingError, match="rise or fall"):
        ArcRecording(**{**vars(recording), "edge": "up"})


@pytest.mark.parametrize("c0, words", [
    ((), "none pF must hold one positive finite load for each of the 3 input slews"),
    ((0.006, 0.011), "for each of the 3 input slews"),
    ((0.006, 0.011, 0.008, 0.009), "for each of the 3 input slews"),
    ((0.006, 0.0, 0.008), "must hold one positive"),
    ((0.006, -0.011, 0.008), "must hold one positive"),
    ((0.006, float("nan"), 0.008), "must hold one positive"),
    ((0.006, float("inf"), 0.008), "must hold one positive"),
    ((0.006, "0.011", 0.008), "c0 must be a list of numbers"),
    (None, "c0 must be a list of numbers"),
])
def test_bad_c0_is_refused(c0, words):
    with pytest.raises(RecordingError, match=words):
        ArcRecording(**{**vars(arc_recording()), "c0": c0})


def test_c0_without_other_outputs_is_refused():
    with pytest.raises(RecordingError, match="no other-output load index"):
        ArcRecording(**{**vars(arc_recording(other_loads=())), "c0": C0})


# cell recordings

@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_find_picks_the_edge(edges):
    recordings = cell(*(arc_recording(edge=edge) for edge in edges))
    assert recordings.find("CLK->Q", "fall").edge == "fall"
    assert recordings.find("CLK->Q", "rise").edge == "rise"
    with pytest.raises(RecordingError, match="no recording"):
        recordings.find("RESET_B->Q", "fall")


def test_find_refuses_two_recordings():
    with pytest.raises(RecordingError, match="2 recordings"):
        cell(arc_recording(), arc_recording()).find("CLK->Q", "rise")


# files

def test_write_then_read(tmp_path):
    path = tmp_path / "dfrbp.json"
    original = cell(arc_recording(), arc_recording(other_loads=(), edge="fall"))
    original.arcs[0].waves[1][2]["net_m"] = Wave([-0.5, 0.1234567891, 0.3, 2.0], [1.0, 0.9876543, 0.0, 0.0])
    write(path, original)
    data = json.loads(path.read_text())
    assert list(data)[:3] == ["format", "version", "generator"]
    back = read(path)
    assert (back.cell, back.corner, back.vdd, back.generator) == ("sg13g2_dfrbp_1", "tt", 1.2, "ovlet record --cell x")
    for before, after in zip(original.arcs, back.arcs):
        for name in ("arc", "output", "edge", "input", "input_rising", "side", "cut", "boundary", "initial",
                     "victim_load", "slews", "other_loads", "c0", "window"):
            assert getattr(after, name) == getattr(before, name)
        for row_before, row_after in zip(before.waves, after.waves):
            for recording_before, recording_after in zip(row_before, row_after):
                for node, wave in recording_before.items():
                    assert np.allclose(recording_after[node].times, wave.times, rtol=0, atol=5e-6)
                    assert np.allclose(recording_after[node].shares, wave.shares, rtol=0, atol=5e-5)
    assert back.arcs[0].waves[1][2]["net_m"].times[1] == pytest.approx(0.12346, abs=1e-12)
    assert (data["version"], data["arcs"][0]["c0"], data["arcs"][1]["c0"]) == (2, list(C0), [])


def test_write_drops_times_merged_by_rounding(tmp_path):
    path = tmp_path / "close.json"
    original = cell(arc_recording())
    original.arcs[0].waves[0][0]["D"] = Wave([-0.5, 0.1, 0.1 + 2e-6, 2.0], [1.0, 1.0, 0.5, 0.5])
    write(path, original)
    assert list(read(path).arcs[0].waves[0][0]["D"].times) == [-0.5, 0.1, 2.0]


def garble(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def decrease(data):
    data["arcs"][0]["waves"][0][0]["net_m"]["steps"][1] = -5


@pytest.mark.parametrize("change, words", [
    (decrease, "times must increase"),
    (lambda data: data["arcs"][0].pop("slews"), "no field 'slews'"),
    (lambda data: data["arcs"][0]["waves"][2].pop(), "3 recordings for 4"),
    (lambda data: data["arcs"][0]["waves"].pop(), "2 rows of recordings"),
    (lambda data: data["arcs"][0]["waves"][0][0]["net_m"]["steps"].pop(), "2 steps but 3 moves"),
    (lambda data: data["arcs"][0]["waves"][0][0]["D"]["moves"].__setitem__(0, 0.5), "whole numbers"),
    (lambda data: data["arcs"][0]["waves"][0][0]["D"].__setitem__("steps", None), "wrong type"),
    (lambda data: data["arcs"][0].__setitem__("slews", [0.01, 0.2, 0.05]), "must increase"),
    (lambda data: data.__setitem__("version", 1), "version 1 is not 2"),
    (lambda data: data.__setitem__("version", 3), "version 3 is not 2"),
    (lambda data: data["arcs"][0].pop("c0"), "arc CLK->Q rise has no field 'c0'"),
    (lambda data: data["arcs"][0].__setitem__("c0", None), "field 'c0' holds None, of the wrong type"),
    (lambda data: data["arcs"][0].__setitem__("c0", "0.006"), "field 'c0' holds '0.006', of the wrong type"),
    (lambda data: data["arcs"][0].__setitem__("c0", [0.006, "x", 0.008]), "c0 must be a list of numbers"),
    (lambda data: data["arcs"][0].__setitem__("c0", [0.006, 0.011]), "for each of the 3 input slews"),
    (lambda data: data["arcs"][0].__setitem__("c0", [0.006, 0.0, 0.008]), "positive finite load"),
    (lambda data: data["arcs"][0].__setitem__("c0", [0.006, -1.0, 0.008]), "positive finite load"),
    (lambda data: data["arcs"][0].__setitem__("c0", [0.006, float("nan"), 0.008]), "positive finite load"),
    (lambda data: data["arcs"][0].__setitem__("c0", [0.006, 1e999, 0.008]), "positive finite load"),
    (lambda data: data.__setitem__("format", "liberty"), "format 'liberty'"),
    (lambda data: data.pop("vdd"), "no field 'vdd'"),
])
def test_read_refuses_a_garbled_file(tmp_path, change, words):
    path = tmp_path / "bad.json"
    write(path, cell(arc_recording()))
    garble(path, change)
    with pytest.raises(RecordingError, match=words) as error:
        read(path)
    assert str(path) in str(error.value)
    assert "\n" not in str(error.value)


def test_read_refuses_a_file_of_the_first_version(tmp_path):
    path = tmp_path / "old.json"
    write(path, cell(arc_recording()))
    garble(path, lambda data: (data.__setitem__("version", 1), [arc.pop("c0") for arc in data["arcs"]]))
    with pytest.raises(RecordingError) as error:
        read(path)
    assert str(error.value) == (f"stage recordings {path}: version 1 is not 2, which this Ovlet reads; record the "
                                f"cell again with ovlet record")


def test_read_refuses_a_missing_or_broken_file(tmp_path):
    with pytest.raises(RecordingError, match="No such file"):
        read(tmp_path / "absent.json")
    path = tmp_path / "broken.json"
    path.write_text('{"format": "ovlet-stage-recordings", "version": 2,')
    with pytest.raises(RecordingError, match="not valid JSON"):
        read(path)
    path.write_text("[1, 2]")
    with pytest.raises(RecordingError, match="does not hold an object"):
        read(path)
