import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ovlet.characterize import constraints, families, grid, power, probes
from ovlet.characterize.cells import CAP_EDGES_NS, spec
from ovlet.models import ecsm
from ovlet.models.ecsm import EcsmTable
from ovlet.spice import measure
from ovlet.spice.cache import context, point_key
from ovlet.spice.deck import SPICE_OPTIONS, number, render
from ovlet.spice.runner import raise_failures

CAP_SLEW_NS = 0.1
CAP_SETTLE_NS = 0.5
TMAX_REPEAT_PS = 0.2
TMAX_HALVINGS = 2
# load on every output while a constraint is probed, the first point of the load index
PROBE_LOAD_PF = 0.001
# a delay point whose output is still moving when its window closes runs again
# with the settling time doubled, this many times at most
WINDOW_RETRIES = 2
WINDOW_ERRORS = ("did not reach the other rail", "crossing of")


class TableError(Exception):
    """A table that can't be written: a refused repeat or interpolation that misses."""


@dataclass
class CellResult:
    cell: str
    corner: str
    tables: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    refinement: list = field(default_factory=list)
    repeats: list = field(default_factory=list)
    sides: dict = field(default_factory=dict)
    points: int = 0
    constraints: list = field(default_factory=list)
    power: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    events: list = field(default_factory=list)
    searches: list = field(default_factory=list)
    constraint_rounds: list = field(default_factory=list)

    @property
    def cell_leakage(self):
        """Mean leakage over the states, in pW."""
        if not self.leakage:
            raise TableError(f"{self.cell} has no leakage state")
        return float(np.mean([state["power_pw"] for state in self.leakage]))


def repeat_moved(first, second, edges):
    """Largest move of any crossing between two runs of one point, in ps."""
    moved = 0.0
    for edge in edges:
        delta = np.abs(np.array(second[edge]["times"]) - np.array(first[edge]["times"]))
        moved = max(moved, float(delta.max()) * 1e12)
    return moved


