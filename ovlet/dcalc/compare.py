from dataclasses import dataclass, field
from pathlib import Path

from ovlet.characterize.cells import spec
from ovlet.dcalc import DelayError
from ovlet.dcalc.calculator import Thresholds, miller
from ovlet.dcalc.cases import DrivenCase, other_load
from ovlet.dcalc.net import Net, Wire, receiver_capacitance, wire_net
from ovlet.dcalc.neighbour import Neighbour
from ovlet.dcalc.stage import (Driver, SecondCell, load_recordings, run_stage, stage_answers, stage_point,
                               stage_result, swing_refusal)
from ovlet.models import ecsm

CORNER = "tt"
NS = 1e-9
# a grid slew of both tables, so the comparison sees the method and not the slew interpolation
INPUT_SLEW = 0.0966
# input slews in the first and the last interval of the tables' slew index
EDGE_SLEWS = (0.0143, 1.8852)
LENGTH = 100.0
RECEIVER = ("sg13g2_dfrbp_2", "D")
VICTIMS = (("sg13g2_dfrbp_2", "CLK->Q"), ("sg13g2_dlhq_1", "GATE->Q"))
FLOP = VICTIMS[0]
EDGES = ("rise", "fall")
GEOMETRIES = {
    "coupling": Wire("Metal2", LENGTH),
    "ground": Wire("Metal2", LENGTH, spacing=4.0),
    "metal3": Wire("Metal3", 250.0),
}
# the geometries of the full matrix; metal3 carries one case of its own
MATRIX_GEOMETRIES = ("coupling", "ground")
MILLER_ACTIVITIES = ("quiet", "same", "opposite")
NEIGHBOUR_SLEWS = (0.02, 0.1, 0.3)
ARRIVALS = ("before", "during", "after")
# a neighbour halfway through its swing as the victim's input edge starts, so the victim is still
# moving from the neighbour's push when its own edge begins; the clock gate's GCLK is a victim here too
MIDSWING = "midswing"
MIDSWING_VICTIMS = VICTIMS + (("sg13g2_lgcp_1", "CLK->GCLK"),)
DIRECTIONS = ("same", "opposite")
FLIP = {"rise": "fall", "fall": "rise"}
# one moving line: the left line ramps and the right line stays quiet; the latch's cut leaves its other
# output Q outside the reduced deck
ONE_LINE = "left"
ONE_LINE_VICTIMS = (FLOP, ("sg13g2_dllr_1", "GATE_N->Q_N"))
# the review's case of issue 31, at its own arrival in ns
REVIEW_ARRIVAL = 0.215

# bounds as (share of the direct figure, floor in ns)
BOUNDS = {"miller": (0.05, 0.002), "stage": (0.05, 0.002), "driven": (0.05, 0.002)}


@dataclass(frozen=True)
class Case:
    """One comparison case.

    slew is the neighbours' own slew in ns, input_slew the victim input's.
    other is "open" for the victim cell's other output left open, else that
    output carries the tables' convention (the net's quiet total); with
    other_net set, the other output drives a net of its own with one ramp
    neighbour and the victim's neighbours stay quiet. With moving set, only
    that neighbour ramps. arrival is a rule of arrival_time or a time in ns.
    """

    kind: str
    cell: str
    arc: str
    edge: str
    geometry: str
    activity: str
    slew: float | None = None
    arrival: str | None = None
    input_slew: float = INPUT_SLEW
    other: str | None = None
    other_net: bool = False
    moving: str | None = None

    @property
    def label(self):
        victim = f"{self.cell} {self.arc} {self.edge}, {self.geometry}"
        if self.input_slew != INPUT_SLEW:
            victim += f", input {self.input_slew:g} ns"
        if self.other == "open":
            victim += ", Q_N open"
        if self.kind == "miller":
            return f"{victim}, {self.activity}"
        arrival = self.arrival if isinstance(self.arrival, str) else f"at {self.arrival * 1e3:g} ps"
        ramp = f"{self.activity} {self.slew * 1e3:g} ps {arrival}"
        if self.moving:
            quiet = ", ".join(name for name in ("left", "right") if name != self.moving)
            return f"{victim}, {self.moving} {ramp}, {quiet} quiet"
        where = "on Q_N's net" if self.other_net else ""
        return f"{victim}, {ramp}" + (f" {where}" if where else "")


