import math
from dataclasses import dataclass, field

from ovlet.characterize import families
from ovlet.characterize.cells import spec
from ovlet.dcalc import DelayError
from ovlet.dcalc.cut import region
from ovlet.dcalc.direct import WORST_MILLER, _event, _ramp
from ovlet.dcalc.stage import RECORD_LOAD_PF
from ovlet.spice.cache import point_key
from ovlet.spice.deck import number

REGION = "stage_region"


@dataclass(frozen=True)
class Harness:
    """One case of the cut study: the arc, the victim's net and its ramp neighbours.

    other_load is on every other output of the three cells, in pF.
    """

    cell: str
    arc: object
    edge: str
    cut: tuple
    slew: float
    net: object
    neighbours: tuple
    other_load: float
    other_ramp: object = None


def harness_point(characterizer, case):
    """Quiet cell, coupled cell and reduced deck in one run; the reduced deck copies the quiet cell's cut."""
    cell, arc, edge = case.cell, case.arc, case.edge
    cell_spec = spec(cell)
    header = characterizer.header
    ports, text = characterizer.kit.netlist(cell)
    part = region(text, arc.output, case.cut, cell_spec.outputs)
    net = case.net
    max_load = characterizer.kit.cell(cell, characterizer.corner_name).max_capacitance[arc.output]
    load = min(net.pin + net.ground + WORST_MILLER * sum(net.couplings.values()), max_load)
    settle = families.settle_time(load, max_load, characterizer.corner_name)

    stretch = 1.0
    while True:
        deck, events, stop = characterizer.testbench(cell, arc, arc.output, arc.sides[0], case.slew,
                                                     RECORD_LOAD_PF, case.other_load, stretch)
        event = _event(events, edge)
        middle = event.start + families.ramp_time(case.slew, header, event.input_rising) / 2
        ramps = {n.name: _ramp(n, header, middle) for n in case.neighbours}
        if case.other_ramp is not None:
            ramps["other"] = _ramp(case.other_ramp, header, middle)
        short = max((end for _, end in ramps.values()), default=0.0) + settle - event.stop
        if short <= 0:
            break
        stretch = math.ceil((stretch + short / settle) * 100) / 100

    # coupled cell and reduced deck share the ideal neighbour sources
    vdd = f"{characterizer.corner.vdd:g}"
    lines = ["", "* neighbours"]
    for neighbour in case.neighbours + ((case.other_ramp,) if case.other_ramp else ()):
        start, end = ramps["other" if neighbour is case.other_ramp else neighbour.name]
        before, after = ("0", vdd) if neighbour.edge == "rise" else (vdd, "0")
        lines.append(f"vn{neighbour.name} n{neighbour.name} 0 pwl(0 {before} {number(start)} {before} "
                     f"{number(end)} {after})")
    quiet = [name for name in net.couplings if name not in ramps]
    for name in quiet:
        lines.append(f"vn{name} n{name} 0 0")
    mapped = {arc.output: "VC", **{o: f"{o}_C" for o in cell_spec.outputs if o != arc.output}}
    lines += ["", "* coupled cell", f"x2 {' '.join(mapped.get(p, p) for p in ports)} {cell}"]
    reduced = {arc.output: "VR", **{o: f"{o}_R" for o in part.outputs if o != arc.output}}
    region_ports = [f"b_{node}" if node in part.cut else node for node in part.boundary]
    lines += ["", "* reduced deck", part.subckt(REGION),
              f"xr {' '.join(region_ports)} {' '.join(reduced[o] for o in part.outputs)} VDD VSS {REGION}"]
    for node in part.cut:
        lines.append(f"eb_{node} b_{node} 0 x1.{node} 0 1")
    for prefix, victim, others in (("c", "VC", [mapped[o] for o in mapped if o != arc.output]),
                                   ("r", "VR", [reduced[o] for o in reduced if o != arc.output])):
        lines.append(f"c{prefix}ground {victim} 0 {number((net.ground + net.pin) * families.PF)}")
        for name, coupling in net.couplings.items():
            lines.append(f"c{prefix}{name} {victim} n{name} {number(coupling * families.PF)}")
        for node in others:
            lines.append(f"c{prefix}_{node.lower()} {node} 0 {number(case.other_load * families.PF)}")
            if case.other_ramp is not None:
                lines.append(f"c{prefix}_{node.lower()}_ramp {node} n{case.other_ramp.name} "
                             f"{number(case.other_ramp.coupling * families.PF)}")
    deck = deck.rsplit("\n.end", 1)[0] + "\n".join(lines) + "\n.end\n"

    tmax = families.tmax(arc.family)
    request = {
        "tran": [tmax, stop, tmax],
        "measure": [{"kind": "coupled_edge", "name": name, "input": event.input,
                     "input_rising": event.input_rising, "output": node,
                     "output_rising": event.output_rising, "start": event.start, "stop": event.stop}
                    for name, node in (("coupled", "VC"), ("reduced", "VR"), ("quiet", arc.output))]
        + [{"kind": "range", "name": "swing", "node": "VC", "start": event.start, "stop": event.stop}],
    }
    label = (f"{cell} {arc.name} {edge} cut {','.join(case.cut)} "
             + " ".join(n.label() for n in case.neighbours))
    return {"key": point_key(characterizer.context, deck, request), "label": label, "deck": deck,
            "vdd": characterizer.corner.vdd, **request}


