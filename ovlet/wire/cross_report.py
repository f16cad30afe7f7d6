import json
import multiprocessing
import os
import resource
import time
from pathlib import Path

from ovlet import __version__
from ovlet.wire.cross import Crossover, LEVELS, kit_crossover, line_per_length, settle_margin, solve_crossover
from ovlet.wire.extract import LIMIT, worst_change
from ovlet.wire.report import _table
from ovlet.wire.section import Line, uniform
from ovlet.wire.stack import kit_stack

CASES = (("Metal1", "Metal2"), ("Metal2", "Metal3"))

# structure (c) of Zhu, Lu and Zhu, Table I: the text gives no dimension, so
# the lines take the sizes used here for structures (a) and (b); every side is
# as long as the smallest, so the step at the faces is an eighth of it and not
# the default third
DOCUMENT_C = {"semi-empirical": 0.736, "FEM of the document": 0.8044, "measured": 0.818}
ONE_DIELECTRIC = {"width": 1.0, "thickness": 1.0, "height": 1.0, "separation": 1.0, "permittivity": 3.9}


def _level(crossover, level):
    result = solve_crossover(crossover, level)
    return result, resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 2 ** 20


def solve_level(crossover, level):
    """One level in a fresh process, so that its peak resident memory is its own (GiB)."""
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(_level, (crossover, level))


def study(crossover, levels=LEVELS):
    """Domain rule at level 1, then levels 0 to levels - 1 at the accepted margin."""
    margin, margins = settle_margin(crossover)
    crossover = crossover.with_margin(margin)
    rows = []
    previous = None
    for level in range(levels):
        result, memory = solve_level(crossover, level)
        change = worst_change(previous.values(), result.values()) if previous else None
        rows.append((result, memory, change))
        previous = result
    return crossover, margins, rows


def converged_record(name, crossover, rows):
    """The finest level's values and, for CI's coarse solve, level 0's values and distance from them."""
    finest = rows[-1][0].values()
    coarse = rows[0][0].values()
    return {"case": name, "margin": crossover.margin, "level": rows[-1][0].level, "converged": finest,
            "coarse": coarse, "coarse_difference": {key: abs(coarse[key] - finest[key]) for key in finest},
            "changes": [change[1] for _, _, change in rows if change]}


def one_dielectric():
    shape = ONE_DIELECTRIC
    upper_bottom = shape["height"] + shape["thickness"] + shape["separation"]
    top = upper_bottom + shape["thickness"]
    half = shape["width"] / 2
    return Crossover(Line("1", -half, shape["width"], shape["height"], shape["thickness"]),
                     Line("2", -half, shape["width"], upper_bottom, shape["thickness"]),
                     uniform(shape["permittivity"], top), size=shape["width"] / 8)


def _case_rows(crossover, margins, rows, per_length):
    lower, upper = crossover.names
    out = ["Domain rule at mesh level 1, the reach of the box past the crossing doubled until no reported "
           f"value moved by more than {100 * LIMIT:g} %:", ""]
    table = []
    for margin, result, change in margins:
        values = result.values()
        table.append((f"{margin:.4g}", f"{values[f'excess {lower}']:.3f}", f"{values[f'excess {upper}']:.3f}",
                      f"{values['coupling']:.3f}", f"{100 * change[1]:.3f} ({change[0]})" if change else ""))
    out += _table(["Margin (um)", f"Excess, {lower} (aF)", f"Excess, {upper} (aF)", "Coupling (aF)",
                   "Change (%)"], table)
    out += ["", f"Uniform refinement at the accepted margin of {crossover.margin:.4g} um:", ""]
    table = []
    for result, memory, change in rows:
        values = result.values()
        table.append((result.level, result.nodes, result.elements, f"{values[f'excess {lower}']:.3f}",
                      f"{values[f'excess {upper}']:.3f}", f"{values['coupling']:.3f}",
                      f"{100 * change[1]:.3f} ({change[0]})" if change else "", f"{result.seconds:.1f}",
                      f"{memory:.2f}", max(result.iterations)))
    out += _table(["Level", "Nodes", "Elements", f"Excess, {lower} (aF)", f"Excess, {upper} (aF)",
                   "Coupling (aF)", "Change (%)", "CPU (s)", "Peak memory (GiB)", "CG iterations"], table)
    changes = [change for _, _, change in rows if change]
    shrinking = all(later[1] < earlier[1] for earlier, later in zip(changes, changes[1:]))
    met = changes[-1][1] < LIMIT and shrinking
    out += ["", f"Between the last two levels the largest change is {100 * changes[-1][1]:.3f} % "
            f"({changes[-1][0]}), and the changes {'shrink' if shrinking else 'do not shrink'} from level to "
            f"level. The study's rule, under {100 * LIMIT:g} % and shrinking, is {'met' if met else 'not met'}."]
    finest = rows[-1][0]
    out += ["", "Per-length self-capacitance of each line alone, from the 2D solver's converged extraction and "
            f"from the box's own grid at level {finest.level} (the box's total for the line alone over its "
            "length):", ""]
    table = []
    for name in crossover.names:
        converged = per_length[name]
        box = finest.per_length(name)
        table.append((name, f"{converged:.3f}", f"{box:.3f}", f"{100 * (box / converged - 1):+.2f}",
                      f"{finest.lengths[crossover.names.index(name)]:.2f}"))
    out += _table(["Line", "2D solver (aF/um)", "Box grid (aF/um)", "Difference (%)", "Box length (um)"], table)
    return out + [""]