@dataclass
class Outcome:
    case: object
    direct: dict
    model: object = None
    refused: str | None = None
    neighbours: list = field(default_factory=list)
    seconds: float | None = None

    def errors(self):
        """Relative errors of delay and slew, and whether each lies within the bound."""
        share, floor = BOUNDS[self.case.kind]
        found = {}
        for name in ("delay", "slew"):
            reference = self.direct[name]
            value = getattr(self.model, name)
            error = value - reference
            found[name] = (error / reference, abs(error) <= max(share * abs(reference), floor))
        return found

    @property
    def passed(self):
        return self.refused is None and all(ok for _, ok in self.errors().values())


def matrix(kinds=("miller", "stage"), geometries=None):
    """The fixed comparison cases, in a fixed order."""
    chosen = geometries or MATRIX_GEOMETRIES
    cases = []
    for cell, arc in VICTIMS:
        for edge in EDGES:
            if "miller" in kinds:
                for geometry in chosen:
                    if geometry not in MATRIX_GEOMETRIES:
                        continue
                    for activity in MILLER_ACTIVITIES:
                        cases.append(Case("miller", cell, arc, edge, geometry, activity))
            if "stage" not in kinds:
                continue
            for geometry in chosen:
                if geometry not in MATRIX_GEOMETRIES:
                    continue
                for slew in NEIGHBOUR_SLEWS:
                    for arrival in ARRIVALS:
                        for direction in DIRECTIONS:
                            cases.append(Case("stage", cell, arc, edge, geometry, direction, slew, arrival))
            if "coupling" in chosen:
                for input_slew in EDGE_SLEWS:
                    for direction in DIRECTIONS:
                        cases.append(Case("stage", cell, arc, edge, "coupling", direction, 0.02, "during",
                                          input_slew=input_slew))
    if "stage" in kinds and "coupling" in chosen:
        for cell, arc in MIDSWING_VICTIMS:
            for edge in EDGES:
                for slew in NEIGHBOUR_SLEWS:
                    for direction in DIRECTIONS:
                        cases.append(Case("stage", cell, arc, edge, "coupling", direction, slew, MIDSWING))
    if "stage" in kinds:
        cell, arc = FLOP
        for edge in EDGES:
            if "metal3" in chosen or geometries is None:
                cases.append(Case("stage", cell, arc, edge, "metal3", "opposite", 0.02, "during"))
            if "coupling" in chosen:
                for direction in DIRECTIONS:
                    cases.append(Case("stage", cell, arc, edge, "coupling", direction, 0.02, "during", other="open"))
                cases.append(Case("stage", cell, arc, edge, "coupling", "opposite", 0.02, "during", other_net=True))
    if "stage" in kinds and "coupling" in chosen:
        for cell, arc in ONE_LINE_VICTIMS:
            for edge in EDGES:
                for direction in DIRECTIONS:
                    cases.append(Case("stage", cell, arc, edge, "coupling", direction, 0.02, "during",
                                      moving=ONE_LINE))
        cases.append(Case("stage", *FLOP, "fall", "coupling", "same", 0.02, REVIEW_ARRIVAL, moving=ONE_LINE))
    return cases


def table_of(models, cell, arc, edge):
    _, tables = ecsm.read(Path(models) / CORNER / f"{cell}.json")
    found = [t for t in tables if f"{t.related_pin}->{t.pin}" == arc and t.output_edge == edge and not t.when]
    if len(found) != 1:
        raise DelayError(f"{models}/{CORNER}/{cell}.json has {len(found)} tables for {arc} {edge}")
    return found[0]


