import math
from dataclasses import dataclass
from pathlib import Path

from ovlet.characterize import families
from ovlet.characterize.cells import spec
from ovlet.characterize.run import pwl_source
from ovlet.dcalc import DelayError
from ovlet.dcalc.calculator import Thresholds
from ovlet.dcalc.neighbour import EDGES, Neighbour
from ovlet.dcalc.net import AF_PER_UM_TO_PF, Net, Wire, line_capacitance, wire_net
from ovlet.models import default_models, ecsm
from ovlet.models.ecsm import GridError
from ovlet.spice.cache import point_key
from ovlet.spice.deck import number, render

CORNER = "tt"
VICTIM = "sg13g2_dfrbp_2"
FLOP = "sg13g2_dfrbp_2"
LATCH = "sg13g2_dlhq_1"
CLOCK_GATE = "sg13g2_lgcp_1"
OUTPUT = "Q"
INPUTS = {FLOP: "CLK", LATCH: "GATE", CLOCK_GATE: "CLK"}
OUTPUTS = {FLOP: "Q", LATCH: "Q", CLOCK_GATE: "GCLK"}
RECEIVER = (FLOP, "D")
SLEW_NS = 0.0966
WIRE = Wire("Metal2", 100.0)
HEAVY_PF = 0.1
GATE_OFFSETS_NS = (-0.1, 0.0, 0.1)
# the clock gate's own clock lags the victim's, so that its fast edge lands
# before and during the victim's edge
CLOCK_GATE_OFFSETS_NS = (0.1, 0.2)

DECK = "coupled_two_cells"
GAP = 0.3 * families.NS
# the window is sized for each net's ground, pin and extra load and this many times its couplings
WORST_MILLER = 3.0

# nodes of the neighbour cell, by port; unlisted ports share the victim's nodes
NEIGHBOUR_NODES = {
    FLOP: {"Q": "nleft", "Q_N": "Q_N2", "D": "D2"},
    LATCH: {"Q": "nleft", "D": "D2"},
    CLOCK_GATE: {"GCLK": "nleft", "CLK": "CLK2", "GATE": "VDD"},
}


@dataclass(frozen=True)
class Case:
    """The victim's output edge beside a left line driven by a second cell.

    extra is ground capacitance on the neighbour net in pF beyond its wire
    and pin, and offset the neighbour input's 50 % crossing after the
    victim's CLK 50 % crossing in ns.
    """

    label: str
    edge: str
    neighbour: str
    activity: str
    extra: float = 0.0
    offset: float = 0.0

    def __post_init__(self):
        if self.edge not in EDGES:
            raise DelayError(f"case {self.label}: the victim rises or falls, not {self.edge!r}")
        if self.neighbour not in INPUTS:
            raise DelayError(f"case {self.label}: no neighbour cell {self.neighbour!r}, only "
                             f"{', '.join(INPUTS)}")
        if self.activity not in ("same", "opposite"):
            raise DelayError(f"case {self.label}: the neighbour moves the same way or the opposite way, "
                             f"not {self.activity!r}")
        if self.neighbour == LATCH and self.activity != "opposite":
            raise DelayError(f"case {self.label}: the latch neighbour only moves opposite to the victim")
        if self.neighbour == CLOCK_GATE and self.offset <= 0:
            raise DelayError(f"case {self.label}: the clock gate's clock must lag the victim's")
        if self.neighbour == FLOP and self.offset != 0:
            raise DelayError(f"case {self.label}: the flop neighbour shares the victim's CLK, so it has no offset")
        if not (math.isfinite(self.extra) and self.extra >= 0):
            raise DelayError(f"case {self.label}: extra load {self.extra} pF must be zero or positive")
        if not math.isfinite(self.offset):
            raise DelayError(f"case {self.label}: offset {self.offset} ns must be finite")

    @property
    def neighbour_edge(self):
        if self.activity == "same":
            return self.edge
        return "fall" if self.edge == "rise" else "rise"

    @property
    def input(self):
        return INPUTS[self.neighbour]

    @property
    def output(self):
        return OUTPUTS[self.neighbour]


