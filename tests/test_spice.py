import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, require
from ovlet.characterize import families
from ovlet.characterize.cells import spec
from ovlet.characterize.run import CAP_SLEW_NS, repeat_moved
from ovlet.spice.deck import SPICE_OPTIONS, render

pytestmark = pytest.mark.spice

FRACTION_INDEX = {0.02: 0, 0.2: 2, 0.5: 5, 0.8: 8, 0.98: 10}


def batch(deck_name, kit, folder):
    """Run a deck of tests/cases in plain batch ngspice and return its .meas values."""
    require("ngspice")
    shutil.copyfile(kit.path("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    shutil.copyfile(CASES / deck_name, folder / deck_name)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.root.parent),
                   "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M):
        values[name] = float(value)
    return values


def arc(cell, name):
    return next(a for a in spec(cell).arcs if a.name == name)


def test_clock_to_q_against_batch_ngspice(kit, runner, characterizer_tt, tmp_path):
    second = batch("second_run_clk_q.sp", kit, tmp_path)
    clock_arc = arc("sg13g2_dfrbp_2", "CLK->Q")
    point = characterizer_tt.delay_point("sg13g2_dfrbp_2", clock_arc, "Q", None, 0.1, 0.05)
    result = runner.run([[point]])[point["key"]]

    for edge, clock in (("rise", "clk_first"), ("fall", "clk_second")):
        ours = np.array(result[edge]["times"]) * 1e12
        for fraction, index in FRACTION_INDEX.items():
            theirs = (second[f"q_{edge}_{round(fraction * 100):02d}"] - second[clock]) * 1e12
            assert abs(ours[index] - theirs) < max(1.0, 0.005 * abs(theirs)), (edge, fraction, ours[index], theirs)
        slew_ours = ours[8] - ours[2]
        slew_theirs = (second[f"q_{edge}_80"] - second[f"q_{edge}_20"]) * 1e12
        assert abs(slew_ours - slew_theirs) < 1.0


def test_pin_capacitance_against_batch_ngspice(kit, characterizer_tt, tmp_path):
    from ovlet.characterize.run import CellResult

    second = batch("second_run_clk_cap.sp", kit, tmp_path)
    assert CAP_SLEW_NS == 0.1
    result = CellResult("sg13g2_dfrbp_2", "tt")
    characterizer_tt.capacitances("sg13g2_dfrbp_2", result)
    rise = -second["charge_rise"] / 1.2 * 1e12
    fall = second["charge_fall"] / 1.2 * 1e12
    assert result.capacitance["CLK"]["rise"] == pytest.approx(rise, rel=0.01)
    assert result.capacitance["CLK"]["fall"] == pytest.approx(fall, rel=0.01)


def test_latch_state_is_preset_at_tt_and_ss(kit, runner):
    # with GATE low the latch powers up holding 1 at tt and 0 at ss, so each
    # measured edge must find the opposite value written by the deck itself
    from ovlet.characterize.run import Characterizer

    gate_arc = arc("sg13g2_dlhq_1", "GATE->Q")
    for corner in ("tt", "ss"):
        characterizer = Characterizer(kit, corner, runner)
        characterizer.setup(["sg13g2_dlhq_1"])
        point = characterizer.delay_point("sg13g2_dlhq_1", gate_arc, "Q", None, 0.1, 0.01)
        edges = [m for m in point["measure"] if m["kind"] == "edge"]
        for event in edges:
            point["measure"].append({"kind": "level", "name": f"before_{event['name']}",
                                     "node": "Q", "at": event["start"]})
        result = runner.run([[point]])[point["key"]]
        vdd = kit.corner(corner).vdd
        assert result["before_rise"]["volts"] < 0.1 * vdd
        assert result["before_fall"]["volts"] > 0.9 * vdd
        assert result["rise"]["times"][5] > 0 and result["fall"]["times"][5] > 0


def test_halved_tmax_moves_no_crossing_at_review_point(characterizer_tt, runner):
    clock_arc = arc("sg13g2_dfrbp_2", "CLK->Q")
    points = [characterizer_tt.delay_point("sg13g2_dfrbp_2", clock_arc, "Q", None, 2.5074, 0.001, tmax=t)
              for t in (families.TMAX_S, families.TMAX_S / 2)]
    found = runner.run([points])
    first, second = (found[p["key"]] for p in points)
    assert repeat_moved(first, second, ("rise", "fall")) <= 0.2
    slew = (first["rise"]["times"][8] - first["rise"]["times"][2]) * 1e12
    assert 15.0 < slew < 30.0


def test_default_charge_tolerance_misses_the_fast_edge(characterizer_tt, runner):
    # at sign-off's reltol and without chgtol=1e-16 the step grows across the
    # fast Q edge; this keeps the reason for the option in view
    clock_arc = arc("sg13g2_dfrbp_2", "CLK->Q")
    good = characterizer_tt.delay_point("sg13g2_dfrbp_2", clock_arc, "Q", None, 2.5074, 0.001)
    loose = dict(good)
    loose["deck"] = good["deck"].replace(f".option {SPICE_OPTIONS}", ".option reltol=1e-4")
    assert loose["deck"] != good["deck"]
    step = 2.5074e-9 / 0.6 / 20
    loose["tran"] = [step, good["tran"][1], step]
    loose["key"] = good["key"] + "-loose"
    found = runner.run([[good, loose]])
    slews = [(found[p["key"]]["rise"]["times"][8] - found[p["key"]]["rise"]["times"][2]) * 1e12
             for p in (good, loose)]
    assert slews[1] > 1.5 * slews[0], slews


def test_worker_replaced_after_ngspice_exit(kit, tmp_path, characterizer_tt):
    from ovlet.spice.cache import Cache
    from ovlet.spice.runner import Runner

    own = Runner(kit, workers=1, cache=Cache(tmp_path / "cache"), run_root=tmp_path / "run")
    try:
        job = own._job([])
        first_pool = own._pool()
        assert first_pool.submit(_quit_ngspice, job).result() is True
        clock_arc = arc("sg13g2_dfrbp_2", "CLK->Q")
        point = characterizer_tt.delay_point("sg13g2_dfrbp_2", clock_arc, "Q", None, 0.1, 0.01)
        result = own.run([[point]])[point["key"]]
        assert result["rise"]["times"][5] > 0
        assert own.executor is not first_pool
    finally:
        own.close()


def _quit_ngspice(job):
    from ovlet.spice import worker
    from ovlet.spice.ngspice import NgspiceDead

    worker._setup(job)
    engine = worker._state["engine"]
    engine.lib.ngSpice_Command(b"quit")
    try:
        engine.command("echo still here")
    except NgspiceDead:
        worker._state["dead"] = True
        return True
    return False


def test_pin_cap_deck_drives_only_the_measured_pin(characterizer_tt):
    point = characterizer_tt.cap_point("sg13g2_dfrbp_2", "D")
    sources = [line for line in point["deck"].splitlines() if line.startswith("v") and "pwl" in line]
    assert {line.split()[1] for line in sources} == {"CLK", "D", "RESET_B"}
    assert all(m["source"] == "vd" for m in point["measure"])


def test_missing_cell_fails_before_any_simulation(kit, runner):
    from ovlet.characterize.run import Characterizer
    from ovlet.kit import KitError

    before = runner.simulated
    with pytest.raises(KitError):
        Characterizer(kit, "tt", runner).characterize("sg13g2_nocell_1")
    assert runner.simulated == before


def test_every_template_renders(characterizer_tt):
    for cell in ("sg13g2_dfrbp_2", "sg13g2_dlhq_1"):
        for item in spec(cell).arcs:
            point = characterizer_tt.delay_point(cell, item, item.output, item.sides[0], 0.1, 0.01)
            assert point["deck"].startswith("* ovlet")
            assert "$" not in point["deck"]
    with pytest.raises(Exception):
        render("flop_clock", {"cell": "x"})


def test_worker_sets_its_own_kit(kit, tmp_path, characterizer_tt, monkeypatch):
    from ovlet.spice.cache import Cache
    from ovlet.spice.runner import Runner

    monkeypatch.setenv("PDK", "nokit")
    own = Runner(kit, workers=1, cache=Cache(tmp_path / "cache"), run_root=tmp_path / "run")
    try:
        clock_arc = arc("sg13g2_dfrbp_2", "CLK->Q")
        point = characterizer_tt.delay_point("sg13g2_dfrbp_2", clock_arc, "Q", None, 0.1, 0.01)
        result = own.run([[point]])[point["key"]]
        assert result["fall"]["times"][5] > 0
    finally:
        own.close()
    assert (tmp_path / "run" / "w0" / ".spiceinit").is_file()


def test_scan_flop_captures_d_with_sce_low_and_scd_with_sce_high(kit, tmp_path):
    levels = batch("second_run_scan_capture.sp", kit, tmp_path)
    # D is 1, 0, 1, 0 at the four edges and SCD its opposite; SCE rises after the second
    captured = [round(levels[f"q_{name}"] / 1.2) for name in ("first", "second", "third", "fourth")]
    assert captured == [1, 0, 0, 1]
    assert levels["qn_fourth"] < 0.12
    for name in ("first", "second", "third", "fourth"):
        assert min(abs(levels[f"q_{name}"]), abs(levels[f"q_{name}"] - 1.2)) < 0.12
