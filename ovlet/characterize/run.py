import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ovlet.characterize import families, grid
from ovlet.characterize.cells import CAP_EDGES_NS, spec
from ovlet.models import ecsm
from ovlet.models.ecsm import EcsmTable
from ovlet.spice import measure
from ovlet.spice.cache import context, point_key
from ovlet.spice.deck import SPICE_OPTIONS, render

CAP_SLEW_NS = 0.1
CAP_SETTLE_NS = 0.5
TMAX_REPEAT_PS = 0.2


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


def repeat_moved(first, second, edges):
    """Largest move of any crossing between two runs of one point, in ps."""
    moved = 0.0
    for edge in edges:
        delta = np.abs(np.array(second[edge]["times"]) - np.array(first[edge]["times"]))
        moved = max(moved, float(delta.max()) * 1e12)
    return moved


def slowest(delays):
    """Index of the side state with the greatest summed delay, and the points where another is later.

    delays holds one row a side state and one column a point. On a tie the
    first side state wins.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[0] == 0 or delays.shape[1] == 0:
        raise ValueError("no delays to compare")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is not a number")
    best = int(np.argmax(delays.sum(axis=1)))
    beaten = [int(i) for i in np.nonzero(delays.max(axis=0) > delays[best] + 1e-6)[0]]
    return best, beaten


def _side_label(side):
    if not side:
        return ""
    return "&".join(pin if level else f"!{pin}" for pin, level in side.items())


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
                return list(table.index_1), list(table.index_2)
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

    def delay_point(self, cell, arc, output, side, slew, load, tmax=families.TMAX_S):
        schedule = families.SCHEDULES[arc.family]
        max_load = self.kit.cell(cell, self.corner_name).max_capacitance[output]
        values, events, stop = schedule(slew, load, max_load, output, self.header, self.corner_name, side)
        deck_values = {**self._common(cell), **values, "output": output, "load": load * families.PF}
        deck = render(arc.family, deck_values)
        request = {
            "tran": [tmax, stop, tmax],
            "measure": [
                {"kind": "edge", "name": e.name, "input": e.input, "input_rising": e.input_rising,
                 "output": output, "output_rising": e.output_rising, "start": e.start, "stop": e.stop}
                for e in events
            ],
        }
        label = f"{cell} {arc.name} {_side_label(side)} slew {slew} ns load {load} pF tmax {tmax:.3g}"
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

    def _simulate(self, cell, arc, output, side, coordinates, tmax=families.TMAX_S):
        points = {c: self.delay_point(cell, arc, output, side, *c, tmax=tmax) for c in coordinates}
        results = self.runner.run(self.runner.split(list(points.values())))
        return {c: results[p["key"]] for c, p in points.items()}

    def slowest_side(self, cell, arc, output, slews, loads, result):
        """Pick the side state whose output edge is latest at the grid's corners."""
        if len(arc.sides) == 1:
            return arc.sides[0]
        corners = [(s, c) for s in (slews[0], slews[-1]) for c in (loads[0], loads[-1])]
        k_mid = measure.FRACTIONS.index(0.5)
        delays = []
        for side in arc.sides:
            found = self._simulate(cell, arc, output, side, corners)
            delays.append([found[c][edge]["times"][k_mid] / families.NS
                           for c in corners for edge in arc.edges])
        best, beaten = slowest(delays)
        for index in beaten:
            result.notes.append(
                f"{arc.name}: side state {_side_label(arc.sides[best])} is not the slowest at "
                f"{corners[index // len(arc.edges)]}")
        result.sides[arc.name] = {
            "chosen": _side_label(arc.sides[best]),
            "spread_ps": round(1e3 * float(np.max(np.ptp(np.array(delays), axis=0))), 3),
        }
        return arc.sides[best]

    def arc_tables(self, cell, arc, result):
        kit_cell = self.kit.cell(cell, self.corner_name)
        output = arc.output
        kit_slews, kit_loads = kit_cell.kit_index[output]
        slews = grid.slew_index(kit_slews)
        loads = grid.load_index(kit_loads, kit_cell.max_capacitance[output])
        side = self.slowest_side(cell, arc, output, slews, loads, result)

        rounds = grid.REFINE_ROUNDS + 1
        if self.index_from:
            slews, loads = self.committed_index(cell, arc)
            rounds = 0
        values = self._simulate(cell, arc, output, side, [(s, c) for s in slews for c in loads])
        for round_number in range(rounds):
            probes = grid.check_points(slews, loads)
            probe_values = self._simulate(cell, arc, output, side, probes)
            values.update(probe_values)
            grid_vectors = {(s, c): self._vector(values[(s, c)], arc.edges) for s in slews for c in loads}
            probe_vectors = {p: self._vector(probe_values[p], arc.edges) for p in probes}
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
            values.update(self._simulate(cell, arc, output, side, missing))

        # halved time step repeat
        corner_point = (slews[-1], loads[0])
        repeat = self._simulate(cell, arc, output, side, [corner_point], tmax=families.TMAX_S / 2)[corner_point]
        moved = repeat_moved(values[corner_point], repeat, arc.edges)
        result.repeats.append({"arc": arc.name, "point": corner_point, "moved_ps": round(moved, 4)})
        if moved > TMAX_REPEAT_PS:
            raise TableError(
                f"{cell} {arc.name}: halving tmax moved a crossing by {moved:.3f} ps "
                f"(limit {TMAX_REPEAT_PS} ps) at slew {corner_point[0]} ns, load {corner_point[1]} pF")

        sample = self.delay_point(cell, arc, output, side, slews[0], loads[0])
        input_edges = {m["name"]: "rise" if m["input_rising"] else "fall" for m in sample["measure"]}
        for edge in arc.edges:
            times = np.array([[np.array(values[(s, c)][edge]["times"]) / families.NS for c in loads]
                              for s in slews])
            result.tables.append(EcsmTable(
                output, arc.related, arc.timing_type, arc.timing_sense, edge,
                list(slews), list(loads), list(measure.FRACTIONS), times, arc.when, input_edges[edge]))

    def cap_point(self, cell, pin):
        plan = spec(cell).pin_caps[pin]
        ports, _ = self.kit.netlist(cell)
        vdd = self.corner.vdd
        ramp_rise = families.ramp_time(CAP_SLEW_NS, self.header, True)
        ramp_fall = families.ramp_time(CAP_SLEW_NS, self.header, False)
        fast = families.ramp_time(families.FAST_SLEW_NS, self.header, True)
        rise_at, fall_at = (t * families.NS for t in CAP_EDGES_NS)
        stop = fall_at + ramp_fall + CAP_SETTLE_NS * families.NS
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
        deck = render("pin_cap", {**self._common(cell), "pin": pin, "sources": "\n".join(sources)})
        request = {
            "tran": [families.TMAX_S, stop, families.TMAX_S],
            "measure": [
                {"kind": "charge", "name": "rise", "source": f"v{pin.lower()}",
                 "start": rise_at, "stop": rise_at + ramp_rise + CAP_SETTLE_NS * families.NS},
                {"kind": "charge", "name": "fall", "source": f"v{pin.lower()}",
                 "start": fall_at, "stop": fall_at + ramp_fall + CAP_SETTLE_NS * families.NS},
            ],
        }
        return {"key": point_key(self.context, deck, request), "label": f"{cell} {pin} capacitance",
                "deck": deck, "vdd": vdd, **request}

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

    def characterize(self, cell, arcs=None):
        self.setup([cell])
        started = time.time()
        before = self.runner.simulated
        result = CellResult(cell, self.corner_name)
        cell_spec = spec(cell)
        for arc in cell_spec.arcs:
            if arcs is None or arc.name in arcs or arc.name.split(" when ")[0] in arcs:
                self.arc_tables(cell, arc, result)
        self.capacitances(cell, result)
        result.points = self.runner.simulated - before
        result.notes.append(f"{result.points} points simulated in {time.time() - started:.0f} s")
        return result
