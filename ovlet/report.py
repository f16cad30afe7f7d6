import csv
import json
import math
import re
import statistics
import textwrap
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from ovlet.characterize.cells import CELLS
from ovlet.characterize.unseen import CSV_COLUMNS as UNSEEN_COLUMNS
from ovlet.characterize.unseen import KINDS, bound_ps
from ovlet.kit import CORNERS

# a value on an edge counts in the bin above it
EDGES = (-10.0, -5.0, -2.0, 0.0, 2.0, 5.0, 10.0)
BIN_NAMES = ("< -10", "-10..-5", "-5..-2", "-2..0", "0..2", "2..5", "5..10", "≥ 10")

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
KIT_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
              "rise_constraint": "constraint", "fall_constraint": "constraint"}
QUANTITIES = ("delay", "slew", "constraint")
MODELS = ("", "ECSM", "NLDM")
FIGURE = re.compile(r"^kit_median_error_(.+)_(plain|constraints)_pct$")
AT = re.compile(r"at slew ([0-9.]+ [pn]s)\b.*?, load ([0-9.]+ [fp]F)")


class ReportError(Exception):
    pass


@dataclass
class Error:
    corner: str
    cell: str
    arc: str
    quantity: str
    model: str
    pct: float
    where: str


@dataclass
class Source:
    title: str
    panel: str
    errors: list = field(default_factory=list)
    absent: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def corners(self):
        return {error.corner for error in self.errors}

    def note(self, corner, text):
        self.notes.setdefault(corner, []).append(text)


def bin_index(pct):
    return bisect_right(EDGES, pct)


def histogram(values):
    counts = [0] * len(BIN_NAMES)
    for value in values:
        counts[bin_index(value)] += 1
    return counts


def worst(errors):
    """The error of largest magnitude; on a tie the first one wins."""
    found = None
    for error in errors:
        if found is None or abs(error.pct) > abs(found.pct):
            found = error
    return found


def arc_name(text):
    """Ovlet's name of a sign-off arc, such as RESET_B->Q when !CLK for RESET_B-Q@!CLK."""
    pins, _, when = text.partition("@")
    related, _, pin = pins.partition("-")
    if not related or not pin or "-" in pin:
        return None
    name = f"{related}->{pin}"
    return f"{name} when {when}" if when else name


def _corner(value, where):
    if value not in CORNERS:
        raise ReportError(f"{where}: unknown corner {value!r}; the corners are {' '.join(CORNERS)}")
    return value


def _cell(value, where):
    if value not in CELLS:
        raise ReportError(f"{where}: unknown cell {value!r}")
    return value


