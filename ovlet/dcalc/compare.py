from dataclasses import dataclass, field
from pathlib import Path

from ovlet.characterize.cells import spec
from ovlet.dcalc import DelayError
from ovlet.dcalc.calculator import Thresholds, miller
from ovlet.dcalc.net import Net, Wire, receiver_capacitance, wire_net
from ovlet.dcalc.neighbour import Neighbour
from ovlet.dcalc.waveform import hold_conductance, waveform
from ovlet.models import ecsm

CORNER = "tt"
# a grid slew of both tables, so the comparison sees the method and not the slew interpolation
INPUT_SLEW = 0.0966
LENGTH = 100.0
RECEIVER = ("sg13g2_dfrbp_2", "D")
VICTIMS = (("sg13g2_dfrbp_2", "CLK->Q"), ("sg13g2_dlhq_1", "GATE->Q"))
EDGES = ("rise", "fall")
GEOMETRIES = {
    "coupling": Wire("Metal2", LENGTH),
    "ground": Wire("Metal2", LENGTH, spacing=4.0),
}
MILLER_ACTIVITIES = ("quiet", "same", "opposite")
NEIGHBOUR_SLEWS = (0.02, 0.1, 0.3)
ARRIVALS = ("before", "during", "after")
DIRECTIONS = ("same", "opposite")

# bounds as (share of the direct figure, floor in ns)
BOUNDS = {"miller": (0.05, 0.002), "waveform": (0.05, 0.002), "driven": (0.10, 0.002)}


@dataclass(frozen=True)
class Case:
    kind: str
    cell: str
    arc: str
    edge: str
    geometry: str
    activity: str
    slew: float | None = None
    arrival: str | None = None

    @property
    def label(self):
        victim = f"{self.cell} {self.arc} {self.edge}, {self.geometry}"
        if self.kind == "miller":
            return f"{victim}, {self.activity}"
        return f"{victim}, {self.activity} {self.slew * 1e3:g} ps {self.arrival}"


@dataclass
class Outcome:
    case: Case
    direct: dict
    model: object = None
    refused: str | None = None
    neighbours: list = field(default_factory=list)
    unlimited: object = None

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


def matrix(kinds=("miller", "waveform"), geometries=None):
    """The fixed comparison cases, in a fixed order."""
    cases = []
    for cell, arc in VICTIMS:
        for edge in EDGES:
            if "miller" in kinds:
                for geometry in geometries or GEOMETRIES:
                    for activity in MILLER_ACTIVITIES:
                        cases.append(Case("miller", cell, arc, edge, geometry, activity))
            if "waveform" in kinds:
                for geometry in geometries or GEOMETRIES:
                    for slew in NEIGHBOUR_SLEWS:
                        for arrival in ARRIVALS:
                            for direction in DIRECTIONS:
                                cases.append(Case("waveform", cell, arc, edge, geometry, direction, slew, arrival))
    return cases


def table_of(models, cell, arc, edge):
    _, tables = ecsm.read(Path(models) / CORNER / f"{cell}.json")
    found = [t for t in tables if f"{t.related_pin}->{t.pin}" == arc and t.output_edge == edge and not t.when]
    if len(found) != 1:
        raise DelayError(f"{models}/{CORNER}/{cell}.json has {len(found)} tables for {arc} {edge}")
    return found[0]


def arrival_time(table, load, where, thresholds):
    """A neighbour's 50 % crossing, placed by the victim's quiet edge at the net's total.

    before: at the victim's 2 % crossing; during: halfway from there to its
    50 % crossing; after: halfway from its 50 % to its 90 % crossing.
    """
    times = table.waveform(INPUT_SLEW, load)
    fractions = list(table.fractions)
    start = times[0]
    middle = times[fractions.index(thresholds.middle)]
    late = times[fractions.index(0.9)]
    return {"before": start, "during": (start + middle) / 2, "after": (middle + late) / 2}[where]


