import json
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from ovlet.characterize import families
from ovlet.characterize.cells import spec
from ovlet.characterize.playback import (KINDS, LAST_AT, RECEIVER_DELAY, DirectRuns, PlaybackError, Row, check_cell,
                                         compared, misses, net_capacitance, playback_point, playback_points,
                                         read_model, receiver_capacitance, source_values, waveform, worst)
from ovlet.models import ecsm
from ovlet.models.ecsm import EcsmTable
from ovlet.spice.measure import FRACTIONS
from second_run import batch

LATCH = "sg13g2_dlhq_1"
FLOP = "sg13g2_dfrbp_2"
SLEWS = [0.01, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0048374, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
RECEIVER_PF = 0.0055


def row(direct_ps, playback_ps, quantity=RECEIVER_DELAY, slew=0.1):
    return Row("tt", LATCH, "D->Q", "", "rise", "centre", slew, 0.0178, 0.0123, quantity, direct_ps, playback_ps)


def crossings(net_50_ps, receiver_50_ps):
    """Net and inverter-output crossing times in s, with the 50 % crossings given."""
    net = [1e-12 * (net_50_ps + 100 * (f - 0.5)) for f in FRACTIONS]
    receiver = [1e-12 * (receiver_50_ps + 40 * (f - 0.5)) for f in FRACTIONS]
    return net, receiver


# receiver delay against the bound, either side of the 40 ps point
@pytest.mark.parametrize("direct, error, missed", [
    (30.0, 1.99, False), (30.0, -1.99, False), (30.0, 2.01, True), (30.0, -2.01, True),
    (60.0, 2.99, False), (60.0, -2.99, False), (60.0, 3.01, True), (60.0, -3.01, True),
])
def test_receiver_delay_just_inside_and_past_the_bound(direct, error, missed):
    pairs = compared(crossings(250.0, 250.0 + direct), crossings(253.0, 253.0 + direct + error), FRACTIONS)
    name, direct_ps, playback_ps = pairs[-1]
    assert name == RECEIVER_DELAY
    assert direct_ps == pytest.approx(direct)
    assert playback_ps - direct_ps == pytest.approx(error)
    assert (row(direct_ps, playback_ps).share > 1.0) is missed
    assert bool(misses([row(direct_ps, playback_ps)])) is missed


def test_every_fraction_of_the_net_is_compared():
    pairs = compared(crossings(250.0, 280.0), crossings(251.5, 281.5), FRACTIONS)
    assert [name for name, _, _ in pairs[:-1]] == [f"net_{f:g}" for f in FRACTIONS]
    assert all(b - a == pytest.approx(1.5) for _, a, b in pairs[:-1])
    assert pairs[-1][1:] == pytest.approx((30.0, 30.0))


def test_worst_takes_the_largest_share_in_either_order():
    small = row(100.0, 103.0, slew=0.1)
    large = row(30.0, 28.5, slew=0.2)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(PlaybackError):
        worst([])


# points
def test_points_lie_off_the_index_lines_and_in_the_last_intervals():
    points = playback_points(SLEWS, LOADS, "a/tt/D->Q", RECEIVER_PF)
    assert [kind for kind, _, _ in points] == list(KINDS)
    for _, slew, load in points:
        assert slew not in SLEWS and load not in LOADS
        assert SLEWS[0] < slew < SLEWS[-1] and LOADS[0] < load < LOADS[-1]
        assert load > RECEIVER_PF
    centre, last_slew, last_load = points
    # the middle slew interval and the first interior load interval at twice the receivers
    assert centre[1:] == (round(0.5 * (0.174 + 0.3294), 7), round(0.5 * (0.0122 + 0.0234), 7))
    assert last_slew[1:] == (round(1.263 + LAST_AT * (2.5074 - 1.263), 7), centre[2])
    assert last_load[1:] == (centre[1], round(0.18 + LAST_AT * (0.3 - 0.18), 7))
    assert playback_points(SLEWS, LOADS, "a/tt/D->Q", RECEIVER_PF) == points


def test_point_that_cannot_be_placed_fails():
    with pytest.raises(PlaybackError, match="no interior load interval"):
        playback_points(SLEWS, LOADS, "a/tt/D->Q", 0.1)
    with pytest.raises(PlaybackError, match="interior cell"):
        playback_points(SLEWS[:3], LOADS, "a/tt/D->Q", RECEIVER_PF)
    with pytest.raises(PlaybackError, match="does not exceed"):
        net_capacitance(0.005, RECEIVER_PF)


# waveform of a hand-made table, bilinear in slew and load, whose corners all differ
def shape(fraction):
    return 0.2 * fraction + 0.3 * fraction ** 2


def exact(fraction, slew, load):
    return 0.05 + shape(fraction) * (1 + slew) * (1 + 10 * load)


def small_table(edge="rise"):
    index_1, index_2 = [0.1, 1.0, 2.0], [0.001, 0.01, 0.1]
    times = np.array([[[exact(f, s, c) for f in FRACTIONS] for c in index_2] for s in index_1])
    return EcsmTable("Q", "D", "combinational", "positive_unate", edge, index_1, index_2, list(FRACTIONS), times)


@pytest.mark.parametrize("slew, load", [(0.55, 0.0055), (1.5, 0.055), (0.4, 0.07)])
def test_waveform_off_the_grid_and_in_the_last_interval(slew, load):
    wave = waveform(small_table(), slew, load)
    times = [exact(f, slew, load) for f in FRACTIONS]
    # the first and last segments carried straight on to 0 and 1
    first = times[0] - 0.02 * (times[1] - times[0]) / 0.08
    last = times[-1] + 0.02 * (times[-1] - times[-2]) / 0.08
    assert [f for f, _ in wave] == [0.0, *FRACTIONS, 1.0]
    assert [t for _, t in wave] == pytest.approx([first, *times, last], rel=1e-12, abs=0)


def test_source_falls_from_vdd_with_fraction_f_at_one_less_f():
    wave = waveform(small_table("fall"), 1.5, 0.055)
    origin, stop = 1e-9, 5e-9
    values = source_values(wave, False, 1.2, origin, stop)
    times, volts = values[0::2], values[1::2]
    assert times[0] == 0.0 and volts[0] == 1.2
    assert times[1:-1] == pytest.approx([origin + t * families.NS for _, t in wave], rel=1e-12)
    assert volts[1:-1] == pytest.approx([(1 - f) * 1.2 for f, _ in wave], abs=1e-12)
    assert (times[-1], volts[-1]) == (stop, 0.0)
    rising = source_values(wave, True, 1.2, origin, stop)
    assert rising[1::2][1:-1] == pytest.approx([f * 1.2 for f, _ in wave], abs=1e-12)


@pytest.mark.parametrize("slew, load", [(1.0, 0.0055), (0.55, 0.01), (0.1, 0.0055), (2.5, 0.05), (0.55, 0.2)])
def test_point_on_an_index_line_or_outside_is_refused(slew, load):
    with pytest.raises(PlaybackError):
        waveform(small_table(), slew, load)


def test_waveform_that_does_not_rise_is_refused():
    table = small_table()
    table.times[:, :, 4] = table.times[:, :, 3]
    with pytest.raises(PlaybackError, match="does not rise strictly"):
        waveform(table, 0.55, 0.0055)


# models
def test_missing_and_garbled_model_fail(tmp_path):
    with pytest.raises(PlaybackError, match="no ECSM model"):
        read_model(tmp_path, LATCH, "tt")
    path = tmp_path / "ecsm" / "tt" / f"{LATCH}.json"
    path.parent.mkdir(parents=True)
    path.write_text((ROOT / "ecsm" / "tt" / f"{LATCH}.json").read_text()[:2000])
    with pytest.raises(PlaybackError, match="cannot be read"):
        read_model(tmp_path, LATCH, "tt")
    shutil.copy(ROOT / "ecsm" / "tt" / f"{LATCH}.json", tmp_path / "ecsm" / "tt" / "sg13g2_dllr_1.json")
    with pytest.raises(PlaybackError, match="holds sg13g2_dlhq_1"):
        read_model(tmp_path, "sg13g2_dllr_1", "tt")


def test_command_fails_without_a_model(tmp_path):
    command = [sys.executable, "-m", "ovlet.cli", "playback", "--cell", LATCH, "--models-root", str(tmp_path),
               "--run-root", str(tmp_path / "run"), "--cache", str(tmp_path / "cache")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no ECSM model" in done.stderr
    assert not (tmp_path / "run").exists()


def test_named_arc_missing_from_the_model_fails(characterizer_tt, tmp_path):
    path = tmp_path / "ecsm" / "tt" / f"{LATCH}.json"
    path.parent.mkdir(parents=True)
    record = json.loads((ROOT / "ecsm" / "tt" / f"{LATCH}.json").read_text())
    record["tables"] = [t for t in record["tables"] if t["related_pin"] != "D"]
    path.write_text(json.dumps(record))
    with pytest.raises(PlaybackError, match="no table for D->Q"):
        check_cell(characterizer_tt, tmp_path, LATCH, ["D->Q"], receivers={"rise": RECEIVER_PF, "fall": RECEIVER_PF})


# decks
def test_direct_deck_defines_each_subcircuit_once(characterizer_tt):
    arc = spec(FLOP).arcs[0]
    runs = DirectRuns(characterizer_tt, RECEIVER_PF)
    deck = runs.delay_point(FLOP, arc, "Q", None, 0.2517, 0.0178)["deck"]
    plain = characterizer_tt.delay_point(FLOP, arc, "Q", None, 0.2517, 0.0178)["deck"]
    assert deck.count(".subckt sg13g2_dfrbp_2 ") == 1 and deck.count(".subckt sg13g2_inv_1 ") == 1
    lines = deck.splitlines()
    assert "cload Q 0 1.2300000e-14" in lines
    assert "cq_n Q_N 0 1.7800000e-14" in lines
    assert "xrinv rcv_y Q VDD VSS sg13g2_inv_1" in lines
    assert "xrflop rcv_q rcv_qn VSS Q VDD VDD VSS sg13g2_dfrbp_2" in lines
    # nothing else of the table's deck changes
    extra = {line for line in lines if line not in plain.splitlines()}
    assert all(line.startswith(("cload", "xr", "cr", "* receivers", ".subckt sg13g2_inv_1", "XN0 Y", "XP0 Y",
                                ".ends")) for line in extra)

    latch = DirectRuns(characterizer_tt, RECEIVER_PF).delay_point(LATCH, spec(LATCH).arcs[1], "Q", None, 0.2517,
                                                                   0.0178)["deck"]
    assert latch.count(".subckt sg13g2_dfrbp_2 ") == 1 and latch.count(".subckt sg13g2_inv_1 ") == 1
    assert latch.count(".subckt sg13g2_dlhq_1 ") == 1


def test_playback_deck_opens_with_its_title(characterizer_tt):
    arc = spec(LATCH).arcs[1]
    _, tables = read_model(ROOT, LATCH, "tt")
    table = next(t for t in tables if t.related_pin == "D" and t.output_edge == "fall")
    point = playback_point(characterizer_tt, LATCH, arc, table, 0.2517, 0.0178, 0.0123, 20e-12)
    assert point["deck"].startswith("* ovlet ECSM playback\n")
    assert point["deck"].count(".subckt ") == 2
    assert "cnet NET 0 1.2300000e-14" in point["deck"].splitlines()


# simulations
@pytest.mark.spice
def test_receiver_capacitance_agrees_with_a_batch_run(characterizer_tt, kit, tmp_path):
    found = receiver_capacitance(characterizer_tt)
    second = batch("second_run_receiver_cap.sp", {}, kit, tmp_path)
    rise, fall = -second["qrise"] / 1.2 / families.PF, second["qfall"] / 1.2 / families.PF
    assert 0.002 < rise < 0.02
    assert found["rise"] == pytest.approx(rise, rel=0.03)
    assert found["fall"] == pytest.approx(fall, rel=0.03)


@pytest.mark.spice
def test_committed_latch_plays_back_within_the_bound(characterizer_tt):
    rows = check_cell(characterizer_tt, ROOT, LATCH, ["D->Q"], ("centre",))
    assert len(rows) == 2 * (len(FRACTIONS) + 1)
    assert not misses(rows), [r for r in rows if r.share > 1]
    # the played-back net follows the table's own crossings
    _, tables = read_model(ROOT, LATCH, "tt")
    for table in (t for t in tables if t.related_pin == "D"):
        found = [r for r in rows if r.edge == table.output_edge and r.quantity != RECEIVER_DELAY]
        wave = table.waveform(found[0].slew_ns, found[0].load_pf)
        assert [r.playback_ps for r in found] == pytest.approx(1e3 * wave, abs=0.05)


@pytest.mark.spice
def test_rise_and_fall_swapped_fail(characterizer_tt, tmp_path):
    path = tmp_path / "ecsm" / "tt" / f"{LATCH}.json"
    path.parent.mkdir(parents=True)
    _, tables = read_model(ROOT, LATCH, "tt")
    rise, fall = (next(t for t in tables if t.related_pin == "D" and t.output_edge == edge) for edge in ("rise", "fall"))
    rise.times, fall.times = fall.times, rise.times
    record = json.loads((ROOT / "ecsm" / "tt" / f"{LATCH}.json").read_text())
    ecsm.write(path, LATCH, "tt", {k: record[k] for k in ("vdd", "temp", "time_unit", "capacitive_load_unit",
                                                           "pin_capacitance")},
               FRACTIONS, tables, "a swapped copy")
    rows = check_cell(characterizer_tt, tmp_path, LATCH, ["D->Q"], ("centre",))
    assert {r.edge for r in misses(rows)} == {"rise", "fall"}
