import json
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from ovlet.characterize.unseen import (LAST_AT, LIST_POINTS, Row, UnseenError, bound_ps, check_cell, misses,
                                       read_nldm, unseen_points, worst)

SLEWS = [0.01, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
LATCH = "sg13g2_dlhq_1"


def row(direct_ps, model_ps, edge="rise", slew=0.1):
    return Row("tt", LATCH, "GATE->Q", "", edge, "centre", slew, 0.01, "delay", "ecsm", direct_ps, model_ps)


# points
def test_no_point_lies_on_an_index_line():
    points = unseen_points(SLEWS, LOADS, "a/tt/CLK->Q")
    for _, slew, load in points:
        assert slew not in SLEWS and load not in LOADS
        assert SLEWS[0] < slew < SLEWS[-1] and LOADS[0] < load < LOADS[-1]


def test_centre_of_every_cell_and_the_last_intervals():
    points = unseen_points(SLEWS, LOADS, "a/tt/CLK->Q")
    centres = [(s, c) for kind, s, c in points if kind == "centre"]
    assert len(centres) == 7 * 8
    assert (round(0.5 * (1.263 + 2.5074), 7), round(0.5 * (0.18 + 0.3), 7)) in centres
    last = [(s, c) for kind, s, c in points if kind == "last"]
    at_slew = round(1.263 + LAST_AT * (2.5074 - 1.263), 7)
    at_load = round(0.18 + LAST_AT * (0.3 - 0.18), 7)
    assert sum(1 for s, _ in last if s == at_slew) == 8
    assert sum(1 for _, c in last if c == at_load) == 6
    assert len(last) == 8 + 6


def test_list_points_are_fixed_and_differ_between_tables():
    first = [p for p in unseen_points(SLEWS, LOADS, "a/tt/CLK->Q") if p[0] == "list"]
    again = [p for p in unseen_points(SLEWS, LOADS, "a/tt/CLK->Q") if p[0] == "list"]
    other = [p for p in unseen_points(SLEWS, LOADS, "a/ss/CLK->Q") if p[0] == "list"]
    assert first == again
    assert len(first) == LIST_POINTS == len(set(first))
    assert first != other


@pytest.mark.parametrize("slews, loads", [([0.1], LOADS), (SLEWS, [0.3, 0.001]), ([0.1, 0.1, 0.2], LOADS)])
def test_garbled_index_fails(slews, loads):
    with pytest.raises(UnseenError):
        unseen_points(slews, loads, "a/tt/CLK->Q")


# bound: 2 ps up to the 40 ps point, 5 % above it
@pytest.mark.parametrize("direct, error, missed", [
    (39.0, 1.99, False), (39.0, 2.01, True), (39.0, -2.01, True),
    (40.0, 1.99, False), (40.0, 2.01, True),
    (41.0, 2.04, False), (41.0, 2.06, True), (41.0, -2.06, True),
    (400.0, 19.9, False), (400.0, 20.1, True),
])
def test_bound_just_past_its_limit(direct, error, missed):
    assert (row(direct, direct + error).share > 1.0) is missed
    assert bool(misses([row(direct, direct + error)])) is missed


def test_bound_crosses_over_at_40_ps():
    assert bound_ps(39.0) == pytest.approx(2.0)
    assert bound_ps(40.0) == pytest.approx(2.0)
    assert bound_ps(41.0) == pytest.approx(2.05)
    assert bound_ps(-100.0) == pytest.approx(5.0)


def test_worst_takes_the_largest_share_in_either_order():
    small = row(100.0, 103.0, slew=0.1)
    large = row(30.0, 28.5, slew=0.2)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(UnseenError):
        worst([])


# written Liberty
def test_nldm_interpolates_off_the_grid_and_in_the_last_interval():
    tables = read_nldm(CASES / "unseen" / "corners_differ.lib", "cell_a")
    delay, slew = tables[("Q", "CLK", "rising_edge", None, "rise")]
    # values are 1 + slew + 10 load + 100 slew load at (0.1, 1, 2) ns and (0.001, 0.01, 0.1) pF
    exact = lambda s, c: 1 + s + 10 * c + 100 * s * c
    assert delay.at(0.55, 0.0055) == pytest.approx(exact(0.55, 0.0055))
    assert delay.at(1.5, 0.055) == pytest.approx(exact(1.5, 0.055))
    assert delay.at(1.9, 0.09) == pytest.approx(exact(1.9, 0.09))
    assert slew.at(1.5, 0.055) == pytest.approx(2 * exact(1.5, 0.055))
    fall_delay, _ = tables[("Q", "CLK", "rising_edge", None, "fall")]
    assert fall_delay.at(1.5, 0.055) == pytest.approx(3 * exact(1.5, 0.055))


def test_nldm_refuses_a_point_outside():
    delay, _ = read_nldm(CASES / "unseen" / "corners_differ.lib", "cell_a")[("Q", "CLK", "rising_edge", None, "rise")]
    with pytest.raises(Exception):
        delay.at(2.5, 0.05)


def test_missing_and_garbled_liberty_fail(tmp_path):
    with pytest.raises(UnseenError, match="no Liberty"):
        read_nldm(tmp_path / "none.lib", "cell_a")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "unseen" / "corners_differ.lib").read_text()[:900])
    with pytest.raises(UnseenError):
        read_nldm(garbled, "cell_a")
    with pytest.raises(UnseenError, match="no cell"):
        read_nldm(CASES / "unseen" / "corners_differ.lib", "cell_b")