def _cases():
    cases = []
    for edge in EDGES:
        for activity in ("opposite", "same"):
            for weight, extra in (("light", 0.0), ("heavy", HEAVY_PF)):
                cases.append(Case(f"{edge} flop {activity} {weight}", edge, FLOP, activity, extra))
        for offset in GATE_OFFSETS_NS:
            cases.append(Case(f"{edge} latch {offset:+g} ns", edge, LATCH, "opposite", offset=offset))
        for activity in ("opposite", "same"):
            for offset in CLOCK_GATE_OFFSETS_NS:
                cases.append(Case(f"{edge} clock gate {activity} {offset:+g} ns", edge, CLOCK_GATE, activity,
                                  offset=offset))
    return tuple(cases)


CASES = _cases()


def _model(models_dir, cell):
    path = Path(models_dir) / CORNER / f"{cell}.json"
    if not path.is_file():
        raise DelayError(f"no model of {cell} at {CORNER} in {models_dir}")
    try:
        return ecsm.read(path)
    except (ValueError, KeyError, TypeError, GridError) as error:
        raise DelayError(f"the model {path} cannot be read ({error})") from None


def receiving_pin(models_dir):
    """Capacitance of the receiving pin in pF, the mean of its rise and fall values."""
    record, _ = _model(models_dir, RECEIVER[0])
    try:
        values = record["pin_capacitance"][RECEIVER[1]]
        return (float(values["rise"]) + float(values["fall"])) / 2
    except (KeyError, TypeError, ValueError):
        raise DelayError(f"the model of {RECEIVER[0]} gives no capacitance of pin {RECEIVER[1]}") from None


def case_nets(models_dir):
    """The victim's net and the left line's own net, from one cross-section at minimum width and spacing.

    The left line's couplings are named line (the victim) and right.
    """
    pin = receiving_pin(models_dir)
    victim = wire_net(WIRE, pin)
    _, result = line_capacitance(WIRE.layer, WIRE.width, WIRE.spacing)
    per_length = {"ground": result.ground("left"), "line": result.coupling("left", "line"),
                  "right": result.coupling("left", "right")}
    scale = WIRE.length * AF_PER_UM_TO_PF
    neighbour = Net(per_length["ground"] * scale, pin,
                    {"line": per_length["line"] * scale, "right": per_length["right"] * scale},
                    per_length=per_length, title=f"left line of {victim.title}")
    return {"victim": victim, "neighbour": neighbour}


def neighbour_load(case, nets):
    """Quiet total of the neighbour net in pF, the load its own table is read at."""
    return nets["neighbour"].total + case.extra


def _check(case):
    if case not in CASES:
        raise DelayError(f"unknown case {case!r}")


def _table(tables, cell, related, edge, output=OUTPUT):
    found = [table for table in tables
             if (table.pin, table.related_pin, table.output_edge, table.when) == (output, related, edge, None)]
    if len(found) != 1:
        raise DelayError(f"the model of {cell} has {len(found)} tables of {related}->{output} {edge}")
    return found[0]


def neighbour_ramp(case, models_dir, header, nets):
    """The left line as a straight ramp, from the neighbour cell's table at its own quiet load."""
    _check(case)
    _, tables = _model(models_dir, case.neighbour)
    edge = case.neighbour_edge
    table = _table(tables, case.neighbour, case.input, edge, case.output)
    thresholds = Thresholds.from_header(header, edge)
    load = neighbour_load(case, nets)
    try:
        delay = table.delay(SLEW_NS, load, thresholds.middle)
        slew = table.slew(SLEW_NS, load, thresholds.lower, thresholds.upper, thresholds.derate)
    except GridError as error:
        raise DelayError(f"{case.label}: the neighbour's load {load:g} pF is off its table ({error})") from None
    return Neighbour("left", nets["victim"].couplings["left"], "ramp", edge, delay + case.offset, slew)


