import pytest

from ovlet.characterize.cells import spec
from ovlet.characterize.run import Characterizer
from ovlet.dcalc import compare, stage
from ovlet.dcalc.calculator import Thresholds
from ovlet.dcalc.direct import coupled_point
from ovlet.dcalc.neighbour import Neighbour
from ovlet.dcalc.net import Wire, wire_net
from ovlet.spice.measure import FRACTIONS

from conftest import ROOT

# the clock gate on Metal4 with a neighbour still moving as the input edge starts, as a user ran it:
# the neighbour's ramp runs from about 0.10 to 0.40 ns and the input edge from 0.32 to 0.38 ns
CELL, ARC, SLEW = "sg13g2_lgcp_1", "CLK->GCLK", 0.0402
WIRE = Wire("Metal4", 139.2, spacing=0.21)
PIN = 0.00172
CASES = [(edge, moving) for edge in ("rise", "fall") for moving in ("rise", "fall")]


@pytest.fixture(scope="module")
def runs(kit, runner):
    characterizer = Characterizer(kit, "tt", runner)
    characterizer.setup([CELL])
    net = wire_net(WIRE, PIN)
    arc = next(a for a in spec(CELL).arcs if a.name == ARC)
    recordings = stage.load_recordings(ROOT, "tt", CELL)
    direct, stages, unheld = [], [], []
    for edge, moving in CASES:
        neighbours = [Neighbour("left", net.couplings["left"], "ramp", moving, -0.098, 0.182)]
        point = coupled_point(characterizer, CELL, arc, edge, SLEW, net, neighbours)
        direct.append(point)
        driver = stage.Driver(CELL, arc, edge, SLEW, None, recordings.find(ARC, edge))
        stages.append(stage.stage_point(characterizer, driver, net, neighbours))
        # the same run judged at the start of the input edge, as before the neighbour's start was held
        request = {**point["measure"][0]}
        del request["held"]
        unheld.append({**point, "key": point["key"] + "-unheld", "measure": [request]})
    failures = []
    results = runner.run(runner.split(direct + stages + unheld), failures=failures)
    answers = stage.stage_answers(results, stages)
    thresholds = {e: Thresholds.from_header(characterizer.header, e) for e in ("rise", "fall")}
    found = {}
    for (edge, moving), point, answer in zip(CASES, direct, answers):
        times = [t / 1e-9 for t in results[point["key"]][edge]["times"]]
        found[edge, moving] = (compare.direct_figures(times, thresholds[edge]),
                               compare.direct_figures(answer["times"], thresholds[edge]))
    return found, {point["key"][:-len("-unheld")]: answer["error"] for point, answer in failures}, direct


@pytest.mark.parametrize("edge, moving", CASES)
def test_stage_mode_answers_a_neighbour_in_mid_swing(runs, edge, moving):
    found, _, _ = runs
    direct, model = found[edge, moving]
    for name in ("delay", "slew"):
        error = model[name] - direct[name]
        assert abs(error) <= max(0.05 * direct[name], 0.002), (name, model[name], direct[name])
    assert len(model["times"]) == len(FRACTIONS)


def test_same_direction_neighbours_are_refused_without_the_held_state(runs):
    # judged from the start of the input edge, the output has left its rail or crossed 2 % already
    _, refused, direct = runs
    by_case = dict(zip(CASES, direct))
    assert "not at its starting rail when the input edge began" in refused[by_case["fall", "fall"]["key"]]
    assert "no rising crossing of 0.024 V in the window" in refused[by_case["rise", "rise"]["key"]]
