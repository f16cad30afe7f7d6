import json
import re
import shutil
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ovlet.characterize import families
from ovlet.characterize.run import Characterizer
from ovlet.dcalc import DelayError, driven
from ovlet.dcalc.driven import CASES, Case, case_nets, driven_points, neighbour_ramp, run_driven
from ovlet.dcalc.net import Net
from ovlet.spice.cache import Cache
from ovlet.spice.runner import Runner

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "ecsm"
VDD = 1.2

# rounded from the Metal2 solve at minimum width and spacing over 100 um
HAND_NETS = {
    "victim": Net(0.00175, 0.00172, {"left": 0.01235, "right": 0.01235}),
    "neighbour": Net(0.00381, 0.00172, {"line": 0.01235, "right": 0.00142}),
}


def case(label):
    return next(item for item in CASES if item.label == label)


@pytest.fixture(scope="module")
def characterizer(kit):
    characterizer = Characterizer(kit, "tt", runner=None)
    characterizer.setup([driven.FLOP, driven.LATCH, driven.CLOCK_GATE])
    return characterizer


@pytest.fixture(scope="module")
def nets():
    return case_nets(MODELS)


def top_lines(deck):
    return deck.split("\n.temp", 1)[1].splitlines()[1:]


def wave(deck, name):
    line = next(line for line in top_lines(deck) if line.split() and line.split()[0] == name)
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def rising_middles(times, volts):
    """Times at which a PWL source rises through half the supply."""
    found = []
    for k in range(len(times) - 1):
        if volts[k] < VDD / 2 <= volts[k + 1]:
            found.append(times[k] + (VDD / 2 - volts[k]) * (times[k + 1] - times[k]) / (volts[k + 1] - volts[k]))
    return found


def falling_middles(times, volts):
    return rising_middles(times, VDD - np.asarray(volts))


def stored(deck, at):
    """Values held by the victim and the neighbour at a time, from the deck's sources alone."""
    level = {name: wave(deck, name) for name in ("vd", "vd2")}

    def high(name, t):
        return int(np.interp(t, *level[name]) > VDD / 2)

    clock = rising_middles(*wave(deck, "vclk"))
    latch = any(line.startswith("vgate ") for line in top_lines(deck))
    opens = rising_middles(*wave(deck, "vgate")) if latch else clock
    victim = neighbour = 0
    for t in clock:
        if t < at:
            victim = high("vd", t)
    for t in opens:
        if t < at:
            neighbour = high("vd2", t)
    # the clock gate is enabled throughout, so GCLK follows CLK2
    if any(line.startswith("vclk2 ") for line in top_lines(deck)):
        level["vclk2"] = wave(deck, "vclk2")
        neighbour = high("vclk2", at)
    return victim, neighbour


# case list

def test_twenty_two_cases_with_their_own_labels():
    labels = [item.label for item in CASES]
    assert len(CASES) == 22
    assert len(set(labels)) == 22
    assert sum(item.edge == "rise" for item in CASES) == 11
    assert sum(item.neighbour == driven.FLOP for item in CASES) == 8
    assert sum(item.neighbour == driven.LATCH for item in CASES) == 6
    assert sum(item.neighbour == driven.CLOCK_GATE for item in CASES) == 8
    assert sum(item.extra == driven.HEAVY_PF for item in CASES) == 4
    gates = [item for item in CASES if item.neighbour == driven.CLOCK_GATE]
    assert {(item.edge, item.activity, item.offset) for item in gates} == {
        (edge, activity, offset) for edge in ("rise", "fall") for activity in ("same", "opposite")
        for offset in driven.CLOCK_GATE_OFFSETS_NS}
    assert all(offset > 0 for offset in driven.CLOCK_GATE_OFFSETS_NS)
    assert {(item.input, item.output) for item in gates} == {("CLK", "GCLK")}


