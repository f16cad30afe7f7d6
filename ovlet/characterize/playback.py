from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ovlet.characterize import families
from ovlet.characterize.cells import CAP_EDGES_NS, spec
from ovlet.characterize.run import (CAP_SETTLE_NS, CAP_SLEW_NS, WINDOW_ERRORS, WINDOW_RETRIES, Characterizer,
                                    merge_sides)
from ovlet.characterize import unseen
from ovlet.characterize.unseen import LAST_AT, BoundedError, _arc_label, arc_tables, misses
from ovlet.models import ecsm
from ovlet.models.ecsm import GridError
from ovlet.spice import measure
from ovlet.spice.cache import point_key
from ovlet.spice.deck import SPICE_OPTIONS, number, render
from ovlet.spice.runner import raise_failures

RECEIVER_FLOP = "sg13g2_dfrbp_2"
RECEIVER_INVERTER = "sg13g2_inv_1"
FLOP_OUTPUT_PF = 0.001
INVERTER_OUTPUT_PF = 0.004
# the centre point takes the lowest interior load interval whose midpoint is at
# least this many times the receivers' capacitance, so the net's own capacitor
# carries at least half of the load there
LOW_LOAD_SHARE = 2.0
KINDS = ("centre", "last-slew", "last-load")
NET = "NET"
RECEIVER_OUTPUT = "rcv_y"
# the net of a playback deck stays at its first rail this long before anything moves
PLAYBACK_LEAD_NS = 0.2
RECEIVER_DELAY = "receiver_delay"
CSV_COLUMNS = ("corner", "cell", "arc", "when", "edge", "kind", "slew_ns", "load_pf", "net_cap_pf", "quantity",
               "direct_ps", "playback_ps", "error_ps", "error_pct", "bound_ps")


class PlaybackError(Exception):
    """A playback that can't run: a missing or garbled model, or a point that can't be placed."""


# receivers
def _instance(name, ports, nodes, cell):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise PlaybackError(f"{cell} has ports {', '.join(missing)} that the receiver deck does not connect")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def receiver_lines(kit, net):
    """Instance and load lines of the receiving flop's D and the inverter's A on a net."""
    flop_ports, _ = kit.netlist(RECEIVER_FLOP)
    inverter_ports, _ = kit.netlist(RECEIVER_INVERTER)
    # the flop keeps its clock low and its reset released, so only its master follows D
    flop = {"D": net, "CLK": "VSS", "RESET_B": "VDD", "Q": "rcv_q", "Q_N": "rcv_qn", "VDD": "VDD", "VSS": "VSS"}
    inverter = {"A": net, "Y": RECEIVER_OUTPUT, "VDD": "VDD", "VSS": "VSS"}
    return "\n".join([
        "* receivers",
        _instance("xrflop", flop_ports, flop, RECEIVER_FLOP),
        f"crq rcv_q 0 {number(FLOP_OUTPUT_PF * families.PF)}",
        f"crqn rcv_qn 0 {number(FLOP_OUTPUT_PF * families.PF)}",
        _instance("xrinv", inverter_ports, inverter, RECEIVER_INVERTER),
        f"cry {RECEIVER_OUTPUT} 0 {number(INVERTER_OUTPUT_PF * families.PF)}",
    ])


def receiver_definitions(kit, beside=None):
    """Subcircuit text of the receivers that a deck holding beside's subcircuit still lacks."""
    texts = []
    for cell in (RECEIVER_FLOP, RECEIVER_INVERTER):
        if cell != beside:
            texts.append(kit.netlist(cell)[1].strip())
    return "\n".join(texts)


