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


def listed_cases(prefix):
    """Keys of the cases: rows of signoff/pending that start with prefix.

    A listed case still runs. Its test passes while the miss it names is
    there and fails once it is gone, so the row must then be removed.
    """
    from ovlet import pending

    return {row.key for row in pending.read(ROOT / "signoff" / "pending") if row.key.startswith(prefix)}


def misses_are_listed(misses, prefix):
    """Fail unless the misses found (key -> what missed) are exactly the listed rows under prefix."""
    listed = listed_cases(prefix)
    unlisted = {key: misses[key] for key in sorted(set(misses) - listed)}
    stale = sorted(listed - set(misses))
    assert not unlisted, f"misses not on signoff/pending: {unlisted}"
    assert not stale, f"listed on signoff/pending but met now, so the rows must go: {stale}"
