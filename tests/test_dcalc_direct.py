import re
from pathlib import Path

import numpy as np
import pytest

from ovlet.characterize import families
from ovlet.characterize.cells import spec
from ovlet.characterize.run import Characterizer
from ovlet.dcalc import DelayError
from ovlet.dcalc.direct import coupled_point, run_coupled
from ovlet.dcalc.neighbour import Neighbour
from ovlet.dcalc.net import Net
from ovlet.models import ecsm
from ovlet.spice.cache import Cache, point_key
from ovlet.spice.measure import FRACTIONS, MeasureError, measure_edge
from ovlet.spice.runner import Runner

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sg13g2_dfrbp_2"
LATCH = "sg13g2_dlhq_1"
SLEW = 0.0966
PS = 1e-12


def arc_of(cell, output, related):
    return next(arc for arc in spec(cell).arcs if (arc.output, arc.related) == (output, related))


CLOCK_TO_Q = arc_of(FLOP, "Q", "CLK")
GATE_TO_Q = arc_of(LATCH, "Q", "GATE")


@pytest.fixture(scope="module")
def decks(kit):
    characterizer = Characterizer(kit, "tt", runner=None)
    characterizer.setup([FLOP, LATCH])
    return characterizer


@pytest.fixture(scope="module")
def direct(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct")
    runner = Runner(kit, workers=1, cache=Cache(folder / "cache"), run_root=folder / "run")
    characterizer = Characterizer(kit, "tt", runner)
    characterizer.setup([FLOP, LATCH])
    yield characterizer, runner
    runner.close()


def top_lines(deck):
    return deck.split("\n.temp", 1)[1].splitlines()[1:]


def pwl(deck, name):
    line = next(line for line in top_lines(deck) if line.split() and line.split()[0] == name)
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return values[0::2], values[1::2]


def input_middle(point):
    """Midpoint in s of the input ramp that opens the measured event, read from the deck."""
    request = point["measure"][0]
    source = next(line.split()[0] for line in top_lines(point["deck"])
                  if line.split()[1:3] == [request["input"], "0"])
    times, volts = pwl(point["deck"], source)
    k = int(np.argmin(np.abs(np.array(times) - request["start"])))
    assert times[k] == pytest.approx(request["start"], abs=1e-16)
    assert (volts[k + 1] > volts[k]) == request["input_rising"]
    return (times[k] + times[k + 1]) / 2


def span_s(header, edge, slew):
    lower = header.pct(f"slew_lower_threshold_pct_{edge}")
    upper = header.pct(f"slew_upper_threshold_pct_{edge}")
    return slew / (header.slew_derate * (upper - lower)) * families.NS


def worst_settle(characterizer, cell, net):
    max_load = characterizer.kit.cell(cell, "tt").max_capacitance["Q"]
    load = min(net.pin + net.ground + 3 * sum(net.couplings.values()), max_load)
    return families.settle_time(load, max_load, "tt")


def table_times(cell, output, related, edge, slew, load):
    _, tables = ecsm.read(ROOT / "ecsm" / "tt" / f"{cell}.json")
    table = next(t for t in tables if (t.pin, t.related_pin, t.output_edge, t.when) == (output, related, edge, None))
    return np.array(table.times[table.index_1.index(slew), table.index_2.index(load)])


# deck text

def test_each_activity_renders_its_line(decks):
    net = Net(0.01, 0.002, {"still": 0.001, "follow": 0.002, "mirror": 0.003, "swing": 0.004,
                            "unlisted": 0.005, "idle": 0.0})
    neighbours = [Neighbour("still", 0.001, "quiet"), Neighbour("follow", 0.002, "same"),
                  Neighbour("mirror", 0.003, "opposite"), Neighbour("swing", 0.004, "ramp", "rise", 0.1, 0.05),
                  Neighbour("idle", 0.0, "same")]
    lines = top_lines(coupled_point(decks, FLOP, CLOCK_TO_Q, "rise", SLEW, net, neighbours)["deck"])
    for line in ("cground Q 0 1.2000000e-14",
                 "cstill Q nstill 1.0000000e-15", "vstill nstill 0 0",
                 "cfollow Q nfollow 2.0000000e-15", "efollow nfollow 0 Q 0 1",
                 "cmirror Q nmirror 3.0000000e-15", "emirror nmirror 0 VDD Q 1",
                 "cswing Q nswing 4.0000000e-15",
                 "cunlisted Q nunlisted 5.0000000e-15", "vunlisted nunlisted 0 0",
                 "cq_n Q_N 0 2.7000000e-14"):
        assert line in lines
    assert [line for line in lines if line.startswith("vswing nswing 0 pwl(0 0 ")][0].endswith(" 1.2)")
    assert not [line for line in lines if "idle" in line]


def test_other_outputs_take_the_given_load(decks):
    net = Net(0.01, 0.002, {"left": 0.004})
    lines = top_lines(coupled_point(decks, FLOP, CLOCK_TO_Q, "fall", SLEW, net, [], other_load=0.05)["deck"])
    assert "cq_n Q_N 0 5.0000000e-14" in lines
    lines = top_lines(coupled_point(decks, LATCH, GATE_TO_Q, "fall", SLEW, net, [], other_load=0.05)["deck"])
    assert not [line for line in lines if line.startswith("cq_n")]


@pytest.mark.parametrize("cell, arc, victim, aggressor", [(FLOP, CLOCK_TO_Q, "fall", "rise"),
                                                          (LATCH, GATE_TO_Q, "rise", "fall")])
def test_ramp_crosses_half_at_its_arrival_with_its_span(decks, cell, arc, victim, aggressor):
    arrival, slew = 0.15, 0.04
    net = Net(0.005, 0.002, {"swing": 0.003})
    point = coupled_point(decks, cell, arc, victim, SLEW, net,
                          [Neighbour("swing", 0.003, "ramp", aggressor, arrival, slew)])
    times, volts = pwl(point["deck"], "vswing")
    first, last = (0.0, 1.2) if aggressor == "rise" else (1.2, 0.0)
    assert times[0] == 0 and volts == [first, first, last]
    assert (times[1] + times[2]) / 2 == pytest.approx(input_middle(point) + arrival * families.NS, abs=1e-15)
    assert times[2] - times[1] == pytest.approx(span_s(decks.header, aggressor, slew), abs=1e-15)


def test_ramp_just_after_the_run_starts_is_kept_and_just_before_raises(decks):
    net = Net(0.005, 0.002, {"swing": 0.003})
    middle = input_middle(coupled_point(decks, FLOP, CLOCK_TO_Q, "rise", SLEW, net, []))
    limit = -(middle - span_s(decks.header, "fall", 0.04) / 2) / families.NS
    point = coupled_point(decks, FLOP, CLOCK_TO_Q, "rise", SLEW, net,
                          [Neighbour("swing", 0.003, "ramp", "fall", limit + 0.001, 0.04)])
    assert pwl(point["deck"], "vswing")[0][1] == pytest.approx(PS, abs=1e-16)
    with pytest.raises(DelayError, match="before the run begins"):
        coupled_point(decks, FLOP, CLOCK_TO_Q, "rise", SLEW, net,
                      [Neighbour("swing", 0.003, "ramp", "fall", limit - 0.001, 0.04)])


@pytest.mark.parametrize("cell, arc, edge", [(FLOP, CLOCK_TO_Q, "rise"), (LATCH, GATE_TO_Q, "fall")])
def test_late_ramp_stretches_the_window_and_an_earlier_one_does_not(decks, cell, arc, edge):
    net = Net(0.005, 0.002, {"swing": 0.003})
    quiet = coupled_point(decks, cell, arc, edge, SLEW, net, [])
    stop = quiet["measure"][0]["stop"]
    half_span = span_s(decks.header, "rise", 0.04) / 2
    limit = (stop - worst_settle(decks, cell, net) - half_span - input_middle(quiet)) / families.NS

    early = coupled_point(decks, cell, arc, edge, SLEW, net,
                          [Neighbour("swing", 0.003, "ramp", "rise", limit - 0.001, 0.04)])
    assert early["measure"][0]["stop"] == stop and early["tran"] == quiet["tran"]

    late = coupled_point(decks, cell, arc, edge, SLEW, net,
                         [Neighbour("swing", 0.003, "ramp", "rise", limit + 0.001, 0.04)])
    ramp_end = pwl(late["deck"], "vswing")[0][2]
    assert late["measure"][0]["stop"] > stop
    assert late["measure"][0]["stop"] >= ramp_end + worst_settle(decks, cell, net)
    assert late["tran"][1] >= late["measure"][0]["stop"]
    assert "window x" in late["label"]


def test_window_load_stops_at_the_output_max_capacitance(decks):
    def stop(coupling):
        net = Net(0.0, 0.0, {"left": coupling})
        return coupled_point(decks, FLOP, CLOCK_TO_Q, "rise", SLEW, net, [])["measure"][0]["stop"]

    assert stop(0.2001) == stop(0.5)
    assert stop(0.1999) < stop(0.2001)


@pytest.mark.parametrize("arc", [arc_of(FLOP, "Q", "RESET_B"), arc_of(LATCH, "Q", "D")])
def test_other_family_raises(decks, arc):
    cell = FLOP if arc.related == "RESET_B" else LATCH
    with pytest.raises(DelayError, match="family"):
        coupled_point(decks, cell, arc, arc.edges[0], SLEW, Net(0.01, 0.002), [])


def test_neighbour_the_net_does_not_have_raises(decks):
    net = Net(0.01, 0.002, {"left": 0.004, "right": 0.004})
    with pytest.raises(DelayError, match="no neighbour 'top'"):
        coupled_point(decks, FLOP, CLOCK_TO_Q, "rise", SLEW, net, [Neighbour("top", 0.004, "opposite")])


@pytest.mark.parametrize("change, message", [
    ({"edge": "rising"}, "no 'rising' output edge"),
    ({"slew": 0.0}, "must be positive"),
    ({"slew": float("nan")}, "must be positive"),
    ({"other_load": -0.001}, "zero or positive"),
    ({"neighbours": [Neighbour("left", 0.004, "same"), Neighbour("left", 0.004, "opposite")]}, "given twice"),
    ({"neighbours": [Neighbour("left", 0.005, "same")]}, "couples"),
    ({"net": Net(0.01, 0.002, {"ground": 0.004})}, "cground"),
    ({"net": Net(0.01, 0.002, {"dd": 0.004})}, "vdd"),
    ({"cell": LATCH}, "has no arc"),
])
def test_garbled_request_raises(decks, change, message):
    request = {"cell": FLOP, "edge": "rise", "slew": SLEW, "net": Net(0.01, 0.002, {"left": 0.004}),
               "neighbours": [], "other_load": None, **change}
    with pytest.raises(DelayError, match=message):
        coupled_point(decks, request["cell"], CLOCK_TO_Q, request["edge"], request["slew"], request["net"],
                      request["neighbours"], request["other_load"])


# last crossings on a drawn waveform

def drawn_edge(dip_to=0.3):
    """Input ramp 10 to 30 ps, output up by 130 ps, pushed down to dip_to V at 180 ps, back up by 280 ps."""
    time = np.arange(0, 401) * PS
    input_volts = np.interp(time, [0, 10 * PS, 30 * PS, 400 * PS], [0, 0, 1.2, 1.2])
    output_volts = np.interp(time, [0, 30 * PS, 130 * PS, 180 * PS, 280 * PS, 400 * PS],
                             [0, 0, 1.2, dip_to, 1.2, 1.2])
    return time, input_volts, output_volts


def test_drawn_dip_is_measured_at_the_last_crossings():
    time, input_volts, output_volts = drawn_edge()
    t_in, times = measure_edge(time, input_volts, output_volts, 1.2, True, True, FRACTIONS, 0.0, 400 * PS,
                               last=True)
    assert t_in == pytest.approx(20 * PS, abs=1e-16)
    expected = [(30 + 100 * f if 1.2 * f < 0.3 else 180 + 100 * (1.2 * f - 0.3) / 0.9) * PS - t_in
                for f in FRACTIONS]
    assert times == pytest.approx(expected, abs=1e-15)
    _, first = measure_edge(time, input_volts, output_volts, 1.2, True, True, FRACTIONS, 0.0, 400 * PS)
    assert first[FRACTIONS.index(0.5)] == pytest.approx(60 * PS, abs=1e-15)


def test_drawn_edge_that_does_not_settle_raises():
    time, input_volts, output_volts = drawn_edge()
    with pytest.raises(MeasureError, match="other rail"):
        measure_edge(time, input_volts, output_volts, 1.2, True, True, FRACTIONS, 0.0, 200 * PS, last=True)
    with pytest.raises(MeasureError, match="starting rail"):
        measure_edge(time, input_volts, np.maximum(output_volts, 0.13), 1.2, True, True, FRACTIONS, 0.0,
                     400 * PS, last=True)


# ngspice runs

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_quiet_net_at_a_grid_load_gives_the_table(direct, edge):
    characterizer, runner = direct
    net = Net(0.0189, 0.005)
    assert net.total == 0.0239
    point = coupled_point(characterizer, FLOP, CLOCK_TO_Q, edge, SLEW, net, [])
    times = np.array(run_coupled(characterizer, runner, [point])[0]["times"])
    moved = np.abs(times - table_times(FLOP, "Q", "CLK", edge, SLEW, 0.0239)) / 1e-3
    assert moved.max() < 0.5, f"largest move {moved.max():.4f} ps"


@pytest.mark.parametrize("cell, arc, edge", [(FLOP, CLOCK_TO_Q, "fall"), (LATCH, GATE_TO_Q, "rise")])
def test_mirror_counts_twice_and_a_follower_not_at_all(direct, cell, arc, edge):
    characterizer, runner = direct
    coupling = 0.008
    net = Net(0.006, 0.003, {"left": coupling})
    # every run gets the same load on Q_N, which moves the delay of Q
    points = [
        coupled_point(characterizer, cell, arc, edge, SLEW, net, [Neighbour("left", coupling, "opposite")],
                      other_load=0.02),
        coupled_point(characterizer, cell, arc, edge, SLEW, Net(0.006 + 2 * coupling, 0.003), [], other_load=0.02),
        coupled_point(characterizer, cell, arc, edge, SLEW, net, [Neighbour("left", coupling, "same")],
                      other_load=0.02),
        coupled_point(characterizer, cell, arc, edge, SLEW, Net(0.006, 0.003), [], other_load=0.02),
    ]
    mirrored, grounded, following, alone = (np.array(r["times"]) for r in run_coupled(characterizer, runner, points))
    assert np.abs(mirrored - grounded).max() / 1e-3 < 0.3
    assert np.abs(following - alone).max() / 1e-3 < 0.3
    assert grounded[FRACTIONS.index(0.5)] - alone[FRACTIONS.index(0.5)] > 0.001


def test_ramp_against_the_edge_is_measured_at_its_last_crossings(direct):
    characterizer, runner = direct
    coupling = 0.02
    net = Net(0.004, 0.002, {"left": coupling})
    quiet = coupled_point(characterizer, FLOP, CLOCK_TO_Q, "rise", SLEW, net, [])
    arrival = run_coupled(characterizer, runner, [quiet])[0]["times"][FRACTIONS.index(0.9)]
    point = coupled_point(characterizer, FLOP, CLOCK_TO_Q, "rise", SLEW, net,
                          [Neighbour("left", coupling, "ramp", "fall", arrival, 0.02)])

    # same run with its first crossings and its output sampled every picosecond
    first_request = dict(point["measure"][0], kind="edge", name="first")
    samples = np.arange(first_request["start"], first_request["stop"], PS)
    request = {"tran": point["tran"], "measure": point["measure"] + [first_request] + [
        {"kind": "level", "name": f"sample{k}", "node": "Q", "at": float(t)} for k, t in enumerate(samples)]}
    sampled = {**point, **request, "key": point_key(characterizer.context, point["deck"], request)}
    answer = runner.run([[sampled]])[sampled["key"]]
    last = np.array(answer["rise"]["times"]) + answer["rise"]["t_in"]
    first = np.array(answer["first"]["times"]) + answer["first"]["t_in"]
    wave = np.array([answer[f"sample{k}"]["volts"] for k in range(len(samples))])

    several = []
    for k, fraction in enumerate(FRACTIONS):
        level = fraction * characterizer.corner.vdd
        upward = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
        if len(upward) > 1:
            several.append(fraction)
            assert last[k] - first[k] > 10 * PS
        # the spline crossing may sit up to 0.6 ps off the straight line between samples
        assert samples[upward[-1]] - PS <= last[k] <= samples[upward[-1] + 1] + PS
        assert np.all(wave[samples > last[k] + PS] >= level)
    assert 0.5 in several
    assert run_coupled(characterizer, runner, [point])[0]["times"] == pytest.approx((last - answer["rise"]["t_in"])
                                                                                   / families.NS, abs=1e-9)