def test_short_values_row_fails(tmp_path):
    text = (CASES / "unseen" / "corners_differ.lib").read_text().replace('"1.12, 1.3, 3.1"', '"1.12, 1.3"', 1)
    path = tmp_path / "short.lib"
    path.write_text(text)
    with pytest.raises(UnseenError):
        read_nldm(path, "cell_a")


# models
def test_missing_model_fails(characterizer_tt, tmp_path):
    with pytest.raises(UnseenError, match="no ECSM model"):
        check_cell(characterizer_tt, tmp_path, LATCH)


def _copy_model(tmp_path, cell, corner="tt"):
    for folder, suffix in (("ecsm", "json"), ("lib", "lib")):
        (tmp_path / folder / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / folder / corner / f"{cell}.{suffix}", tmp_path / folder / corner / f"{cell}.{suffix}")
    return tmp_path / "ecsm" / corner / f"{cell}.json"


def test_named_arc_missing_from_the_model_fails(characterizer_tt, tmp_path):
    path = _copy_model(tmp_path, LATCH)
    record = json.loads(path.read_text())
    record["tables"] = [t for t in record["tables"] if t["related_pin"] != "D"]
    path.write_text(json.dumps(record))
    with pytest.raises(UnseenError, match="no table for D->Q"):
        check_cell(characterizer_tt, tmp_path, LATCH, ["D->Q"], ("list",))


@pytest.mark.spice
def test_committed_latch_meets_the_bound_at_its_list_points(characterizer_tt):
    rows, absent = check_cell(characterizer_tt, ROOT, LATCH, ["GATE->Q"], ("list",))
    assert not absent
    assert len(rows) == LIST_POINTS * 2 * 2 * 2
    assert not misses(rows)
    # ECSM and NLDM agree where the waveform needs no monotonic fix
    pairs = {}
    for item in rows:
        pairs.setdefault((item.edge, item.slew_ns, item.load_pf, item.quantity), {})[item.model] = item.model_ps
    assert all(abs(p["ecsm"] - p["nldm"]) < 0.01 for p in pairs.values())


@pytest.mark.spice
def test_model_six_percent_slow_misses(characterizer_tt, tmp_path):
    path = _copy_model(tmp_path, LATCH)
    record = json.loads(path.read_text())
    for table in record["tables"]:
        if table["related_pin"] == "GATE":
            table["times"] = (np.array(table["times"]) * 1.06).tolist()
    path.write_text(json.dumps(record))
    rows, _ = check_cell(characterizer_tt, tmp_path, LATCH, ["GATE->Q"], ("list",))
    missed = misses(rows)
    assert {r.model for r in missed} == {"ecsm"}
    assert {r.quantity for r in missed} >= {"delay"}


@pytest.mark.spice
def test_arc_absent_without_a_pending_row_fails(tmp_path):
    path = _copy_model(tmp_path, LATCH)
    record = json.loads(path.read_text())
    record["tables"] = [t for t in record["tables"] if t["related_pin"] != "D"]
    path.write_text(json.dumps(record))
    pending = tmp_path / "pending"
    pending.write_text("faults:other   a row that names nothing here\n")
    command = [sys.executable, "-m", "ovlet.cli", "check", "unseen", str(pending), "--cell", LATCH,
               "--points", "list", "--models-root", str(tmp_path), "--jobs", "2",
               "--cache", str(tmp_path / "cache"), "--run-root", str(tmp_path / "run")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no table for D->Q and no pending row" in done.stderr

    pending.write_text(f"arcs:{LATCH}/tt/D->Q   left out for this test\n")
    done = subprocess.run(command + ["--csv", str(tmp_path / "rows.csv")], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    lines = (tmp_path / "rows.csv").read_text().splitlines()
    assert lines[0] == ("corner,cell,arc,when,edge,kind,slew_ns,load_pf,quantity,model,direct_ps,model_ps,"
                        "error_ps,error_pct,bound_ps")
    assert len(lines) == 1 + LIST_POINTS * 2 * 2 * 2


@pytest.mark.spice
def test_cell_without_a_model_needs_a_pending_row(tmp_path):
    _copy_model(tmp_path, LATCH)
    pending = tmp_path / "pending"
    command = [sys.executable, "-m", "ovlet.cli", "check", "unseen", str(pending), "--points", "list",
               "--models-root", str(tmp_path), "--jobs", "2", "--cache", str(tmp_path / "cache"),
               "--run-root", str(tmp_path / "run")]

    pending.write_text("faults:other   a row that names nothing here\n")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "sg13g2_dfrbp_2 at tt has no model" in done.stderr
    assert f"{LATCH} at tt has no model" not in done.stderr

    pending.write_text("ovlet:liberty:tt/present   left out for this test\n")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    # a cell named on the command line must have its model whatever the list says
    done = subprocess.run(command + ["--cell", "sg13g2_dfrbp_2"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "sg13g2_dfrbp_2 at tt has no model" in done.stderr