def neighbours_of(case, net, table, thresholds):
    if case.kind == "miller":
        return [Neighbour(name, coupling, case.activity) for name, coupling in net.couplings.items()]
    edge = case.edge if case.activity == "same" else ("fall" if case.edge == "rise" else "rise")
    arrival = round(arrival_time(table, net.total, case.arrival, thresholds[case.edge]), 4)
    return [Neighbour(name, coupling, "ramp", edge, arrival, case.slew) for name, coupling in net.couplings.items()]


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


def other_load(case, net, neighbours):
    """Load on every other output of the victim cell in the direct run, in pF.

    The tables were made with every output at the table's load, and Q of
    sg13g2_dfrbp_2 moves with the load on Q_N, so the other output carries the
    load that the model reads the table at: C_eff in the Miller mode, the
    quiet total in the waveform mode, whose integration starts on that
    trajectory.
    """
    if case.kind == "miller":
        return net.miller_load({n.name: {"quiet": 1.0, "same": 0.0, "opposite": 2.0}[n.activity]
                                for n in neighbours})
    return net.total


def model(case, table, net, neighbours, thresholds, root=".", limit=None):
    if case.kind == "miller":
        return miller(table, INPUT_SLEW, net, neighbours, thresholds[case.edge])
    other = table_of(Path(root) / "ecsm", case.cell, case.arc, "fall" if case.edge == "rise" else "rise")
    return waveform(table, INPUT_SLEW, net, neighbours, thresholds, hold_conductance(other, INPUT_SLEW), limit)


def run(cases, root, runner, characterizer):
    """Model and direct run of every case; nothing is dropped, a refusal is kept with its message."""
    from ovlet.dcalc.direct import coupled_point, run_coupled

    root = Path(root)
    geometries = sorted({case.geometry for case in cases})
    by_geometry = nets(root, geometries)
    thresholds = {edge: Thresholds.from_header(characterizer.header, edge) for edge in EDGES}
    points = []
    prepared = []
    for case in cases:
        net = by_geometry[case.geometry]
        table = table_of(root / "ecsm", case.cell, case.arc, case.edge)
        neighbours = neighbours_of(case, net, table, thresholds)
        arc = next(a for a in spec(case.cell).arcs if a.name == case.arc)
        points.append(coupled_point(characterizer, case.cell, arc, case.edge, INPUT_SLEW, net, neighbours,
                                    other_load=other_load(case, net, neighbours)))
        prepared.append((case, table, net, neighbours))
    answers = run_coupled(characterizer, runner, points)
    outcomes = []
    for (case, table, net, neighbours), answer in zip(prepared, answers):
        direct = direct_figures(answer["times"], thresholds[case.edge])
        outcome = Outcome(case, direct, neighbours=neighbours)
        try:
            outcome.model = model(case, table, net, neighbours, thresholds, root)
        except DelayError as error:
            outcome.refused = str(error)
        if case.kind != "miller" and outcome.model is not None:
            outcome.unlimited = outcome.model
        elif case.kind != "miller":
            # the same integration with no strength limit, for the error of a refused range
            try:
                outcome.unlimited = model(case, table, net, neighbours, thresholds, root, limit=float("inf"))
            except DelayError as error:
                outcome.unlimited = str(error)
        outcomes.append(outcome)
    return outcomes, by_geometry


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


@dataclass(frozen=True)
class DrivenCase:
    """A cell-driven neighbour case of ovlet.dcalc.driven, in the comparison's terms."""

    source: object
    kind: str = "driven"

    @property
    def label(self):
        return f"sg13g2_dfrbp_2 CLK->Q {self.source.label}"

    @property
    def edge(self):
        return self.source.edge