def receiver_cap_point(characterizer):
    """A ramp up and a ramp down of the net with only the receivers on it, and the charge of each."""
    kit, header, vdd = characterizer.kit, characterizer.header, characterizer.corner.vdd
    ramp_rise = families.ramp_time(CAP_SLEW_NS, header, True)
    ramp_fall = families.ramp_time(CAP_SLEW_NS, header, False)
    settle = CAP_SETTLE_NS * families.NS
    rise_at = CAP_EDGES_NS[0] * families.NS
    fall_at = max(CAP_EDGES_NS[1] * families.NS, rise_at + ramp_rise + settle)
    stop = fall_at + ramp_fall + settle
    ramp = [0.0, 0.0, rise_at, 0.0, rise_at + ramp_rise, vdd, fall_at, vdd, fall_at + ramp_fall, 0.0, stop, 0.0]
    deck = render("receiver_cap", {
        "flop": RECEIVER_FLOP, "inverter": RECEIVER_INVERTER, "section": characterizer.corner.section,
        "netlist": receiver_definitions(kit), "options": SPICE_OPTIONS,
        "temp": f"{characterizer.corner.temp:g}", "vdd": f"{vdd:g}",
        "ramp": " ".join(number(x) for x in ramp), "receivers": receiver_lines(kit, NET)})
    windows = {"rise": (rise_at, rise_at + ramp_rise + settle), "fall": (fall_at, fall_at + ramp_fall + settle)}
    request = {
        "tran": [families.TMAX_S, stop, families.TMAX_S],
        "measure": [{"kind": "charge", "name": edge, "source": "vnet", "start": start, "stop": end}
                    for edge, (start, end) in windows.items()],
    }
    return {"key": point_key(characterizer.context, deck, request),
            "label": f"receiver capacitance at {characterizer.corner_name}", "deck": deck, "vdd": vdd, **request}


def receiver_capacitance(characterizer):
    """Capacitance in pF that the receivers present to a rising and a falling net."""
    point = receiver_cap_point(characterizer)
    answer = characterizer.runner.run([[point]])[point["key"]]
    vdd = characterizer.corner.vdd
    # the source's branch current flows into its positive node, so the charge
    # it delivers on a rising edge is negative
    found = {"rise": -answer["rise"]["charge"] / vdd / families.PF,
             "fall": answer["fall"]["charge"] / vdd / families.PF}
    if not all(value > 0 for value in found.values()):
        raise PlaybackError(f"the receivers' capacitance came out {found['rise']:.4g} pF rising and "
                            f"{found['fall']:.4g} pF falling")
    return found


# points
def playback_points(slews, loads, name, receiver_pf):
    """(kind, slew, load) of a table at which its waveform is played back.

    The centre point lies in an interior cell: the middle slew interval and
    the lowest interior load interval whose midpoint is LOW_LOAD_SHARE times
    the receivers' capacitance. The last-slew point lies LAST_AT along the
    last slew interval at that load, and the last-load point LAST_AT along the
    last load interval at that slew.
    """
    slews = [float(x) for x in slews]
    loads = [float(x) for x in loads]
    if len(slews) < 4 or len(loads) < 4:
        raise PlaybackError(f"{name}: a table needs four points on each axis to have an interior cell")
    if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        raise PlaybackError(f"{name}: table indices must increase")
    middle = (len(slews) - 2) // 2
    slew = round(0.5 * (slews[middle] + slews[middle + 1]), 7)
    for low in range(1, len(loads) - 2):
        load = round(0.5 * (loads[low] + loads[low + 1]), 7)
        if load >= LOW_LOAD_SHARE * receiver_pf:
            break
    else:
        raise PlaybackError(f"{name}: no interior load interval has its midpoint at {LOW_LOAD_SHARE:g} times the "
                            f"receivers' {receiver_pf * 1e3:.3f} fF")
    last_slew = round(slews[-2] + LAST_AT * (slews[-1] - slews[-2]), 7)
    last_load = round(loads[-2] + LAST_AT * (loads[-1] - loads[-2]), 7)
    points = [("centre", slew, load), ("last-slew", last_slew, load), ("last-load", slew, last_load)]
    for kind, s, c in points:
        if s in slews or c in loads:
            raise PlaybackError(f"{name}: the {kind} point ({s} ns, {c} pF) lies on an index line")
        if not (slews[0] < s < slews[-1] and loads[0] < c < loads[-1]):
            raise PlaybackError(f"{name}: the {kind} point ({s} ns, {c} pF) lies outside the table")
        if not c > receiver_pf:
            raise PlaybackError(f"{name}: the {kind} point's load {c} pF does not exceed the receivers' "
                                f"{receiver_pf} pF")
    return points


