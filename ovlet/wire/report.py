import os
import time
from pathlib import Path

from ovlet import __version__
from ovlet.wire.checks import coax, line_over_plane, plates, two_wire
from ovlet.wire.extract import LIMIT, extract, solve, worst_change
from ovlet.wire.section import Line, Section, uniform
from ovlet.wire.section import overlap_lines, parallel_lines, stack_lines
from ovlet.wire.stack import TECH_LEF, itf_path, kit_stack, read_lef_heights

ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# the comparison structures: the document's text gives no dimension except that
# structure (b) overlaps for 0 > d > -1.8 um, so both of its lines are 1.8 um wide
PARALLEL = {"width": 1.0, "thickness": 1.0, "spacing": 1.0, "height": 1.0, "ceiling": 3.0, "permittivity": 3.9}
OVERLAP = {"width": 1.8, "thickness": 1.0, "height": 1.0, "separation": 1.0, "permittivity": 3.9}
OFFSETS = (0.0, 0.4, 0.8, -0.4)

# Table I of Zhu, Lu and Zhu: measured values, no unit given in the text
MEASURED = {"(a)": 0.233, "(b) d=0": 0.105, "(b) d=0.4": 0.120, "(b) d=0.8": 0.128, "(b) d=-0.4": 0.086}
FEM_DOCUMENT = {"(a)": 0.214, "(b) d=0": 0.119, "(b) d=0.4": 0.132, "(b) d=0.8": 0.139, "(b) d=-0.4": 0.107}


def matrix_text(result):
    names = result.names
    width = max(10, max(len(name) for name in names) + 2)
    lines = ["Maxwell matrix (aF/um), from energies"]
    lines.append(" " * width + "".join(f"{name:>{width}}" for name in names))
    for i, name in enumerate(names):
        lines.append(f"{name:<{width}}" + "".join(f"{value:>{width}.3f}" for value in result.energy[i]))
    return lines


def per_length_text(result):
    lines = ["per length (aF/um)"]
    for name in result.names:
        couplings = "  ".join(f"to {other} {result.coupling(name, other):.3f}"
                              for other in result.names if other != name)
        lines.append(f"  {name}: ground {result.ground(name):.3f}  total {result.total(name):.3f}"
                     + (f"  coupling {couplings}" if couplings else ""))
    return lines


def length_text(result, section, length):
    """Totals over a length in fF, and the resistance of lines that have a sheet resistance."""
    lines = [f"over {length:g} um (fF, ohm)"]
    widths = {line.name: line for line in section.lines}
    for name in result.names:
        couplings = "  ".join(f"to {other} {result.coupling(name, other) * length / 1000:.4f}"
                              for other in result.names if other != name)
        line = widths[name]
        resistance = ("" if line.sheet_resistance is None
                      else f"  resistance {line.sheet_resistance * length / line.width:.2f}")
        lines.append(f"  {name}: ground {result.ground(name) * length / 1000:.4f}  "
                     f"total {result.total(name) * length / 1000:.4f}"
                     + (f"  coupling {couplings}" if couplings else "") + resistance)
    return lines


def extraction_text(extraction, section=None, length=None):
    result = extraction.result
    lines = matrix_text(result) + per_length_text(result)
    if length is not None:
        lines += length_text(result, section, length)
    lines.append(f"largest |C_ij - C_ji| / C_ii between the charge solves: {result.asymmetry():.2e}")
    given = f"margin {result.margin:.4g} um as given"
    return lines + steps_text(extraction, "to the natural sides and top", given, lambda step: "")


def steps_text(extraction, reach, given, more):
    """The domain rule's margins, each mesh level, and the level reported."""
    lines = []
    if extraction.margins:
        steps = ", ".join(f"{margin:.4g} um" + (f" ({change[0]} moved {100 * change[1]:.3f} %)" if change else "")
                          for margin, _, change in extraction.margins)
        lines.append(f"margin {reach} at mesh level {extraction.margins[0][1].level}: {steps}; "
                     f"{extraction.margins[-2][0]:.4g} um taken")
    else:
        lines.append(given)
    for step, change in extraction.levels:
        moved = f", {change[0]} moved {100 * change[1]:.3f} %" if change else ""
        lines.append(f"level {step.level}: {step.elements} elements, {step.nodes} nodes, "
                     f"{step.seconds:.2f} s{more(step)}{moved}")
    lines.append(f"reported: level {extraction.result.level}, every value within {100 * LIMIT:g} % of the level "
                 "before")
    return lines