def test_neighbour_edge_follows_the_activity():
    assert case("rise flop opposite light").neighbour_edge == "fall"
    assert case("fall flop opposite heavy").neighbour_edge == "rise"
    assert case("rise flop same heavy").neighbour_edge == "rise"
    assert case("fall flop same light").neighbour_edge == "fall"
    assert case("fall latch -0.1 ns").neighbour_edge == "rise"
    assert case("rise clock gate opposite +0.1 ns").neighbour_edge == "fall"
    assert case("rise clock gate same +0.2 ns").neighbour_edge == "rise"
    assert case("fall clock gate opposite +0.2 ns").neighbour_edge == "rise"
    assert case("fall clock gate same +0.1 ns").neighbour_edge == "fall"


# schedule

@pytest.mark.parametrize("label", [item.label for item in CASES])
def test_each_cell_leaves_the_state_the_case_needs(characterizer, label):
    item = case(label)
    point = driven_points(characterizer, [item], HAND_NETS)[0]
    start, stop = point["measure"][0]["start"], point["measure"][0]["stop"]
    clock = [t for t in rising_middles(*wave(point["deck"], "vclk")) if start <= t <= stop]
    assert len(clock) == 1
    before, after = stored(point["deck"], start), stored(point["deck"], stop)
    assert (before[0], after[0]) == ((0, 1) if item.edge == "rise" else (1, 0))
    if item.activity == "opposite":
        assert (before[1], after[1]) == (1 - before[0], 1 - after[0])
    else:
        assert (before[1], after[1]) == (before[0], after[0])


@pytest.mark.parametrize("label", ["rise latch -0.1 ns", "fall latch +0.1 ns"])
def test_gate_opens_at_its_offset_inside_the_window(characterizer, label):
    item = case(label)
    point = driven_points(characterizer, [item], HAND_NETS)[0]
    start, stop = point["measure"][0]["start"], point["measure"][0]["stop"]
    clock = [t for t in rising_middles(*wave(point["deck"], "vclk")) if start <= t <= stop]
    gate = [t for t in rising_middles(*wave(point["deck"], "vgate")) if start <= t <= stop]
    assert len(clock) == len(gate) == 1
    assert (gate[0] - clock[0]) / families.NS == pytest.approx(item.offset, abs=1e-9)
    ramp = families.ramp_time(driven.SLEW_NS, characterizer.header, True)
    assert start == pytest.approx(min(gate[0], clock[0]) - ramp / 2, abs=1e-15)


@pytest.mark.parametrize("label", [item.label for item in CASES if item.neighbour == driven.CLOCK_GATE])
def test_clock_gate_clock_moves_once_at_its_offset(characterizer, label):
    item = case(label)
    point = driven_points(characterizer, [item], HAND_NETS)[0]
    deck = point["deck"]
    start, stop = point["measure"][0]["start"], point["measure"][0]["stop"]
    times, volts = wave(deck, "vclk2")
    clock = [t for t in rising_middles(*wave(deck, "vclk")) if start <= t <= stop]
    rises = [t for t in rising_middles(times, volts) if start <= t <= stop]
    falls = [t for t in falling_middles(times, volts) if start <= t <= stop]
    moving, still = (rises, falls) if item.neighbour_edge == "rise" else (falls, rises)
    assert len(clock) == 1 and len(moving) == 1 and still == []
    assert (moving[0] - clock[0]) / families.NS == pytest.approx(item.offset, abs=1e-9)
    before = np.interp(start, times, volts)
    assert before == (0.0 if item.neighbour_edge == "rise" else VDD)
    assert np.interp(stop, times, volts) == VDD - before
    assert times[-1] < stop
    ramp = families.ramp_time(driven.SLEW_NS, characterizer.header, True)
    assert start == pytest.approx(clock[0] - ramp / 2, abs=1e-15)


def test_clock_gate_is_enabled_and_clocked_on_its_own(characterizer):
    deck = driven_points(characterizer, [case("rise clock gate same +0.1 ns")], HAND_NETS)[0]["deck"]
    assert "x2 nleft CLK2 VDD VDD VSS sg13g2_lgcp_1" in top_lines(deck)
    assert "x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2" in top_lines(deck)
    assert ".subckt sg13g2_lgcp_1 " in deck
    assert not [line for line in top_lines(deck) if line.startswith("cq_n2")]
    assert not [line for line in top_lines(deck) if line.startswith("vgate ")]