# waveform
def waveform(table, slew, load):
    """(fraction, time in ns) of the table's waveform at an unseen point, from fraction 0 to 1.

    The table's fractions come from bilinear interpolation, then monotonic,
    and the first and last segments are carried straight on to 0 and 1.
    """
    if slew in table.index_1 or load in table.index_2:
        raise PlaybackError(f"({slew} ns, {load} pF) lies on an index line of the table")
    if not (table.index_1[0] < slew < table.index_1[-1] and table.index_2[0] < load < table.index_2[-1]):
        raise PlaybackError(f"({slew} ns, {load} pF) lies outside the table")
    fractions = [float(f) for f in table.fractions]
    if len(fractions) < 2 or not 0 < fractions[0] < fractions[-1] < 1:
        raise PlaybackError(f"the table's fractions {fractions} do not lie inside 0 to 1")
    times = [float(t) for t in table.waveform(slew, load)]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise PlaybackError(f"the waveform at ({slew} ns, {load} pF) does not rise strictly with the fraction")
    first = times[0] - fractions[0] * (times[1] - times[0]) / (fractions[1] - fractions[0])
    last = times[-1] + (1 - fractions[-1]) * (times[-1] - times[-2]) / (fractions[-1] - fractions[-2])
    return [(0.0, first), *zip(fractions, times), (1.0, last)]


def source_values(wave, rising, vdd, origin, stop):
    """PWL (time, volts) of the net: still at its first rail up to the wave, then along it, in seconds."""
    values = [0.0, 0.0 if rising else vdd]
    for fraction, time_ns in wave:
        values += [origin + time_ns * families.NS, (fraction if rising else 1.0 - fraction) * vdd]
    values += [stop, vdd if rising else 0.0]
    times = values[0::2]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise PlaybackError("the playback source's times do not increase")
    return values


def playback_point(characterizer, cell, arc, table, slew, load, net_pf, tmax):
    kit, header, corner = characterizer.kit, characterizer.header, characterizer.corner
    vdd = corner.vdd
    rising = table.output_edge == "rise"
    wave = waveform(table, slew, load)
    ramp = families.ramp_time(families.FAST_SLEW_NS, header, True)
    begin = PLAYBACK_LEAD_NS * families.NS
    origin = begin + max(0.5 * ramp, -wave[0][1] * families.NS)
    settle = families.SETTLE_NS * families.SETTLE_SCALE[characterizer.corner_name] * families.NS
    stop = origin + wave[-1][1] * families.NS + settle
    reference = [0.0, 0.0, origin - 0.5 * ramp, 0.0, origin + 0.5 * ramp, vdd, stop, vdd]
    deck = render("playback", {
        "section": corner.section,
        "netlist": receiver_definitions(kit), "options": SPICE_OPTIONS,
        "temp": f"{corner.temp:g}", "vdd": f"{vdd:g}",
        "reference": " ".join(number(x) for x in reference),
        "waveform": " ".join(number(x) for x in source_values(wave, rising, vdd, origin, stop)),
        "cap": net_pf * families.PF, "receivers": receiver_lines(kit, NET)})
    edge = {"kind": "edge", "input": "REF", "input_rising": True, "start": begin, "stop": stop}
    request = {
        "tran": [tmax, stop, tmax],
        "measure": [{**edge, "name": "net", "output": NET, "output_rising": rising},
                    {**edge, "name": "receiver", "output": RECEIVER_OUTPUT, "output_rising": not rising}],
    }
    return {"key": point_key(characterizer.context, deck, request),
            "label": f"{cell} {arc.name} {table.output_edge} playback slew {slew} ns load {load} pF",
            "deck": deck, "vdd": vdd, **request}


