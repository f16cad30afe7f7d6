import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ovlet.characterize.cells import spec
from ovlet.dcalc import DelayError, spef
from ovlet.dcalc.calculator import Thresholds, miller
from ovlet.dcalc.neighbour import MILLER, Neighbour

TCL = Path(__file__).resolve().parent.parent / "tcl" / "coupled_dcalc.tcl"
VERILOG = Path(__file__).resolve().parent.parent / "tcl" / "coupled_net.v"
VICTIMS = (("sg13g2_dfrbp_2", "CLK->Q"), ("sg13g2_dfrbp_2", "CLK->Q_N"), ("sg13g2_dlhq_1", "GATE->Q"))
INPUT_PORTS = {"CLK": "clk", "GATE": "gate"}
ACTIVITIES = ("quiet", "same", "opposite")
EDGE_MARKS = {"^": "rise", "v": "fall"}

# share of Ovlet's total that report_net may differ by, and the delay bound
NET_CAP_SHARE = 0.001
BOUND = (0.05, 0.002)
STA_SECONDS = 120

_TOTAL = re.compile(r"^ Total capacitance: (\S+?)(?:-(\S+))?$")
_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_FIGURE = re.compile(r"^(Delay|Slew) = (\S+)$")


class StaError(Exception):
    """An OpenSTA run that can't be read: a failed run, a warning, a missing or garbled report."""


def parse(text, related, output):
    """Net capacitance (least, greatest) in pF and delay and slew in ns by output edge.

    text is the standard output of coupled_dcalc.tcl. Anything missing or
    unread is an error, never a zero.
    """
    sections = {}
    current = None
    for line in text.splitlines():
        if line in ("REPORT_NET", "REPORT_DCALC", "END"):
            current = line
            sections.setdefault(current, [])
            continue
        if current is not None:
            sections[current].append(line)
    for name in ("REPORT_NET", "REPORT_DCALC", "END"):
        if name not in sections:
            raise StaError(f"the OpenSTA output has no {name} section")

    totals = [_TOTAL.match(line) for line in sections["REPORT_NET"]]
    totals = [m for m in totals if m]
    if len(totals) != 1:
        raise StaError(f"report_net gave {len(totals)} total capacitance lines")
    try:
        least = float(totals[0].group(1))
        greatest = float(totals[0].group(2) or totals[0].group(1))
    except ValueError:
        raise StaError(f"report_net's total capacitance {totals[0].group(0).strip()!r} is not a number") from None

    edges = {}
    arc = None
    for line in sections["REPORT_DCALC"]:
        found = _ARC.match(line)
        if found:
            if (found.group(1), found.group(3)) != (related, output):
                raise StaError(f"report_dcalc gave the arc {line!r}, not {related} to {output}")
            arc = EDGE_MARKS[found.group(4)]
            if arc in edges:
                raise StaError(f"report_dcalc gave the {arc} edge of {related} to {output} twice")
            edges[arc] = {}
            continue
        found = _FIGURE.match(line)
        if found:
            if arc is None:
                raise StaError(f"report_dcalc gave {line!r} before any arc")
            name = found.group(1).lower()
            if name in edges[arc]:
                raise StaError(f"report_dcalc gave two {name} figures for the {arc} edge")
            try:
                edges[arc][name] = float(found.group(2))
            except ValueError:
                raise StaError(f"report_dcalc's {line!r} is not a number") from None
    for edge, figures in edges.items():
        if set(figures) != {"delay", "slew"}:
            raise StaError(f"report_dcalc gave no delay or no slew for the {edge} edge")
    if not edges:
        raise StaError(f"report_dcalc gave no arc from {related} to {output}")
    return (least, greatest), edges


def complaints(text):
    return [line for line in text.splitlines() if re.match(r"^\s*(Warning|Error)\b", line)]