def test_window_settles_the_slower_net(characterizer, kit):
    ramp = families.ramp_time(driven.SLEW_NS, characterizer.header, True)
    victim, neighbour = HAND_NETS["victim"], HAND_NETS["neighbour"]
    most = kit.cell(driven.FLOP, "tt").max_capacitance["Q"]
    victim_settle = families.settle_time(victim.total + 2 * sum(victim.couplings.values()), most, "tt")
    windows = {}
    for label in ("rise flop opposite light", "rise flop opposite heavy"):
        item = case(label)
        neighbour_settle = families.settle_time(
            neighbour.total + item.extra + 2 * sum(neighbour.couplings.values()), most, "tt")
        point = driven_points(characterizer, [item], HAND_NETS)[0]
        request = point["measure"][0]
        windows[label] = (request["stop"] - request["start"] - ramp, victim_settle, neighbour_settle)
    light, heavy = windows["rise flop opposite light"], windows["rise flop opposite heavy"]
    assert light[1] > light[2] and light[0] == pytest.approx(light[1], rel=1e-9)
    assert heavy[2] > heavy[1] and heavy[0] == pytest.approx(heavy[2], rel=1e-9)


def test_every_other_output_carries_its_own_net(characterizer):
    deck = driven_points(characterizer, [case("fall flop same heavy")], HAND_NETS)[0]["deck"]
    caps = {line.split()[0]: float(line.split()[3]) for line in top_lines(deck) if line.startswith("c")}
    assert caps["cq_n"] == pytest.approx(HAND_NETS["victim"].total * families.PF, rel=1e-6)
    assert caps["cq_n2"] == pytest.approx((HAND_NETS["neighbour"].total + 0.1) * families.PF, rel=1e-6)
    assert caps["cleftground"] == pytest.approx((0.00381 + 0.00172 + 0.1) * families.PF, rel=1e-6)
    latch = driven_points(characterizer, [case("fall latch +0 ns")], HAND_NETS)[0]["deck"]
    assert "cq_n2" not in latch and "x2 nleft D2 GATE VDD VSS sg13g2_dlhq_1" in latch


# model ramp

def hand_lookup(cell, related, edge, load, output="Q"):
    """50 % crossing and 20-80 % slew by straight interpolation in load at the grid slew."""
    record = json.loads((MODELS / "tt" / f"{cell}.json").read_text())
    table = next(t for t in record["tables"]
                 if (t["pin"], t["related_pin"], t["output_edge"]) == (output, related, edge) and not t.get("when"))
    row = np.array(table["times"][table["index_1"].index(driven.SLEW_NS)])
    loads = table["index_2"]
    j = int(np.searchsorted(loads, load)) - 1
    share = (load - loads[j]) / (loads[j + 1] - loads[j])
    times = row[j] + share * (row[j + 1] - row[j])
    return times[5], times[8] - times[2]


@pytest.mark.parametrize("label, cell, related, edge, output", [
    ("rise flop opposite heavy", driven.FLOP, "CLK", "fall", "Q"),
    ("fall latch -0.1 ns", driven.LATCH, "GATE", "rise", "Q"),
    ("rise clock gate same +0.2 ns", driven.CLOCK_GATE, "CLK", "rise", "GCLK"),
    ("rise clock gate opposite +0.1 ns", driven.CLOCK_GATE, "CLK", "fall", "GCLK"),
])
def test_ramp_is_read_at_the_neighbour_load(characterizer, label, cell, related, edge, output):
    item = case(label)
    load = HAND_NETS["neighbour"].total + item.extra
    ramp = neighbour_ramp(item, MODELS, characterizer.header, HAND_NETS)
    delay, slew = hand_lookup(cell, related, edge, load, output)
    assert (ramp.edge, ramp.coupling) == (edge, 0.01235)
    assert ramp.arrival == pytest.approx(delay + item.offset, abs=1e-9)
    assert ramp.slew == pytest.approx(slew, abs=1e-9)

    # a doubled load or the other edge would have been caught
    other = "rise" if edge == "fall" else "fall"
    for wrong in (hand_lookup(cell, related, edge, 2 * load, output), hand_lookup(cell, related, other, load, output)):
        assert abs(wrong[0] + item.offset - ramp.arrival) > 1e-3 or abs(wrong[1] - ramp.slew) > 1e-3