def _number(value, where, name):
    if isinstance(value, bool):
        value = None
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: {name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise ReportError(f"{where}: {name} is {value!r}, not a finite number")
    return number


def _choice(value, choices, where, name):
    if value not in choices:
        raise ReportError(f"{where}: {name} is {value!r}, not one of {', '.join(choices)}")
    return value


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None:
                raise ReportError(f"{path}: empty, without even a header")
            absent = [name for name in columns if name not in reader.fieldnames]
            if absent:
                raise ReportError(f"{path}: no column {', '.join(absent)}")
            rows = []
            for row in reader:
                where = f"{path}:{reader.line_num}"
                if None in row or None in row.values():
                    raise ReportError(f"{where}: {len(reader.fieldnames)} fields expected")
                rows.append((where, row))
    except (UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path}: not a CSV file ({error})") from None
    if not rows:
        raise ReportError(f"{path}: a header and no entries")
    return rows


# kit tables

def read_reference(path, corner):
    """Errors of one corner against the kit's tables, and how many kit values are 0."""
    errors = []
    zeros = 0
    for where, row in read_rows(path, REFERENCE_COLUMNS):
        cell = _cell(row["cell"], where)
        table = _choice(row["table"], tuple(KIT_TABLES), where, "table")
        own = _number(row["own_ps"], where, "own_ps")
        kit = _number(row["kit_ps"], where, "kit_ps")
        index = row["index"].split()
        if not index or not all(part.isdigit() for part in index):
            raise ReportError(f"{where}: index is {row['index']!r}, not table positions")

        kind = KIT_TABLES[table]
        if kind == "constraint":
            pins = row["arc"].split("-")
            if len(pins) != 2 or not all(pins) or not row["timing_type"]:
                raise ReportError(f"{where}: arc {row['arc']!r} is not RELATED-PIN")
            name = f"{row['timing_type']}:{pins[1]}"
        else:
            name = arc_name(row["arc"])
            if name is None:
                raise ReportError(f"{where}: arc {row['arc']!r} is not FROM-TO or FROM-TO@WHEN")

        if kit == 0:
            zeros += 1
            continue
        errors.append(Error(corner, cell, name, kind, "", 100 * (own - kit) / abs(kit),
                            f"{table} ({', '.join(index)})"))
    return errors, zeros


def load_signoff(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder}: no such sign-off folder")
    path = folder / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no figures or checks, so it is not sign-off's report")
    return path, report


def signoff_corners(folder, path, report):
    found = set()
    for name in report["figures"]:
        match = FIGURE.match(name)
        if match:
            found.add(_corner(match.group(1), f"{path}: figure {name}"))
    for reference in (Path(folder) / "models").glob("reference.*.csv"):
        found.add(_corner(reference.name[len("reference."):-len(".csv")], str(reference)))
    return found


def kit_source(folder, path, report, corners):
    """The kit's tables at every corner, and sign-off's kit medians by corner."""
    source = Source("Against the kit's tables", "kit tables")
    medians = {}
    not_run = report.get("not_run") or []
    judged = signoff_corners(folder, path, report)
    for corner in corners:
        reference = Path(folder) / "models" / f"reference.{corner}.csv"
        if CORNERS[corner].kit_liberty is None and not reference.exists():
            source.absent[corner] = (f"There is no reference CSV at {corner}, because the kit ships no "
                                     f"Liberty for this corner.")
            continue
        if not reference.exists():
            hint = ""
            if "reference" in not_run:
                hint = ", and report.json lists the reference check under not_run"
            elif corner not in judged:
                hint = f", and report.json has no kit median at {corner}"
            raise ReportError(f"{reference}: missing{hint}")

        errors, zeros = read_reference(reference, corner)
        source.errors += errors
        if zeros:
            source.note(corner, f"{zeros} entries whose kit value is 0 ps have no error in % and are left out.")
        medians[corner] = {}
        for part in ("plain", "constraints"):
            name = f"kit_median_error_{corner}_{part}_pct"
            if name not in report["figures"]:
                raise ReportError(f"{path}: no figure {name}")
            medians[corner][part] = _number(report["figures"][name], str(path), name)
    return source, medians


# sign-off's ngspice runs

def arcs_source(path, report):
    source = Source("Against sign-off's ngspice runs", "sign-off ngspice")
    check = report["checks"].get("arcs")
    if check is None:
        if "arcs" not in (report.get("not_run") or []):
            raise ReportError(f"{path}: no arcs check, and not_run does not list it")
        source.absent["*"] = "Sign-off's arcs check was not run (report.json lists it under not_run)."
        return source
    if not isinstance(check, dict) or not isinstance(check.get("items"), list):
        raise ReportError(f"{path}: the arcs check has no list of items")

    unmeasured = {}
    for item in check["items"]:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise ReportError(f"{path}: an arcs item has no name")
        parts = name.split("/")
        if len(parts) < 3 or parts[2] not in ("delay", "slew"):
            continue
        where = f"{path}: arcs item {name}"
        if len(parts) < 5:
            raise ReportError(f"{where}: name is not CELL/CORNER/{parts[2]}/ARC/EDGE")
        cell = _cell(parts[0], where)
        corner = _corner(parts[1], where)
        arc = arc_name(parts[3])
        if arc is None:
            raise ReportError(f"{where}: arc {parts[3]!r} is not FROM-TO or FROM-TO@WHEN")
        if "table_ps" not in item and "ngspice_ps" not in item:
            unmeasured.setdefault(corner, []).append(f"{name} ({item.get('status')})")
            continue

        table = _number(item.get("table_ps"), where, "table_ps")
        runs = item.get("ngspice_ps")
        if not isinstance(runs, list) or not runs:
            raise ReportError(f"{where}: ngspice_ps is {runs!r}, not a list of numbers")
        runs = [_number(value, where, "ngspice_ps") for value in runs]
        least, greatest = min(runs), max(runs)

        # a delay must be that of the slowest side state; sign-off does not say
        # which state a slew belongs to, so the nearer end of the range is taken
        if parts[2] == "delay":
            reference = greatest
        else:
            reference = min(max(table, least), greatest)
        if reference == 0:
            raise ReportError(f"{where}: ngspice_ps is 0, so no error in % can be taken")
        point = " ".join(parts[5:])
        at = f"{parts[2]}, {parts[4]} {({'': 'at a grid point', 'between': 'between points'}).get(point, point)}"
        found = AT.search(str(item.get("text", "")))
        if found:
            at += f", {found.group(1)} and {found.group(2)}"
        source.errors.append(Error(corner, cell, arc, parts[2], "", 100 * (table - reference) / abs(reference), at))

    for corner, names in unmeasured.items():
        source.note(corner, f"{len(names)} delay and slew items carry no table_ps and ngspice_ps and are "
                            f"left out: {', '.join(names)}.")
    return source


# direct runs at unseen points

def _close(value, expected, tolerance):
    return abs(value - expected) <= tolerance + 1e-3 * abs(expected)


def unseen_source(paths):
    source = Source("Against direct runs at unseen points", "unseen points")
    for path in paths:
        for where, row in read_rows(path, UNSEEN_COLUMNS):
            corner = _corner(row["corner"], where)
            cell = _cell(row["cell"], where)
            if "->" not in row["arc"]:
                raise ReportError(f"{where}: arc {row['arc']!r} is not FROM->TO")
            edge = _choice(row["edge"], ("rise", "fall"), where, "edge")
            kind = _choice(row["kind"], KINDS, where, "kind")
            quantity = _choice(row["quantity"], ("delay", "slew"), where, "quantity")
            model = _choice(row["model"], ("ecsm", "nldm"), where, "model")
            numbers = {name: _number(row[name], where, name) for name in
                       ("slew_ns", "load_pf", "direct_ps", "model_ps", "error_ps", "error_pct", "bound_ps")}

            # the columns repeat each other; a mismatch means a shifted or garbled row
            direct = numbers["direct_ps"]
            if direct == 0:
                raise ReportError(f"{where}: direct_ps is 0, so error_pct has no meaning")
            if not _close(numbers["error_ps"], numbers["model_ps"] - direct, 0.01):
                raise ReportError(f"{where}: error_ps {numbers['error_ps']:g} is not model_ps - direct_ps")
            if not _close(numbers["error_pct"], 100 * numbers["error_ps"] / direct, 0.01 + 1.0 / abs(direct)):
                raise ReportError(f"{where}: error_pct {numbers['error_pct']:g} is not "
                                  f"100 error_ps / direct_ps")
            if not _close(numbers["bound_ps"], bound_ps(direct), 0.01):
                raise ReportError(f"{where}: bound_ps {numbers['bound_ps']:g} is not the larger of 5 % "
                                  f"and 2 ps")

            arc = f"{row['arc']} when {row['when']}" if row["when"] else row["arc"]
            at = f"{quantity}, {edge} {kind}, {numbers['slew_ns']:g} ns and {numbers['load_pf']:g} pF"
            source.errors.append(Error(corner, cell, arc, quantity, model.upper(), numbers["error_pct"], at))
    return source


# markdown

def _rows(errors):
    """Errors grouped by cell, arc and model, in the order of the cells and then of first appearance."""
    order = {}
    groups = {}
    for error in errors:
        order.setdefault((error.cell, error.arc), len(order))
        groups.setdefault((error.cell, error.arc, error.model), []).append(error)

    cells = list(CELLS)

    def rank(group):
        cell, arc, model = group
        constraint = groups[group][0].quantity == "constraint"
        return cells.index(cell), constraint, order[(cell, arc)], MODELS.index(model)

    return [(group, groups[group]) for group in sorted(groups, key=rank)]


def summary(errors):
    """Entries, median error, worst error and the counts in each bin."""
    values = [error.pct for error in errors]
    return len(values), statistics.median(values), worst(errors), histogram(values)


def _line(names, errors, where):
    entries, median, found, counts = summary(errors)
    return (f"| {' | '.join(names)} | {entries} | {median:+.2f} | {found.pct:+.2f} | {where(found)} "
            f"| {' | '.join(str(count) for count in counts)} |")


def table_lines(errors):
    models = any(error.model for error in errors)
    names = ["Cell", "Arc", "Model"] if models else ["Cell", "Arc"]
    lines = [f"| {' | '.join(names)} | Entries | Median % | Worst % | At | {' | '.join(BIN_NAMES)} |",
             "|---" * (len(names) + 4 + len(BIN_NAMES)) + "|"]
    for (cell, arc, model), group in _rows(errors):
        lines.append(_line([cell, arc, model][:len(names)], group, lambda error: error.where))
    for model in MODELS:
        for quantity in QUANTITIES:
            group = [error for error in errors if error.model == model and error.quantity == quantity]
            if group:
                lines.append(_line(["all", f"{quantity}s", model][:len(names)], group,
                                   lambda error: f"{error.cell} {error.arc}, {error.where}"))
    return lines


def _design(signoff, unseen):
    used = []
    if signoff is not None:
        used += ["the kit's own Liberty tables", "sign-off's fresh ngspice runs"]
    if unseen:
        used.append("Ovlet's direct runs at unseen points")
    listed = used[0] if len(used) == 1 else f"{', '.join(used[:-1])} and {used[-1]}"
    lines = [f"Every entry of Ovlet's delay, slew and constraint tables that has a reference is given as an error "
             f"in % of that reference, 100 (Ovlet - reference) / |reference|. The references are {listed}, "
             f"and each has a table per corner with a row for each cell and arc. A row holds the delays and "
             f"slews of an arc together, and the rows named all give them apart. The counts fall in fixed bins "
             f"of the error, and a value on a bin edge counts in the bin above it. The worst entry is the one "
             f"of largest magnitude, and At says which it is.", "", "| Reference | Read from |", "|---|---|"]
    if signoff is not None:
        lines += [f"| kit tables | `{Path(signoff) / 'models'}/reference.<corner>.csv`, and the kit medians "
                  f"in `{Path(signoff) / 'report.json'}` |",
                  f"| sign-off ngspice | the delay and slew items of the arcs check in "
                  f"`{Path(signoff) / 'report.json'}` |"]
    if unseen:
        lines.append(f"| unseen points | {', '.join(f'`{path}`' for path in unseen)} |")
    lines.append("")
    if signoff is not None:
        lines += ["A kit entry is placed by its table and index positions, and a constraint has a row of its "
                  "own. Sign-off's kit median is the median of the absolute error over every entry of the "
                  "corner, as sign-off reports it.", "",
                  "Sign-off gives the least and greatest ngspice value over the side states that an arc's when "
                  "allows. A delay is compared with the greatest, which is the slowest state that the table must "
                  "hold. A slew is compared with the nearer of the two, so a slew between them has no error.", ""]
    if unseen:
        lines += ["Unseen points have a row for each model (ECSM or NLDM), and their error is the error_pct "
                  "column of the CSV.", ""]
    return lines


def _plot(path, corner, sources, run, command):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(3.8 * len(sources), 3.6), dpi=100, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, len(sources), squeeze=False)[0]
    positions = range(len(BIN_NAMES))
    for axis, source in zip(axes, sources):
        axis.set_title(source.panel, fontsize=9)
        axis.set_xticks(positions, BIN_NAMES, rotation=40, ha="right", rotation_mode="anchor", fontsize=7)
        axis.tick_params(axis="y", labelsize=7)
        axis.set_xlabel("error (%)", fontsize=8)
        errors = [error for error in source.errors if error.corner == corner]
        if not errors:
            text = source.absent.get(corner) or source.absent["*"]
            axis.text(0.5, 0.5, textwrap.fill(text, 34), ha="center", va="center", fontsize=8,
                      transform=axis.transAxes)
            axis.set_yticks([])
            continue
        axis.set_ylabel("share of entries (%)", fontsize=8)
        kinds = [(model, quantity) for model in MODELS for quantity in QUANTITIES
                 if any(error.model == model and error.quantity == quantity for error in errors)]
        width = 0.8 / len(kinds)
        for k, (model, quantity) in enumerate(kinds):
            values = [error.pct for error in errors if error.model == model and error.quantity == quantity]
            shares = [100 * count / len(values) for count in histogram(values)]
            offset = (k - (len(kinds) - 1) / 2) * width
            axis.bar([x + offset for x in positions], shares, width,
                     label=f"{model} {quantity}s ({len(values)})".strip())
        axis.legend(fontsize=7, frameon=False)
    figure.suptitle(f"Error of Ovlet's tables at {corner}", fontsize=10)
    figure.supxlabel(textwrap.fill(f"Run: {run}. Made by ovlet report.", 70 * len(sources)), fontsize=7)
    figure.savefig(path, format="png", metadata={"Title": f"Error of Ovlet's tables at {corner}",
                                                 "Description": f"run: {run}; {command}"})