def crossover_text(extraction, per_length, length=None):
    """Per-length values of the two lines, what their crossing adds, and the solves behind it."""
    result = extraction.result
    lower, upper = result.names
    lines = [f"per length, each line alone, 2D solver (aF/um): {lower} {per_length[lower]:.3f}  "
             f"{upper} {per_length[upper]:.3f}",
             f"crossing (aF): excess {lower} {result.excess(lower):.3f}  excess {upper} {result.excess(upper):.3f}  "
             f"coupling {result.coupling():.3f}"]
    if length is not None:
        lines.append(f"a {lower} line {length:g} um long that crosses once (fF): self "
                     f"{(per_length[lower] * length + result.excess(lower)) / 1000:.4f}  "
                     f"coupling {result.coupling() / 1000:.4f}")
    box = result.box
    part = {1: "whole", 2: "as a half between a mirror plane and the sides",
            4: "as a quarter between two mirror planes"}[result.copies]
    lines.append(f"box {box.x1 - box.x0:.4g} x {box.y1 - box.y0:.4g} x {box.top:.4g} um, solved {part}")
    lines.append(f"largest |C_ij - C_ji| / C_ii between the charge solves: {result.asymmetry():.2e}")
    if not extraction.levels:
        lines.append(f"level {result.level} only: {result.elements} elements, {result.nodes} nodes, "
                     f"{result.seconds:.2f} s; the margin was not settled by the domain rule and the values "
                     f"were not checked for convergence")
        return lines
    return lines + steps_text(extraction, "past the crossing", "box fixed by the given margin or box",
                              lambda step: f", at most {max(step.iterations)} CG iterations")


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def wire_report(command):
    """Markdown report of the reference structures and the SG13G2 routing layers."""
    started = time.time()
    stack = kit_stack()
    lef = read_lef_heights(itf_path().parents[3] / TECH_LEF)
    out = ["# Wire capacitance", "",
           f"Made by `{command}` (ovlet {__version__}) on {time.strftime('%Y-%m-%d')}, one process, "
           f"OMP_NUM_THREADS={os.environ.get('OMP_NUM_THREADS', 'unset')}. Every value below is the "
           f"finest of a uniform refinement in which no reported value moved by more than "
           f"{100 * LIMIT:g} % from the level before, with natural sides and top placed so that doubling "
           f"their distance moved no value by more than {100 * LIMIT:g} %.", ""]

    out += ["## SG13G2 routing layers", "",
            "A line at minimum width with one neighbour on each side at minimum spacing, on the stack of "
            "`sg13g2_typ.itf` over the grounded substrate. Ground and coupling are those of the middle line, "
            "and the isolated line has no neighbour. The resistance is the ITF's `RPSQ` over the width.", ""]
    rows = []
    for layer in ROUTING:
        conductor = stack.layer(layer)
        three = extract(stack_lines(stack, layer)).result
        alone = extract(stack_lines(stack, layer, neighbours=0, names=["line"])).result
        rows.append((layer, f"{conductor.min_width:g}", f"{conductor.min_spacing:g}", f"{conductor.thickness:g}",
                     f"{conductor.bottom:.3f}", f"{three.ground('line'):.2f}", f"{three.coupling('line', 'left'):.2f}",
                     f"{three.coupling('line', 'right'):.2f}", f"{three.total('line'):.2f}",
                     f"{alone.ground('line'):.2f}", f"{conductor.sheet_resistance / conductor.min_width:.3f}",
                     three.level, three.elements, f"{three.seconds:.1f}"))
    out += _table(["Layer", "Width (um)", "Spacing (um)", "Thickness (um)", "Bottom (um)", "Ground (aF/um)",
                   "Coupling left (aF/um)", "Coupling right (aF/um)", "Total (aF/um)", "Isolated line (aF/um)",
                   "Resistance (ohm/um)", "Level", "Elements", "CPU of the level (s)"], rows)

    rows = []
    steps = []
    base_itf = stack.layer("Metal1").bottom
    base_lef = lef["Metal1"]["HEIGHT"]
    for conductor in stack.metals:
        if conductor.name not in lef:
            continue
        height = lef[conductor.name]["HEIGHT"]
        steps.append(abs((conductor.bottom - base_itf) - (height - base_lef)))
        rows.append((conductor.name, f"{conductor.bottom:.3f}", f"{height:.3f}",
                     f"{conductor.bottom - base_itf:.3f}", f"{height - base_lef:.3f}",
                     f"{conductor.thickness:g}", f"{lef[conductor.name]['THICKNESS']:g}"))
    out += ["", "## Stack against the LEF", "",
            "Bottom of each routing layer above the substrate as read from the ITF, beside the `HEIGHT` of "
            "`sg13g2_tech.lef`. Measured from Metal1's bottom, the two agree to within "
            f"{max(steps):.2f} um on every routing layer. The LEF's heights start "
            f"{base_itf - base_lef:.2f} um above the ITF's substrate, and its metal thicknesses differ from "
            "the ITF's.", ""]
    out += _table(["Layer", "ITF bottom (um)", "LEF HEIGHT (um)", "ITF above Metal1 (um)",
                   "LEF above Metal1 (um)", "ITF thickness (um)", "LEF THICKNESS (um)"], rows)

    out += ["", "## Comparison with Zhu, Lu and Zhu, Table I", "",
            "Table I of the first reference document (section III.A) gives measured self-capacitances of "
            "Wong et al. for its structures (a) and (b), without a unit and without the structures' "
            "dimensions. The values below are a comparison only and no bound applies. Ovlet's values are "
            "in fF/um for dimensions chosen here:", "",
            f"- (a): three lines {PARALLEL['width']} um wide and {PARALLEL['thickness']} um thick at "
            f"{PARALLEL['spacing']} um spacing, {PARALLEL['height']} um above the substrate, under a "
            f"grounded plane at {PARALLEL['ceiling']} um, in a dielectric of relative permittivity "
            f"{PARALLEL['permittivity']}. The value is the self-capacitance (Maxwell diagonal) of the middle "
            f"line, conductor 2.",
            f"- (b): two lines {OVERLAP['width']} um wide and {OVERLAP['thickness']} um thick, the lower "
            f"{OVERLAP['height']} um above the substrate and the upper {OVERLAP['separation']} um above it, "
            f"in a dielectric of relative permittivity {OVERLAP['permittivity']} with no top plane. The width "
            f"follows from the document's statement that the lines overlap for 0 > d > -1.8. d runs from the "
            f"lower line's right edge to the upper line's left edge. The document does not say which line "
            f"its values belong to, so both are given, with the lower line's ground capacitance.", ""]
    parallel = extract(parallel_lines(**PARALLEL)).result
    out += _table(["Structure", "Measured", "FEM of the document", "Ovlet, self of line 2 (fF/um)", "Level"],
                  [("(a)", MEASURED["(a)"], FEM_DOCUMENT["(a)"], f"{parallel.total('2') / 1000:.4f}",
                    parallel.level)])
    out += [""]
    rows = []
    results = {}
    for offset in OFFSETS:
        key = f"(b) d={offset:g}"
        result = results[offset] = extract(overlap_lines(offset=offset, **OVERLAP)).result
        rows.append((key, MEASURED[key], FEM_DOCUMENT[key], f"{result.total('1') / 1000:.4f}",
                     f"{result.total('2') / 1000:.4f}", f"{result.ground('1') / 1000:.4f}", result.level))
    out += _table(["Structure", "Measured", "FEM of the document", "Ovlet, self of line 1 (fF/um)",
                   "Ovlet, self of line 2 (fF/um)", "Ovlet, ground of line 1 (fF/um)", "Level"], rows)
    ordered = [results[offset] for offset in sorted(OFFSETS)]

    def trend(values):
        if all(b < a for a, b in zip(values, values[1:])):
            return "falls"
        if all(b > a for a, b in zip(values, values[1:])):
            return "rises"
        return "does not change monotonically"

    measured = trend([MEASURED[f"(b) d={offset:g}"] for offset in sorted(OFFSETS)])
    measured = {"falls": "fall", "rises": "rise"}.get(measured, "do not change monotonically")
    out += ["", f"As d grows and the overlap falls, Ovlet's self-capacitance of line 1 "
            f"{trend([r.total('1') for r in ordered])}, that of line 2 {trend([r.total('2') for r in ordered])} "
            f"and the ground capacitance of line 1 {trend([r.ground('1') for r in ordered])}. The measured values "
            f"{measured}, while the document's text says that self-capacitance falls as the overlap falls.", ""]
    out += closed_forms() + convergence(stack)
    out += [f"The whole report took {time.time() - started:.0f} s of wall time."]
    return "\n".join(out) + "\n"