def arrival_time(table, load, where, thresholds, slew=INPUT_SLEW):
    """A neighbour's 50 % crossing, placed by the victim's quiet edge at the net's total.

    thresholds holds those of both edges, by edge.

    before: at the victim's 2 % crossing; during: halfway from there to its
    50 % crossing; after: halfway from its 50 % to its 90 % crossing;
    midswing: where the victim's input ramp starts.
    """
    if where == MIDSWING:
        edge = thresholds[table.input_edge]
        return -slew / (edge.derate * (edge.upper - edge.lower)) / 2
    thresholds = thresholds[table.output_edge]
    times = table.waveform(slew, load)
    fractions = list(table.fractions)
    start = times[0]
    middle = times[fractions.index(thresholds.middle)]
    late = times[fractions.index(0.9)]
    return {"before": start, "during": (start + middle) / 2, "after": (middle + late) / 2}[where]


def neighbours_of(case, net, table, thresholds):
    """The victim net's neighbours, and for an other-net case the ramp on the other output's net."""
    if case.kind == "miller":
        return [Neighbour(name, coupling, case.activity) for name, coupling in net.couplings.items()]
    edge = case.edge if case.activity == "same" else FLIP[case.edge]
    arrival = case_arrival(case, net, table, thresholds)
    if case.other_net:
        return [Neighbour(name, coupling, "quiet") for name, coupling in net.couplings.items()]
    return [Neighbour(name, coupling, "ramp", edge, arrival, case.slew) if case.moving in (None, name)
            else Neighbour(name, coupling, "quiet") for name, coupling in net.couplings.items()]


def case_arrival(case, net, table, thresholds):
    """A ramp neighbour's 50 % crossing in ns, by the case's rule or as it gives it."""
    if not isinstance(case.arrival, str):
        return case.arrival
    return round(arrival_time(table, net.total, case.arrival, thresholds, case.input_slew), 4)


def other_net_of(case, net, table, thresholds):
    """The other output's own net, a copy of the victim's, with a ramp on its left line.

    The other output moves against the victim, so a same-direction ramp there
    moves with the other output.
    """
    if not case.other_net:
        return None
    other_edge = FLIP[case.edge]
    edge = other_edge if case.activity == "same" else case.edge
    arrival = case_arrival(case, net, table, thresholds)
    return (Net(net.ground, net.pin, dict(net.couplings), net.resistance),
            [Neighbour("left", net.couplings["left"], "ramp", edge, arrival, case.slew)])


def nets(root, geometries):
    lib = Path(root) / "lib" / CORNER / f"{RECEIVER[0]}.lib"
    pin = receiver_capacitance(lib, *RECEIVER)
    return {name: wire_net(GEOMETRIES[name], pin) for name in geometries}


def direct_figures(times, thresholds):
    from ovlet.spice.measure import FRACTIONS

    fractions = list(FRACTIONS)
    delay = float(times[fractions.index(thresholds.middle)])
    slew = float(times[fractions.index(thresholds.upper)] - times[fractions.index(thresholds.lower)]) \
        * thresholds.derate
    return {"delay": delay, "slew": slew, "times": list(times)}


def _recordings(root, cache, cell):
    if cell not in cache:
        cache[cell] = load_recordings(root, CORNER, cell)
    return cache[cell]


def stage_driver(root, cache, cell, arc_name, edge, slew, other, offset=0.0):
    arc = next(a for a in spec(cell).arcs if a.name == arc_name)
    recording = _recordings(root, cache, cell).find(arc_name, edge)
    return Driver(cell, arc, edge, slew, other if len(spec(cell).outputs) > 1 else None, recording, offset)