def driven_sides(case, root, nets):
    """Victim and neighbour of a cell-driven case as the two sides of a coupled pair."""
    from ovlet.dcalc import driven
    from ovlet.dcalc.mutual import Side

    ecsm_dir = Path(root) / "ecsm"
    other = {"rise": "fall", "fall": "rise"}
    victim = Side(table_of(ecsm_dir, driven.VICTIM, "CLK->Q", case.edge),
                  table_of(ecsm_dir, driven.VICTIM, "CLK->Q", other[case.edge]),
                  nets["victim"], driven.SLEW_NS, "line")
    arc = f"{case.input}->Q"
    own = nets["neighbour"]
    load = Net(own.ground + case.extra, own.pin, dict(own.couplings), own.resistance)
    neighbour = Side(table_of(ecsm_dir, case.neighbour, arc, case.neighbour_edge),
                     table_of(ecsm_dir, case.neighbour, arc, other[case.neighbour_edge]),
                     load, driven.SLEW_NS, "left", case.offset)
    return victim, neighbour


def run_driven_cases(root, runner, characterizer, cases=None):
    """Waveform mode against direct runs with the neighbour driven by a second cell.

    Each net is computed with the other as its ramp until both settle, the
    neighbour starting from its own table at its quiet total.
    """
    from ovlet.dcalc import driven
    from ovlet.dcalc.mutual import pair

    root = Path(root)
    cases = list(cases or driven.CASES)
    nets = driven.case_nets(root / "ecsm")
    thresholds = {edge: Thresholds.from_header(characterizer.header, edge) for edge in EDGES}
    answers = driven.run_driven(characterizer, runner, cases, nets=nets, models_dir=root / "ecsm")
    outcomes = []
    for case, answer in zip(cases, answers):
        victim, neighbour = driven_sides(case, root, nets)
        outcome = Outcome(DrivenCase(case), direct_figures(answer["victim"]["times"], thresholds[case.edge]))
        outcome.direct["neighbour"] = direct_figures(answer["neighbour"]["times"],
                                                     thresholds[case.neighbour_edge])
        try:
            outcome.model, ramp, rounds = pair(victim, neighbour, thresholds)
            outcome.model.notes.append(f"{rounds} rounds, neighbour {ramp.label()}")
            outcome.neighbours = [ramp]
        except DelayError as error:
            outcome.refused = str(error)
        if outcome.model is not None:
            outcome.unlimited = outcome.model
            outcomes.append(outcome)
            continue

        # the same pair with no strength limit, for the error of a refused range
        try:
            outcome.unlimited, ramp, rounds = pair(victim, neighbour, thresholds, float("inf"))
            outcome.unlimited.notes.append(f"{rounds} rounds, neighbour {ramp.label()}")
            outcome.neighbours = [ramp]
        except DelayError as error:
            outcome.unlimited = str(error)
        outcomes.append(outcome)
    return outcomes


