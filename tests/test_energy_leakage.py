import pytest

from conftest import CASES
from ovlet.characterize import families, power
from ovlet.characterize.cells import spec
from ovlet.characterize.run import CellResult
from ovlet.spice.cache import point_key
from test_spice import arc, batch

pytestmark = pytest.mark.spice

VDD = 1.2

# state name in Liberty, and its prefix in second_run_leakage_op.sp
LEAKAGE_STATES = [
    ("sg13g2_dfrbp_2", "CLK&D&RESET_B&Q", "high"),
    ("sg13g2_dfrbp_2", "!CLK&!D&RESET_B&!Q", "low"),
    ("sg13g2_dlhq_1", "!GATE&D&!Q", "latch"),
]


@pytest.fixture(scope="module")
def leakage_results(characterizer_tt):
    results = {}
    for cell in ("sg13g2_dfrbp_2", "sg13g2_dlhq_1"):
        results[cell] = CellResult(cell, "tt")
        characterizer_tt.leakages(cell, results[cell])
    return results


@pytest.fixture(scope="module")
def operating_point(kit, tmp_path_factory):
    return batch("second_run_leakage_op.sp", kit, tmp_path_factory.mktemp("leakage_op"))


def test_capacitor_draws_cv2_on_the_rise_only(characterizer_tt, runner):
    capacitance = 100e-15
    deck = (CASES / "energy_capacitor.sp").read_text()
    request = {
        "tran": [families.TMAX_S, 6e-9, families.TMAX_S],
        "measure": [
            {"kind": "charge", "name": "rise", "source": "vdd", "start": 1e-9, "stop": 3e-9},
            {"kind": "charge", "name": "fall", "source": "vdd", "start": 3.5e-9, "stop": 5.5e-9},
        ],
    }
    point = {"key": point_key(characterizer_tt.context, deck, request), "label": "capacitor energy",
             "deck": deck, "vdd": VDD, **request}
    result = runner.run([[point]])[point["key"]]

    rise = power.supply_energy(result["rise"]["charge"], VDD)
    fall = power.supply_energy(result["fall"]["charge"], VDD)
    full = capacitance * VDD ** 2
    assert rise == pytest.approx(full, rel=0.01)
    assert abs(fall) < 0.01 * full
    assert power.load_share(capacitance, VDD, True) == pytest.approx(rise, rel=0.01)
    assert power.load_share(capacitance, VDD, False) == 0.0


def test_doubled_load_adds_cv2_to_the_rising_event(characterizer_tt, runner):
    clock_arc = arc("sg13g2_dfrbp_2", "CLK->Q")
    load = 0.05
    points = [characterizer_tt.delay_point("sg13g2_dfrbp_2", clock_arc, "Q", None, 0.0966, c)
              for c in (load, 2 * load)]
    found = runner.run([[p] for p in points])
    single, double = (found[p["key"]] for p in points)

    def added(edge):
        return (power.supply_energy(double[f"{edge}_supply"]["charge"], VDD)
                - power.supply_energy(single[f"{edge}_supply"]["charge"], VDD))

    # 3 % covers the output stage's short-circuit charge, which shifts as the
    # heavier load slows the edge; Q_N carries the load too and rises where Q falls
    full = load * families.PF * VDD ** 2
    assert added("rise") == pytest.approx(full, rel=0.03)
    assert added("fall") == pytest.approx(full, rel=0.03)


@pytest.mark.parametrize("cell, state, prefix", LEAKAGE_STATES)
def test_leakage_matches_operating_point(leakage_results, operating_point, cell, state, prefix):
    ours = next(s["power_pw"] for s in leakage_results[cell].leakage if s["when"] == state)
    currents = [value for name, value in operating_point.items() if name.startswith(f"current_{prefix}_")]
    theirs = -VDD * sum(currents) * 1e12
    stored = state.endswith("&Q")
    assert (operating_point[f"level_{prefix}"] > 0.9 * VDD) == stored
    assert ours == pytest.approx(theirs, rel=0.03), f"{cell} {state}: {ours:.1f} pW against {theirs:.1f} pW"


def test_clock_pin_energy_against_batch_ngspice(characterizer_tt, leakage_results, kit, tmp_path):
    cell = "sg13g2_dfrbp_2"
    result = CellResult(cell, "tt")
    result.leakage = list(leakage_results[cell].leakage)
    characterizer_tt.pin_energies(cell, [0.1], result)
    clock = next(t for t in result.power if t.pin == "CLK" and t.related_pin is None)

    # windows of the batch deck
    item = next(i for i in spec(cell).pin_power if i.pin == "CLK")
    point = characterizer_tt.pin_power_point(cell, item, 0.1)
    windows = {m["name"]: m["stop"] - m["start"] for m in point["measure"]}
    assert windows["rise"] == pytest.approx(0.6666667e-9, rel=1e-6)
    assert windows["fall"] == pytest.approx(0.6666667e-9, rel=1e-6)

    second = batch("second_run_clk_energy.sp", kit, tmp_path)
    leakage = result.cell_leakage * 1e-12
    for edge in ("rise", "fall"):
        energy = power.supply_energy(second[f"charge_{edge}"], VDD) - leakage * windows[edge]
        assert getattr(clock, edge)[0] == pytest.approx(energy / power.FJ, rel=0.02), edge