def run(cases, root, runner, characterizer):
    """Model and direct run of every case; nothing is dropped, a refusal is kept with its message."""
    from ovlet.dcalc.direct import coupled_point

    root = Path(root)
    geometries = sorted({case.geometry for case in cases})
    by_geometry = nets(root, geometries)
    thresholds = {edge: Thresholds.from_header(characterizer.header, edge) for edge in EDGES}
    recordings = {}
    points, stage_points, prepared = [], [], []
    for case in cases:
        net = by_geometry[case.geometry]
        table = table_of(root / "ecsm", case.cell, case.arc, case.edge)
        neighbours = neighbours_of(case, net, table, thresholds)
        other_net = other_net_of(case, net, table, thresholds)
        arc = next(a for a in spec(case.cell).arcs if a.name == case.arc)
        load = other_load(case, net, neighbours)
        points.append(coupled_point(characterizer, case.cell, arc, case.edge, case.input_slew, net, neighbours,
                                    other_load=load, other_net=other_net))
        refused = None
        if case.kind == "stage":
            try:
                driver = stage_driver(root, recordings, case.cell, case.arc, case.edge, case.input_slew, load)
                stage_points.append(stage_point(characterizer, driver, net, neighbours, other_net=other_net))
            except DelayError as error:
                refused = str(error)
        prepared.append((case, table, net, neighbours, refused))
    # one batch, so the direct and the stage runs share the workers
    results = runner.run(runner.split(points + stage_points))
    direct_answers = [{"times": [t / NS for t in results[point["key"]][point["edge"]]["times"]]}
                      for point in points]
    found_stage = iter(stage_answers(results, stage_points))
    outcomes = []
    for (case, table, net, neighbours, refused), answer in zip(prepared, direct_answers):
        direct = direct_figures(answer["times"], thresholds[case.edge])
        outcome = Outcome(case, direct, neighbours=neighbours, refused=refused)
        if case.kind == "miller":
            try:
                outcome.model = miller(table, case.input_slew, net, neighbours, thresholds[case.edge])
            except DelayError as error:
                outcome.refused = str(error)
        elif refused is None:
            found = next(found_stage)
            outcome.seconds = found["seconds"]
            outcome.refused = swing_refusal(case.cell, arc_output(case.arc), found["swing"])
            if outcome.refused is None:
                outcome.model = stage_result(found["times"], case.edge, thresholds[case.edge], net, neighbours)
        outcomes.append(outcome)
    return outcomes, by_geometry


def arc_output(arc):
    return arc.split("->")[1]


def other_output_runs(root, runner, characterizer, net):
    """Q rising into an equal neighbour with Q_N at C_eff and at the net's quiet total, direct runs.

    The one case where the choice of the other output's load moves the delay
    most, kept in the report to show why the direct runs follow the table's
    condition.
    """
    from ovlet.dcalc.direct import coupled_point, run_coupled

    case = Case("miller", "sg13g2_dfrbp_2", "CLK->Q", "rise", "coupling", "same")
    thresholds = {edge: Thresholds.from_header(characterizer.header, edge) for edge in EDGES}
    table = table_of(Path(root) / "ecsm", case.cell, case.arc, case.edge)
    neighbours = neighbours_of(case, net, table, thresholds)
    arc = next(a for a in spec(case.cell).arcs if a.name == case.arc)
    loads = {"C_eff": other_load(case, net, neighbours), "quiet total": net.total}
    points = [coupled_point(characterizer, case.cell, arc, case.edge, INPUT_SLEW, net, neighbours, other_load=load)
              for load in loads.values()]
    answers = run_coupled(characterizer, runner, points)
    return case, [(name, load, direct_figures(answer["times"], thresholds[case.edge]))
                  for (name, load), answer in zip(loads.items(), answers)]


def worst(outcomes, kind):
    """Largest delay and slew error of a kind over the cases it answered, as (error, label)."""
    found = {}
    for name in ("delay", "slew"):
        rows = [(abs(o.errors()[name][0]), o.errors()[name][0], o.case.label)
                for o in outcomes if o.case.kind == kind and o.refused is None]
        if rows:
            found[name] = max(rows)[1:]
    return found


def summary_lines(outcomes):
    lines = []
    for outcome in outcomes:
        case = outcome.case
        direct = outcome.direct
        if outcome.refused:
            lines.append(f"REFUSED  {case.label}: direct {direct['delay'] * 1e3:.2f} / {direct['slew'] * 1e3:.2f} ps; "
                         f"{outcome.refused}")
            continue
        errors = outcome.errors()
        mark = "ok      " if outcome.passed else "MISSED  "
        lines.append(f"{mark} {case.label}: delay {outcome.model.delay * 1e3:.2f} against "
                     f"{direct['delay'] * 1e3:.2f} ps ({100 * errors['delay'][0]:+.2f} %), slew "
                     f"{outcome.model.slew * 1e3:.2f} against {direct['slew'] * 1e3:.2f} ps "
                     f"({100 * errors['slew'][0]:+.2f} %)")
    return lines