def _wave(first, moves):
    """(time, share of vdd) pairs from a first level and straight moves of (start, end, level)."""
    points = [(0.0, first)]
    level = first
    for start, end, target in moves:
        points += [(start, level), (end, target)]
        level = target
    return points


def _source(pin, points, vdd):
    return pwl_source(pin, [x for time, share in points for x in (time, share * vdd)])


def _settle(kit, cell, load, couplings):
    max_load = kit.cell(cell, CORNER).max_capacitance[OUTPUTS.get(cell, OUTPUT)]
    worst = min(load + (WORST_MILLER - 1) * couplings, max_load)
    return families.settle_time(worst, max_load, CORNER)


def schedule(case, header, settle):
    """Times in s of every source move, the measured window and the run's end.

    An early clock edge (rise0, with a gate pulse for the latch) puts the
    neighbour in the state it must leave at the measured edge. CLK rise1
    stores 1 in the victim and rise2 stores 0.
    """
    fast = families.ramp_time(families.FAST_SLEW_NS, header, True)
    ramp = families.ramp_time(SLEW_NS, header, True)
    line = families.Timeline()
    line.mark("release", fast)
    line.mark("rise0", fast, gap=GAP)
    line.wait(settle)
    line.mark("fall0", fast)
    line.mark("data1", fast, gap=GAP)
    line.mark("rise1", ramp, gap=GAP)
    line.wait(settle)
    line.mark("fall1", fast)
    line.mark("data2", fast, gap=GAP)
    line.mark("rise2", ramp, gap=GAP)
    line.wait(settle)
    times = dict(line.values)
    for index in (1, 2):
        times[f"gate{index}"] = times[f"rise{index}"] + case.offset * families.NS
        times[f"gate{index}_end"] = times[f"gate{index}"] + ramp
    measured = 1 if case.edge == "rise" else 2
    start = times[f"rise{measured}"]
    if case.neighbour in (LATCH, CLOCK_GATE):
        start = min(start, times[f"gate{measured}"])
    stop = times["fall1"] if measured == 1 else line.now
    return times, start, stop


def sources(case, at, vdd):
    """PWL sources of the reset, the clock, both data pins and the latch's gate."""
    clock = _wave(0, [(at["rise0"], at["rise0_end"], 1), (at["fall0"], at["fall0_end"], 0),
                      (at["rise1"], at["rise1_end"], 1), (at["fall1"], at["fall1_end"], 0),
                      (at["rise2"], at["rise2_end"], 1)])
    data = _wave(0, [(at["data1"], at["data1_end"], 1), (at["data2"], at["data2_end"], 0)])
    # the opposite neighbour holds 1 from rise0 and takes 0 at rise1 and 1 at rise2
    first = 1 if case.activity == "opposite" else 0
    other = _wave(first, [(at["data1"], at["data1_end"], 1 - first), (at["data2"], at["data2_end"], first)])
    lines = [_source("RESET_B", _wave(0, [(at["release"], at["release_end"], 1)]), vdd),
             _source("CLK", clock, vdd), _source("D", data, vdd), _source("D2", other, vdd)]
    if case.neighbour == LATCH:
        gate = _wave(0, [(at["rise0"], at["rise0_end"], 1), (at["fall0"], at["fall0_end"], 0),
                         (at["gate1"], at["gate1_end"], 1), (at["fall1"], at["fall1_end"], 0),
                         (at["gate2"], at["gate2_end"], 1)])
        lines.append(_source("GATE", gate, vdd))
    if case.neighbour == CLOCK_GATE:
        # the gate is enabled throughout, so GCLK follows CLK2, which is moved only around the measured edge
        measured = 1 if case.edge == "rise" else 2
        moves = []
        if case.neighbour_edge == "fall":
            moves.append((at[f"data{measured}"], at[f"data{measured}_end"], 1))
        moves.append((at[f"gate{measured}"], at[f"gate{measured}_end"], 1 if case.neighbour_edge == "rise" else 0))
        lines.append(_source("CLK2", _wave(0, moves), vdd))
    return "\n".join(lines)