# cuts tried for each output
FLOP_CUTS = (("net6", "clkpos", "clkneg"), ("net4", "clkpos", "clkneg"), ("net5",), ("net1",))
# net1 lies on Q's chain only, so it is no cut of Q_N
COMPLEMENT_CUTS = FLOP_CUTS[:3]
CANDIDATES = {
    ("sg13g2_dfrbp_2", "Q"): FLOP_CUTS,
    ("sg13g2_dfrbp_2", "Q_N"): COMPLEMENT_CUTS,
    ("sg13g2_dfrbpq_1", "Q"): FLOP_CUTS,
    ("sg13g2_sdfrbp_1", "Q"): FLOP_CUTS,
    ("sg13g2_sdfrbp_1", "Q_N"): COMPLEMENT_CUTS,
    ("sg13g2_dlhq_1", "Q"): (("qint", "GATE_BB", "GATE_B"), ("qint_b",)),
    ("sg13g2_dllr_1", "Q"): (("qint", "gnb", "gnbb"), ("qint_b",)),
    ("sg13g2_dllr_1", "Q_N"): (("qint", "gnb", "gnbb"), ("qint_b",)),
    ("sg13g2_lgcp_1", "GCLK"): (("int_GATE",), ("net3",)),
}
# the arc each output is studied on
ARCS = {"sg13g2_dfrbp_2": "CLK", "sg13g2_dfrbpq_1": "CLK", "sg13g2_sdfrbp_1": "CLK", "sg13g2_dlhq_1": "GATE",
        "sg13g2_dllr_1": "GATE_N", "sg13g2_lgcp_1": "CLK"}
SLEW_NS = 0.0966
# 10 ps ramps push the victim further beyond a rail than any case of the comparison
NEIGHBOUR_SLEWS = (0.01, 0.02, 0.1)
ARRIVALS = ("before", "during", "after")
# a cut must keep the reduced deck within this share of the coupled cell, so
# that the recordings' interpolation has the rest of the 5 % bound
CUT_LIMIT = 0.01


def study_cases(cell, output, cut, net, tables, thresholds):
    """Ramps on both lines, and for a cell with another output a ramp on that output's own net."""
    from ovlet.dcalc.compare import arrival_time
    from ovlet.dcalc.neighbour import Neighbour

    arc = next(a for a in spec(cell).arcs if a.output == output and a.related == ARCS[cell] and not a.when)
    others = [o for o in spec(cell).outputs if o != output]
    flip = {"rise": "fall", "fall": "rise"}
    cases = []
    for edge in arc.edges:
        for slew in NEIGHBOUR_SLEWS:
            for where in ARRIVALS:
                arrival = round(arrival_time(tables[edge], net.total, where, thresholds), 4)
                for direction in ("same", "opposite"):
                    moving = edge if direction == "same" else flip[edge]
                    ramps = tuple(Neighbour(name, coupling, "ramp", moving, arrival, slew)
                                  for name, coupling in net.couplings.items())
                    label = f"{edge}, {direction} {slew * 1e3:g} ps {where}"
                    cases.append((label, Harness(cell, arc, edge, cut, SLEW_NS, net, ramps, net.total)))
                    if others and slew == 0.02:
                        other = Neighbour("other", net.couplings["left"], "ramp", moving, arrival, slew)
                        cases.append((f"{edge}, {others[0]} net {direction} {slew * 1e3:g} ps {where}",
                                      Harness(cell, arc, edge, cut, SLEW_NS, net, (), net.total, other)))
    return cases


@dataclass
class CutResult:
    cell: str
    output: str
    cut: tuple
    devices: int
    outputs: tuple
    rows: list = field(default_factory=list)
    refused: str | None = None

    def worst(self, quantity):
        if not self.rows:
            return None
        return max(((row[quantity], row["label"]) for row in self.rows), key=lambda item: abs(item[0]))

    @property
    def swing(self):
        """Largest excursion of the coupled victim beyond a rail over the cases, as a share of vdd."""
        return max(row["swing"] for row in self.rows)

    @property
    def met(self):
        return self.refused is None and all(abs(self.worst(q)[0]) <= CUT_LIMIT for q in ("delay", "slew"))