def driven_stage_point(characterizer, case, root, recordings, nets):
    """The victim's and the neighbour's reduced decks in one run."""
    from ovlet.dcalc import driven
    from ovlet.dcalc.neighbour import Neighbour as Line

    victim_net = nets["victim"]
    own = nets["neighbour"]
    loaded = driven.neighbour_load(case, nets)
    victim = stage_driver(root, recordings, driven.VICTIM, "CLK->Q", case.edge, driven.SLEW_NS, victim_net.total)
    neighbour = stage_driver(root, recordings, case.neighbour, f"{case.input}->{case.output}", case.neighbour_edge,
                             driven.SLEW_NS, loaded, case.offset)
    line = Net(own.ground + case.extra, own.pin, dict(own.couplings), own.resistance)
    quiet = [Line("right", victim_net.couplings["right"], "quiet")]
    return stage_point(characterizer, victim, victim_net, quiet, second=SecondCell("left", neighbour, line))


def run_driven_cases(root, runner, characterizer, cases=None):
    """Stage mode against direct runs with the neighbour driven by a second cell, both decks in one run."""
    from ovlet.dcalc import driven

    root = Path(root)
    cases = list(cases or driven.CASES)
    nets = driven.case_nets(root / "ecsm")
    thresholds = {edge: Thresholds.from_header(characterizer.header, edge) for edge in EDGES}
    recordings = {}
    points, refusals = [], []
    for case in cases:
        try:
            points.append(driven_stage_point(characterizer, case, root, recordings, nets))
            refusals.append(None)
        except DelayError as error:
            refusals.append(str(error))
    answers = driven.run_driven(characterizer, runner, cases, nets=nets, models_dir=root / "ecsm")
    found = iter(run_stage(runner, points))
    outcomes = []
    for case, answer, refused in zip(cases, answers, refusals):
        outcome = Outcome(DrivenCase(case), direct_figures(answer["victim"]["times"], thresholds[case.edge]),
                          refused=refused)
        outcome.direct["neighbour"] = direct_figures(answer["neighbour"]["times"], thresholds[case.neighbour_edge])
        if refused is None:
            item = next(found)
            outcome.seconds = item["seconds"]
            outcome.refused = (swing_refusal(driven.VICTIM, "Q", item["swing"])
                               or swing_refusal(case.neighbour, case.output, item["neighbour_swing"]))
            outcome.neighbours = [direct_figures(item["neighbour"], thresholds[case.neighbour_edge])]
            if outcome.refused is None:
                outcome.model = stage_result(item["times"], case.edge, thresholds[case.edge], nets["victim"], [])
        outcomes.append(outcome)
    return outcomes


# refusals by the part of the stage mode that made them, each the key of its pending row
REFUSALS = (
    ("outside the recorded index", "delay:stage-recording-range"),
    ("beyond a rail", "delay:stage-swing"),
)


def refusal_key(message):
    for mark, key in REFUSALS:
        if mark in message:
            return key
    return None


def verdict(outcomes, pending_keys, complete=True):
    """Problems that fail the comparison: a missed bound, or a refusal with no pending row.

    On the complete matrix a pending row of REFUSALS under which no case is
    refused is a problem too, because it must then be dropped.
    """
    problems = []
    used = set()
    for outcome in outcomes:
        if outcome.refused is None:
            if not outcome.passed:
                errors = outcome.errors()
                share, floor = BOUNDS[outcome.case.kind]
                problems.append(f"{outcome.case.label}: delay {100 * errors['delay'][0]:+.2f} %, slew "
                                f"{100 * errors['slew'][0]:+.2f} %, outside {100 * share:g} % or "
                                f"{floor * 1e3:g} ps")
            continue
        key = refusal_key(outcome.refused)
        if key is None:
            problems.append(f"{outcome.case.label}: refused for a reason with no pending key: {outcome.refused}")
        elif key not in pending_keys:
            problems.append(f"{outcome.case.label}: refused ({key}) but signoff/pending has no row {key}")
        used.add(key)
    for _, key in REFUSALS if complete else ():
        if key in pending_keys and key not in used:
            problems.append(f"signoff/pending holds {key}, but no case is refused under it")
    return problems


