import json

import pytest

from conftest import ROOT
from second_run import AGREEMENT_NS, agreement, batch, limit_near

pytestmark = pytest.mark.spice

VDD = 1.2
FIRST_SLEW_NS = 0.0186
# a straight ramp spans its 20-80 % slew over 0.6 of the swing
SPAN = 0.6
BEGIN_NS = 0.5
SETTLE_NS = 1.5
# share of the swing that Q may move from 0, and its band at the end
LIMIT = 0.10


def committed_removal():
    record = json.loads((ROOT / "ecsm" / "tt" / "sg13g2_dfrbpq_1.json").read_text())
    for table in record["constraints"]:
        if (table["pin"], table["timing_type"], table["edge"]) == ("RESET_B", "removal_rising", "rise"):
            assert table["index_1"][0] == table["index_2"][0] == FIRST_SLEW_NS
            return table["values"][0][0]
    raise AssertionError("no removal of RESET_B rising in the committed file")


def run(separation_ns, kit, folder, reset_slew_ns=FIRST_SLEW_NS, clock_slew_ns=FIRST_SLEW_NS):
    """Measurements of the deck with RESET_B crossing 50 % the separation after CLK, from plain batch ngspice."""
    reset_ramp, clock_ramp = reset_slew_ns / SPAN, clock_slew_ns / SPAN

    # the earlier ramp starts at BEGIN_NS
    clock_middle = BEGIN_NS + max(clock_ramp / 2, reset_ramp / 2 - separation_ns)
    reset_middle = clock_middle + separation_ns
    stop = max(clock_middle + clock_ramp / 2, reset_middle + reset_ramp / 2) + SETTLE_NS

    values = batch("second_run_removal.sp", {
        "separation_ps": f"{1e3 * separation_ns:.3f}",
        "clock_start": f"{clock_middle - clock_ramp / 2:.6f}", "clock_end": f"{clock_middle + clock_ramp / 2:.6f}",
        "reset_start": f"{reset_middle - reset_ramp / 2:.6f}", "reset_end": f"{reset_middle + reset_ramp / 2:.6f}",
        "stop": f"{stop:.6f}", "finish": f"{stop + 0.010:.6f}"}, kit, folder)
    missing = {"clk_rise", "reset_rise", "q_most", "q_least", "q_end"} - values.keys()
    assert not missing, f"no {sorted(missing)} measured"

    # edges placed as asked
    placed = 1e9 * (values["reset_rise"] - values["clk_rise"])
    assert abs(placed - separation_ns) < 1e-4, (placed, separation_ns)
    return values


def passes(values):
    """Q keeps its 0: it never moves LIMIT of the swing away and ends within LIMIT of the rail."""
    if not {"q_most", "q_least", "q_end"} <= values.keys():
        return False
    excursion = max(values["q_most"], -values["q_least"]) / VDD
    return excursion < LIMIT and abs(values["q_end"]) / VDD < LIMIT


def test_reset_removal_against_a_second_run(kit, tmp_path):
    value = committed_removal()
    failing, passing, trail, widened = limit_near(value, lambda x: passes(run(x, kit, tmp_path)))
    assert abs(value - passing) <= AGREEMENT_NS, agreement(value, failing, passing, trail, widened)


def test_the_pass_rule_at_its_edges():
    kept = {"q_most": 0.0, "q_least": 0.0, "q_end": 0.0}
    just_inside, just_outside = 0.099 * VDD, 0.101 * VDD
    assert passes(kept)

    # excursion either way from 0
    assert passes({**kept, "q_most": just_inside})
    assert not passes({**kept, "q_most": just_outside})
    assert passes({**kept, "q_least": -just_inside})
    assert not passes({**kept, "q_least": -just_outside})

    # level at the end alone
    assert passes({**kept, "q_end": just_inside})
    assert not passes({**kept, "q_end": just_outside})
    assert not passes({**kept, "q_end": -just_outside})

    for name in kept:
        assert not passes({key: level for key, level in kept.items() if key != name})
