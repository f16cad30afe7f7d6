import os
import shutil
import subprocess
import sys

from conftest import ROOT, require

PATCH = ROOT / "tests" / "faults" / "q_driver_length_doubled.patch"

NETLISTS = """
from ovlet.kit import Kit
kit = Kit()
print(kit.netlist("sg13g2_dfrbp_2")[1])
print("====")
print(kit.netlist("sg13g2_dlhq_1")[1])
"""


def patched_netlists(folder):
    shutil.copytree(ROOT / "ovlet", folder / "ovlet")
    require("patch")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # run from the copy, so its own package is imported
    found = subprocess.run([sys.executable, "-c", NETLISTS], cwd=folder, capture_output=True, text=True,
                           env={**os.environ, "PYTHONPATH": ""})
    assert found.returncode == 0, found.stderr
    flop, latch = found.stdout.split("====\n")
    return flop, latch


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("deliberate test bug")


def test_patch_doubles_the_length_of_one_q_driver(kit, tmp_path):
    flop, latch = patched_netlists(tmp_path)
    clean_flop = kit.netlist("sg13g2_dfrbp_2")[1]
    changed = [(a, b) for a, b in zip(clean_flop.splitlines(), flop.splitlines()) if a != b]
    assert len(changed) == 1
    before, after = changed[0]
    assert before.split()[:3] == ["XP16", "Q", "net1"]
    assert "l=130.00n" in before and "l=260.00n" in after
    assert before.replace("l=130.00n", "l=260.00n") == after
    assert latch.strip() == kit.netlist("sg13g2_dlhq_1")[1].strip()


MILLER_PATCH = ROOT / "tests" / "faults" / "miller_opposite_zero.patch"

FACTORS = """
from ovlet.dcalc.neighbour import MILLER
print(MILLER["quiet"], MILLER["same"], MILLER["opposite"])
"""


def test_miller_patch_says_it_is_a_test_bug():
    assert MILLER_PATCH.read_text().splitlines()[0].startswith("deliberate test bug")


def test_miller_patch_sets_only_the_opposite_factor_to_zero(tmp_path):
    shutil.copytree(ROOT / "ovlet", tmp_path / "ovlet")
    require("patch")
    done = subprocess.run(["patch", "-p1", "-i", str(MILLER_PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    found = subprocess.run([sys.executable, "-c", FACTORS], cwd=tmp_path, capture_output=True, text=True,
                           env={**os.environ, "PYTHONPATH": ""})
    clean = subprocess.run([sys.executable, "-c", FACTORS], cwd=ROOT, capture_output=True, text=True,
                           env={**os.environ, "PYTHONPATH": ""})
    assert found.returncode == 0 and clean.returncode == 0, found.stderr + clean.stderr
    assert clean.stdout.split() == ["1.0", "0.0", "2.0"]
    assert found.stdout.split() == ["1.0", "0.0", "0.0"]


SWAP_PATCH = ROOT / "tests" / "faults" / "ecsm_rise_fall_swapped.patch"

# a small result a cell: both edges of the clock arcs, one edge of a reset arc,
# every table with times of its own
WRITTEN = """
import json, sys
import numpy as np
from ovlet.cli import write_models
from ovlet.characterize.run import CellResult
from ovlet.kit import Kit
from ovlet.models.ecsm import EcsmTable
from ovlet.spice.measure import FRACTIONS

ARCS = {
    "sg13g2_dfrbp_2": [("Q", "CLK", "rising_edge", "non_unate", None, ("rise", "fall")),
                       ("Q_N", "CLK", "rising_edge", "non_unate", None, ("rise", "fall")),
                       ("Q", "RESET_B", "clear", "positive_unate", "!CLK", ("fall",))],
    "sg13g2_dlhq_1": [("Q", "GATE", "rising_edge", "non_unate", None, ("rise", "fall"))],
}
kit = Kit()
found = {}
for cell, arcs in ARCS.items():
    result = CellResult(cell, "tt")
    number = 0
    for output, related, timing_type, sense, when, edges in arcs:
        for edge in edges:
            number += 1
            times = 0.1 * number + 0.01 * np.arange(2 * 2 * 11).reshape(2, 2, 11)
            result.tables.append(EcsmTable(output, related, timing_type, sense, edge, [0.01, 0.1], [0.001, 0.01],
                                           list(FRACTIONS), times, when, "rise", None, 20.0))
    result.capacitance = {pin: {"rise": 0.002, "fall": 0.002} for pin in ("CLK", "D", "GATE", "RESET_B")}
    path, _ = write_models(kit, cell, "tt", result, sys.argv[1])
    found[cell] = json.loads(path.read_text())
print(json.dumps(found))
"""


def written_models(folder, out):
    """The ECSM records that write_models of the tree under folder writes for the small results."""
    import json

    done = subprocess.run([sys.executable, "-c", WRITTEN, str(out)], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": ""})
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def test_swap_patch_says_it_is_a_test_bug():
    assert SWAP_PATCH.read_text().splitlines()[0].startswith("deliberate test bug:")


def test_swap_patch_swaps_only_the_flop_rise_and_fall_times(tmp_path):
    shutil.copytree(ROOT / "ovlet", tmp_path / "copy" / "ovlet")
    require("patch")
    done = subprocess.run(["patch", "-p1", "-i", str(SWAP_PATCH)], cwd=tmp_path / "copy", capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    clean = written_models(ROOT, tmp_path / "clean")
    patched = written_models(tmp_path / "copy", tmp_path / "patched")
    assert patched["sg13g2_dlhq_1"] == clean["sg13g2_dlhq_1"]
    flop, clean_flop = patched["sg13g2_dfrbp_2"], clean["sg13g2_dfrbp_2"]
    assert {k: v for k, v in flop.items() if k != "tables"} == {k: v for k, v in clean_flop.items() if k != "tables"}
    assert len(flop["tables"]) == len(clean_flop["tables"]) == 5
    for table, before in zip(flop["tables"], clean_flop["tables"]):
        assert {k: v for k, v in table.items() if k != "times"} == {k: v for k, v in before.items() if k != "times"}
        partner = [t for t in clean_flop["tables"] if t["related_pin"] == before["related_pin"]
                   and t["pin"] == before["pin"] and t.get("when") == before.get("when") and t is not before]
        if partner:
            assert table["times"] == partner[0]["times"] != before["times"]
        else:
            assert table["times"] == before["times"]