def _ps(value):
    return f"{value * 1e3:.2f}"


def _error(model, direct):
    return f"{100 * (model - direct) / direct:+.2f}"


def _row(outcome):
    case = outcome.case
    direct = outcome.direct
    seconds = f"{outcome.seconds:.2f}" if outcome.seconds is not None else ""
    if outcome.refused is None:
        model = outcome.model
        status = "met" if outcome.passed else "missed"
        return [case.label, _ps(model.delay), _ps(direct["delay"]), _error(model.delay, direct["delay"]),
                _ps(model.slew), _ps(direct["slew"]), _error(model.slew, direct["slew"]), seconds, status]
    status = f"refused ({refusal_key(outcome.refused)})"
    return [case.label, "", _ps(direct["delay"]), "", "", _ps(direct["slew"]), "", seconds, status]


def _table(rows, head):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def class_worst(outcomes, kind):
    """Worst answered delay and slew error of a class, and how many cases it answered and refused."""
    chosen = [o for o in outcomes if o.case.kind == kind]
    answered = [o for o in chosen if o.refused is None]
    return {"cases": len(chosen), "answered": len(answered), "refused": len(chosen) - len(answered),
            **worst(chosen, kind)}


# the report's classes: a kind, split where its cases differ in what they test
REPORT_CLASSES = (
    ("miller", "Miller mode", lambda case: True),
    ("stage", "Stage mode, ideal ramps", lambda case: case.arrival != MIDSWING and case.moving is None),
    ("stage", "Stage mode, neighbour in mid-swing as the input edge starts", lambda case: case.arrival == MIDSWING),
    ("stage", "Stage mode, one moving line", lambda case: case.moving is not None),
    ("driven", "Stage mode, neighbour driven by a second cell", lambda case: True),
)


