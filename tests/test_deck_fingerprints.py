import hashlib
import json
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ovlet.characterize import constraints  # noqa: E402
from ovlet.characterize.cells import spec  # noqa: E402
from ovlet.characterize.run import Characterizer  # noqa: E402

FINGERPRINTS = ROOT / "tests" / "cases" / "deck_fingerprints.json"

# the committed tables of these cells were made by these decks, so any change
# to their text or requests must be deliberate
CELLS = ("sg13g2_dfrbp_2", "sg13g2_dlhq_1")


def digest(point):
    body = {key: value for key, value in point.items() if key not in ("key", "label")}
    return hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest()[:16]


def fingerprints(kit):
    characterizer = Characterizer(kit, "tt", runner=None)
    characterizer.setup(list(CELLS))
    found = {}
    for cell in CELLS:
        cell_spec = spec(cell)
        for arc in cell_spec.arcs:
            for k, side in enumerate(arc.sides):
                for slew, load, tmax, stretch in ((0.01, 0.001, 20e-12, 1.0), (2.5074, 0.3, 10e-12, 2.0)):
                    point = characterizer.delay_point(cell, arc, arc.output, side, slew, load, tmax=tmax,
                                                      stretch=stretch)
                    found[f"{cell} delay {arc.name} side {k} {slew} {load} {tmax} {stretch}"] = digest(point)
        for pin in cell_spec.pin_caps:
            found[f"{cell} cap {pin}"] = digest(characterizer.cap_point(cell, pin))
        for k, item in enumerate(cell_spec.pin_power):
            for slew in (0.01, 0.5):
                found[f"{cell} pin power {k} {slew}"] = digest(characterizer.pin_power_point(cell, item, slew))
        for k, (levels, stored) in enumerate(cell_spec.leakage):
            point = characterizer.leakage_point(cell, levels, stored)
            found[f"{cell} leakage {k}"] = digest(point)
            seeds = {node: 0.6 for node in point["measure"][0]["nodes"]}
            found[f"{cell} leakage op {k}"] = digest(characterizer.leakage_op_point(cell, levels, stored, seeds))
        for constraint in cell_spec.constraints:
            pulse = constraint.kind == "pulse"
            for side in constraint.sides:
                for edge in constraint.edges:
                    for slews in (((0.0194,), (1.0,)) if pulse else ((0.0194, 0.0194), (1.0, 0.0574))):
                        point = (0,) if pulse else (0, 0)
                        task = constraints.PointTask(constraint, edge, side, point, slews, None, None)
                        for value in (None, 0.05, -0.02, 0.3):
                            if pulse and value is not None and value < 0:
                                continue
                            probe = characterizer.probe_point(cell, task, value)
                            found[f"{cell} {task.label} {value}"] = digest(probe)
    return found


def test_decks_of_the_committed_cells_are_unchanged(kit):
    expected = json.loads(FINGERPRINTS.read_text())
    found = fingerprints(kit)
    assert sorted(found) == sorted(expected)
    changed = [name for name in expected if found[name] != expected[name]]
    assert changed == []


if __name__ == "__main__":
    # python tests/test_deck_fingerprints.py writes the fingerprints of the current decks
    from ovlet.kit import Kit

    FINGERPRINTS.write_text(json.dumps(fingerprints(Kit()), indent=1, sort_keys=True) + "\n")