# direct runs
class DirectRuns(Characterizer):
    """The tables' own delay points with the output's capacitor cut by the receivers' capacitance
    and the receivers on the output."""

    def __init__(self, characterizer, receiver_pf):
        super().__init__(characterizer.kit, characterizer.corner_name, characterizer.runner)
        self.header = characterizer.header
        self.context = characterizer.context
        self.receiver_pf = receiver_pf

    def _common(self, cell):
        values = super()._common(cell)
        values["netlist"] += "\n" + receiver_definitions(self.kit, beside=cell)
        return values

    def delay_point(self, cell, arc, output, side, slew, load, tmax=families.TMAX_S, stretch=1.0):
        point = super().delay_point(cell, arc, output, side, slew, load, tmax=tmax, stretch=stretch)
        net_pf = net_capacitance(load, self.receiver_pf)
        line = f"cload {output} 0 {number(load * families.PF)}"
        lines = point["deck"].rstrip("\n").split("\n")
        if lines.count(line) != 1:
            raise PlaybackError(f"the deck of {cell} {arc.name} has no single line {line!r}")
        if lines[-1] != ".end":
            raise PlaybackError(f"the deck of {cell} {arc.name} does not close with .end")
        lines[lines.index(line)] = f"cload {output} 0 {number(net_pf * families.PF)}"
        deck = "\n".join(lines[:-1] + [receiver_lines(self.kit, output), ".end"]) + "\n"
        receivers = [{**m, "name": f"{m['name']}_receiver", "output": RECEIVER_OUTPUT,
                      "output_rising": not m["output_rising"]}
                     for m in point["measure"] if m["kind"] == "edge"]
        request = {"tran": point["tran"], "measure": point["measure"] + receivers}
        return {**point, **request, "key": point_key(self.context, deck, request), "deck": deck,
                "label": f"{point['label']} net {net_pf:.7g} pF with receivers"}

    def simulate_arcs(self, cell, plans):
        """Every side state of every planned arc at its points, merged per arc to the slowest state.

        All arcs run in one batch, and a point whose window closes too early
        runs again with the settling time doubled, as in a characterisation.
        Returns, per arc name, the merged points and each state's own result.
        """
        found = {}
        stretch = {}
        pending = [(number, side, s, c) for number, (arc, _, points, _) in enumerate(plans)
                   for _, s, c in points for side in range(len(arc.sides))]
        for item in pending:
            stretch[item] = 1.0
        for attempt in range(WINDOW_RETRIES + 1):
            points = {}
            for item in pending:
                arc, _, _, tmax = plans[item[0]]
                points[item] = self.delay_point(cell, arc, arc.output, arc.sides[item[1]], *item[2:], tmax=tmax,
                                                stretch=stretch[item])
            failures = []
            results = self.runner.run(self.runner.split(list(points.values())), failures=failures)
            for item, point in points.items():
                if point["key"] in results:
                    found[item] = {**results[point["key"]], "stretch": stretch[item]}
            if not failures:
                break
            short = [(p, a) for p, a in failures if any(mark in a["error"] for mark in WINDOW_ERRORS)]
            if len(short) < len(failures) or attempt == WINDOW_RETRIES:
                raise_failures(failures, self.runner.run_root)
            keys = {p["key"] for p, _ in short}
            pending = [item for item, point in points.items() if point["key"] in keys]
            for item in pending:
                stretch[item] *= 2

        merged = {}
        for number, (arc, _, points, _) in enumerate(plans):
            raw = {item[1:]: answer for item, answer in found.items() if item[0] == number}
            coordinates = [(s, c) for _, s, c in points]
            merged[arc.name] = (merge_sides(arc.edges, len(arc.sides), coordinates, raw,
                                            self._thresholds(arc.edges)), raw)
        return merged


def net_capacitance(load, receiver_pf):
    """The net's own capacitor, so that the driver sees load in all."""
    net_pf = round(load - receiver_pf, 9)
    if not net_pf > 0:
        raise PlaybackError(f"load {load} pF does not exceed the receivers' {receiver_pf} pF")
    return net_pf


# comparison
@dataclass
class Row(BoundedError):
    corner: str
    cell: str
    arc: str
    when: str
    edge: str
    kind: str
    slew_ns: float
    load_pf: float
    net_cap_pf: float
    quantity: str
    direct_ps: float
    playback_ps: float

    @property
    def error_ps(self):
        return self.playback_ps - self.direct_ps

    def csv_row(self):
        return [self.corner, self.cell, self.arc, self.when, self.edge, self.kind, f"{self.slew_ns:g}",
                f"{self.load_pf:g}", f"{self.net_cap_pf:g}", self.quantity, f"{self.direct_ps:.4f}",
                f"{self.playback_ps:.4f}", f"{self.error_ps:.4f}", f"{self.error_pct:.4f}", f"{self.bound_ps:.4f}"]


def worst(rows):
    """The row whose error is the largest share of its bound; the first such row on a tie."""
    if not rows:
        raise PlaybackError("no playback was compared")
    return unseen.worst(rows)