def report_text(outcomes, nets, run_text, other_output=None, cuts=None, costs=None):
    """The comparison as Markdown: nets, cuts, recording cost, every case with model, direct run and error."""
    lines = ["# Coupled-net delay against direct runs", "",
             f"Generated by `ovlet check coupled-net --report` ({run_text}).", "",
             "Every figure below comes from the committed ECSM tables and stage recordings at tt and from direct "
             "ngspice runs of the kit netlists driving the same capacitances. Delays and slews are in ps, errors "
             "in % of the direct run, and the stage run's time is the CPU time of its transient in s.", "",
             "## Nets", "",
             "The victim is the middle of three lines, receiving D of sg13g2_dfrbp_2. The input slew is "
             f"{INPUT_SLEW:g} ns unless a case names its own.", ""]
    rows = []
    for name, net in nets.items():
        per = net.per_length
        rows.append([name, net.title, f"{per['ground']:.2f}", f"{per['left']:.2f}", f"{per['right']:.2f}",
                     f"{net.ground * 1e3:.3f}", f"{net.pin * 1e3:.3f}",
                     f"{sum(net.couplings.values()) * 1e3:.3f}", f"{net.total * 1e3:.3f}",
                     f"{net.resistance:.1f}"])
    lines += _table(rows, ["geometry", "wire", "ground aF/um", "left aF/um", "right aF/um", "ground fF",
                           "pin fF", "coupling fF", "total fF", "R ohm"])
    lines += ["", "## Worst errors", ""]
    rows = []
    for kind, title, takes in REPORT_CLASSES:
        found = class_worst([o for o in outcomes if o.case.kind == kind and takes(o.case)], kind)
        if not found["cases"]:
            continue
        share, floor = BOUNDS[kind]
        delay = found.get("delay")
        slew = found.get("slew")
        rows.append([title, f"{100 * share:g} % or {floor * 1e3:g} ps", str(found["cases"]),
                     str(found["answered"]), str(found["refused"]),
                     f"{100 * delay[0]:+.2f} ({delay[1]})" if delay else "",
                     f"{100 * slew[0]:+.2f} ({slew[1]})" if slew else ""])
    lines += _table(rows, ["class", "bound", "cases", "answered", "refused", "worst delay error %",
                           "worst slew error %"])
    timed = [o.seconds for o in outcomes if o.seconds is not None]
    if timed:
        lines += ["", f"The {len(timed)} stage runs took {sum(timed):.1f} s of CPU in their transients, "
                  f"{min(timed):.2f} to {max(timed):.2f} s each.", ""]
    answered = [o.model for o in outcomes if o.model is not None]
    if answered:
        largest = max(answered, key=lambda result: result.rc / result.delay)
        flagged = sum(1 for result in answered if result.flagged)
        lines += [f"The wire is lumped. Over the answered cases R_wire C_eff reaches {100 * largest.rc / largest.delay:.2f} % "
                  f"of the cell delay ({largest.rc * 1e3:.2f} ps), and {flagged} of them "
                  f"{'is' if flagged == 1 else 'are'} flagged for exceeding 1 %.", ""]
    if cuts:
        lines += ["## Cuts", "", "The reduced deck of each output holds the transistors between its cut and "
                  "the cell's outputs. The cut and its measured errors come from `ovlet check cuts` "
                  "(reports/cuts.md).", ""]
        lines += _table(cuts, ["cell", "output", "cut", "transistors", "outputs inside", "swing measured"]) + [""]
    if costs:
        lines += ["## Recordings", "", "The recordings of each arc edge used here, from the committed "
                  "ecsm/tt/*.stage.json. Each recording is one run of the whole cell in each side state of "
                  "the arc, and one run gives both edges of an arc. The wall time of each cell's runs is in "
                  "reports/stage-recordings.md.", ""]
        lines += _table(costs, ["cell", "arc", "edge", "slews", "other loads pF", "recordings", "runs",
                                "points kept"]) + [""]
    head = ["case", "model delay", "direct delay", "error", "model slew", "direct slew", "error", "stage s",
            "status"]
    for kind, title, takes in REPORT_CLASSES:
        chosen = [o for o in outcomes if o.case.kind == kind and takes(o.case)]
        if not chosen:
            continue
        lines += [f"## {title}", ""] + _table([_row(o) for o in chosen], head) + [""]
        if kind == "driven":
            lines += ["The neighbour's edge from the second reduced deck and from the direct run, from the "
                      "victim's CLK 50 % crossing, in ps:", ""]
            rows = []
            for outcome in chosen:
                measured = outcome.direct["neighbour"]
                model = outcome.neighbours[0] if outcome.neighbours else None
                rows.append([outcome.case.label, _ps(model["delay"]) if model else "", _ps(measured["delay"]),
                             _ps(model["slew"]) if model else "", _ps(measured["slew"])])
            lines += _table(rows, ["case", "model 50 %", "direct 50 %", "model slew", "direct slew"]) + [""]
    if other_output:
        case, runs = other_output
        lines += ["## Load on Q_N", "",
                  "The tables were made with Q and Q_N at the same load, so each direct run puts on the "
                  "flop's other output the load that the model reads the table at: C_eff in the Miller mode "
                  f"and the net's quiet total in the stage mode. For {case.label} that choice moves "
                  "the direct run as follows.", ""]
        rows = [[name, f"{load * 1e3:.3f}", _ps(found["delay"]), _ps(found["slew"])] for name, load, found in runs]
        lines += _table(rows, ["Q_N load", "fF", "direct delay", "direct slew"]) + [""]
    refused = [o for o in outcomes if o.refused]
    if refused:
        lines += ["## Refusals", ""] + [f"- {o.case.label}: {o.refused}" for o in refused] + [""]
    return "\n".join(lines)