def driven_point(characterizer, case, nets):
    _check(case)
    if characterizer.corner_name != CORNER:
        raise DelayError(f"the cases run at {CORNER}, not {characterizer.corner_name}")
    kit = characterizer.kit
    header = characterizer.header
    victim = nets["victim"]
    neighbour = nets["neighbour"]
    if set(victim.couplings) != {"left", "right"} or set(neighbour.couplings) != {"line", "right"}:
        raise DelayError("the victim net couples to left and right, the neighbour net to line and right")

    # window
    loaded = neighbour_load(case, nets)
    settle = max(_settle(kit, VICTIM, victim.total, sum(victim.couplings.values())),
                 _settle(kit, case.neighbour, loaded, sum(neighbour.couplings.values())))
    settle += max(case.offset, 0.0) * families.NS
    times, start, stop = schedule(case, header, settle)

    # deck
    common = characterizer._common(VICTIM)
    if case.neighbour != VICTIM:
        common["netlist"] += "\n" + characterizer._common(case.neighbour)["netlist"]
    ports, _ = kit.netlist(case.neighbour)
    nodes = NEIGHBOUR_NODES[case.neighbour]
    neighbour_ports = " ".join(nodes.get(port, port) for port in ports)
    other_loads = "".join(f"\nc{other.lower()} {other} 0 {number(victim.total * families.PF)}"
                          for other in spec(VICTIM).outputs if other != OUTPUT)
    other_loads += "".join(f"\nc{nodes[other].lower()} {nodes[other]} 0 {number(loaded * families.PF)}"
                           for other in spec(case.neighbour).outputs if other != case.output)
    deck = render(DECK, {
        **common,
        "sources": sources(case, times, characterizer.corner.vdd),
        "neighbour": case.neighbour,
        "neighbour_ports": neighbour_ports,
        "output": OUTPUT,
        "ground": (victim.ground + victim.pin) * families.PF,
        "coupling_left": victim.couplings["left"] * families.PF,
        "coupling_right": victim.couplings["right"] * families.PF,
        "neighbour_ground": (neighbour.ground + neighbour.pin + case.extra) * families.PF,
        "neighbour_right": neighbour.couplings["right"] * families.PF,
        "other_loads": other_loads,
    })

    # request
    rising = case.edge == "rise"
    measured = [("victim", OUTPUT, rising), ("neighbour", nodes[case.output], case.neighbour_edge == "rise")]
    tmax = min(families.tmax("flop_clock"), families.tmax(spec(case.neighbour).arcs[0].family))
    request = {
        "tran": [tmax, stop, tmax],
        "measure": [{"kind": "coupled_edge", "name": name, "input": "CLK", "input_rising": True,
                     "output": node, "output_rising": output_rising, "start": start, "stop": stop}
                    for name, node, output_rising in measured],
    }
    return {
        "key": point_key(characterizer.context, deck, request),
        "label": f"{VICTIM} CLK->{OUTPUT} {case.label}",
        "deck": deck,
        "vdd": characterizer.corner.vdd,
        **request,
    }


def driven_points(characterizer, cases, nets):
    return [driven_point(characterizer, case, nets) for case in cases]


def run_driven(characterizer, runner, cases, nets=None, models_dir=None):
    """Victim and neighbour crossings of each case, in ns after the victim's CLK 50 % crossing."""
    if nets is None:
        nets = case_nets(models_dir or default_models())
    points = driven_points(characterizer, cases, nets)
    results = runner.run(runner.split(points))
    found = []
    for case, point in zip(cases, points):
        answer = results[point["key"]]
        found.append({
            "case": case.label,
            "victim": {"times": [t / families.NS for t in answer["victim"]["times"]],
                       "t_in": answer["victim"]["t_in"]},
            "neighbour": {"times": [t / families.NS for t in answer["neighbour"]["times"]],
                          "edge": case.neighbour_edge},
        })
    return found
