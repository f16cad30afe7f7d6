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