def quantities(fractions):
    return [f"net_{f:g}" for f in fractions] + [RECEIVER_DELAY]


def compared(direct, playback, fractions):
    """(quantity, direct ps, playback ps) of every net crossing and of the receiver delay.

    direct and playback each hold (net times, receiver times) in s: the
    crossings of the net and of the inverter's output at every fraction,
    from the input's or the reference's 50 % crossing.
    """
    middle = list(fractions).index(0.5)
    pairs = [(name, 1e12 * a, 1e12 * b) for name, a, b in zip(quantities(fractions), direct[0], playback[0])]
    delays = [1e12 * (receiver[middle] - net[middle]) for net, receiver in (direct, playback)]
    return pairs + [(RECEIVER_DELAY, *delays)]


def read_model(root, cell, corner):
    path = Path(root) / "ecsm" / corner / f"{cell}.json"
    if not path.is_file():
        raise PlaybackError(f"no ECSM model at {path}")
    try:
        info, tables = ecsm.read(path)
    except (ValueError, KeyError, TypeError, IndexError, AttributeError, GridError) as error:
        raise PlaybackError(f"{path} cannot be read: {error}") from None
    if (info.get("cell"), info.get("corner")) != (cell, corner):
        raise PlaybackError(f"{path} holds {info.get('cell')} at {info.get('corner')}, not {cell} at {corner}")
    if [float(f) for f in info.get("fractions", [])] != list(measure.FRACTIONS):
        raise PlaybackError(f"{path} has fractions {info.get('fractions')}, not those measured")
    return path, tables


def check_cell(characterizer, root, cell, arcs=None, kinds=KINDS, receivers=None):
    """Rows comparing playback of the ECSM tables of a cell with direct runs into the same receivers.

    Every delay arc of the cell is checked, or the named ones, and each must
    have its tables in the model. receivers holds the receivers'
    capacitance by edge, measured when not given.
    """
    corner = characterizer.corner_name
    path, tables = read_model(root, cell, corner)
    characterizer.setup([cell])
    if receivers is None:
        receivers = receiver_capacitance(characterizer)

    chosen = [arc for arc in spec(cell).arcs
              if arcs is None or arc.name in arcs or arc.name.split(" when ")[0] in arcs]
    if arcs is not None:
        named = {arc.name for arc in chosen} | {arc.name.split(" when ")[0] for arc in chosen}
        unknown = sorted(set(arcs) - named)
        if unknown:
            raise PlaybackError(f"{cell} has no delay arc {', '.join(unknown)}")
    plans = []
    for arc in chosen:
        found = arc_tables(tables, arc, path, PlaybackError)
        if not found:
            raise PlaybackError(f"{path} has no table for {arc.name}")
        first = found[0]
        name = f"{cell}/{corner}/{arc.name}"
        points = [p for p in playback_points(first.index_1, first.index_2, name,
                                             max(receivers[t.output_edge] for t in found)) if p[0] in kinds]
        tmax = first.tmax_ps * 1e-12 if first.tmax_ps else families.tmax(arc.family)
        plans.append((arc, found, points, tmax))

    # direct runs: one run gives both edges, so the net's capacitor takes the
    # mean of the receivers' two values and each edge's table is read at the
    # total that edge then sees
    mean_pf = 0.5 * (receivers["rise"] + receivers["fall"])
    merged = DirectRuns(characterizer, mean_pf).simulate_arcs(cell, plans)
    direct = {}
    for arc, found, points, tmax in plans:
        values, raw = merged[arc.name]
        for table in found:
            edge = table.output_edge
            for _, s, c in points:
                side = values[(s, c)]["side"][edge]
                direct[(arc.name, edge, s, c)] = (values[(s, c)][edge]["times"],
                                                  raw[(side, s, c)][f"{edge}_receiver"]["times"])

    # playback runs of the whole cell together
    playback = {}
    for arc, found, points, tmax in plans:
        for table in found:
            for _, s, c in points:
                net_pf = net_capacitance(c, mean_pf)
                total = round(net_pf + receivers[table.output_edge], 9)
                playback[(arc.name, table.output_edge, s, c)] = playback_point(
                    characterizer, cell, arc, table, s, total, net_pf, tmax)
    results = characterizer.runner.run(characterizer.runner.split(list(playback.values())))

    rows = []
    for arc, found, points, tmax in plans:
        for table in sorted(found, key=lambda t: t.output_edge != "rise"):
            edge = table.output_edge
            for kind, s, c in points:
                answer = results[playback[(arc.name, edge, s, c)]["key"]]
                pairs = compared(direct[(arc.name, edge, s, c)],
                                 (answer["net"]["times"], answer["receiver"]["times"]), measure.FRACTIONS)
                net_pf = net_capacitance(c, mean_pf)
                total = round(net_pf + receivers[edge], 9)
                for quantity, direct_ps, playback_ps in pairs:
                    rows.append(Row(corner, cell, _arc_label(arc), arc.when or "", edge, kind, s, total, net_pf,
                                    quantity, direct_ps, playback_ps))
    return rows