def write_wire_report(path, command):
    text = wire_report(command)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text


def closed_forms():
    out = ["## Closed forms", "",
           "The solver's tests hold the first four cases to 2 % of their closed forms and the last to 10 % "
           "of the fit. The plates have "
           "side walls at their edges, so there is no fringe and linear elements are exact. The round wires "
           "are polygons of 96 sides. The two-wire value is the coupling plus half a wire's ground "
           "capacitance, inside a grounded shell of radius 200. The line over a plane is compared with the "
           "empirical fit of Sakurai and Tamaru, for a line 1 um wide and thick, 1 um above the plane in "
           "a dielectric of 3.9.", ""]
    rows = []
    for label, (solved, exact) in (
            ("plates 2 um wide, 0.5 um of permittivity 3.9", plates(2.0, [(0.5, 3.9)])),
            ("plates 2 um wide, 0.3 um of 3.9 under 0.2 um of 7.0", plates(2.0, [(0.3, 3.9), (0.2, 7.0)])),
            ("coaxial line, radii 1 and 3 um, permittivity 2.0", coax(1.0, 3.0, 2.0)),
            ("two wires of radius 1 um, 4 um apart, level 1", two_wire(1.0, 4.0, 200.0, level=1))):
        rows.append((label, f"{solved:.3f}", f"{exact:.3f}", f"{100 * (solved / exact - 1):+.4f}"))
    line = extract(Section([Line("line", 0.0, 1.0, 1.0, 1.0)], uniform(3.9, 2.0))).result
    fit = line_over_plane(1.0, 1.0, 1.0, 3.9)
    rows.append(("line over a plane, against the fit", f"{line.ground('line'):.3f}", f"{fit:.3f}",
                 f"{100 * (line.ground('line') / fit - 1):+.4f}"))
    out += _table(["Case", "Ovlet (aF/um)", "Closed form (aF/um)", "Error (%)"], rows)
    return out + [""]


