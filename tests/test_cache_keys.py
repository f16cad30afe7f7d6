import os
import shutil

import pytest

from ovlet import kit as kit_module
from ovlet.characterize.cells import spec
from ovlet.characterize.run import Characterizer
from ovlet.kit import Kit
from ovlet.spice import cache, measure


@pytest.fixture()
def kit_copy(kit, tmp_path):
    """A kit tree whose model files, OSDI files and netlists the test may change."""
    root = tmp_path / "ihp-sg13g2"
    shutil.copytree(kit.path("libs.tech/ngspice"), root / "libs.tech" / "ngspice", symlinks=False)
    reference = root / "libs.ref" / "sg13g2_stdcell"
    for folder in ("cdl", "lef", "lib"):
        (reference / folder).parent.mkdir(parents=True, exist_ok=True)
        os.symlink(kit.path(f"libs.ref/sg13g2_stdcell/{folder}"), reference / folder)
    shutil.copytree(kit.path("libs.ref/sg13g2_stdcell/spice"), reference / "spice")
    return Kit(root)


def key(kit, runner):
    characterizer = Characterizer(kit, "tt", runner)
    characterizer.setup(["sg13g2_dfrbp_2"])
    arc = spec("sg13g2_dfrbp_2").arcs[0]
    return characterizer.delay_point("sg13g2_dfrbp_2", arc, "Q", None, 0.1, 0.01)["key"]


def test_copy_of_the_kit_gives_the_same_key(kit, kit_copy, runner):
    assert key(kit, runner) == key(kit_copy, runner)


def test_changed_model_file_gives_a_new_key(kit, kit_copy, runner):
    before = key(kit_copy, runner)
    with open(kit_copy.path("libs.tech/ngspice/models/sg13g2_moslv_parm.lib"), "a") as stream:
        stream.write("\n* changed\n")
    assert key(Kit(kit_copy.root), runner) != before


def test_changed_osdi_file_gives_a_new_key(kit_copy, runner):
    before = key(kit_copy, runner)
    with open(kit_copy.path("libs.tech/ngspice/osdi/psp103.osdi"), "ab") as stream:
        stream.write(b"\0")
    assert key(Kit(kit_copy.root), runner) != before


def test_changed_cell_netlist_gives_a_new_key(kit_copy, runner):
    before = key(kit_copy, runner)
    path = kit_copy.path(kit_module.SPICE_NETLIST)
    text = path.read_text()
    start = text.index(".subckt sg13g2_dfrbp_2 ")
    line = text.index("XP16 Q net1 VDD VDD", start)
    changed = text[:line] + text[line:].replace("l=130.00n", "l=260.00n", 1)
    path.write_text(changed)
    assert key(Kit(kit_copy.root), runner) != before


def test_changed_measurement_gives_a_new_key(kit, runner, monkeypatch):
    before = key(kit, runner)
    monkeypatch.setattr(measure, "MEASURE_VERSION", measure.MEASURE_VERSION + 1)
    assert key(kit, runner) != before


def test_changed_fractions_give_a_new_key(kit, runner, monkeypatch):
    before = key(kit, runner)
    monkeypatch.setattr(measure, "FRACTIONS", measure.FRACTIONS[:-1] + (0.99,))
    assert key(kit, runner) != before


def test_ngspice_version_is_read_from_the_library():
    version, digest = cache.ngspice_version()
    assert version.startswith("ngspice-")
    assert len(digest) == 64