def write_csv(path, rows):
    unseen.write_csv(path, rows, CSV_COLUMNS)


def summary(rows):
    """Per cell, corner, arc, condition and edge: points, worst row."""
    groups = {}
    for row in rows:
        groups.setdefault((row.corner, row.cell, row.arc, row.when, row.edge), []).append(row)
    lines = []
    for (corner, cell, arc, when, edge), items in groups.items():
        condition = f" when {when}" if when else ""
        points = len({(r.slew_ns, r.load_pf) for r in items})
        lines.append((corner, cell, f"{arc}{condition}", edge, points, worst(items)))
    return lines


def report_lines(rows, receivers, run_text):
    """The run as a Markdown section: receivers, then the worst net crossing and receiver delay of each
    arc and edge."""
    lines = ["## ECSM playback", "", f"Made by {run_text}.", "",
             "Each table's interpolated crossing times at an unseen point drive the net as a PWL source, and the "
             "cell netlist drives the same net in a direct run. The net carries its own capacitor, D of "
             f"{RECEIVER_FLOP} (clock low, reset released) and A of {RECEIVER_INVERTER}, whose output drives "
             f"{INVERTER_OUTPUT_PF * 1e3:g} fF. Every fraction's crossing of the net, from the input's 50 % "
             "crossing, and the receiver's delay, from the net's 50 % crossing to the inverter output's, must "
             "lie within 5 % or 2 ps of the direct run. Times are in ps, and the share is the error over the "
             "bound.", ""]
    for corner, found in receivers.items():
        lines.append(f"The receivers take {found['rise'] * 1e3:.3f} fF on a rising net and "
                     f"{found['fall'] * 1e3:.3f} fF on a falling one at {corner}.")
    lines += ["", "| corner | cell | arc | edge | points | worst net crossing | share | worst receiver delay | share |",
              "|---|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        groups.setdefault((row.corner, row.cell, row.arc, row.when, row.edge), []).append(row)
    for (corner, cell, arc, when, edge), items in groups.items():
        net = worst([r for r in items if r.quantity != RECEIVER_DELAY])
        delay = worst([r for r in items if r.quantity == RECEIVER_DELAY])
        condition = f" when {when}" if when else ""
        points = len({(r.slew_ns, r.load_pf) for r in items})
        lines.append(f"| {corner} | {cell} | {arc}{condition} | {edge} | {points} "
                     f"| {net.quantity[4:]}: {net.playback_ps:.2f} against {net.direct_ps:.2f} ({net.error_pct:+.2f} %) "
                     f"at {net.kind} {net.slew_ns:g} ns, {net.load_pf * 1e3:.2f} fF | {net.share:.2f} "
                     f"| {delay.playback_ps:.2f} against {delay.direct_ps:.2f} ({delay.error_pct:+.2f} %) "
                     f"at {delay.kind} | {delay.share:.2f} |")
    top = worst(rows)
    lines += ["", f"The worst of {len(rows)} comparisons is {top.cell} {top.arc} {top.edge}, {top.quantity} at "
              f"{top.kind} {top.slew_ns:g} ns, {top.load_pf * 1e3:.2f} fF: {top.error_ps:+.2f} ps "
              f"({top.error_pct:+.2f} %), {top.share:.2f} of the bound, and {len(misses(rows))} lie outside it.", ""]
    return lines
