import pytest

from ovlet.characterize.cells import spec
from ovlet.dcalc import compare, stage
from ovlet.dcalc.net import Net
from ovlet.spice.measure import FRACTIONS

from conftest import ROOT, misses_are_listed

# a point of the load and slew index, and one off it in both axes
POINTS = {"grid": (0.0966, 0.0239), "off": (0.13, 0.035)}
OFF = {"sg13g2_dlhq_1": (0.13, 0.018), "sg13g2_lgcp_1": (0.13, 0.018)}
CASES = [("sg13g2_dfrbp_2", "CLK->Q", edge, *POINTS[where]) for edge in ("rise", "fall") for where in POINTS]
CASES += [(cell, arc, edge, *OFF[cell]) for cell, arc in (("sg13g2_dlhq_1", "GATE->Q"), ("sg13g2_lgcp_1", "CLK->GCLK"))
          for edge in ("rise", "fall")]
LISTED = "cases:stage-quiet/"


def key(case):
    cell, arc, edge, _, _ = case
    return f"{LISTED}{cell}/{arc}/{edge}"


@pytest.fixture(scope="module")
def characterizer(kit, runner):
    from ovlet.characterize.run import Characterizer

    found = Characterizer(kit, "tt", runner)
    found.setup(["sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_lgcp_1"])
    return found


@pytest.fixture(scope="module")
def quiet_runs(characterizer, runner):
    """Every case in one batch: the stage mode with quiet lines and the other outputs at the same load,
    and the whole cell at the same point as the characterisation runs it."""
    stages, wholes = [], []
    for cell, arc_name, edge, slew, load in CASES:
        arc = next(a for a in spec(cell).arcs if a.name == arc_name)
        recording = stage.load_recordings(ROOT, "tt", cell).find(arc_name, edge)
        others = len(spec(cell).outputs) > 1
        driver = stage.Driver(cell, arc, edge, slew, load if others else None, recording)
        net = Net(load, 0.0, {"left": 0.0, "right": 0.0})
        stages.append(stage.stage_point(characterizer, driver, net, []))
        wholes.append(characterizer.delay_point(cell, arc, arc.output, arc.sides[0], slew, load))
    results = runner.run(runner.split(stages + wholes))
    found = stage.stage_answers(results, stages)
    whole = [[t / 1e-9 for t in results[point["key"]][case[2]]["times"]] for case, point in zip(CASES, wholes)]
    return {case: (item["times"], times) for case, item, times in zip(CASES, found, whole)}


def test_quiet_stage_mode_gives_the_table(quiet_runs):
    """Within 1 % or 1 ps of the ECSM table at every fraction; a miss must stand on the pending list."""
    misses = {}
    for case in CASES:
        cell, arc, edge, slew, load = case
        table = compare.table_of(ROOT / "ecsm", cell, arc, edge)
        found = stage.quiet_misses(quiet_runs[case][0], table.waveform(slew, load), list(FRACTIONS))
        if found:
            misses[key(case)] = [(f, round(a * 1e3, 2), round(b * 1e3, 2)) for f, a, b in found]
    misses_are_listed(misses, LISTED)


@pytest.mark.parametrize("case", CASES, ids=[f"{c[0]}-{c[1]}-{c[2]}-{c[3]}-{c[4]}" for c in CASES])
def test_quiet_stage_mode_gives_the_whole_cell(case, quiet_runs):
    """The same bound against the whole cell at the same point, which the table interpolates off the grid."""
    found, whole = quiet_runs[case]
    assert stage.quiet_misses(found, whole, list(FRACTIONS)) == []
