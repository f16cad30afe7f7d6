import os
import shutil
from pathlib import Path

import pytest

from ovlet.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def runner(kit, tmp_path_factory):
    from ovlet.spice.cache import Cache
    from ovlet.spice.runner import Runner

    folder = tmp_path_factory.mktemp("spice")
    engine = Runner(kit, workers=2, cache=Cache(folder / "cache"), run_root=folder / "run")
    yield engine
    engine.close()


@pytest.fixture(scope="session")
def characterizer_tt(kit, runner):
    from ovlet.characterize.run import Characterizer

    characterizer = Characterizer(kit, "tt", runner)
    characterizer.setup(["sg13g2_dfrbp_2", "sg13g2_dlhq_1"])
    return characterizer


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH, so this check cannot run")
    return path