def convergence(stack):
    """Uniform refinement of the Metal2 lines at the margin that the domain rule takes."""
    section = stack_lines(stack, "Metal2")
    extraction = extract(section)
    margin = extraction.result.margin
    out = ["## Convergence", "",
           f"The Metal2 lines of the first table at the margin the domain rule took ({margin:.4g} um), at mesh "
           "levels 0 to 3 of uniform refinement. Change is the largest relative move of any reported value "
           "from the level before.", ""]
    rows = []
    previous = None
    for level in range(4):
        result = solve(section.with_margin(margin), level)
        values = result.values()
        change = worst_change(previous, values) if previous else None
        rows.append((level, result.elements, result.nodes, f"{values['ground line']:.3f}",
                     f"{values['coupling left line']:.3f}", f"{values['coupling left right']:.3f}",
                     f"{values['ground left']:.3f}",
                     f"{100 * change[1]:.3f} ({change[0]})" if change else "", f"{result.seconds:.2f}"))
        previous = values
    out += _table(["Level", "Elements", "Nodes", "Ground, line", "Coupling, line to left",
                   "Coupling, left to right", "Ground, left", "Change (%)", "CPU (s)"], rows)
    steps = sum(step.seconds for step, _ in extraction.levels)
    margins = sum(step.seconds for _, step, _ in extraction.margins)
    out += ["", f"Values in aF/um. `ovlet cap --layer Metal2` reports level {extraction.result.level}. On one core "
            f"its solve of that level took {extraction.result.seconds:.2f} s of CPU time, the levels up to it "
            f"{steps:.2f} s and the domain rule's solves before them {margins:.2f} s.", ""]
    return out
