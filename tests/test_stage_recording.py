import json

import numpy as np
import pytest

from ovlet.dcalc.recording import (ArcRecording, CellRecordings, RecordingError, Wave, blend, decimate, read,
                                   resample, write)

SLEWS = (0.01, 0.05, 0.2)
LOADS = (0.0, 0.004, 0.02)
# 50 % crossings of the nine recordings, in ns; no plane or bilinear surface fits them
CROSSINGS = np.array([[0.110, 0.131, 0.197],
                      [0.152, 0.183, 0.271],
                      [0.309, 0.362, 0.518]])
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


def arc_recording(other_loads=LOADS, arc="CLK->Q", edge="rise"):
    columns = len(other_loads) or 1
    waves = [[{"net_m": ramp(CROSSINGS[i][j], 0.02 + 0.3 * SLEWS[i] + j * 0.01, rising=False),
               "D": still(1.0)} for j in range(columns)] for i in range(len(SLEWS))]
    return ArcRecording(arc=arc, output="Q", edge=edge, input="CLK", input_rising=True,
                        side={"D": 1, "RESET_B": None}, cut=("net_m",), boundary=("net_m", "D"),
                        initial={"net_m": 1.0, "net_s": -0.002}, victim_load=0.004, slews=SLEWS,
                        other_loads=other_loads, waves=waves, window=WINDOW)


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

def bilinear(slew, load):
    i = min(np.searchsorted(SLEWS, slew, side="right") - 1, 1)
    j = min(np.searchsorted(LOADS, load, side="right") - 1, 1)
    a = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    b = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - a) * (1 - b) * CROSSINGS[i, j] + a * (1 - b) * CROSSINGS[i + 1, j]
            + (1 - a) * b * CROSSINGS[i, j + 1] + a * b * CROSSINGS[i + 1, j + 1])


@pytest.mark.parametrize("slew, load", [
    (0.03, 0.001),
    (0.12, 0.013),
    (0.03, 0.013),
    (0.12, 0.001),
    (0.2, 0.02),
    (0.05, 0.004),
    (0.01, 0.0),
    (0.2, 0.007),
])
def test_at_blends_bilinearly(slew, load):
    waves = arc_recording().at(slew, load)
    assert set(waves) == {"net_m", "D"}
    assert crossing(waves["net_m"], 0.5) == pytest.approx(bilinear(slew, load), abs=1e-12)
    assert np.all(waves["D"].shares == 1.0)


def test_at_on_a_grid_point_gives_that_recording():
    assert crossing(arc_recording().at(0.05, 0.004)["net_m"], 0.5) == pytest.approx(CROSSINGS[1, 1], abs=1e-15)
    assert crossing(arc_recording().at(0.2, 0.02)["net_m"], 0.5) == pytest.approx(CROSSINGS[2, 2], abs=1e-15)


def test_at_without_other_outputs_is_linear_in_slew():
    recording = arc_recording(other_loads=())
    a = (0.15 - 0.05) / 0.15
    expected = (1 - a) * CROSSINGS[1, 0] + a * CROSSINGS[2, 0]
    assert crossing(recording.at(0.15)["net_m"], 0.5) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("slew, load, words", [
    (0.0099, 0.004, "input slew 0.0099 ns"),
    (0.2001, 0.004, "input slew 0.2001 ns"),
    (0.05, -1e-6, "other-output load -1e-06 pF"),
    (0.05, 0.0201, "other-output load 0.0201 pF"),
    (0.05, float("nan"), "other-output load nan pF"),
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
    with pytest.raises(RecordingError, match="2 recordings for 3"):
        ArcRecording(**{**vars(recording), "waves": [row[:2] for row in recording.waves]})
    with pytest.raises(RecordingError, match="start at 0 pF"):
        ArcRecording(**{**vars(recording), "other_loads": (0.001, 0.004, 0.02)})
    with pytest.raises(RecordingError, match="not the boundary"):
        ArcRecording(**{**vars(recording), "boundary": ("net_m",)})
    with pytest.raises(RecordingError, match="rise or fall"):
        ArcRecording(**{**vars(recording), "edge": "up"})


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
                     "victim_load", "slews", "other_loads", "window"):
            assert getattr(after, name) == getattr(before, name)
        for row_before, row_after in zip(before.waves, after.waves):
            for recording_before, recording_after in zip(row_before, row_after):
                for node, wave in recording_before.items():
                    assert np.allclose(recording_after[node].times, wave.times, rtol=0, atol=5e-6)
                    assert np.allclose(recording_after[node].shares, wave.shares, rtol=0, atol=5e-5)
    assert back.arcs[0].waves[1][2]["net_m"].times[1] == pytest.approx(0.12346, abs=1e-12)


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
    (lambda data: data["arcs"][0]["waves"][2].pop(), "2 recordings for 3"),
    (lambda data: data["arcs"][0]["waves"].pop(), "2 rows of recordings"),
    (lambda data: data["arcs"][0]["waves"][0][0]["net_m"]["steps"].pop(), "2 steps but 3 moves"),
    (lambda data: data["arcs"][0]["waves"][0][0]["D"]["moves"].__setitem__(0, 0.5), "whole numbers"),
    (lambda data: data["arcs"][0]["waves"][0][0]["D"].__setitem__("steps", None), "wrong type"),
    (lambda data: data["arcs"][0].__setitem__("slews", [0.01, 0.2, 0.05]), "must increase"),
    (lambda data: data.__setitem__("version", 2), "version 2"),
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


def test_read_refuses_a_missing_or_broken_file(tmp_path):
    with pytest.raises(RecordingError, match="No such file"):
        read(tmp_path / "absent.json")
    path = tmp_path / "broken.json"
    path.write_text('{"format": "ovlet-stage-recordings", "version": 1,')
    with pytest.raises(RecordingError, match="not valid JSON"):
        read(path)
    path.write_text("[1, 2]")
    with pytest.raises(RecordingError, match="does not hold an object"):
        read(path)