def slowest_per_point(delays):
    """Per point, the index of the side state whose output crosses its threshold last.

    delays holds one row a side state and one column a point. On a tie the
    first side state wins.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2:
        raise ValueError("delays need one row a side state and one column a point")
    return constraints.slowest_side(delays)[1]


def merge_sides(edges, n_sides, coordinates, found, thresholds):
    """Per point and output edge, the result of the side state whose output crosses last.

    found maps (side index, slew, load) to a point's result and thresholds
    maps each edge to the index of its delay threshold among the fractions.
    Each merged point holds, for each edge, the crossings and supply charge
    of the state taken, and under "side" and "stretch" that state's index
    and window stretch. A point missing for any state raises: a table never
    falls back to another state.
    """
    merged = {c: {"side": {}, "stretch": {}} for c in coordinates}
    if not coordinates:
        return merged
    for edge in edges:
        delays = []
        for k in range(n_sides):
            row = []
            for c in coordinates:
                if (k, *c) not in found:
                    raise TableError(f"side state {k} has no result at slew {c[0]} ns, load {c[1]} pF")
                row.append(found[(k, *c)][edge]["times"][thresholds[edge]])
            delays.append(row)
        for c, k in zip(coordinates, slowest_per_point(delays)):
            answer = found[(int(k), *c)]
            merged[c][edge] = answer[edge]
            merged[c][f"{edge}_supply"] = answer[f"{edge}_supply"]
            merged[c]["side"][edge] = int(k)
            merged[c]["stretch"][edge] = answer.get("stretch", 1.0)
    return merged


def side_summary(labels, delays, chosen, points):
    """Spread between side states over a table's points, and how many points each state won.

    delays holds one row a side state and one column a point (ns), chosen the
    state taken at each point and points a label of each. A point whose
    spread exceeds the 5 % or 2 ps bound of its taken delay is counted.
    """
    delays = np.asarray(delays, dtype=float)
    chosen = np.asarray(chosen, dtype=int)
    if delays.ndim != 2 or delays.shape != (len(labels), len(points)) or chosen.shape != (len(points),):
        raise ValueError("side delays, choices and points do not match")
    spread = delays.max(axis=0) - delays.min(axis=0)
    worst = int(np.argmax(spread))
    taken = delays[chosen, np.arange(len(points))]
    over = [points[p] for p in range(len(points)) if spread[p] > grid.allowed(taken[p])]
    return {
        "points": len(points),
        "won": {label: int(np.sum(chosen == k)) for k, label in enumerate(labels)},
        "spread_ps": round(1e3 * float(spread[worst]), 3),
        "at": points[worst],
        "over_bound": len(over),
        "first_over": over[0] if over else None,
    }


def rising_outputs(cell_spec, output, edge):
    """How many outputs rise in an event where output makes the given edge.

    Every output carries the same load, and an output whose function is the
    complement of this one's moves the other way.
    """
    rising = edge == "rise"
    return sum(1 for other in cell_spec.outputs
               if (cell_spec.functions[other] == cell_spec.functions[output]) == rising)


def pwl_source(pin, values):
    """Voltage source line that drives a pin along PWL (time, volts) values."""
    return f"v{pin.lower()} {pin} 0 pwl({' '.join(number(x) for x in values)})"


def _side_label(side):
    return constraints.state_label(side)


def updatable_pins(cell_spec):
    """Pins whose energy groups can be made again on their own, in the cell's order.

    The output energy of an arc is taken less its related pin's energy, so a
    related pin's groups are made only with the whole cell.
    """
    related = {arc.related for arc in cell_spec.arcs}
    return list(dict.fromkeys(item.pin for item in cell_spec.pin_power if item.pin not in related))


def check_energy_groups(cell_spec):
    """Refuse energy groups that overlap, or that leave a state out for a pin whose energy is nowhere else."""
    related = {arc.related for arc in cell_spec.arcs}
    groups = {}
    for item in cell_spec.pin_power:
        groups.setdefault(item.pin, []).append(item.when)
    for pin, whens in groups.items():
        try:
            power.check_groups(pin, whens, complete=pin not in related)
        except power.PowerError as error:
            raise TableError(f"{cell_spec.name}: {error}") from None


class Characterizer:
    """Simulates a cell's tables at one corner.

    With index_from (a folder holding ecsm/<corner>/<cell>.json) each table
    takes its index from that file and the midpoint rounds are skipped; the
    fixed sample in CI is rebuilt this way from the committed files.
    """

    def __init__(self, kit, corner, runner, index_from=None):
        self.kit = kit
        self.corner_name = corner
        self.corner = kit.corner(corner)
        self.runner = runner
        self.index_from = index_from

    def committed_index(self, cell, arc):
        path = Path(self.index_from) / "ecsm" / self.corner_name / f"{cell}.json"
        _, tables = ecsm.read(path)
        for table in tables:
            if (table.pin, table.related_pin, table.timing_type, table.when) == \
                    (arc.output, arc.related, arc.timing_type, arc.when):
                tmax = None if table.tmax_ps is None else table.tmax_ps * 1e-12
                return list(table.index_1), list(table.index_2), tmax
        raise TableError(f"{path} has no table for {arc.name}")

    def setup(self, cells):
        self.kit.check_cells(cells)
        self.header, _ = self.kit.header(self.corner_name, tuple(cells))
        self.context = context(self.kit, self.corner_name, self.header)
        fractions = set(measure.FRACTIONS)
        for edge in ("rise", "fall"):
            for key in ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "output_threshold_pct"):
                if round(self.header.pct(f"{key}_{edge}"), 6) not in fractions:
                    raise TableError(f"{key}_{edge} is not among the measured fractions")

    def _common(self, cell):
        ports, netlist = self.kit.netlist(cell)
        return {
            "section": self.corner.section,
            "netlist": netlist.strip(),
            "options": SPICE_OPTIONS,
            "temp": f"{self.corner.temp:g}",
            "vdd": f"{self.corner.vdd:g}",
            "ports": " ".join(ports),
            "cell": cell,
        }

    def testbench(self, cell, arc, output, side, slew, load, other_load, stretch=1.0):
        """Deck, events and end of the arc's own testbench, the other outputs at other_load (pF)."""
        schedule = families.SCHEDULES[arc.family]
        max_load = self.kit.cell(cell, self.corner_name).max_capacitance[output]
        values, events, stop = schedule(slew, load, max_load, output, self.header, self.corner_name, side,
                                        stretch=stretch, cell_spec=spec(cell))
        other_loads = "".join(f"\nc{other.lower()} {other} 0 {number(other_load * families.PF)}"
                              for other in spec(cell).outputs if other != output)
        deck_values = {**self._common(cell), **values, "output": output, "load": load * families.PF,
                       "other_loads": other_loads}
        return render(arc.family, deck_values), events, stop

    def delay_point(self, cell, arc, output, side, slew, load, tmax=families.TMAX_S, stretch=1.0):
        # every output carries the table's load, since the other output's load moved
        # the delay of Q of sg13g2_dfrbp_2 by up to 6 %
        deck, events, stop = self.testbench(cell, arc, output, side, slew, load, load, stretch)
        request = {
            "tran": [tmax, stop, tmax],
            "measure": [
                {"kind": "edge", "name": e.name, "input": e.input, "input_rising": e.input_rising,
                 "output": output, "output_rising": e.output_rising, "start": e.start, "stop": e.stop}
                for e in events
            ] + [
                {"kind": "charge", "name": f"{e.name}_supply", "source": "vdd", "start": e.start, "stop": e.stop}
                for e in events
            ],
        }
        label = f"{cell} {arc.name} {_side_label(side)} slew {slew} ns load {load} pF tmax {tmax:.3g}"
        if stretch != 1.0:
            label += f" window x{stretch:g}"
        return {
            "key": point_key(self.context, deck, request),
            "label": label,
            "deck": deck,
            "vdd": self.corner.vdd,
            **request,
        }

    def _vector(self, result, edges):
        """Crossing times and slew of each edge, in ns, for the refinement check."""
        parts = []
        for edge in edges:
            k_low = measure.FRACTIONS.index(round(self.header.pct(f"slew_lower_threshold_pct_{edge}"), 6))
            k_up = measure.FRACTIONS.index(round(self.header.pct(f"slew_upper_threshold_pct_{edge}"), 6))
            times = np.array(result[edge]["times"]) / families.NS
            parts.append(times)
            parts.append([(times[k_up] - times[k_low]) * self.header.slew_derate])
        return np.concatenate(parts)

    def _simulate(self, cell, arc, output, items, tmax=families.TMAX_S, result=None):
        """Delay points by (side index, slew, load); each result carries the window stretch it took.

        Every side state runs in the same batch. A point whose output has not
        reached the other rail when its window closes runs again with the
        settling time doubled, at most WINDOW_RETRIES times. Any other
        failure, or one that outlasts the retries, raises.
        """
        found = {}
        pending = list(items)
        stretch = 1.0
        for attempt in range(WINDOW_RETRIES + 1):
            points = {item: self.delay_point(cell, arc, output, arc.sides[item[0]], *item[1:], tmax=tmax,
                                             stretch=stretch) for item in pending}
            failures = []
            results = self.runner.run(self.runner.split(list(points.values())), failures=failures)
            for item, p in points.items():
                if p["key"] in results:
                    found[item] = {**results[p["key"]], "stretch": stretch}
            if not failures:
                return found
            short = [(p, a) for p, a in failures if any(mark in a["error"] for mark in WINDOW_ERRORS)]
            if len(short) < len(failures) or attempt == WINDOW_RETRIES:
                raise_failures(failures, self.runner.run_root)
            keys = {p["key"] for p, _ in short}
            pending = [item for item, p in points.items() if p["key"] in keys]
            stretch *= 2
            if result is not None:
                result.notes.append(f"{arc.name}: {len(pending)} point(s) ran again with the settling time "
                                    f"x{stretch:g}, first at {pending[0][1:]}")
        return found

    def _thresholds(self, edges):
        return {edge: measure.FRACTIONS.index(round(self.header.pct(f"output_threshold_pct_{edge}"), 6))
                for edge in edges}

    def _sides(self, cell, arc, output, coordinates, raw, tmax=families.TMAX_S, result=None):
        """Every side state at each point, merged to the slowest state per point and edge.

        raw keeps each state's own result by (side index, slew, load).
        """
        items = [(k, *c) for c in coordinates for k in range(len(arc.sides))]
        raw.update(self._simulate(cell, arc, output, items, tmax=tmax, result=result))
        return merge_sides(arc.edges, len(arc.sides), coordinates, raw, self._thresholds(arc.edges))

    def _arc_grid(self, cell, arc, output, slews, loads, rounds, tmax, result):
        """Every point of the index at one tmax, with the midpoint rounds that add points."""
        raw = {}
        values = self._sides(cell, arc, output, [(s, c) for s in slews for c in loads], raw, tmax=tmax,
                             result=result)
        for round_number in range(rounds):
            midpoints = grid.check_points(slews, loads)
            probe_values = self._sides(cell, arc, output, midpoints, raw, tmax=tmax, result=result)
            values.update(probe_values)
            grid_vectors = {(s, c): self._vector(values[(s, c)], arc.edges) for s in slews for c in loads}
            probe_vectors = {p: self._vector(probe_values[p], arc.edges) for p in midpoints}
            add_slews, add_loads, worst, worst_at = grid.worst_misses(slews, loads, grid_vectors, probe_vectors)
            result.refinement.append({
                "arc": arc.name, "round": round_number, "slews": len(slews), "loads": len(loads),
                "worst_share_of_bound": round(worst, 3), "at": worst_at,
                "added_slews": add_slews, "added_loads": add_loads,
            })
            if not add_slews and not add_loads:
                break
            if round_number == grid.REFINE_ROUNDS:
                raise TableError(
                    f"{cell} {arc.name}: interpolation still misses by {worst:.2f} of the bound "
                    f"at {worst_at} after {grid.REFINE_ROUNDS} rounds")
            slews = sorted(set(slews) | set(add_slews))
            loads = sorted(set(loads) | set(add_loads))
            missing = [(s, c) for s in slews for c in loads if (s, c) not in values]
            values.update(self._sides(cell, arc, output, missing, raw, tmax=tmax, result=result))
        return slews, loads, values, raw

    def arc_tables(self, cell, arc, result):
        """Tables of an arc; at each point and edge the slowest side state its when allows is taken."""
        kit_cell = self.kit.cell(cell, self.corner_name)
        output = arc.output
        kit_slews, kit_loads = kit_cell.kit_index[output]
        slews = grid.slew_index(kit_slews)
        loads = grid.load_index(kit_loads, kit_cell.max_capacitance[output])

        rounds = grid.REFINE_ROUNDS + 1
        tmax = families.tmax(arc.family)
        if self.index_from:
            slews, loads, committed_tmax = self.committed_index(cell, arc)
            tmax = committed_tmax or tmax
            rounds = 0

        # a table whose halved-step repeat moves a crossing too far is run again
        # whole at the halved step, since the slow corner's edges need it
        for halving in range(TMAX_HALVINGS + 1):
            refined = len(result.refinement)
            slews, loads, values, raw = self._arc_grid(cell, arc, output, slews, loads, rounds, tmax, result)
            corner_point = (slews[-1], loads[0])
            repeat = {}
            self._sides(cell, arc, output, [corner_point], repeat, tmax=tmax / 2, result=result)
            moved = max(repeat_moved(raw[(k, *corner_point)], repeat[(k, *corner_point)], arc.edges)
                        for k in range(len(arc.sides)))
            result.repeats.append({"arc": arc.name, "point": corner_point, "moved_ps": round(moved, 4),
                                   "tmax_ps": round(tmax * 1e12, 4)})
            if moved <= TMAX_REPEAT_PS:
                break
            if halving == TMAX_HALVINGS:
                raise TableError(
                    f"{cell} {arc.name}: halving tmax from {tmax * 1e12:g} ps moved a crossing by {moved:.3f} ps "
                    f"(limit {TMAX_REPEAT_PS} ps) at slew {corner_point[0]} ns, load {corner_point[1]} pF")
            result.notes.append(
                f"{arc.name}: halving tmax from {tmax * 1e12:g} ps moved a crossing by {moved:.3f} ps at slew "
                f"{corner_point[0]} ns, load {corner_point[1]} pF, so the table ran again at {tmax * 5e11:g} ps")
            if not self.index_from:
                slews = grid.slew_index(kit_slews)
                loads = grid.load_index(kit_loads, kit_cell.max_capacitance[output])
                del result.refinement[refined:]
            tmax /= 2

        if len(arc.sides) > 1:
            self._record_sides(arc, slews, loads, values, raw, result)

        sample = self.delay_point(cell, arc, output, arc.sides[0], slews[0], loads[0])
        input_edges = {m["name"]: "rise" if m["input_rising"] else "fall"
                       for m in sample["measure"] if m["kind"] == "edge"}
        for edge in arc.edges:
            times = np.array([[np.array(values[(s, c)][edge]["times"]) / families.NS for c in loads]
                              for s in slews])
            states = None
            if len(arc.sides) > 1:
                states = [[_side_label(arc.sides[values[(s, c)]["side"][edge]]) for c in loads] for s in slews]
            result.tables.append(EcsmTable(
                output, arc.related, arc.timing_type, arc.timing_sense, edge,
                list(slews), list(loads), list(measure.FRACTIONS), times, arc.when, input_edges[edge], states,
                round(tmax * 1e12, 6)))

            # supply energy of the event and its window, for the internal power tables,
            # from the side state taken at each point
            energy = np.zeros((len(slews), len(loads)))
            window = np.zeros((len(slews), len(loads)))
            point_states = []
            for i, s in enumerate(slews):
                row = []
                for j, c in enumerate(loads):
                    side = arc.sides[values[(s, c)]["side"][edge]]
                    stretch = values[(s, c)]["stretch"][edge]
                    request = next(m for m in self.delay_point(cell, arc, output, side, s, c, stretch=stretch)["measure"]
                                   if m["name"] == f"{edge}_supply")
                    energy[i, j] = power.supply_energy(values[(s, c)][f"{edge}_supply"]["charge"],
                                                       self.corner.vdd)
                    window[i, j] = request["stop"] - request["start"]
                    state = dict(side or {})
                    state.update(arc.held or {})
                    row.append(state)
                point_states.append(row)
            result.events.append({
                "arc": arc, "edge": edge, "input_edge": input_edges[edge], "slews": list(slews),
                "loads": list(loads), "energy": energy, "window": window, "states": point_states,
            })

    def _record_sides(self, arc, slews, loads, values, raw, result):
        """The spread between side states at the table's points, and the points each state won."""
        thresholds = self._thresholds(arc.edges)
        labels = [_side_label(side) for side in arc.sides]
        delays, chosen, points = [[] for _ in arc.sides], [], []
        for edge in arc.edges:
            for s in slews:
                for c in loads:
                    for k in range(len(arc.sides)):
                        delays[k].append(raw[(k, s, c)][edge]["times"][thresholds[edge]] / families.NS)
                    chosen.append(values[(s, c)]["side"][edge])
                    points.append((edge, s, c))
        summary = side_summary(labels, delays, chosen, points)
        result.sides[arc.name] = summary
        if summary["over_bound"]:
            edge, s, c = summary["first_over"]
            result.notes.append(
                f"{arc.name}: the spread between side states exceeds the 5 % or 2 ps bound at "
                f"{summary['over_bound']} point(s), first at {edge} slew {s} ns, load {c} pF")

    def _pin_sources(self, cell, pin, plan, slew, settle_ns):
        """Sources that move one pin up then down while the plan holds the others.

        The pin rises at the first of CAP_EDGES_NS and falls at the second, or
        later where its ramp and the settling time need it.
        """
        ports, _ = self.kit.netlist(cell)
        vdd = self.corner.vdd
        ramp_rise = families.ramp_time(slew, self.header, True)
        ramp_fall = families.ramp_time(slew, self.header, False)
        fast = families.ramp_time(families.FAST_SLEW_NS, self.header, True)
        rise_at = CAP_EDGES_NS[0] * families.NS
        fall_at = max(CAP_EDGES_NS[1] * families.NS, rise_at + ramp_rise + settle_ns * families.NS)
        stop = fall_at + ramp_fall + settle_ns * families.NS
        sources = []
        inputs = [p for p in ports if p in spec(cell).pin_caps]
        for name in inputs:
            if name == pin:
                start = plan.get(pin, [(0, 0)])
                steps = list(start) + [(rise_at / families.NS, 1), (fall_at / families.NS, 0)]
                ramps = {rise_at / families.NS: ramp_rise, fall_at / families.NS: ramp_fall}
            else:
                steps = plan.get(name)
                ramps = {}
            level = steps[0][1]
            pwl = [0.0, level * vdd]
            for when, new in steps[1:]:
                ramp = ramps.get(when, fast)
                pwl += [when * families.NS, level * vdd, when * families.NS + ramp, new * vdd]
                level = new
            pwl += [stop, level * vdd]
            text = " ".join(f"{x:.7e}" for x in pwl)
            sources.append(f"v{name.lower()} {name} 0 pwl({text})")
        windows = {
            "rise": (rise_at, rise_at + ramp_rise + settle_ns * families.NS),
            "fall": (fall_at, fall_at + ramp_fall + settle_ns * families.NS),
        }
        return "\n".join(sources), windows, stop

    def cap_point(self, cell, pin):
        plan = spec(cell).pin_caps[pin]
        sources, windows, stop = self._pin_sources(cell, pin, plan, CAP_SLEW_NS, CAP_SETTLE_NS)
        deck = render("pin_cap", {**self._common(cell), "pin": pin, "sources": sources})
        request = {
            "tran": [families.TMAX_S, stop, families.TMAX_S],
            "measure": [
                {"kind": "charge", "name": edge, "source": f"v{pin.lower()}", "start": begin, "stop": end}
                for edge, (begin, end) in windows.items()
            ],
        }
        return {"key": point_key(self.context, deck, request), "label": f"{cell} {pin} capacitance",
                "deck": deck, "vdd": self.corner.vdd, **request}

    def _settled_pin_sources(self, cell, item, slew):
        """Sources for a pin whose edges complete at the next falling edge of item.settles_on.

        Each edge of the pin is preceded by a falling edge of the settling pin
        with nothing to update (the reference) and followed by one that
        updates; the windows carry a sign for that sum.
        """
        ports, _ = self.kit.netlist(cell)
        vdd = self.corner.vdd
        fast = families.ramp_time(families.FAST_SLEW_NS, self.header, True)
        settle = CAP_SETTLE_NS * families.NS
        sources = {name: probes.Source(item.plan.get(name, [(0, 0)])[0][1])
                   for name in ports if name in spec(cell).pin_caps}
        for name, steps in item.plan.items():
            for when, level in steps[1:]:
                sources[name].move(when * families.NS + fast / 2, level, fast)
        clock, data = sources[item.settles_on], sources[item.pin]
        clock.move(0.4 * families.NS + fast / 2, 1, fast)
        now = 1.0 * families.NS
        windows = []
        for edge, level in (("rise", 1), ("fall", 0)):
            ramp = families.ramp_time(slew, self.header, level == 1)
            clock.move(now + fast / 2, 0, fast)
            windows.append((f"{edge}_reference", now, now + fast + settle, -1))
            clock.move(now + 0.5 * families.NS + fast / 2, 1, fast)
            now += 1.0 * families.NS
            data.move(now + ramp / 2, level, ramp)
            windows.append((edge, now, now + ramp + settle, 1))
            now += ramp + settle
            clock.move(now + fast / 2, 0, fast)
            windows.append((f"{edge}_update", now, now + fast + settle, 1))
            # the rising edge stores the new D, an output change outside every window
            clock.move(now + 0.5 * families.NS + fast / 2, 1, fast)
            now += 1.5 * families.NS
        text = "\n".join(pwl_source(name, source.pwl(vdd, now)) for name, source in sources.items())
        return text, windows, now

    def pin_power_point(self, cell, item, slew):
        if item.settles_on:
            sources, windows, stop = self._settled_pin_sources(cell, item, slew)
        else:
            sources, found, stop = self._pin_sources(cell, item.pin, item.plan, slew, CAP_SETTLE_NS)
            windows = [(edge, begin, end, 1) for edge, (begin, end) in found.items()]
        deck = render("pin_power", {**self._common(cell), "pin": item.pin, "sources": sources})
        request = {
            "tran": [families.TMAX_S, stop, families.TMAX_S],
            "measure": [
                {"kind": "charge", "name": name, "source": "vdd", "start": begin, "stop": end, "sign": sign}
                for name, begin, end, sign in windows
            ],
        }
        condition = f" when {item.when}" if item.when else ""
        return {"key": point_key(self.context, deck, request),
                "label": f"{cell} {item.pin}{condition} energy slew {slew} ns",
                "deck": deck, "vdd": self.corner.vdd, **request}

    def pin_energies(self, cell, slews, result, pins=None):
        """Energy of each input pin that switches with no output change, over the slew index.

        pins limits the run to the groups of those pins.
        """
        leakage = result.cell_leakage * 1e-12
        check_energy_groups(spec(cell))
        items = [item for item in spec(cell).pin_power if pins is None or item.pin in pins]
        points = {(index, slew): self.pin_power_point(cell, item, slew)
                  for index, item in enumerate(items) for slew in slews}
        found = self.runner.run(self.runner.split(list(points.values())))
        for index, item in enumerate(items):
            energies = {}
            for edge in ("rise", "fall"):
                row = []
                for slew in slews:
                    point = points[(index, slew)]
                    total = 0.0
                    for window in point["measure"]:
                        if window["name"].split("_")[0] != edge:
                            continue
                        event = power.supply_energy(found[point["key"]][window["name"]]["charge"], self.corner.vdd)
                        total += window["sign"] * (event - leakage * (window["stop"] - window["start"]))
                    row.append(total / power.FJ)
                energies[edge] = np.array(row)
            result.power.append(power.PowerTable(item.pin, None, item.when, list(slews), None,
                                                 energies["rise"], energies["fall"]))

    def leakage_point(self, cell, levels, stored):
        """Transient that sets a leakage state and reads every node when it ends."""
        cell_spec = spec(cell)
        ports, netlist = self.kit.netlist(cell)
        vdd = self.corner.vdd
        fast = families.ramp_time(families.FAST_SLEW_NS, self.header, True) / families.NS
        stop = power.LEAKAGE_SET_NS * families.NS
        plan = power.leakage_sources(cell_spec, levels, stored, fast)
        sources = []
        for name, steps in plan.items():
            pwl = [x for t, level in steps for x in (t * families.NS, level * vdd)] + [stop, steps[-1][1] * vdd]
            sources.append(pwl_source(name, pwl))
        when = power.leakage_condition(cell_spec, levels, stored)
        deck = render("leakage", {**self._common(cell), "state": when, "sources": "\n".join(sources)})
        nodes = list(cell_spec.outputs) + [f"x1.{n}" for n in power.subcircuit_nodes(netlist, ports)]
        request = {
            "tran": [families.TMAX_S, stop, families.TMAX_S],
            "measure": [{"kind": "levels", "name": "levels", "nodes": nodes, "at": stop}],
        }
        return {"key": point_key(self.context, deck, request), "label": f"{cell} leakage state {when}",
                "deck": deck, "vdd": vdd, "when": when, **request}

    def leakage_op_point(self, cell, levels, stored, found):
        """Operating point with still inputs, every node seeded from the transient."""
        cell_spec = spec(cell)
        vdd = self.corner.vdd
        fast = families.ramp_time(families.FAST_SLEW_NS, self.header, True) / families.NS
        plan = power.leakage_sources(cell_spec, levels, stored, fast)
        sources = "\n".join(f"v{name.lower()} {name} 0 {number(steps[-1][1] * vdd)}" for name, steps in plan.items())
        seeds = " ".join(f"v({node})={volts:.4f}" for node, volts in found.items())
        when = power.leakage_condition(cell_spec, levels, stored)
        deck = render("leakage_op", {**self._common(cell), "state": when, "sources": sources, "nodeset": seeds})
        request = {
            "op": True,
            "measure": [{"kind": "op_power", "name": "leakage",
                         "sources": [["vdd", "VDD"]] + [[f"v{name.lower()}", name] for name in plan]}]
            + [{"kind": "op_level", "name": f"level_{out}", "node": out} for out in cell_spec.outputs],
        }
        return {"key": point_key(self.context, deck, request), "label": f"{cell} leakage {when}",
                "deck": deck, "vdd": vdd, "when": when, **request}

    def leakages(self, cell, result):
        """Power of every source at the operating point of each input and state combination."""
        cell_spec = spec(cell)
        states = list(cell_spec.leakage)
        setting = [self.leakage_point(cell, levels, stored) for levels, stored in states]
        found = self.runner.run(self.runner.split(setting))
        points = [self.leakage_op_point(cell, levels, stored, found[point["key"]]["levels"])
                  for (levels, stored), point in zip(states, setting)]
        found = self.runner.run(self.runner.split(points))
        for (levels, stored), point in zip(states, points):
            answer = found[point["key"]]
            for out in cell_spec.outputs:
                want = cell_spec.output_level(out, levels, stored)
                level = answer[f"level_{out}"]["volts"] / self.corner.vdd
                if abs(level - want) > constraints.RAIL:
                    raise TableError(f"{cell} leakage {point['when']}: {out} is at {level:.2f} of vdd, not {want}")
            watts = answer["leakage"]["watts"]
            if not watts > 0:
                raise TableError(f"{cell} leakage {point['when']}: the sources deliver {watts:.4g} W")
            result.leakage.append({"when": point["when"], "power_pw": watts / 1e-12})

    def arc_energies(self, cell, result):
        """Internal power of each output arc from the supply energy of its delay points.

        The related pin's own energy is taken off where its table applies in
        the event's state, and the rest is shared between the outputs, which
        all switch together in these cells.
        """
        cell_spec = spec(cell)
        leakage = result.cell_leakage * 1e-12
        pins = {}
        for table in result.power:
            if table.related_pin is None:
                pins.setdefault(table.pin, []).append(table)
        grouped = {}
        for event in result.events:
            arc = event["arc"]
            energy = np.zeros_like(event["energy"])
            for i, slew in enumerate(event["slews"]):
                for j, load in enumerate(event["loads"]):
                    # the side state taken may differ from point to point
                    state = event["states"][i][j]
                    related = [t for t in pins.get(arc.related, []) if power.applies(t.when, state)]
                    if len(related) > 1:
                        raise TableError(f"{cell} {arc.name}: {len(related)} energy tables of {arc.related} apply")
                    pin_energy = 0.0
                    if related:
                        index = related[0].index_1
                        if slew not in index:
                            raise TableError(f"{cell} {arc.name}: no {arc.related} energy at slew {slew} ns")
                        pin_energy = getattr(related[0], event["input_edge"])[index.index(slew)] * power.FJ
                    energy[i, j] = power.arc_energy(
                        event["energy"][i, j], leakage, event["window"][i, j], load * families.PF,
                        self.corner.vdd, rising_outputs(cell_spec, arc.output, event["edge"]), pin_energy,
                        len(cell_spec.outputs)) / power.FJ
            grouped.setdefault((arc.output, arc.related, arc.when), {})[event["edge"]] = (event, energy)
        for (output, related, when), edges in grouped.items():
            first = next(iter(edges.values()))[0]
            tables = {edge: energy for edge, (_, energy) in edges.items()}
            result.power.append(power.PowerTable(output, related, when, first["slews"], first["loads"],
                                                 tables.get("rise"), tables.get("fall")))

    def probe(self, cell, task, value):
        """The probe of a task at a value in ns, built for the cell's kind of storage."""
        cell_spec = spec(cell)
        constraint = task.constraint
        con, rel = task.slews if len(task.slews) == 2 else (task.slews[0], task.slews[0])
        builder = probes.BUILDERS[cell_spec.kind]
        return builder(constraint.pin, constraint.kind, task.edge, con, rel, value, task.side,
                       self.header, self.corner_name, cell_spec, constraint.held, task.history)

    def probe_point(self, cell, task, value):
        """Deck and request of one constraint probe; value None is the ample-margin reference."""
        cell_spec = spec(cell)
        constraint = task.constraint
        con, rel = task.slews if len(task.slews) == 2 else (task.slews[0], task.slews[0])
        if value is None:
            value = probes.ample(constraint.kind, con, rel, self.header, task.edge)
        probe = self.probe(cell, task, value)
        vdd = self.corner.vdd
        sources = "\n".join(pwl_source(node, source.pwl(vdd, probe.stop)) for node, source in probe.sources.items())
        loads = "\n".join(f"c{out.lower()} {out} 0 {number(PROBE_LOAD_PF * families.PF)}"
                          for out in cell_spec.outputs)
        deck = render("constraint", {
            **self._common(cell), "title": f"{constraint.timing_type} {constraint.pin} to {constraint.related}",
            "sequence": probe.sequence, "sources": sources, "loads": loads})
        measured = {"kind": "probe", "name": "probe", "reference": probe.reference,
                    "reference_rising": probe.reference_rising, "outputs": probe.outputs,
                    "targets": probe.targets, "start": probe.start, "stop": probe.stop}
        if probe.swings:
            measured["swings"] = list(probe.swings)
        request = {"tran": [families.TMAX_S, probe.stop, families.TMAX_S], "measure": [measured]}
        return {"key": point_key(self.context, deck, request),
                "label": f"{cell} {task.label} value {value:.6g} ns", "deck": deck, "vdd": vdd, **request}

    def constraint_task(self, cell, constraint, edge, side, point, slews, index=None, history=None):
        """A search or probe of one side state from one start history at one point; timed when its
        probes move the outputs."""
        least = probes.LEAST_PULSE_NS if constraint.kind in constraints.PULSES else None
        task = constraints.PointTask(constraint, edge, side, point, slews, index, least, history=history)
        probe = self.probe(cell, task, constraints.FIRST_GUESS_NS[constraint.kind])
        task.timed = probe.targets != probe.outputs
        return task

    def _simulate_probes(self, points):
        unique = list({p["key"]: p for p in points}.values())
        return self.runner.run(self.runner.split(sorted(unique, key=lambda p: p["deck"][:120])))

    def _run_searches(self, cell, tasks):
        progress = self.runner.progress
        return constraints.run_searches(
            tasks, self._simulate_probes, lambda task, value: self.probe_point(cell, task, value),
            lambda task: constraints.FIRST_GUESS_NS[task.constraint.kind],
            lambda table, *counts: progress.searches(f"{cell} {self.corner_name} {table}", *counts))

    def _record_search(self, result, task):
        result.searches.append({
            "table": f"{task.constraint.name} {task.edge}", "side": constraints.state_label(task.side, task.history),
            "point": task.slews, "value_ns": round(task.value, 6), "probes": len(task.search.history),
            "bracket_ps": round(1e3 * (task.search.passing[0] - task.search.failing[0]), 3),
        })

    def constraint_tables(self, cell, chosen, result):
        """Search every point of the chosen constraints together, a probe of each search a round,
        then grow each table's index where interpolation misses."""
        kit_cell = self.kit.cell(cell, self.corner_name)
        if kit_cell.constraint_index is None:
            raise TableError(f"{cell} has no constraint index in the kit's Liberty")
        index_1, index_2 = kit_cell.constraint_index
        tasks = []
        for constraint in chosen:
            pulse = constraint.kind in constraints.PULSES
            index = (list(index_1),) if pulse else (list(index_1), list(index_2))
            for side, history in constraint.states:
                for edge in constraint.edges:
                    if pulse:
                        grid_points = [((i,), (s,)) for i, s in enumerate(index_1)]
                    else:
                        grid_points = [((i, j), (s, r)) for i, s in enumerate(index_1) for j, r in enumerate(index_2)]
                    for point, slews in grid_points:
                        tasks.append(self.constraint_task(cell, constraint, edge, side, point, slews, index,
                                                          history))
        rounds = self._run_searches(cell, tasks)

        states = []
        for constraint in chosen:
            pulse = constraint.kind in constraints.PULSES
            shape = (len(index_1),) if pulse else (len(index_1), len(index_2))
            for edge in constraint.edges:
                by_side = []
                counts = []
                for side, history in constraint.states:
                    values = np.zeros(shape)
                    probes_used = np.zeros(shape, dtype=int)
                    for task in tasks:
                        if task.constraint is constraint and task.edge == edge and task.side == side \
                                and task.history == history:
                            values[task.point] = task.value
                            probes_used[task.point] = len(task.search.history)
                            self._record_search(result, task)
                    by_side.append(values)
                    counts.append(probes_used)
                values, chosen_side = constraints.slowest_side(by_side)
                taken = np.take_along_axis(np.array(counts), chosen_side[None], axis=0)[0]
                labels = []
                if len(constraint.states) > 1:
                    labels = np.vectorize(lambda k: constraints.state_label(*constraint.states[k]))(
                        chosen_side).tolist()
                table = constraints.ConstraintTable(
                    constraint.pin, constraint.related, constraint.timing_type, edge, list(index_1),
                    None if pulse else list(index_2), values, taken, labels)
                states.append(constraints.Refining.from_table(constraint, table))
        result.notes.append(f"constraint searches: {len(tasks)} in {rounds} rounds")

        if not self.index_from:
            self.refine_constraints(cell, states, result)
        else:
            committed = [self.committed_constraint(cell, state) for state in states]
            self.refine_constraints(cell, states, result, [table.rounds for table in committed])
            for state, table in zip(states, committed):
                if (state.index_1, state.index_2) != (list(table.index_1), table.index_2 and list(table.index_2)):
                    raise TableError(f"{cell} {state.name}: the recorded rounds do not give the committed index")
        result.constraints += [state.table() for state in states]

    def committed_constraint(self, cell, state):
        path = Path(self.index_from) / "ecsm" / self.corner_name / f"{cell}.json"
        record, _ = ecsm.read(path)
        for item in record.get("constraints", []):
            if (item["pin"], item["related_pin"], item["timing_type"], item["edge"]) == \
                    (state.constraint.pin, state.constraint.related, state.constraint.timing_type, state.edge):
                return constraints.ConstraintTable.from_json(item)
        raise TableError(f"{path} has no table for {state.name}")

    def refine_constraints(self, cell, states, result, replay=None):
        """Probe each table between its points and add index points where interpolation misses."""

        def check(requests):
            batch = []
            for number, (state, point, value) in enumerate(requests):
                for side, history in state.constraint.states:
                    task = self.constraint_task(cell, state.constraint, state.edge, side, point, point,
                                                history=history)
                    probe = self.probe_point(cell, task, value)
                    reference = self.probe_point(cell, task, None) if task.timed else None
                    batch.append((number, task, probe, reference))
            points = [probe for _, _, probe, _ in batch] + [ref for _, _, _, ref in batch if ref is not None]
            found = self._simulate_probes(points)
            passed = [True] * len(requests)
            for number, task, probe, reference in batch:
                request = probe["measure"][0]
                answer = found[probe["key"]]["probe"]
                base = None if reference is None else found[reference["key"]]["probe"]
                try:
                    outcome = constraints.judge(task.constraint.kind, answer, base, request["outputs"],
                                                request["targets"], request.get("swings", ()))
                except constraints.ConstraintError as error:
                    raise constraints.ConstraintError(f"{task.label}: {error}") from error
                passed[number] = passed[number] and outcome.passed
            return passed

        def search(requests):
            tasks = []
            for state, point, guess, step in requests:
                group = []
                for side, history in state.constraint.states:
                    task = self.constraint_task(cell, state.constraint, state.edge, side, point, point,
                                                history=history)
                    task.start = (guess, step)
                    group.append(task)
                tasks.append(group)
            if tasks:
                self._run_searches(cell, [task for group in tasks for task in group])
            found = []
            for group in tasks:
                for task in group:
                    self._record_search(result, task)
                values, chosen_side = constraints.slowest_side([[task.value] for task in group])
                winner = group[int(chosen_side[0])]
                label = constraints.state_label(winner.side, winner.history) if len(group) > 1 else ""
                found.append((float(values[0]), label, len(winner.search.history)))
            return found

        log = constraints.refine(states, check, search, replay)
        result.constraint_rounds += log

    def update_constraints(self, cell, model):
        """Grow the index of every constraint table of a model read from its file, keeping its points."""
        self.setup([cell])
        cell_spec = spec(cell)
        states = []
        for table in model.constraints:
            matches = [item for item in cell_spec.constraints
                       if (item.pin, item.related, item.timing_type) == (table.pin, table.related_pin,
                                                                         table.timing_type)
                       and table.edge in item.edges]
            if len(matches) != 1:
                raise TableError(f"{cell} has no constraint {table.timing_type}:{table.pin} {table.edge} "
                                 f"to match the model's table")
            states.append(constraints.Refining.from_table(matches[0], table))
        made = {(s.constraint.name, s.constraint.kind, s.edge) for s in states}
        wanted = {(item.name, item.kind, edge) for item in cell_spec.constraints for edge in item.edges}
        if made != wanted:
            raise TableError(f"the model of {cell} lacks constraint tables "
                             f"{', '.join(f'{n} {e}' for n, _, e in sorted(wanted - made))}; "
                             f"characterise the cell again")
        result = CellResult(cell, self.corner_name, leakage=list(model.leakage))
        started = time.time()
        before = self.runner.simulated
        with self.runner.progress.table(f"{cell} {self.corner_name} constraint index"):
            self.refine_constraints(cell, states, result)
        result.constraints = [state.table() for state in states]
        result.points = self.runner.simulated - before
        result.notes.append(f"{result.points} points simulated in {time.time() - started:.0f} s")
        return result

    def capacitances(self, cell, result):
        points = {pin: self.cap_point(cell, pin) for pin in spec(cell).pin_caps}
        found = self.runner.run([list(points.values())])
        scale = 1.0 / (self.corner.vdd * self.header.cap_scale)
        for pin, point in points.items():
            answer = found[point["key"]]
            # the source's branch current flows into its positive node, so charge
            # drawn by the pin on a rising edge is negative
            rise = -answer["rise"]["charge"] * scale
            fall = answer["fall"]["charge"] * scale
            if rise <= 0 or fall <= 0:
                raise TableError(f"{cell} {pin}: capacitance came out {rise:.4g}, {fall:.4g}")
            result.capacitance[pin] = {"rise": rise, "fall": fall}

    def energy_slews(self, cell, tables):
        """Slew index of the pin energy: every slew of the delay tables, or the kit's index without them."""
        slews = sorted({s for table in tables for s in table.index_1})
        if not slews:
            cell_spec = spec(cell)
            slews = grid.slew_index(self.kit.cell(cell, self.corner_name).kit_index[cell_spec.outputs[0]][0])
        return slews

    def update_pin_energy(self, cell, pins, model):
        """Energy groups of the named pins again, on the slew index and leakage of a model read from its file."""
        self.setup([cell])
        cell_spec = spec(cell)
        known = {item.pin for item in cell_spec.pin_power}
        unknown = sorted(set(pins) - known)
        if unknown:
            raise TableError(f"{cell} has no energy group of {', '.join(unknown)}")
        related = sorted(set(pins) - set(updatable_pins(cell_spec)))
        if related:
            raise TableError(f"the output energy of {cell} is taken less the energy of {', '.join(related)}, "
                             f"so that is made again only with the whole cell")
        slews = self.energy_slews(cell, model.tables)
        for table in model.power:
            if table.related_pin is None and list(table.index_1) != slews:
                raise TableError(f"the energy of {table.pin} in the model of {cell} is not on the slew index of "
                                 f"its delay tables")
        result = CellResult(cell, self.corner_name, leakage=list(model.leakage))
        started = time.time()
        before = self.runner.simulated
        with self.runner.progress.table(f"{cell} {self.corner_name} pin energy of {', '.join(pins)}"):
            self.pin_energies(cell, slews, result, pins)
        result.points = self.runner.simulated - before
        result.notes.append(f"{result.points} points simulated in {time.time() - started:.0f} s")
        return result

    def characterize(self, cell, arcs=None):
        """Every table of a cell, or the named arcs and constraints with the
        capacitance, leakage and pin energy that every library needs."""
        self.setup([cell])
        started = time.time()
        before = self.runner.simulated
        result = CellResult(cell, self.corner_name)
        cell_spec = spec(cell)
        known = {arc.name for arc in cell_spec.arcs} | {arc.name.split(" when ")[0] for arc in cell_spec.arcs}
        known |= {item.name for item in cell_spec.constraints}
        unknown = sorted(set(arcs or ()) - known)
        if unknown:
            raise TableError(f"{cell} has no arc or constraint {', '.join(unknown)}")
        progress = self.runner.progress
        label = f"{cell} {self.corner_name}"
        for arc in cell_spec.arcs:
            if arcs is None or arc.name in arcs or arc.name.split(" when ")[0] in arcs:
                with progress.table(f"{label} {arc.name}"):
                    self.arc_tables(cell, arc, result)
        with progress.table(f"{label} pin capacitance"):
            self.capacitances(cell, result)
        with progress.table(f"{label} leakage"):
            self.leakages(cell, result)
        slews = self.energy_slews(cell, result.tables)
        with progress.table(f"{label} pin energy"):
            self.pin_energies(cell, slews, result)
        self.arc_energies(cell, result)
        chosen = [item for item in cell_spec.constraints if arcs is None or item.name in arcs]
        if chosen:
            self.constraint_tables(cell, chosen, result)
        result.points = self.runner.simulated - before
        result.notes.append(f"{result.points} points simulated in {time.time() - started:.0f} s")
        return result