# refusals

def test_missing_model_file_raises(characterizer, tmp_path):
    with pytest.raises(DelayError, match="no model of sg13g2_dlhq_1"):
        neighbour_ramp(case("rise latch +0 ns"), tmp_path, characterizer.header, HAND_NETS)
    with pytest.raises(DelayError, match="no model of sg13g2_dfrbp_2"):
        case_nets(tmp_path)


def test_garbled_model_file_raises(characterizer, tmp_path):
    (tmp_path / "tt").mkdir()
    shutil.copy(MODELS / "tt" / "sg13g2_dfrbp_2.json", tmp_path / "tt")
    path = tmp_path / "tt" / "sg13g2_dfrbp_2.json"
    path.write_text(path.read_text()[:5000])
    with pytest.raises(DelayError, match="cannot be read"):
        neighbour_ramp(case("rise flop same light"), tmp_path, characterizer.header, HAND_NETS)


def test_unknown_case_raises(characterizer):
    with pytest.raises(DelayError, match="no neighbour cell"):
        Case("odd", "rise", "sg13g2_dfrbpq_1", "opposite")
    with pytest.raises(DelayError, match="rises or falls"):
        Case("odd", "high", driven.FLOP, "opposite")
    with pytest.raises(DelayError, match="only moves opposite"):
        Case("odd", "rise", driven.LATCH, "same")
    with pytest.raises(DelayError, match="no offset"):
        Case("odd", "rise", driven.FLOP, "same", offset=0.1)
    with pytest.raises(DelayError, match="must lag"):
        Case("odd", "rise", driven.CLOCK_GATE, "same", offset=0.0)
    with pytest.raises(DelayError, match="must lag"):
        Case("odd", "rise", driven.CLOCK_GATE, "opposite", offset=-1e-9)
    assert Case("odd", "rise", driven.CLOCK_GATE, "same", offset=1e-9).output == "GCLK"
    stray = replace(case("rise flop opposite heavy"), extra=0.05)
    with pytest.raises(DelayError, match="unknown case"):
        neighbour_ramp(stray, MODELS, characterizer.header, HAND_NETS)
    with pytest.raises(DelayError, match="unknown case"):
        driven_points(characterizer, [stray], HAND_NETS)


# direct run

def test_opposite_light_neighbour_falls_near_its_ramp(kit, nets, tmp_path):
    runner = Runner(kit, workers=1, cache=Cache(tmp_path), run_root=tmp_path / "run")
    characterizer = Characterizer(kit, "tt", runner)
    characterizer.setup([driven.FLOP, driven.LATCH])
    item = case("rise flop opposite light")
    try:
        started = time.time()
        found = run_driven(characterizer, runner, [item], nets=nets)[0]
        seconds = time.time() - started
    finally:
        runner.close()
    ramp = neighbour_ramp(item, MODELS, characterizer.header, nets)
    victim, neighbour = np.array(found["victim"]["times"]), np.array(found["neighbour"]["times"])
    assert found["neighbour"]["edge"] == "fall" == ramp.edge
    assert np.all(np.diff(victim) >= 0) and np.all(np.diff(neighbour) >= 0)
    miss = (neighbour[5] - ramp.arrival) / ramp.arrival
    print(f"neighbour 50 % at {neighbour[5]:.4f} ns, ramp {ramp.arrival:.4f} ns, {100 * miss:+.2f} %, "
          f"run {seconds:.1f} s")
    assert abs(miss) < 0.2
    assert victim[5] > 0