# refusals by the part of the method that made them, each the key of its pending row
REFUSALS = (
    ("strength", "delay:waveform-strength"),
    ("load range", "delay:waveform-load-range"),
    ("did not settle", "delay:pair-settling"),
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
    if outcome.refused is None:
        model = outcome.model
        status = "met" if outcome.passed else "missed"
        return [case.label, _ps(model.delay), _ps(direct["delay"]), _error(model.delay, direct["delay"]),
                _ps(model.slew), _ps(direct["slew"]), _error(model.slew, direct["slew"]), status]
    unlimited = outcome.unlimited
    status = f"refused ({refusal_key(outcome.refused)})"
    if isinstance(unlimited, str) or unlimited is None:
        return [case.label, "", _ps(direct["delay"]), "", "", _ps(direct["slew"]), "", status]
    return [case.label, f"({_ps(unlimited.delay)})", _ps(direct["delay"]),
            f"({_error(unlimited.delay, direct['delay'])})", f"({_ps(unlimited.slew)})", _ps(direct["slew"]),
            f"({_error(unlimited.slew, direct['slew'])})", status]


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


def report_text(outcomes, nets, run_text, other_output=None):
    """The comparison as Markdown: geometry, every case with model, direct run and error."""
    from ovlet.dcalc.waveform import STRENGTH_LIMIT

    lines = ["# Coupled-net delay against direct runs", "",
             f"Generated by `ovlet check coupled-net --report` ({run_text}).", "",
             "Every figure below comes from the committed ECSM tables at tt and from direct ngspice runs of "
             "the kit netlists driving the same capacitances. Delays and slews are in ps, errors in % of "
             "the direct run. A refused case shows, in parentheses, what the waveform mode gives with "
             "its strength limit lifted, which is how the error of a refused range was measured.", "",
             "## Nets", "",
             "The victim is the middle of three Metal2 lines, 100 um long, receiving D of sg13g2_dfrbp_2. "
             f"The input slew is {INPUT_SLEW:g} ns.", ""]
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
    for kind in ("miller", "waveform", "driven"):
        found = class_worst(outcomes, kind)
        if not found["cases"]:
            continue
        share, floor = BOUNDS[kind]
        delay = found.get("delay")
        slew = found.get("slew")
        rows.append([kind, f"{100 * share:g} % or {floor * 1e3:g} ps", str(found["cases"]),
                     str(found["answered"]), str(found["refused"]),
                     f"{100 * delay[0]:+.2f} ({delay[1]})" if delay else "",
                     f"{100 * slew[0]:+.2f} ({slew[1]})" if slew else ""])
    lines += _table(rows, ["class", "bound", "cases", "answered", "refused", "worst delay error %",
                           "worst slew error %"])
    lines += ["", f"The waveform mode refuses ramps whose strength exceeds {STRENGTH_LIMIT:g}, and any "
              "trajectory that leaves the table's load range.", ""]
    answered = [o.model for o in outcomes if o.model is not None]
    if answered:
        largest = max(answered, key=lambda result: result.rc / result.delay)
        flagged = sum(1 for result in answered if result.flagged)
        lines += [f"The wire is lumped. Over the answered cases R_wire C_eff reaches {100 * largest.rc / largest.delay:.2f} % "
                  f"of the cell delay ({largest.rc * 1e3:.2f} ps), and {flagged} of them "
                  f"{'is' if flagged == 1 else 'are'} flagged for exceeding 1 %.", ""]
    head = ["case", "model delay", "direct delay", "error", "model slew", "direct slew", "error", "status"]
    titles = {"miller": "Miller mode", "waveform": "Waveform mode, ideal ramps",
              "driven": "Waveform mode, neighbour driven by a second cell"}
    for kind, title in titles.items():
        chosen = [o for o in outcomes if o.case.kind == kind]
        if not chosen:
            continue
        lines += [f"## {title}", ""] + _table([_row(o) for o in chosen], head) + [""]
        if kind == "driven":
            lines += ["The neighbour's edge as the last round of the pair gave it and as the direct run "
                      "measured it, from the victim's CLK 50 % crossing, in ps:", ""]
            rows = []
            for outcome in chosen:
                measured = outcome.direct["neighbour"]
                ramp = outcome.neighbours[0] if outcome.neighbours else None
                rows.append([outcome.case.label, _ps(ramp.arrival) if ramp else "",
                             _ps(measured["delay"]), _ps(ramp.slew) if ramp else "", _ps(measured["slew"])])
            lines += _table(rows, ["case", "model 50 %", "direct 50 %", "model slew", "direct slew"]) + [""]
    if other_output:
        case, runs = other_output
        lines += ["## Load on Q_N", "",
                  "The tables were made with Q and Q_N at the same load, so each direct run puts on the "
                  "flop's other output the load that the model reads the table at: C_eff in the Miller mode "
                  f"and the net's quiet total in the waveform mode. For {case.label} that choice moves "
                  "the direct run as follows.", ""]
        rows = [[name, f"{load * 1e3:.3f}", _ps(found["delay"]), _ps(found["slew"])] for name, load, found in runs]
        lines += _table(rows, ["Q_N load", "fF", "direct delay", "direct slew"]) + [""]
    refused = [o for o in outcomes if o.refused]
    if refused:
        lines += ["## Refusals", ""] + [f"- {o.case.label}: {o.refused}" for o in refused] + [""]
    return "\n".join(lines)