def write(out, run, command, signoff=None, unseen=()):
    """Write the Markdown report and one PNG a corner beside it; returns the paths written."""
    out = Path(out)
    unseen = list(unseen)
    sources = []
    corners = set()
    medians = {}

    # inputs
    if signoff is not None:
        path, report = load_signoff(signoff)
        arcs = arcs_source(path, report)
        corners |= signoff_corners(signoff, path, report) | arcs.corners()
    if unseen:
        direct = unseen_source(unseen)
        corners |= direct.corners()
    if not corners:
        raise ReportError("the inputs name no corner")
    corners = [corner for corner in CORNERS if corner in corners]
    if signoff is not None:
        kit, medians = kit_source(signoff, path, report, corners)
        sources += [kit, arcs]
        for corner in corners:
            if corner not in arcs.corners() and "*" not in arcs.absent:
                arcs.absent[corner] = f"Sign-off's arcs check holds no delay or slew item at {corner}."
    if unseen:
        sources.append(direct)
        for corner in corners:
            if corner not in direct.corners():
                direct.absent[corner] = f"The unseen-point CSV files hold no row at {corner}."

    # report
    lines = ["# Error of the delay and slew tables", "",
             f"Generated by `ovlet report` with `{command}`. The inputs were made by {run}.", ""]
    lines += _design(signoff, unseen)
    written = []
    for corner in corners:
        lines += [f"## {corner}", ""]
        if corner in medians:
            lines += [f"Sign-off's kit median error at {corner} is {medians[corner]['plain']:.2f} % over delays "
                      f"and slews and {medians[corner]['constraints']:.2f} % over constraints.", ""]
        elif signoff is not None:
            lines += [f"The kit ships no Liberty for {corner}, so sign-off has no kit median there.", ""]
        for source in sources:
            lines += [f"### {source.title}", ""]
            errors = [error for error in source.errors if error.corner == corner]
            if errors:
                lines += table_lines(errors) + [""]
            else:
                lines += [source.absent.get(corner) or source.absent["*"], ""]
            for note in source.notes.get(corner, []):
                lines += [note, ""]
        image = out.with_name(f"{out.stem}-{corner}.png")
        lines += [f"![Error histograms at {corner}]({image.name})", "",
                  f"The histograms at {corner} show the share of entries in each bin, from {run}.", ""]
        out.parent.mkdir(parents=True, exist_ok=True)
        _plot(image, corner, sources, run, command)
        written.append(image)

    out.write_text("\n".join(lines).rstrip() + "\n")
    return [out, *written]