def crossover_report(command, record_path=None):
    started = time.time()
    stack = kit_stack()
    cores = len(os.sched_getaffinity(0))
    out = ["# Crossover capacitance", "",
           f"Made by `{command}` (ovlet {__version__}) on {time.strftime('%Y-%m-%d')}, "
           f"OMP_NUM_THREADS={os.environ.get('OMP_NUM_THREADS', 'unset')}, on {cores} core"
           f"{'s' if cores > 1 else ''} that the process could use. Each mesh level was solved in a process "
           "of its own, one after the other, and its peak resident memory includes about 0.1 GiB of Python "
           "and libraries.", "",
           "Two lines at minimum width cross at right angles on adjacent layers of `sg13g2_typ.itf`. The lower "
           "line runs along x and the upper along y, and the box reaches the margin past the crossing on every "
           "side and above the upper line. Its sides and top are natural boundaries, so each line runs on as if "
           "mirrored there. The box is centred on the crossing and is solved as a quarter between two mirror "
           "planes. The excess of a line is its self-capacitance in the box less that of the same line alone "
           "in the same box on the same grid, which is the box's length times the line's per-length value. The "
           "coupling of two crossing lines has no per-length part, so all of it is excess. A line of length l "
           "that crosses the other once has a self-capacitance of l times its per-length value plus its excess.",
           ""]
    records = []
    for lower, upper in CASES:
        name = f"{lower} under {upper}"
        crossover = kit_crossover(stack, lower, upper)
        crossover, margins, rows = study(crossover)
        per_length = line_per_length(crossover)
        out += [f"## {name}", ""] + _case_rows(crossover, margins, rows, per_length)
        records.append(converged_record(name, crossover, rows))

    out += ["## Comparison with Zhu, Lu and Zhu, Table I", "",
            "Table I of the first reference document (section III.A) gives for its structure (c), crossing "
            "lines in one dielectric, the self-capacitance of conductor 1 as "
            + ", ".join(f"{value} ({key})" for key, value in DOCUMENT_C.items())
            + ", with no unit and no dimension. The values below are a comparison only and no bound applies. "
            f"Ovlet's lines here are {ONE_DIELECTRIC['width']:g} um wide and {ONE_DIELECTRIC['thickness']:g} um "
            f"thick, the lower {ONE_DIELECTRIC['height']:g} um above the substrate and the upper "
            f"{ONE_DIELECTRIC['separation']:g} um above the lower, in a dielectric of relative permittivity "
            f"{ONE_DIELECTRIC['permittivity']:g} with no top plane, as for structures (a) and (b) in "
            "`reports/wire-capacitance.md`.", ""]
    crossover, margins, rows = study(one_dielectric())
    finest = rows[-1][0]
    lower = crossover.lower
    per_length = line_per_length(crossover)[lower.name]
    length = finest.lengths[0]
    out += _table(["Ovlet value", "Value"], [
        ("per-length self-capacitance of line 1, 2D solver (fF/um)", f"{per_length / 1000:.4f}"),
        ("excess self-capacitance of line 1 at the crossing (fF)", f"{finest.excess(lower.name) / 1000:.4f}"),
        ("coupling of the two lines (fF)", f"{finest.coupling() / 1000:.4f}"),
        (f"self-capacitance of line 1 over the box's {length:.1f} um (fF)", f"{finest.total(lower.name) / 1000:.4f}"),
        ("margin (um) and mesh level", f"{crossover.margin:.4g}, level {finest.level}"),
    ])
    changes = [change for _, _, change in rows if change]
    out += ["", f"The last change between mesh levels there was {100 * changes[-1][1]:.3f} % ({changes[-1][0]}).",
            "", f"The whole report took {time.time() - started:.0f} s of wall time."]
    if record_path is not None:
        Path(record_path).write_text(json.dumps({
            "generator": command, "note": "written by ovlet cap --crossover-report; do not edit",
            "cases": records}, indent=2) + "\n")
    return "\n".join(out) + "\n"


def write_crossover_report(path, command, record_path=None):
    text = crossover_report(command, record_path)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text
