import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ovlet.characterize import families
from ovlet.characterize.cells import CELLS, spec
from ovlet.dcalc import DelayError
from ovlet.dcalc.calculator import summarise
from ovlet.dcalc.cases import DrivenCase
from ovlet.dcalc.cut import region
from ovlet.dcalc.direct import WORST_MILLER
from ovlet.dcalc.neighbour import ramp_span
from ovlet.dcalc.net import Net
from ovlet.dcalc.recording import ArcRecording, CellRecordings, RecordingError, Wave, decimate, read
from ovlet.spice.cache import point_key
from ovlet.spice.deck import number, render

# the victim's load in every recording, and the decimation of recorded and played waveforms
RECORD_LOAD_PF = 0.02
TOLERANCE = 3e-4
# a recording opens this long before the input ramp starts
BEGIN_NS = 0.05
# the reference ramp's full swing; its 50 % crossing is the time origin
REFERENCE_NS = 0.002
LEAD_NS = 0.1
DECK = "stage"
VICTIM = "victim"
# a rebuilt recording may differ from the committed one by this share of vdd;
# decimation alone moves a sample by up to twice TOLERANCE
REBUILD_LIMIT = 0.002
# bump when the worker's recording code changes what it returns
RECORD_VERSION = 2


def other_index(loads):
    """Loads in pF of the other outputs at which an arc is recorded.

    These are open, the table's third load, its middle and its largest load.
    The third load splits the span below the middle, where the cut nodes
    follow the other output's edge rate most steeply.
    """
    loads = [float(load) for load in loads]
    if len(loads) < 3 or not 0.0 < loads[2] < loads[len(loads) // 2]:
        raise DelayError(f"load index {', '.join(format(load, 'g') for load in loads) or 'none'} pF has no third "
                         f"load between open and its middle")
    return (0.0, loads[2], loads[len(loads) // 2], loads[-1])


def intrinsic_load(cell, tables, arc, edge, slew, thresholds):
    """c0 in pF of an arc's other output at an input slew: its intrinsic slew over its slew per pF.

    The slews come from the other output's own table of the same input pin and
    condition at the opposite edge, at the first and third loads of its index.
    thresholds are that edge's lower and upper slew thresholds.
    """
    others = [o for o in spec(cell).outputs if o != arc.output]
    opposite = {"rise": "fall", "fall": "rise"}[edge]
    found = [t for t in tables if t.pin in others and t.related_pin == arc.related and t.output_edge == opposite
             and (t.when or None) == arc.when]
    if len(others) != 1 or len(found) != 1:
        raise DelayError(f"{cell} {arc.name} {edge}: the model has {len(found)} tables of the other output "
                         f"{', '.join(others) or 'none'} from {arc.related} at its {opposite} edge, where one is "
                         f"needed for c0")
    table = found[0]
    lower, upper = thresholds
    light, heavy = float(table.index_2[0]), float(table.index_2[2])
    light_slew = table.slew(slew, light, lower, upper)
    per_pf = (table.slew(slew, heavy, lower, upper) - light_slew) / (heavy - light)
    c0 = (light_slew - per_pf * light) / per_pf if per_pf > 0 else math.nan
    if not (math.isfinite(c0) and c0 > 0):
        raise DelayError(f"{cell} {arc.name} {edge}: the {opposite} table of {table.pin} gives c0 {c0:g} pF at "
                         f"input slew {slew:g} ns, where a positive load is needed")
    return c0


def cut_of(cell, output):
    cuts = spec(cell).cuts
    if output not in cuts:
        raise DelayError(f"{cell} names no cut for output {output}")
    return cuts[output].nodes


def cut_region(kit, cell, output):
    _, text = kit.netlist(cell)
    return region(text, output, cut_of(cell, output), spec(cell).outputs)


def recordings_path(root, corner, cell):
    return Path(root) / "ecsm" / corner / f"{cell}.stage.json"


def load_recordings(root, corner, cell):
    path = recordings_path(root, corner, cell)
    found = read(path)
    if (found.cell, found.corner) != (cell, corner):
        raise RecordingError(f"{path} holds {found.cell} at {found.corner}, not {cell} at {corner}")
    return found


# recording runs
def _vector(name, top_level):
    """Vector name of a region node in the whole-cell testbench, whose cell instance is x1."""
    return name if name in top_level else f"x1.{name}"


def recording_point(characterizer, cell, arc, side, slew, other_load):
    """Whole-cell run at the victim's fixed load, recording the cut of every event."""
    part = cut_region(characterizer.kit, cell, arc.output)
    ports, _ = characterizer.kit.netlist(cell)
    load = 0.0 if other_load is None else other_load
    deck, events, stop = characterizer.testbench(cell, arc, arc.output, arc.sides[0] if side is None else side,
                                                 slew, RECORD_LOAD_PF, load)
    nodes = {name: _vector(name, ports) for name in part.boundary}
    initial = {name: _vector(name, ports) for name in (*part.inside, arc.output)}
    tmax = families.tmax(arc.family)
    request = {
        "tran": [tmax, stop, tmax],
        "measure": [{"kind": "record", "name": event.name, "input": event.input,
                     "input_rising": event.input_rising, "output": arc.output,
                     "output_rising": event.output_rising, "start": event.start, "stop": event.stop,
                     "begin": event.start - BEGIN_NS * families.NS, "nodes": nodes, "initial": initial,
                     "tolerance": TOLERANCE, "version": RECORD_VERSION}
                    for event in events if event.name in arc.edges],
    }
    side_text = "&".join(f"{pin}={level}" for pin, level in (side or {}).items())
    label = f"{cell} {arc.name} record slew {slew} ns other {other_load} pF {side_text}".strip()
    return {"key": point_key(characterizer.context, deck, request), "label": label, "deck": deck,
            "vdd": characterizer.corner.vdd, **request}


def _slowest(answers, edge, middle):
    """Index of the side state whose victim crosses its middle last; the first wins a tie."""
    times = [answer[edge]["times"][middle] for answer in answers]
    return int(np.argmax(times))


def record_arc(characterizer, runner, cell, arc, slews, loads, tables):
    """ArcRecordings of both edges of an arc, each point taking the slowest side state as the tables do.

    tables are the cell's ECSM tables at the corner, which give c0.
    """
    from ovlet.spice.measure import FRACTIONS

    cell_spec = spec(cell)
    others = [o for o in cell_spec.outputs if o != arc.output]
    other_loads = other_index(loads) if others else ()
    c0 = {}
    for edge in arc.edges if others else ():
        opposite = {"rise": "fall", "fall": "rise"}[edge]
        thresholds = tuple(characterizer.header.pct(f"slew_{end}_threshold_pct_{opposite}")
                           for end in ("lower", "upper"))
        c0[edge] = tuple(intrinsic_load(cell, tables, arc, edge, s, thresholds) for s in slews)
    grid = [(s, c) for s in slews for c in (other_loads or (None,))]
    points = {(k, s, c): recording_point(characterizer, cell, arc, side, s, c)
              for k, side in enumerate(arc.sides) for s, c in grid}
    results = runner.run(runner.split(list(points.values())))
    part = cut_region(characterizer.kit, cell, arc.output)
    found = []
    for edge in arc.edges:
        middle = list(FRACTIONS).index(round(characterizer.header.pct(f"output_threshold_pct_{edge}"), 6))
        waves, windows, initial, chosen = [], [], [], []
        for s in slews:
            row = []
            for c in other_loads or (None,):
                answers = [results[points[(k, s, c)]["key"]] for k in range(len(arc.sides))]
                k = _slowest(answers, edge, middle)
                answer = answers[k][edge]
                row.append({name: Wave(np.array(wave["times"]), np.array(wave["shares"]))
                            for name, wave in answer["waves"].items()})
                windows.append(answer["window"])
                initial.append(answer["initial"])
                chosen.append(k)
            waves.append(row)
        sides = sorted(set(chosen))
        window = (max(w[0] for w in windows), min(w[1] for w in windows))
        first = initial[0]
        found.append(ArcRecording(
            arc=arc.name, output=arc.output, edge=edge, input=arc.related,
            input_rising=_input_rising(characterizer, cell, arc, edge),
            side=dict(arc.sides[sides[0]] or {}) if len(sides) == 1 else {},
            cut=tuple(part.cut), boundary=tuple(part.boundary), initial=dict(first),
            victim_load=RECORD_LOAD_PF, slews=tuple(slews), other_loads=other_loads, waves=waves,
            window=window, c0=c0.get(edge, ())))
    return found


def _input_rising(characterizer, cell, arc, edge):
    max_load = characterizer.kit.cell(cell, characterizer.corner_name).max_capacitance[arc.output]
    _, events, _ = families.SCHEDULES[arc.family](0.1, RECORD_LOAD_PF, max_load, arc.output, characterizer.header,
                                                  characterizer.corner_name, arc.sides[0], cell_spec=spec(cell))
    found = [event for event in events if event.name == edge]
    if len(found) != 1:
        raise DelayError(f"{cell} {arc.name}: the schedule has {len(found)} {edge} events")
    return found[0].input_rising


# stage runs
@dataclass
class Driver:
    """A cell arc driving one net of the stage deck from its recording.

    offset is its input's 50 % crossing after the victim's input 50 %
    crossing in ns, and other_load the load on its other outputs in pF.
    """

    cell: str
    arc: object
    edge: str
    slew: float
    other_load: float | None
    recording: ArcRecording
    offset: float = 0.0
    waves: dict = field(default_factory=dict)

    def __post_init__(self):
        if not (math.isfinite(self.slew) and self.slew > 0):
            raise DelayError(f"input slew {self.slew} ns must be positive")
        others = [o for o in spec(self.cell).outputs if o != self.arc.output]
        if others and self.other_load is None:
            raise DelayError(f"{self.cell} {self.arc.name}: give the load on {', '.join(others)}")
        if not others:
            self.other_load = None
        elif not (math.isfinite(self.other_load) and self.other_load >= 0):
            raise DelayError(f"other output load {self.other_load} pF must be zero or positive")
        cut = cut_of(self.cell, self.arc.output)
        if tuple(self.recording.cut) != tuple(cut):
            raise DelayError(f"{self.cell} {self.arc.name} {self.edge}: the recording was made with the cut "
                             f"{', '.join(self.recording.cut)}, and the cell table names {', '.join(cut)}; "
                             f"record the cell again")
        try:
            self.waves = self.recording.at(self.slew, self.other_load)
        except RecordingError as error:
            raise DelayError(f"{self.cell} {self.arc.name} {self.edge}: {error}") from None


def _pwl(wave, origin, vdd):
    times, shares = decimate(wave.times, wave.shares, TOLERANCE)
    values = [0.0, float(shares[0]) * vdd]
    for time, share in zip(times, shares):
        values += [origin + float(time) * families.NS, float(share) * vdd]
    return " ".join(number(x) for x in values)


def _instance(name, driver, part, origin, vdd, output_node, other_nodes):
    lines = [f"* {driver.cell} {driver.arc.name} {driver.edge}"]
    ports = []
    for node in part.boundary:
        source = f"{name}_{node}"
        lines.append(f"v{source} {source} 0 pwl({_pwl(driver.waves[node], origin, vdd)})")
        ports.append(source)
    outputs = [output_node if o == driver.arc.output else other_nodes[o] for o in part.outputs]
    lines.append(f"x{name} {' '.join(ports)} {' '.join(outputs)} VDD VSS {name}_region")
    return lines


def _nodesets(name, driver, part, output_node, other_nodes, vdd):
    initial = driver.recording.initial
    sets = []
    for node in part.inside:
        if node in other_nodes:
            sets.append(f"v({other_nodes[node]})={initial[node] * vdd:.6g}")
        else:
            sets.append(f"v(x{name}.{node})={initial[node] * vdd:.6g}")
    sets.append(f"v({output_node})={initial[driver.arc.output] * vdd:.6g}")
    return sets


@dataclass
class SecondCell:
    """A neighbour line driven by a second cell's reduced deck.

    net is the neighbour line's own net, whose couplings name the victim's
    line under victim_name; its other couplings stay quiet.
    """

    name: str
    driver: Driver
    net: object
    victim_name: str = "line"


def _window(driver):
    """First and last recorded time of a driver's waves, on the victim's time axis, in ns."""
    start = min(float(wave.times[0]) for wave in driver.waves.values())
    stop = max(float(wave.times[-1]) for wave in driver.waves.values())
    return start + driver.offset, stop + driver.offset


def _ramp_times(neighbour, header):
    edge = neighbour.edge
    span = ramp_span(neighbour.slew, header.pct(f"slew_lower_threshold_pct_{edge}"),
                     header.pct(f"slew_upper_threshold_pct_{edge}"), header.slew_derate)
    return neighbour.arrival - span / 2, neighbour.arrival + span / 2


def _ramp_source(name, node, neighbour, times, origin, vdd):
    start, end = times
    before, after = (0.0, vdd) if neighbour.edge == "rise" else (vdd, 0.0)
    return (f"v{name} {node} 0 pwl(0 {before:g} {number(origin + start * families.NS)} {before:g} "
            f"{number(origin + end * families.NS)} {after:g})")


def stage_point(characterizer, victim, net, neighbours, second=None, other_net=None):
    """Deck and request of one stage run: the victim's reduced deck into its net, neighbours as sources.

    neighbours are ideal (quiet, same, opposite or ramp); second, if given,
    drives the neighbour of its name from its own reduced deck in the same run.
    other_net, as (net, ramp neighbours), gives the victim cell's other output
    a net of its own, which its cut must keep inside the reduced deck.
    """
    from ovlet.dcalc.direct import _checked, _clashes, still_source

    kit = characterizer.kit
    header = characterizer.header
    vdd = characterizer.corner.vdd
    given = _checked(net, neighbours)
    if second is not None:
        if second.name not in net.couplings:
            raise DelayError(f"the net has no neighbour {second.name!r} for the second cell")
        if second.name in given:
            raise DelayError(f"neighbour {second.name} is given both as a source and as a second cell")
        if second.victim_name not in second.net.couplings:
            raise DelayError(f"the second cell's net has no coupling named {second.victim_name}")
    drivers = [("v", victim)] + ([("n", second.driver)] if second else [])
    parts = {key: cut_region(kit, driver.cell, driver.arc.output) for key, driver in drivers}

    # time origin and run length
    ramps = {n.name: _ramp_times(n, header) for n in given.values() if n.is_ramp}
    if other_net is not None:
        others = [o for o in spec(victim.cell).outputs if o != victim.arc.output]
        if len(others) != 1 or others[0] not in parts["v"].outputs:
            raise DelayError(f"{victim.cell} {victim.arc.output}: its cut leaves {', '.join(others) or 'no output'} "
                             f"outside the reduced deck, so a net on the other output cannot act on it")
        ramps.update({f"o{n.name}": _ramp_times(n, header) for n in other_net[1] if n.is_ramp})
    starts = [_window(driver)[0] for key, driver in drivers] + [start for start, _ in ramps.values()]
    ends = [_window(driver)[1] for key, driver in drivers] + [end for _, end in ramps.values()]
    origin = (LEAD_NS - min(starts)) * families.NS
    max_load = kit.cell(victim.cell, characterizer.corner_name).max_capacitance[victim.arc.output]
    load = min(net.pin + net.ground + WORST_MILLER * sum(net.couplings.values()), max_load)
    stop = origin + max(ends) * families.NS + families.settle_time(load, max_load, characterizer.corner_name)

    # regions and their drivers
    regions, lines, nodesets = [], [], []
    for key, driver in drivers:
        part = parts[key]
        output_node = VICTIM if key == "v" else f"n{second.name}"
        other_nodes = {o: f"{o}_{key.upper()}" for o in spec(driver.cell).outputs if o != driver.arc.output}
        regions.append(part.subckt(f"{key}_region"))
        lines += _instance(key, driver, part, origin + driver.offset * families.NS, vdd, output_node, other_nodes)
        for other in part.outputs:
            if other == driver.arc.output:
                continue
            node = other_nodes[other]
            if key == "v" and other_net is not None:
                own, moving = other_net
                given_other = {n.name: n for n in moving}
                lines.append(f"c{other.lower()}_{key} {node} 0 {number((own.ground + own.pin) * families.PF)}")
                for name, coupling in own.couplings.items():
                    lines.append(f"co{name} {node} o{name} {number(coupling * families.PF)}")
                    if name in given_other:
                        lines.append(_ramp_source(f"o{name}", f"o{name}", given_other[name], ramps[f"o{name}"],
                                                  origin, vdd))
                    else:
                        lines.append(f"vo{name} o{name} 0 0")
            else:
                lines.append(f"c{other.lower()}_{key} {node} 0 {number(driver.other_load * families.PF)}")
        nodesets += _nodesets(key, driver, part, output_node, other_nodes, vdd)
        lines.append("")

    # victim net and neighbours
    nets = [f"cground {VICTIM} 0 {number((net.ground + net.pin) * families.PF)}"]
    for name, coupling in net.couplings.items():
        node = f"n{name}"
        if coupling > 0:
            nets.append(f"c{name} {VICTIM} {node} {number(coupling * families.PF)}")
        if second is not None and name == second.name:
            own = second.net
            nets.append(f"c{name}ground {node} 0 {number((own.ground + own.pin) * families.PF)}")
            for other, value in own.couplings.items():
                if other != second.victim_name and value > 0:
                    nets.append(f"c{name}{other} {node} 0 {number(value * families.PF)}")
            continue
        activity = given[name].activity if name in given else "quiet"
        if activity != "ramp":
            nets.append(still_source(name, node, activity, VICTIM))
        else:
            nets.append(_ramp_source(name, node, given[name], ramps[name], origin, vdd))

    half = REFERENCE_NS / 2 * families.NS
    deck = render(DECK, {
        "title": f"{victim.cell} {victim.arc.name} {victim.edge}",
        "section": characterizer.corner.section,
        "regions": "\n".join(regions),
        "options": characterizer._common(victim.cell)["options"],
        "temp": f"{characterizer.corner.temp:g}",
        "vdd": f"{vdd:g}",
        "reference": f"0 0 {number(origin - half)} 0 {number(origin + half)} {vdd:g}",
        "drivers": "\n".join(lines),
        "nets": "\n".join(nets),
        "nodesets": " ".join(nodesets),
    })

    clashes = _clashes(deck)
    if clashes:
        raise DelayError(f"neighbour names give elements that the deck already has: {', '.join(clashes)}")

    # the window opens where the victim's input ramp starts, as in the direct runs
    tmax = families.tmax(victim.arc.family)
    begin = origin - families.ramp_time(victim.slew, header, victim.recording.input_rising) / 2
    measured = {"kind": "coupled_edge", "name": "victim", "input": "REF", "input_rising": True, "output": VICTIM,
                "output_rising": victim.edge == "rise", "start": begin, "stop": stop}
    # a neighbour already moving as the input edge starts is judged from before its ramp, where the
    # recording's own sequence set the output
    held = min([origin + start * families.NS for start, _ in ramps.values()] + [begin])
    if second is not None:
        second_begin = (origin + second.driver.offset * families.NS
                        - families.ramp_time(second.driver.slew, header, second.driver.recording.input_rising) / 2)
        held = min(held, second_begin)
    if held < begin:
        measured["held"] = held
    measures = [measured]
    measures += [{"kind": "range", "name": "swing", "node": VICTIM, "start": held, "stop": stop},
                 {"kind": "elapsed", "name": "elapsed"}]
    if second is not None:
        # the neighbour is measured from the victim's reference too, so its window must hold that crossing
        neighbour_begin = min(begin, second_begin)
        measures += [{"kind": "coupled_edge", "name": "neighbour", "input": "REF", "input_rising": True,
                      "output": f"n{second.name}", "output_rising": second.driver.edge == "rise",
                      "start": neighbour_begin, "stop": stop},
                     {"kind": "range", "name": "neighbour_swing", "node": f"n{second.name}",
                      "start": neighbour_begin, "stop": stop}]
    request = {"tran": [tmax, stop, tmax], "measure": measures}
    label = (f"stage {victim.cell} {victim.arc.name} {victim.edge} slew {victim.slew:g} ns, "
             + (" ".join(n.label() for n in neighbours) or "quiet")
             + (f", {second.name} driven by {second.driver.cell} {second.driver.arc.name}" if second else ""))
    return {"key": point_key(characterizer.context, deck, request), "label": label, "deck": deck, "vdd": vdd,
            **request}


def excursion(levels):
    """How far a node went beyond either rail, as a share of vdd."""
    return max(-levels["low"], levels["high"] - 1.0, 0.0)


def run_stage(runner, points):
    """Each fraction's last crossing in ns after the victim input's 50 % crossing, a dict a point.

    swing is the victim's excursion beyond a rail as a share of vdd, and
    seconds the CPU time of the transient.
    """
    return stage_answers(runner.run(runner.split(list(points))), points)


def stage_answers(results, points):
    """run_stage's figures from results by key, for points run in a batch of their own."""
    found = []
    for point in points:
        answer = results[point["key"]]
        item = {"times": [t / families.NS for t in answer["victim"]["times"]],
                "swing": excursion(answer["swing"]), "seconds": answer["elapsed"]["seconds"]}
        if "neighbour" in answer:
            item["neighbour"] = [t / families.NS for t in answer["neighbour"]["times"]]
            item["neighbour_swing"] = excursion(answer["neighbour_swing"])
        found.append(item)
    return found


def swing_refusal(cell, output, swing):
    """A refusal when a reduced deck's output went further beyond a rail than its cut was measured at."""
    limit = spec(cell).cuts[output].swing
    if swing > limit:
        return (f"stage mode refused: {cell} {output} went {swing * 100:.1f} % of vdd beyond a rail, past the "
                f"{limit * 100:g} % over which its cut was measured, so its reduced deck does not represent "
                f"that swing")
    return None


def stage_result(times, edge, thresholds, net, neighbours, notes=()):
    from ovlet.spice.measure import FRACTIONS

    factors = {name: 1.0 for name in net.couplings}
    return summarise("stage", edge, list(FRACTIONS), times, thresholds, factors, net.total, net, notes)


# recordings of whole cells
def delay_arcs(cell, names=None):
    arcs = [arc for arc in spec(cell).arcs if arc.family in families.SCHEDULES]
    if names:
        unknown = set(names) - {arc.name for arc in arcs}
        if unknown:
            raise DelayError(f"{cell} has no delay arc {', '.join(sorted(unknown))}")
        arcs = [arc for arc in arcs if arc.name in names]
    return arcs


def record_cell(characterizer, runner, root, cell, arc_names=None, generator=""):
    """Recordings of every delay arc of a cell at the tables' slew index and the other-load index."""
    from ovlet.models import ecsm

    _, tables = ecsm.read(Path(root) / "ecsm" / characterizer.corner_name / f"{cell}.json")
    found = []
    for arc in delay_arcs(cell, arc_names):
        table = next((t for t in tables if t.pin == arc.output and t.related_pin == arc.related), None)
        if table is None:
            raise DelayError(f"the model of {cell} has no table of {arc.name}")
        found += record_arc(characterizer, runner, cell, arc, [float(s) for s in table.index_1],
                            [float(c) for c in table.index_2], tables)
    return CellRecordings(cell=cell, corner=characterizer.corner_name, vdd=characterizer.corner.vdd,
                          generator=generator, arcs=found)


def merged(old, new):
    """The recordings of old with every arc edge that new holds taken from new."""
    if (old.cell, old.corner) != (new.cell, new.corner):
        raise RecordingError(f"the file holds {old.cell} at {old.corner}, not {new.cell} at {new.corner}")
    replaced = {(arc.arc, arc.edge) for arc in new.arcs}
    kept = [arc for arc in old.arcs if (arc.arc, arc.edge) not in replaced]
    generators = [old.generator] if old.generator != new.generator else []
    return CellRecordings(cell=new.cell, corner=new.corner, vdd=new.vdd,
                          generator="; ".join(generators + [new.generator]), arcs=kept + list(new.arcs))


def difference(first, second):
    """Largest share between two recordings of the same arcs, with where it lies."""
    worst = (0.0, "")
    for arc in first.arcs:
        other = second.find(arc.arc, arc.edge)
        if (arc.slews, arc.other_loads, arc.c0, arc.boundary) != (other.slews, other.other_loads, other.c0,
                                                                   other.boundary):
            raise RecordingError(f"{arc.arc} {arc.edge}: the two recordings have different indices, c0 or nodes")
        for i, row in enumerate(arc.waves):
            for j, waves in enumerate(row):
                for node, wave in waves.items():
                    theirs = other.waves[i][j][node]
                    times = np.union1d(wave.times, theirs.times)
                    gap = float(np.max(np.abs(wave.value(times) - theirs.value(times))))
                    if gap > worst[0]:
                        worst = (gap, f"{arc.arc} {arc.edge} slew {arc.slews[i]:g} ns, "
                                      f"{'other ' + format(arc.other_loads[j], 'g') + ' pF, ' if arc.other_loads else ''}"
                                      f"{node}")
        for node, level in arc.initial.items():
            gap = abs(level - other.initial.get(node, math.inf))
            if gap > worst[0]:
                worst = (gap, f"{arc.arc} {arc.edge} initial level of {node}")
    return worst


def rebuild_problem(gap, where):
    """A problem when a rebuilt recording moved further than REBUILD_LIMIT from the committed one."""
    if not math.isfinite(gap) or gap > REBUILD_LIMIT:
        return f"rebuilt recordings differ by {gap * 1e3:.3f} mV/V at {where}, past {REBUILD_LIMIT * 1e3:g} mV/V"
    return None


def victim_spread(characterizer, runner, cell, arc, loads, slew):
    """Largest move of each cut node, in shares of vdd, as the victim's own load runs over loads.

    The other outputs sit at the recordings' victim load.
    """
    part = cut_region(characterizer.kit, cell, arc.output)
    others = [o for o in spec(cell).outputs if o != arc.output]
    points = []
    for load in loads:
        deck, events, stop = characterizer.testbench(cell, arc, arc.output, arc.sides[0], slew, load,
                                                     RECORD_LOAD_PF if others else 0.0)
        tmax = families.tmax(arc.family)
        ports, _ = characterizer.kit.netlist(cell)
        request = {"tran": [tmax, stop, tmax], "measure": [
            {"kind": "record", "name": event.name, "input": event.input, "input_rising": event.input_rising,
             "output": arc.output, "output_rising": event.output_rising, "start": event.start,
             "stop": event.stop, "begin": event.start - BEGIN_NS * families.NS,
             "nodes": {name: _vector(name, ports) for name in part.cut}, "initial": {},
             "tolerance": TOLERANCE, "version": RECORD_VERSION} for event in events if event.name in arc.edges]}
        points.append({"key": point_key(characterizer.context, deck, request),
                       "label": f"{cell} {arc.name} spread, victim {load} pF", "deck": deck,
                       "vdd": characterizer.corner.vdd, **request})
    answers = runner.run(runner.split(points))
    spread = {}
    for edge in arc.edges:
        waves = [answers[point["key"]][edge]["waves"] for point in points]
        for node in part.cut:
            shapes = [Wave(np.array(w[node]["times"]), np.array(w[node]["shares"])) for w in waves]
            times = np.unique(np.concatenate([shape.times for shape in shapes]))
            values = np.array([shape.value(times) for shape in shapes])
            spread[(edge, node)] = float(np.max(values.max(axis=0) - values.min(axis=0)))
    return spread


def spread_rows(characterizer, runner, root, cell):
    """Cut spread of each output over the victim's load index, on its first arc at the middle slew."""
    from ovlet.models import ecsm

    _, tables = ecsm.read(Path(root) / "ecsm" / characterizer.corner_name / f"{cell}.json")
    rows = []
    for output in spec(cell).outputs:
        arc = next(arc for arc in delay_arcs(cell) if arc.output == output)
        table = next(t for t in tables if t.pin == output and t.related_pin == arc.related)
        loads = (float(table.index_2[0]), RECORD_LOAD_PF, float(table.index_2[-1]))
        slew = float(table.index_1[len(table.index_1) // 2])
        for (edge, node), value in victim_spread(characterizer, runner, cell, arc, loads, slew).items():
            rows.append((characterizer.corner_name, cell, arc.name, edge, node, slew, loads, value))
    return rows


def record_report(costs, spreads, command, workers, run_text="", indices=()):
    """The recording run as Markdown; indices holds (corner, cell, arc recording) of the arcs with other loads."""
    lines = ["# Stage recordings", "", f"Generated by `{command}` with {workers} workers{run_text}.", "",
             "## Cost", "", "| corner | cell | arc edges | runs | wall s |", "|---|---|---|---|---|"]
    lines += [f"| {corner} | {cell} | {count} | {runs} | {wall:.0f} |" for corner, cell, count, runs, wall in costs]
    if indices:
        lines += ["", "## Other-output loads", "",
                  "Each arc of a cell with two outputs is recorded at these loads on the other output. Between "
                  "two of them the recordings are blended linearly in C / (C + c0), with c0 of each input slew "
                  "taken from the other output's table. The last column gives c0 at the first and the last "
                  "input slew.", "",
                  "| corner | cell | arc | edge | other loads fF | c0 fF |", "|---|---|---|---|---|---|"]
        lines += [f"| {corner} | {cell} | {arc.arc} | {arc.edge} | "
                  f"{', '.join(format(load * 1e3, '.4g') for load in arc.other_loads)} | "
                  f"{arc.c0[0] * 1e3:.2f} to {arc.c0[-1] * 1e3:.2f} |" for corner, cell, arc in indices]
    if spreads:
        lines += ["", "## Spread over the victim's own load", "",
                  "Each cut node is recorded with the victim at its smallest, the recordings' and its largest "
                  "table load, the other outputs at the recordings' load. The spread is the largest difference "
                  "between the three at any time, in mV per volt of vdd.", "",
                  "| corner | cell | arc | edge | node | slew ns | victim loads pF | spread mV/V |",
                  "|---|---|---|---|---|---|---|---|"]
        lines += [f"| {corner} | {cell} | {arc} | {edge} | {node} | {slew:g} | "
                  f"{', '.join(format(load, 'g') for load in loads)} | {value * 1e3:.2f} |"
                  for corner, cell, arc, edge, node, slew, loads, value in spreads]
    return lines


def cut_rows(kit):
    """The cut table of every output, for reports."""
    rows = []
    for cell, cell_spec in CELLS.items():
        for output, cut in cell_spec.cuts.items():
            part = cut_region(kit, cell, output)
            rows.append([cell, output, ", ".join(cut.nodes), str(len(part.devices)), ", ".join(part.outputs),
                         f"{cut.swing * 100:g} % of vdd"])
    return rows


def recording_rows(root, corner, outcomes):
    """Size of the recordings behind the cases of a comparison, an arc edge a row."""
    wanted = set()
    for outcome in outcomes:
        case = outcome.case
        if case.kind == "stage":
            wanted.add((case.cell, case.arc, case.edge))
        elif isinstance(case, DrivenCase):
            source = case.source
            wanted.add(("sg13g2_dfrbp_2", "CLK->Q", source.edge))
            wanted.add((source.neighbour, f"{source.input}->{source.output}", source.neighbour_edge))
    rows = []
    for cell, arc, edge in sorted(wanted):
        recording = load_recordings(root, corner, cell).find(arc, edge)
        count = sum(len(row) for row in recording.waves)
        sides = len(next(a for a in spec(cell).arcs if a.name == arc).sides)
        points = sum(len(wave.times) for row in recording.waves for waves in row for wave in waves.values())
        rows.append([cell, arc, edge, str(len(recording.slews)),
                     ", ".join(format(load, "g") for load in recording.other_loads) or "none", str(count),
                     str(count * sides), str(points)])
    return rows


# the stage mode of ovlet delay
def parse_other_loads(texts, cell, output, second_name=None, second_cell=None, second_output=None):
    """Loads on other outputs from PF (every other output of the victim cell) or [NAME.]PIN=PF entries, in pF.

    A second cell's outputs are named through its neighbour, such as
    left.Q_N=0.03. Returns {(None or neighbour name, pin): pF}.
    """
    allowed = {(None, o) for o in spec(cell).outputs if o != output}
    if second_cell is not None:
        allowed |= {(second_name, o) for o in spec(second_cell).outputs if o != second_output}
    found = {}
    for text in texts or ():
        name, sep, value = text.rpartition("=")
        try:
            load = float(value)
        except ValueError:
            raise DelayError(f"--other-load {text!r}: {value!r} is not a load in pF") from None
        if not (math.isfinite(load) and load >= 0):
            raise DelayError(f"--other-load {text!r}: the load must be zero or positive")
        if not sep:
            keys = [key for key in allowed if key[0] is None]
            if not keys:
                raise DelayError(f"--other-load {text!r}: {cell} has no output besides {output}")
        else:
            owner, dot, pin = name.rpartition(".")
            key = (owner if dot else None, pin)
            if key not in allowed:
                named = ", ".join(f"{o + '.' if o else ''}{p}" for o, p in sorted(allowed, key=str)) or "none"
                raise DelayError(f"--other-load {text!r}: {name} is not another output here (those are {named})")
            keys = [key]
        for key in keys:
            if key in found:
                raise DelayError(f"--other-load gives {key[0] + '.' if key[0] else ''}{key[1]} twice")
            found[key] = load
    return found


def neighbour_line(wire, pin):
    """The left line of a victim's cross-section as a net of its own; its couplings are line and right."""
    from ovlet.dcalc.net import AF_PER_UM_TO_PF, line_capacitance

    _, result = line_capacitance(wire.layer, wire.width, wire.spacing)
    scale = wire.length * AF_PER_UM_TO_PF
    return Net(result.ground("left") * scale, pin,
               {"line": result.coupling("left", "line") * scale, "right": result.coupling("left", "right") * scale},
               title="the left line of the victim's cross-section")


def delay(characterizer, runner, root, cell, arc, edges, slew, net, neighbours, other_load, second=None):
    """Stage-mode results of an arc's edges, one reduced-deck run an edge.

    second is (neighbour name, cell, arc, its output edge when the victim
    rises, offset in ns, slew in ns, its net, its other load); its edge
    follows the victim's when the victim falls.
    """
    from ovlet.dcalc.calculator import Thresholds

    recordings = load_recordings(root, characterizer.corner_name, cell)
    thresholds = {edge: Thresholds.from_header(characterizer.header, edge) for edge in ("rise", "fall")}
    points = []
    for edge in edges:
        driver = Driver(cell, arc, edge, slew, other_load, recordings.find(arc.name, edge))
        extra = None
        if second is not None:
            name, other_cell, other_arc, other_edge, offset, other_slew, line, load = second
            other_recordings = load_recordings(root, characterizer.corner_name, other_cell)
            own = other_edge if edge == "rise" else {"rise": "fall", "fall": "rise"}[other_edge]
            extra = SecondCell(name, Driver(other_cell, other_arc, own, other_slew, load,
                                            other_recordings.find(other_arc.name, own), offset), line)
        points.append(stage_point(characterizer, driver, net, neighbours, second=extra))
    results = []
    for edge, found in zip(edges, run_stage(runner, points)):
        refusal = swing_refusal(cell, arc.output, found["swing"])
        if refusal is None and second is not None:
            refusal = swing_refusal(second[1], second[2].output, found["neighbour_swing"])
        if refusal:
            raise DelayError(f"{edge} edge: {refusal}")
        result = stage_result(found["times"], edge, thresholds[edge], net, neighbours)
        if "neighbour" in found:
            result.notes.append(" ".join(f"{t * 1e3:7.2f}" for t in found["neighbour"]))
        results.append(result)
    return results


# the quiet check: with every neighbour quiet the stage mode must give the table
QUIET_SHARE = 0.01
QUIET_FLOOR_NS = 0.001


def quiet_misses(stage_times, table_times, fractions):
    """Fractions whose stage-mode crossing lies outside 1 % or 1 ps of the table's, as (fraction, stage, table)."""
    stage_times = [float(t) for t in stage_times]
    table_times = [float(t) for t in table_times]
    if not (len(stage_times) == len(table_times) == len(fractions)):
        raise DelayError(f"{len(stage_times)} stage crossings, {len(table_times)} table crossings and "
                         f"{len(fractions)} fractions do not match")
    misses = []
    for fraction, found, expected in zip(fractions, stage_times, table_times):
        if not (math.isfinite(found) and math.isfinite(expected)):
            raise DelayError(f"the crossing of {fraction:g} is not a number")
        if abs(found - expected) > max(QUIET_SHARE * abs(expected), QUIET_FLOOR_NS):
            misses.append((fraction, found, expected))
    return misses
