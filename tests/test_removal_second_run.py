import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, require

pytestmark = pytest.mark.spice

VDD = 1.2
FIRST_SLEW_NS = 0.0186
# a straight ramp spans its 20-80 % slew over 0.6 of the swing
SPAN = 0.6
BEGIN_NS = 0.5
SETTLE_NS = 1.5
# share of the swing that Q may move from 0, and its band at the end
LIMIT = 0.10
REACH_NS = 0.020
WIDEST_NS = 0.640
RESOLUTION_NS = 0.00025
AGREEMENT_NS = 0.002


def committed_removal():
    record = json.loads((ROOT / "ecsm" / "tt" / "sg13g2_dfrbpq_1.json").read_text())
    for table in record["constraints"]:
        if (table["pin"], table["timing_type"], table["edge"]) == ("RESET_B", "removal_rising", "rise"):
            assert table["index_1"][0] == table["index_2"][0] == FIRST_SLEW_NS
            return table["values"][0][0]
    raise AssertionError("no removal of RESET_B rising in the committed file")


def run(separation_ns, kit, folder, reset_slew_ns=FIRST_SLEW_NS, clock_slew_ns=FIRST_SLEW_NS):
    """Measurements of the deck with RESET_B crossing 50 % the separation after CLK, from plain batch ngspice."""
    require("ngspice")
    reset_ramp, clock_ramp = reset_slew_ns / SPAN, clock_slew_ns / SPAN

    # the earlier ramp starts at BEGIN_NS
    clock_middle = BEGIN_NS + max(clock_ramp / 2, reset_ramp / 2 - separation_ns)
    reset_middle = clock_middle + separation_ns
    stop = max(clock_middle + clock_ramp / 2, reset_middle + reset_ramp / 2) + SETTLE_NS

    text = (CASES / "second_run_removal.sp").read_text().format(
        separation_ps=f"{1e3 * separation_ns:.3f}",
        clock_start=f"{clock_middle - clock_ramp / 2:.6f}", clock_end=f"{clock_middle + clock_ramp / 2:.6f}",
        reset_start=f"{reset_middle - reset_ramp / 2:.6f}", reset_end=f"{reset_middle + reset_ramp / 2:.6f}",
        stop=f"{stop:.6f}", finish=f"{stop + 0.010:.6f}")
    shutil.copyfile(kit.path("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / "removal.sp").write_text(text)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.root.parent), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "removal.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}
    missing = {"clk_rise", "reset_rise", "q_most", "q_least", "q_end"} - values.keys()
    assert not missing, f"no {sorted(missing)} measured\n{done.stdout[-2000:]}"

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


def bracket(value, trail, judge):
    """Failing and passing separations 20 ps either side of value, doubled outward while the outcome is wrong."""
    below = above = REACH_NS
    passing = failing = None
    while judge(value - below, trail):
        passing = value - below
        below *= 2
        assert below <= WIDEST_NS, f"RESET_B released {1e3 * WIDEST_NS:.0f} ps before the table still passes"
    failing = value - below
    if passing is None:
        while not judge(value + above, trail):
            failing = value + above
            above *= 2
            assert above <= WIDEST_NS, f"RESET_B released {1e3 * WIDEST_NS:.0f} ps after the table still fails"
        passing = value + above
    return failing, passing, below, above


def halve(failing, passing, trail, judge):
    while passing - failing > RESOLUTION_NS:
        middle = (passing + failing) / 2
        if judge(middle, trail):
            passing = middle
        else:
            failing = middle
    return failing, passing


def judge_with(kit, folder, **slews):
    def judge(separation_ns, trail):
        kept = passes(run(separation_ns, kit, folder, **slews))
        trail.append(f"{1e3 * separation_ns:.3f} {'pass' if kept else 'fail'}")
        return kept

    return judge


def test_reset_removal_against_a_second_run(kit, tmp_path):
    value = committed_removal()
    judge = judge_with(kit, tmp_path)
    trail = []

    # bracket the second run's own limit around the table, then halve it
    failing, passing, below, above = bracket(value, trail, judge)
    failing, passing = halve(failing, passing, trail, judge)

    widened = ""
    if below > REACH_NS:
        widened = f", the failing end was widened to {1e3 * below:.0f} ps below the committed value"
    if above > REACH_NS:
        widened = f", the passing end was widened to {1e3 * above:.0f} ps above the committed value"
    if widened:
        widened += f" because the limit lies more than {1e3 * REACH_NS:.0f} ps from it"
    assert abs(value - passing) <= AGREEMENT_NS, (
        f"committed {1e3 * value:.2f} ps, second run's limit {1e3 * passing:.2f} ps "
        f"(fails at {1e3 * failing:.2f} ps){widened}; runs in ps: {', '.join(trail)}")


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