def run_study(characterizer, runner, root, outputs=None):
    from pathlib import Path

    from ovlet.dcalc import compare
    from ovlet.dcalc.calculator import Thresholds
    from ovlet.spice.measure import FRACTIONS

    root = Path(root)
    net = compare.nets(root, ["coupling"])["coupling"]
    thresholds = {edge: Thresholds.from_header(characterizer.header, edge) for edge in ("rise", "fall")}
    fractions = list(FRACTIONS)
    results, points, owners = [], [], []
    for cell, output in outputs or CANDIDATES:
        arc_name = f"{ARCS[cell]}->{output}"
        tables = {edge: compare.table_of(root / "ecsm", cell, arc_name, edge) for edge in ("rise", "fall")}
        _, text = characterizer.kit.netlist(cell)
        for cut in CANDIDATES[(cell, output)]:
            try:
                part = region(text, output, cut, spec(cell).outputs)
            except DelayError as error:
                results.append(CutResult(cell, output, cut, 0, (), refused=str(error)))
                continue
            result = CutResult(cell, output, cut, len(part.devices), part.outputs)
            results.append(result)
            for label, case in study_cases(cell, output, cut, net, tables, thresholds):
                points.append(harness_point(characterizer, case))
                owners.append((result, label, case.edge))
    answers = runner.run(runner.split(points))
    for point, (result, label, edge) in zip(points, owners):
        answer = answers[point["key"]]
        limits = thresholds[edge]
        figures = {}
        for name in ("coupled", "reduced"):
            times = answer[name]["times"]
            figures[name] = (times[fractions.index(limits.middle)],
                             (times[fractions.index(limits.upper)] - times[fractions.index(limits.lower)])
                             * limits.derate)
        (delay, slew), (model_delay, model_slew) = figures["coupled"], figures["reduced"]
        swing = answer["swing"]
        result.rows.append({"label": label, "delay": (model_delay - delay) / delay, "slew": (model_slew - slew) / slew,
                            "direct": (delay, slew), "reduced": (model_delay, model_slew),
                            "swing": max(-swing["low"], swing["high"] - 1.0, 0.0)})
    return results, net


def chosen(results):
    """Per output, the cut with the fewest transistors that meets CUT_LIMIT; the first of equals wins."""
    picked = {}
    for result in results:
        if not result.met:
            continue
        key = (result.cell, result.output)
        if key not in picked or result.devices < picked[key].devices:
            picked[key] = result
    return picked


def problems(picked, cells):
    """Where the cell table's cut or swing is not what the study picked and measured.

    The table's swing must be the study's rounded down to 0.01 of vdd.
    """
    found = []
    for cell, output in CANDIDATES:
        table = cells[cell].cuts.get(output)
        pick = picked.get((cell, output))
        if pick is None:
            found.append(f"{cell} {output}: no candidate cut meets {CUT_LIMIT * 100:g} %")
        elif table is None or tuple(table.nodes) != tuple(pick.cut):
            found.append(f"{cell} {output}: the cell table's cut is "
                         f"{', '.join(table.nodes) if table else 'none'}, the study picks {', '.join(pick.cut)}")
        elif table.swing != math.floor(pick.swing * 100) / 100:
            found.append(f"{cell} {output}: the cell table gives a swing of {table.swing:g}, the study measured "
                         f"{pick.swing:.4f}, so {math.floor(pick.swing * 100) / 100:g}")
    return found


def report_lines(results, net, run_text):
    picked = chosen(results)
    lines = ["# Cuts of the stage mode", "",
             f"Generated by `ovlet check cuts --report` ({run_text}).", "",
             "Each candidate cut is run in one deck with a quiet cell at the recordings' victim load "
             f"({RECORD_LOAD_PF * 1e3:g} fF), the whole cell driving the coupled net, and the reduced deck "
             "driving a copy of that net with its cut nodes copied from the quiet cell. Errors are the reduced "
             "deck's against the coupled cell, in %. The net is "
             f"{net.title}, {net.ground * 1e3:.2f} fF to ground, {net.pin * 1e3:.2f} fF of pin and "
             f"{', '.join(f'{v * 1e3:.2f} fF to {k}' for k, v in net.couplings.items())}, at input slew "
             f"{SLEW_NS:g} ns with every other output at the net's quiet total. A cut is taken when its worst "
             f"error is within {CUT_LIMIT * 100:g} %, and of those the one with the fewest transistors.", "",
             "| cell | output | cut | transistors | outputs inside | worst delay % | worst slew % | swing | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        if result.refused:
            lines.append(f"| {result.cell} | {result.output} | {', '.join(result.cut)} | | | | | | "
                         f"not a cut: {result.refused} |")
            continue
        delay, slew = result.worst("delay"), result.worst("slew")
        status = "chosen" if picked.get((result.cell, result.output)) is result else (
            "met" if result.met else "missed")
        lines.append(f"| {result.cell} | {result.output} | {', '.join(result.cut)} | {result.devices} | "
                     f"{', '.join(result.outputs)} | {100 * delay[0]:+.2f} ({delay[1]}) | "
                     f"{100 * slew[0]:+.2f} ({slew[1]}) | {result.swing:.3f} | {status} |")
    return lines