def run_sta(libs, top, spef_path, input_port, slew, related, output, folder):
    """report_net and report_dcalc of the driver's arc, read back; any warning fails.

    The SPEF's own header says whether its capacitance includes the pin, and
    OpenSTA is told so.
    """
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("OpenSTA (sta) is not on PATH, so the comparison cannot run")
    try:
        _, pin_included = spef.read_header(spef_path)
    except DelayError as error:
        raise StaError(str(error)) from None
    environment = {**os.environ,
                   "OVLET_LIBS": " ".join(str(path) for path in libs), "OVLET_VERILOG": str(VERILOG),
                   "OVLET_TOP": top, "OVLET_SPEF": str(spef_path), "OVLET_PIN_CAP_INCLUDED": str(int(pin_included)),
                   "OVLET_INPUT": input_port, "OVLET_SLEW": repr(float(slew)),
                   "OVLET_FROM": f"{spef.DRIVER}/{related}", "OVLET_TO": f"{spef.DRIVER}/{output}"}
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(TCL)], env=environment, cwd=folder,
                              capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA did not finish on {spef_path} in {STA_SECONDS} s") from None
    log = Path(folder) / (Path(spef_path).stem + ".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StaError(f"OpenSTA ended with status {done.returncode} on {spef_path} (log {log})")
    found = complaints(done.stdout + done.stderr)
    if found:
        raise StaError(f"OpenSTA warned on {spef_path}: {found[0]} (log {log})")
    return parse(done.stdout, related, output)


@dataclass(frozen=True)
class Case:
    cell: str
    arc: str
    edge: str
    geometry: str
    activity: str
    kind: str = "opensta"

    @property
    def label(self):
        return f"{self.cell} {self.arc} {self.edge}, {self.geometry}, {self.activity}"


@dataclass
class Outcome:
    case: Case
    total: float
    sta_total: tuple
    model: object
    direct: dict
    sta: dict
    spef: str = ""
    notes: list = field(default_factory=list)

    def errors(self):
        """Error of OpenSTA's delay and slew against Ovlet's and against the direct run, as
        (relative error, within the bound) by (quantity, reference)."""
        share, floor = BOUND
        found = {}
        for name in ("delay", "slew"):
            value = self.sta[name]
            for reference, figure in (("ovlet", getattr(self.model, name)), ("direct", self.direct[name])):
                error = value - figure
                found[(name, reference)] = (error / figure, abs(error) <= max(share * abs(figure), floor))
        return found

    def net_errors(self):
        return [(value - self.total) / self.total for value in self.sta_total]

    @property
    def net_ok(self):
        return all(abs(error) <= NET_CAP_SHARE for error in self.net_errors())

    @property
    def passed(self):
        return self.net_ok and all(ok for _, ok in self.errors().values())


def matrix(geometries):
    return [Case(cell, arc, edge, geometry, activity)
            for cell, arc in VICTIMS for geometry in geometries for activity in ACTIVITIES
            for edge in ("rise", "fall")]


def run(cases, root, runner, characterizer, nets, folder):
    """Ovlet's Miller mode, OpenSTA on the written SPEF, and the direct run of every case."""
    from ovlet.dcalc import compare
    from ovlet.dcalc.direct import coupled_point, run_coupled

    root = Path(root).resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    thresholds = {edge: Thresholds.from_header(characterizer.header, edge) for edge in ("rise", "fall")}
    receiver_lib = root / "lib" / compare.CORNER / f"{compare.RECEIVER[0]}.lib"

    # one OpenSTA run gives both edges of a victim, geometry and activity
    readings = {}
    for case in cases:
        group = (case.cell, case.arc, case.geometry, case.activity)
        if group in readings:
            continue
        related, output = case.arc.split("->")
        net = nets[case.geometry]
        factors = {name: MILLER[case.activity] for name in net.couplings}
        design = spef.design_name(case.cell, output)
        path = folder / f"{design}_{case.geometry}_{case.activity}.spef"
        spef.write(path, net, factors, spef.Pin(spef.DRIVER, case.cell, output),
                   spef.Pin(spef.RECEIVER, *compare.RECEIVER), design,
                   comments=[f"{net.title}, neighbours {case.activity}"])
        libs = sorted({root / "lib" / compare.CORNER / f"{case.cell}.lib", receiver_lib})
        readings[group] = (path, run_sta(libs, design, path, INPUT_PORTS[related], compare.INPUT_SLEW,
                                         related, output, folder))

    points, prepared = [], []
    for case in cases:
        net = nets[case.geometry]
        neighbours = [Neighbour(name, coupling, case.activity) for name, coupling in net.couplings.items()]
        arc = next(a for a in spec(case.cell).arcs if a.name == case.arc)
        other = net.miller_load({n.name: MILLER[n.activity] for n in neighbours})
        points.append(coupled_point(characterizer, case.cell, arc, case.edge, compare.INPUT_SLEW, net, neighbours,
                                    other_load=other))
        prepared.append((case, net, neighbours))
    answers = run_coupled(characterizer, runner, points)

    outcomes = []
    for (case, net, neighbours), answer in zip(prepared, answers):
        table = compare.table_of(root / "ecsm", case.cell, case.arc, case.edge)
        model = miller(table, compare.INPUT_SLEW, net, neighbours, thresholds[case.edge])
        path, (sta_total, edges) = readings[(case.cell, case.arc, case.geometry, case.activity)]
        if case.edge not in edges:
            raise StaError(f"report_dcalc gave no {case.edge} edge of {case.arc} for {path}")
        outcomes.append(Outcome(case, model.load, sta_total, model,
                                compare.direct_figures(answer["times"], thresholds[case.edge]), edges[case.edge],
                                str(path)))
    return outcomes


def worst(outcomes, quantity, reference):
    """The largest error of OpenSTA against a reference, as (error, label); the first on a tie."""
    best = None
    for outcome in outcomes:
        error = outcome.errors()[(quantity, reference)][0]
        if best is None or abs(error) > abs(best[0]):
            best = (error, outcome.case.label)
    return best


def verdict(outcomes):
    problems = []
    share, floor = BOUND
    for outcome in outcomes:
        if not outcome.net_ok:
            least, greatest = outcome.sta_total
            problems.append(f"{outcome.case.label}: report_net gives a net capacitance of {least * 1e3:.4f} to "
                            f"{greatest * 1e3:.4f} fF against Ovlet's {outcome.total * 1e3:.4f} fF, outside "
                            f"{100 * NET_CAP_SHARE:g} %")
        for (quantity, reference), (error, ok) in outcome.errors().items():
            if not ok:
                problems.append(f"{outcome.case.label}: OpenSTA's {quantity} is {100 * error:+.2f} % against "
                                f"{'Ovlet' if reference == 'ovlet' else 'the direct run'}, outside "
                                f"{100 * share:g} % or {floor * 1e3:g} ps")
    return problems


def summary_lines(outcomes):
    lines = []
    for outcome in outcomes:
        errors = outcome.errors()
        mark = "ok      " if outcome.passed else "MISSED  "
        lines.append(f"{mark} opensta {outcome.case.label}: net {outcome.sta_total[1] * 1e3:.3f} fF against "
                     f"{outcome.total * 1e3:.3f} fF, delay {outcome.sta['delay'] * 1e3:.2f} ps "
                     f"({100 * errors[('delay', 'ovlet')][0]:+.2f} % to Ovlet, "
                     f"{100 * errors[('delay', 'direct')][0]:+.2f} % to direct), slew "
                     f"{outcome.sta['slew'] * 1e3:.2f} ps ({100 * errors[('slew', 'ovlet')][0]:+.2f} %, "
                     f"{100 * errors[('slew', 'direct')][0]:+.2f} %)")
    return lines


def report_lines(outcomes, run_text):
    share, floor = BOUND
    lines = ["## OpenSTA", "",
             f"Made by {run_text}.", "",
             "Each case is written as SPEF by `ovlet/dcalc/spef.py` in fF, with a quiet neighbour as a coupling "
             "entry and a same or opposite one decoupled (k times its coupling on the victim's ground), and with "
             "the receiver's pin capacitance left to the Liberty. OpenSTA 3.1.0 reads the Liberty of "
             "`lib/tt/`, the netlist `ovlet/tcl/coupled_net.v` and the SPEF, and `ovlet/tcl/coupled_dcalc.tcl` "
             "runs `report_net` and `report_dcalc` with the input slew set on the driver's input port. The net "
             f"capacitance must equal Ovlet's C_eff within {100 * NET_CAP_SHARE:g} %, and delay and slew lie "
             f"within {100 * share:g} % or {floor * 1e3:g} ps of Ovlet and of the direct run. Delays and slews "
             "are in ps, errors in %.", ""]
    rows = []
    for quantity in ("delay", "slew"):
        for reference in ("ovlet", "direct"):
            found = worst(outcomes, quantity, reference)
            rows.append([quantity, "Ovlet" if reference == "ovlet" else "direct run",
                         f"{100 * found[0]:+.3f}", found[1]])
    lines += ["| figure | against | worst error % | case |", "|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    largest = max(outcomes, key=lambda o: max(abs(e) for e in o.net_errors()))
    lines += ["", f"The largest difference of `report_net` from Ovlet's C_eff is "
              f"{100 * max(abs(e) for e in largest.net_errors()):.4f} % ({largest.case.label}).", ""]
    head = ["case", "C_eff fF", "report_net fF", "Ovlet delay", "STA delay", "direct delay", "error to Ovlet",
            "error to direct", "Ovlet slew", "STA slew", "direct slew", "error to Ovlet", "error to direct",
            "status"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for outcome in outcomes:
        errors = outcome.errors()
        least, greatest = outcome.sta_total
        reported = f"{least * 1e3:.3f}" if least == greatest else f"{least * 1e3:.3f} to {greatest * 1e3:.3f}"
        row = [outcome.case.label, f"{outcome.total * 1e3:.3f}", reported]
        for quantity in ("delay", "slew"):
            row += [f"{getattr(outcome.model, quantity) * 1e3:.2f}", f"{outcome.sta[quantity] * 1e3:.2f}",
                    f"{outcome.direct[quantity] * 1e3:.2f}",
                    f"{100 * errors[(quantity, 'ovlet')][0]:+.2f}", f"{100 * errors[(quantity, 'direct')][0]:+.2f}"]
        row.append("met" if outcome.passed else "missed")
        lines.append("| " + " | ".join(row) + " |")
    return lines + [""]
