import argparse
import json
import os
import sys
import time
from pathlib import Path

import ovlet
from ovlet import __version__
from ovlet.characterize import grid, search
from ovlet.characterize.cells import CELLS, spec
from ovlet.kit import CORNERS, Kit, KitError
from ovlet.models import default_models, ecsm
from ovlet.models.ecsm import GridError
from ovlet.progress import Progress

DEFAULT_CELL = "sg13g2_dfrbp_2"
DEFAULT_ARC = "CLK->Q"
DEFAULT_SLEW_NS = 0.1
DEFAULT_LOAD_PF = 0.01


class CommandError(Exception):
    """A cell, corner, arc or model that the command cannot find, told in one line."""

    def __init__(self, message, status=1):
        super().__init__(message)
        self.status = status


def make_command(cell, corner, models=None):
    """The characterisation that writes a cell's model into the models folder."""
    command = f"ovlet characterize --cell {cell} --corner {corner}"
    if models is not None and Path(models).name == "ecsm":
        return f"{command} --out {Path(models).parent}"
    return f"{command} --out <dir> and read it with --models <dir>/ecsm"


def check_corners(corners):
    for corner in corners:
        if corner not in CORNERS:
            raise CommandError(f"unknown corner {corner}; the corners are {' '.join(CORNERS)}", status=2)


def check_cells(cells):
    for cell in cells:
        if cell not in CELLS:
            raise CommandError(f"Ovlet does not characterise {cell}; its cells are {' '.join(CELLS)}", status=2)


def arc_names(cell):
    """Names that --arc takes for a cell: its arcs, with and without their when, and its constraints."""
    names = {}
    for arc in spec(cell).arcs:
        names[arc.name.split(" when ")[0]] = None
        names[arc.name] = None
    for item in spec(cell).constraints:
        names[item.name] = None
    return list(names)


def table_names(result, constraints=True):
    names = [f"{t.related_pin}->{t.pin}" for t in result.tables]
    if constraints:
        names += [f"{t.timing_type}:{t.pin}" for t in result.constraints]
    return list(dict.fromkeys(names))


def check_tables(result, names, found, known, models, what="arc or constraint"):
    """One line for the first name that has no table in the model.

    known holds the names that a characterisation of the cell makes, so a
    missing one comes with the command that makes it.
    """
    has = ", ".join(found) or "none"
    where = f"the model of {result.cell} at {result.corner}"
    for name in names:
        if name in found:
            continue
        if name in known:
            raise CommandError(f"{where} has no table for {name}, only {has}; make it with: "
                               f"{make_command(result.cell, result.corner, models)}")
        raise CommandError(f"{result.cell} has no {what} {name}; {where} has {has}", status=2)


def load_model(models, cell, corner):
    """A cell's model at a corner, read from <models>/<corner>/<cell>.json."""
    models = Path(models)
    if not models.is_dir():
        raise CommandError(f"no models folder at {models}; give the folder that holds <corner>/<cell>.json "
                           f"with --models, or make one with: {make_command(cell, corner)}")
    path = models / corner / f"{cell}.json"
    if not path.is_file():
        raise CommandError(f"no model of {cell} at {corner} in {models}; make it with: "
                           f"{make_command(cell, corner, models)}")
    from ovlet.characterize.power import PowerError

    try:
        result = result_from_ecsm(path)
    except (ValueError, KeyError, TypeError, IndexError, AttributeError, GridError, PowerError) as error:
        reason = f"no {error.args[0]}" if isinstance(error, KeyError) else str(error)
        raise CommandError(f"the model {path} cannot be read ({reason}); make it again with: "
                           f"{make_command(cell, corner, models)}") from None
    if (result.cell, result.corner) != (cell, corner):
        raise CommandError(f"the model {path} holds {result.cell} at {result.corner}, not {cell} at {corner}")
    return result


def _paths(root, cell, corner):
    root = Path(root)
    return root / "ecsm" / corner / f"{cell}.json", root / "lib" / corner / f"{cell}.lib"


def _generator(command, cell, corner, arcs=None, updates=()):
    chosen = "".join(f" --arc {arc}" for arc in arcs or ()) + "".join(f" --update {part}" for part in updates)
    return f"ovlet {command} --cell {cell} --corner {corner}{chosen} (ovlet {__version__})"


def write_report(path, reports, argv, cores, wall):
    lines = [
        "# Characterisation run",
        "",
        f"Made by `ovlet {' '.join(argv)}` on {time.strftime('%Y-%m-%d')} with {cores} worker processes, "
        f"in {wall:.0f} s of wall time.",
        "",
        "| Cell | Corner | Points simulated | Cache hits | Seconds |",
        "|---|---|---|---|---|",
    ]
    for item in reports:
        lines.append(f"| {item['cell']} | {item['corner']} | {item['points']} | {item['cache_hits']} "
                     f"| {item['seconds']} |")
    lines += ["", "## Index refinement", "",
              "Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the "
              "points each round added.", "",
              "| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |",
              "|---|---|---|---|---|---|---|---|"]
    for item in reports:
        for row in item["refinement"]:
            at = "" if row["at"] is None else f"{row['at'][0]}, {row['at'][1]}"
            lines.append(f"| {item['cell']} | {row['arc']} | {row['round']} | {row['slews']} x {row['loads']} "
                         f"| {row['worst_share_of_bound']} | {at} | {row['added_slews'] or ''} "
                         f"| {row['added_loads'] or ''} |")
    lines += ["", "## Halved time step", "",
              "Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A "
              "table that misses runs again whole at the halved step, so it has a row for each step.", "",
              "| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |", "|---|---|---|---|---|---|"]
    for item in reports:
        for row in item["repeats"]:
            lines.append(f"| {item['cell']} | {row['arc']} | {row['tmax_ps']:g} | {row['point'][0]} "
                         f"| {row['point'][1]} | {row['moved_ps']} |")
    sides = [(item["cell"], arc, side) for item in reports for arc, side in item["sides"].items()]
    if sides:
        lines += ["", "## Side states", "",
                  "Each point of a conditional arc takes the side state, among those its when allows, whose "
                  "output crosses its delay threshold last; every state is simulated at every point. The "
                  "table gives the points each state won, the largest delay spread between the states and "
                  "where it lies, and the points where that spread exceeds the 5 % or 2 ps bound.", "",
                  "| Cell | Arc | Points | Points won | Largest spread (ps) | At (edge, ns, pF) "
                  "| Points over the bound |", "|---|---|---|---|---|---|---|"]
        for cell, arc, side in sides:
            won = ", ".join(f"{label} {count}" for label, count in side["won"].items())
            edge, slew, load = side["at"]
            lines.append(f"| {cell} | {arc} | {side['points']} | {won} | {side['spread_ps']} "
                         f"| {edge}, {slew}, {load} | {side['over_bound']} |")
    searches = [(item["cell"], row) for item in reports for row in item["searches"]]
    if searches:
        lines += ["", "## Constraint searches", "",
                  f"Each point of the kit's index starts from the table's finished points, a point added to the "
                  f"index starts from the table's interpolated value, and a point searched again starts from its "
                  f"failed probe. Each is narrowed by the ITP method to a "
                  f"bracket of at most {1e3 * search.TOLERANCE_NS:g} ps within {search.PROBES} probes. The value "
                  f"is the passing end of that bracket. Timed kinds run one more probe with ample margin as the "
                  f"push-out reference, which the counts leave out.", "",
                  "| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) "
                  "| Widest bracket (ps) |", "|---|---|---|---|---|---|---|---|---|"]
        tables = {}
        for cell, row in searches:
            tables.setdefault((cell, row["table"], row["side"]), []).append(row)
        for (cell, table, side), rows in tables.items():
            values = [1e3 * row["value_ns"] for row in rows]
            counts = [row["probes"] for row in rows]
            lines.append(f"| {cell} | {table} | {side} | {len(rows)} | {min(values):.1f} | {max(values):.1f} "
                         f"| {sum(counts) / len(counts):.1f} | {max(counts)} "
                         f"| {max(row['bracket_ps'] for row in rows):.2f} |")
    grown = [(item["cell"], row) for item in reports for row in item.get("constraint_rounds", [])]
    if grown:
        lines += ["", "## Constraint index", "",
                  f"Each round probes every table between its points, at each side state, at the interpolated "
                  f"value plus {grid.REFINE_SHARE:g} of the 5 % or 2 ps bound, and every point of its index at "
                  f"its own value plus as much. A point of the index whose probe fails is searched again from "
                  f"that probe upwards, and its table adds nothing that round. Otherwise a probe that fails "
                  f"adds its off-grid coordinate to the index, and every new point of the grid is searched. A "
                  f"round of a rebuild replays the points that the committed table recorded and runs no "
                  f"check.", "",
                  "| Cell | Table | Round | Grid | Checks | Failed | Added constrained (ns) | Added related (ns) |",
                  "|---|---|---|---|---|---|---|---|"]
        for cell, row in grown:
            size = " x ".join(str(n) for n in row["grid"])
            checks = "" if row["checks"] is None else row["checks"]
            failed = "" if row["failed"] is None else row["failed"]
            lines.append(f"| {cell} | {row['table']} | {row['round']} | {size} | {checks} | {failed} "
                         f"| {', '.join(f'{x:g}' for x in row['added_1'])} "
                         f"| {', '.join(f'{x:g}' for x in row['added_2'])} |")
        again = [(cell, row) for cell, row in grown if row.get("again")]
        if again:
            lines += ["", "Points of the index whose own probe failed and that were searched again:", "",
                      "| Cell | Table | Round | Points of the index (ns) |", "|---|---|---|---|"]
            for cell, row in again:
                points = "; ".join(", ".join(f"{x:g}" for x in point) for point in row["again"])
                lines.append(f"| {cell} | {row['table']} | {row['round']} | {points} |")
    energy = [item for item in reports if item.get("leakage")]
    if energy:
        lines += ["", "## Leakage", "",
                  "Power of every source at the DC operating point of each state.", "",
                  "| Cell | State | Leakage (pW) |", "|---|---|---|"]
        for item in energy:
            for state in item["leakage"]:
                lines.append(f"| {item['cell']} | {state['when']} | {state['power_pw']:.1f} |")
    notes = [f"{item['cell']}: {note}" for item in reports for note in item["notes"]]
    if notes:
        lines += ["", "## Notes", ""] + [f"- {note}" for note in notes]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def write_models(kit, cell, corner, result, root, arcs=None):
    from ovlet.spice import measure

    header, _ = kit.header(corner, (cell,))
    ecsm_path, lib_path = _paths(root, cell, corner)
    info = {
        "vdd": kit.corner(corner).vdd,
        "temp": kit.corner(corner).temp,
        "time_unit": header.attributes["time_unit"],
        "capacitive_load_unit": [float(x) if i == 0 else x
                                 for i, x in enumerate(header.attributes["capacitive_load_unit"])],
        "pin_capacitance": {pin: {k: round(v, 8) for k, v in c.items()}
                            for pin, c in sorted(result.capacitance.items())},
    }
    if result.leakage:
        info["energy_unit"] = "1fJ"
        info["leakage_unit"] = "1pW"
        info["cell_leakage_power"] = round(result.cell_leakage, 6)
    generator = _generator("characterize", cell, corner, arcs)
    fractions = result.tables[0].fractions if result.tables else list(measure.FRACTIONS)
    sections = {
        "constraints": [table.to_json() for table in result.constraints],
        "power": [table.to_json() for table in result.power],
        "leakage": [{"when": state["when"], "power_pw": round(state["power_pw"], 6)} for state in result.leakage],
    }
    ecsm.write(ecsm_path, cell, corner, info, fractions, result.tables, generator, sections)
    write_liberty(kit, cell, corner, ecsm_path, lib_path, generator)
    return ecsm_path, lib_path


def write_liberty(kit, cell, corner, ecsm_path, lib_path, generator):
    from ovlet.models import liberty

    # the Liberty is made from the file as written, so `ovlet liberty` gives the same text
    header, _ = kit.header(corner, (cell,))
    written = result_from_ecsm(ecsm_path)
    library = liberty.library_group(spec(cell), kit.cell(cell, corner), written, header,
                                    kit.corner(corner), generator)
    liberty.write(lib_path, library)


def update_parts(cell, names):
    """Parts that --update names (energy:D, constraints), in the order given."""
    from ovlet.characterize.run import updatable_pins

    parts = [f"energy:{pin}" for pin in updatable_pins(spec(cell))] + ["constraints"]
    for name in names:
        if name not in parts:
            raise CommandError(f"{cell} has no part {name} to update; its parts are {', '.join(parts)}", status=2)
    chosen = list(dict.fromkeys(names))
    if "constraints" in chosen and len(chosen) > 1:
        raise CommandError("--update constraints is made alone, without energy parts", status=2)
    return chosen


def merge_energy(cell_spec, records, fresh, pins, path):
    """The power section of a model with the energy groups of pins taken from fresh.

    Groups are in the order of the cell's list, followed by the output
    energy tables as the file has them. A kept group that the file lacks,
    or a group in the file that the list does not have, is refused.
    """
    found = {(item["pin"], item.get("when")): item for item in records if "related_pin" not in item}
    made = {(item["pin"], item.get("when")): item for item in fresh}
    power = []
    for group in cell_spec.pin_power:
        key = (group.pin, group.when)
        if group.pin in pins:
            power.append(made[key])
            found.pop(key, None)
        elif key in found:
            power.append(found.pop(key))
        else:
            condition = f" when {group.when}" if group.when else ""
            raise CommandError(f"the model {path} has no energy group of {group.pin}{condition}; "
                               f"update energy:{group.pin} too, or characterise the cell again")
    stale = [f"{pin} when {when}" if when else pin for (pin, when) in found if pin not in pins]
    if stale:
        raise CommandError(f"the model {path} has energy groups that {cell_spec.name} no longer has "
                           f"({', '.join(stale)}); characterise the cell again")
    return power + [item for item in records if "related_pin" in item]


def update_model(kit, characterizer, cell, corner, parts, root):
    """Make the named parts again and write them into the cell's model under root.

    Energy parts make those pins' energy groups again. The constraints part
    grows the index of every constraint table where interpolation misses and
    keeps every point the file holds. Every other record of the file is
    written back as it was read, and its generator line names the run that
    made the file and this one.
    """
    ecsm_path, lib_path = _paths(root, cell, corner)
    model = load_model(ecsm_path.parent.parent, cell, corner)
    record = json.loads(ecsm_path.read_text())
    comment = record.get("comment", "")
    if not comment.startswith("generated by "):
        raise CommandError(f"the model {ecsm_path} does not name its generator, so it cannot be updated; "
                           f"make it again with: {make_command(cell, corner, ecsm_path.parent.parent)}")
    update = _generator("characterize", cell, corner, updates=parts)
    if parts == ["constraints"]:
        result = characterizer.update_constraints(cell, model)
        record["constraints"] = [table.to_json() for table in result.constraints]
        grown = f", constraint index grown by {update}"
        record["comment"] = comment if comment.endswith(grown) else comment + grown
    else:
        pins = [part.split(":", 1)[1] for part in parts]
        result = characterizer.update_pin_energy(cell, pins, model)
        record["power"] = merge_energy(spec(cell), record.get("power", []), [t.to_json() for t in result.power],
                                       pins, ecsm_path)
        record["comment"] = f"{comment}, pin energy of {' and '.join(pins)} updated by {update}"
    ecsm.write_record(ecsm_path, record)
    write_liberty(kit, cell, corner, ecsm_path, lib_path, record["comment"].removeprefix("generated by "))
    return result, (ecsm_path, lib_path)


def result_from_ecsm(path):
    from ovlet.characterize.constraints import ConstraintTable
    from ovlet.characterize.power import PowerTable
    from ovlet.characterize.run import CellResult

    record, tables = ecsm.read(path)
    result = CellResult(record["cell"], record["corner"], tables=tables)
    result.capacitance = record["pin_capacitance"]
    result.constraints = [ConstraintTable.from_json(item) for item in record.get("constraints", [])]
    result.power = [PowerTable.from_json(item) for item in record.get("power", [])]
    result.leakage = list(record.get("leakage", []))
    return result


def cmd_characterize(args, argv):
    from ovlet.characterize.run import Characterizer
    from ovlet.spice.cache import Cache
    from ovlet.spice.runner import Runner

    cells = args.cell or [DEFAULT_CELL]
    check_cells(cells)
    pins = {}
    if args.update:
        if args.arc or args.index_from:
            raise CommandError("--update takes no --arc or --index-from", status=2)
        for cell in cells:
            pins[cell] = update_parts(cell, args.update)
            for corner in args.corner:
                if not _paths(args.out, cell, corner)[0].is_file():
                    raise CommandError(f"no model of {cell} at {corner} in {Path(args.out) / 'ecsm'} to update; "
                                       f"make it with: {make_command(cell, corner, Path(args.out) / 'ecsm')}")
    for cell in cells:
        known = arc_names(cell)
        for name in args.arc or ():
            if name not in known:
                raise CommandError(f"{cell} has no arc or constraint {name}; its arcs and constraints are "
                                   f"{', '.join(known)}", status=2)
    if args.index_from:
        models = Path(args.index_from) / "ecsm"
        for corner in args.corner:
            for cell in cells:
                if not (models / corner / f"{cell}.json").is_file():
                    raise CommandError(f"no model of {cell} at {corner} in {models} to take the index from; "
                                       f"make it with: {make_command(cell, corner, models)}")
    kit = Kit()
    kit.check_cells(cells)
    runner = Runner(kit, workers=args.jobs, cache=Cache(args.cache) if args.cache else None,
                    run_root=Path(args.out) / "build" / "run")
    runner.progress = Progress.to(sys.stderr, args.quiet)
    reports = []
    started_run = time.time()
    try:
        for corner in args.corner:
            characterizer = Characterizer(kit, corner, runner, index_from=args.index_from)
            for cell in cells:
                started = time.time()
                hits = runner.cache.hits
                if args.update:
                    result, paths = update_model(kit, characterizer, cell, corner, pins[cell], args.out)
                else:
                    result = characterizer.characterize(cell, args.arc)
                    paths = write_models(kit, cell, corner, result, args.out, args.arc)
                reports.append({
                    "cell": cell, "corner": corner, "points": result.points,
                    "cache_hits": runner.cache.hits - hits,
                    "seconds": round(time.time() - started, 1),
                    "refinement": result.refinement, "repeats": result.repeats,
                    "sides": result.sides, "notes": result.notes, "searches": result.searches,
                    "constraint_rounds": result.constraint_rounds,
                    "leakage": [] if args.update else result.leakage,
                    "files": [str(p) for p in paths],
                })
                print(f"{cell} {corner}: {result.points} points simulated, "
                      f"{reports[-1]['cache_hits']} from the cache, {reports[-1]['seconds']} s")
                for path in paths:
                    print(f"  wrote {path}")
    finally:
        runner.close()
    if args.report:
        write_report(args.report, reports, argv, runner.workers, time.time() - started_run)
    return 0


def select(result, names):
    """Only the named arcs and constraints, with the output energy of those arcs.

    Pin capacitance, input pin energy and leakage are kept, as in every
    characterisation run.
    """
    if not names:
        return result
    arcs = [t for t in result.tables if f"{t.related_pin}->{t.pin}" in names]
    constraints = [t for t in result.constraints if f"{t.timing_type}:{t.pin}" in names]
    found = {f"{t.related_pin}->{t.pin}" for t in arcs} | {f"{t.timing_type}:{t.pin}" for t in constraints}
    missing = sorted(set(names) - found)
    if missing:
        raise KeyError(f"{result.cell} has no table for {', '.join(missing)}")
    result.tables = arcs
    result.constraints = constraints
    result.power = [t for t in result.power if t.related_pin is None or f"{t.related_pin}->{t.pin}" in names]
    return result


def cmd_liberty(args, argv):
    from ovlet.models import liberty

    cells = args.cell or sorted(CELLS)
    check_cells(cells)
    kit = Kit()
    for corner in args.corner:
        for cell in cells:
            _, lib_path = _paths(args.out, cell, corner)
            if args.lib_dir:
                lib_path = Path(args.lib_dir) / corner / f"{cell}.lib"
            models = args.models or default_models()
            result = load_model(models, cell, corner)
            known = [name for name in arc_names(cell) if " when " not in name]
            check_tables(result, args.arc or (), table_names(result), known, models)
            result = select(result, args.arc)
            header, _ = kit.header(corner, (cell,))
            library = liberty.library_group(spec(cell), kit.cell(cell, corner), result, header,
                                            kit.corner(corner), _generator("liberty", cell, corner, args.arc))
            liberty.write(lib_path, library)
            print(f"wrote {lib_path}")
    return 0


def cmd_delay(args, argv):
    corner = args.corner[0]
    check_cells([args.cell])
    wired = args.layer is not None
    if wired == (args.load is not None):
        raise CommandError("give either --load in pF, or a wire with --layer and --length", status=2)
    if not wired:
        for option in ("length", "width", "spacing", "pin_cap", "receiver", "neighbour", "spef"):
            if getattr(args, option, None):
                raise CommandError(f"--{option.replace('_', '-')} belongs to a wire given with --layer", status=2)
        if not args.load > 0:
            raise CommandError(f"--load {args.load:g} pF must be positive", status=2)
    if not args.slew > 0:
        raise CommandError(f"--slew {args.slew:g} ns must be positive", status=2)
    models = args.models or default_models()
    result = load_model(models, args.cell, corner)
    known = [arc.name.split(" when ")[0] for arc in spec(args.cell).arcs]
    check_tables(result, [args.arc], table_names(result, constraints=False), known, models, "delay arc")
    arc_tables = [t for t in result.tables if f"{t.related_pin}->{t.pin}" == args.arc]
    tables = [t for t in arc_tables if not args.edge or t.output_edge == args.edge]
    kit = Kit()
    header, _ = kit.header(corner, (args.cell,))
    if wired:
        from ovlet.dcalc import DelayError, coupled

        request = coupled.Request(args.cell, args.arc, corner, args.slew, args.layer, args.length, Path(models).parent,
                                  width=args.width, spacing=args.spacing, pin_cap=args.pin_cap,
                                  receiver=args.receiver, neighbours=tuple(args.neighbour or ()), mode=args.mode,
                                  other_loads=tuple(args.other_load or ()), spef=args.spef, cache=args.cache,
                                  run_root=args.run_root)
        try:
            for line in coupled.delay(request, tables, kit, header):
                print(line)
        except coupled.OptionError as error:
            raise CommandError(str(error), status=2) from None
        except DelayError as error:
            raise CommandError(str(error)) from None
        return 0
    derate = header.slew_derate
    print(f"{args.cell} {args.arc} at {corner}, input slew {args.slew} ns, load {args.load} pF")
    for table in tables:
        edge = table.output_edge
        lower = header.pct(f"slew_lower_threshold_pct_{edge}")
        upper = header.pct(f"slew_upper_threshold_pct_{edge}")
        middle = header.pct(f"output_threshold_pct_{edge}")
        delay = table.delay(args.slew, args.load, round(middle, 6))
        slew = table.slew(args.slew, args.load, round(lower, 6), round(upper, 6), derate)
        condition = f"  when {table.when}" if table.when else ""
        print(f"  {edge:4s}  delay {delay * 1e3:8.2f} ps  slew {slew * 1e3:8.2f} ps{condition}")
    return 0


def cmd_check(args, argv):
    from ovlet import pending

    if args.what == "pending":
        try:
            rows, problems = pending.check(args.path)
        except pending.PendingError as error:
            print(f"ovlet: {error}", file=sys.stderr)
            return 1
        for problem in problems:
            print(f"ovlet: {problem}", file=sys.stderr)
        print(f"{len(rows)} pending rows, {len(problems)} problems")
        return 1 if problems else 0
    if args.what == "unseen":
        return check_unseen(args, argv)
    if args.what == "constraints":
        return check_constraints(args, argv)
    if args.what == "cuts":
        return check_cuts(args, argv)
    return check_coupled_net(args, argv)


def _check_runner(args, run_root):
    """The kit and a runner of a check, with its cache and run folders from the options."""
    from ovlet.spice.cache import Cache
    from ovlet.spice.runner import Runner

    kit = Kit()
    return kit, Runner(kit, workers=args.jobs, cache=Cache(args.cache) if args.cache else None,
                       run_root=os.path.join(args.run_root or run_root, "run"))


def check_cuts(args, argv):
    """Candidate cuts of every output against the whole cell; fails where the cell table's cut is not the pick."""
    from ovlet.characterize.run import Characterizer
    from ovlet.dcalc import cutstudy

    root = Path(ovlet.__file__).resolve().parent.parent
    kit, runner = _check_runner(args, "build/cuts")
    started = time.time()
    try:
        characterizer = Characterizer(kit, "tt", runner)
        characterizer.setup(sorted({cell for cell, _ in cutstudy.CANDIDATES}))
        results, net = cutstudy.run_study(characterizer, runner, root)
    finally:
        runner.close()
    wall = time.time() - started
    problems = cutstudy.problems(cutstudy.chosen(results), CELLS)
    total = sum(len(result.rows) for result in results)
    run_text = (f"{' '.join(['ovlet', *argv])}, {runner.workers} workers, {runner.simulated} of {total} runs "
                f"simulated and the rest read from the cache, {wall:.0f} s wall, {time.strftime('%Y-%m-%d')}")
    lines = cutstudy.report_lines(results, net, run_text)
    print("\n".join(lines))
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("\n".join(lines) + "\n")
        print(f"wrote {args.report}")
    for problem in problems:
        print(f"ovlet: {problem}", file=sys.stderr)
    print(f"cut study: {len(problems)} problems")
    return 1 if problems else 0


def cmd_report(args, argv):
    import shlex

    from ovlet import report

    if not args.signoff and not args.unseen:
        raise CommandError("give sign-off's output folder with --signoff, an unseen-point CSV with --unseen, "
                           "or both", status=2)
    try:
        written = report.write(args.out, args.run, shlex.join(["ovlet", *argv]), signoff=args.signoff,
                               unseen=args.unseen or [])
    except report.ReportError as error:
        raise CommandError(str(error)) from None
    for path in written:
        print(f"wrote {path}")
    return 0


def check_unseen(args, argv):
    """ECSM and NLDM delay and slew against direct runs at points no characterisation simulated."""
    from fnmatch import fnmatchcase

    from ovlet import pending
    from ovlet.characterize import unseen
    from ovlet.characterize.run import Characterizer
    from ovlet.spice.cache import Cache
    from ovlet.spice.runner import Runner

    kinds = tuple(args.points.split(",")) if args.points else unseen.KINDS
    if set(kinds) - set(unseen.KINDS) or not kinds:
        raise CommandError(f"--points takes {','.join(unseen.KINDS)}", status=2)
    cells = args.cell or sorted(CELLS)
    check_cells(cells)
    for cell in cells:
        known = arc_names(cell)
        for name in args.arc or ():
            if name not in known:
                raise CommandError(f"{cell} has no arc {name}", status=2)
    try:
        keys = [row.key for row in pending.read(args.path)]
    except pending.PendingError as error:
        raise CommandError(str(error), status=2) from None

    def listed(*candidates):
        return any(fnmatchcase(candidate, key) for key in keys for candidate in candidates)

    root = Path(args.models_root) if args.models_root else Path(ovlet.__file__).resolve().parent.parent
    kit = Kit()
    started = time.time()
    runner = Runner(kit, workers=args.jobs, cache=Cache(args.cache) if args.cache else None,
                    run_root=os.path.join(args.run_root or "build/unseen", "run"))
    rows, problems = [], []
    runner.progress = Progress.to(sys.stderr, True)
    try:
        for corner in args.corner:
            characterizer = Characterizer(kit, corner, runner)
            for cell in cells:
                if not (root / "ecsm" / corner / f"{cell}.json").is_file():
                    if args.cell or not listed(f"ovlet:liberty:{cell}/{corner}/present",
                                               f"ovlet:liberty:{corner}/present"):
                        problems.append(f"{cell} at {corner} has no model in {root / 'ecsm'} and no pending row")
                    continue
                try:
                    found, absent = unseen.check_cell(characterizer, root, cell, args.arc, kinds)
                except unseen.UnseenError as error:
                    raise CommandError(str(error)) from None
                rows += found
                for name in absent:
                    if not listed(f"arcs:{cell}/{corner}/{name.split(' when ')[0]}"):
                        problems.append(f"{cell} at {corner} has no table for {name} and no pending row")
    finally:
        runner.close()
    wall = time.time() - started
    if not rows:
        for problem in problems + ["no unseen point was compared"]:
            print(f"ovlet: {problem}", file=sys.stderr)
        return 1

    print(f"{'corner':6s} {'cell':16s} {'arc':32s} {'points':>6s}  worst")
    for corner, cell, arc, points, top in unseen.summary(rows):
        print(f"{corner:6s} {cell:16s} {arc:32s} {points:6d}  {top.model} {top.quantity} {top.edge} "
              f"{top.error_ps:+.2f} ps ({top.error_pct:+.2f} %) at {top.slew_ns:g} ns, {top.load_pf:g} pF, "
              f"{top.share:.2f} of the bound")
    top = unseen.worst(rows)
    print(f"worst: {top.cell} {top.corner} {top.arc}{' when ' + top.when if top.when else ''} {top.model} "
          f"{top.quantity} {top.edge} {top.error_ps:+.2f} ps ({top.error_pct:+.2f} %) at {top.slew_ns:g} ns, "
          f"{top.load_pf:g} pF, {top.share:.3f} of the bound")
    missed = unseen.misses(rows)
    for row in missed:
        problems.append(f"{row.cell} {row.corner} {row.arc}{' when ' + row.when if row.when else ''} {row.model} "
                        f"{row.quantity} {row.edge} at {row.slew_ns:g} ns, {row.load_pf:g} pF: "
                        f"{row.error_ps:+.2f} ps ({row.error_pct:+.2f} %), outside 5 % or 2 ps")
    points = len({(r.corner, r.cell, r.arc, r.when, r.slew_ns, r.load_pf) for r in rows})
    print(f"{points} unseen points, {len(rows)} comparisons, {runner.simulated} direct runs simulated, "
          f"{wall:.0f} s")
    if args.csv:
        unseen.write_csv(args.csv, rows)
        print(f"wrote {args.csv}")
    for problem in problems:
        print(f"ovlet: {problem}", file=sys.stderr)
    print(f"unseen points: {len(missed)} outside the bound, {len(problems)} problems")
    return 1 if problems else 0


def check_constraints(args, argv):
    """Constraint and pulse-width tables of the written Liberty against searches off their index."""
    from ovlet.characterize import offgrid
    from ovlet.characterize.run import Characterizer
    from ovlet.characterize.unseen import UnseenError, write_csv

    cells = args.cell or sorted(CELLS)
    check_cells(cells)
    root = Path(args.models_root) if args.models_root else Path(ovlet.__file__).resolve().parent.parent
    started = time.time()
    kit, runner = _check_runner(args, "build/constraints")
    runner.progress = Progress.to(sys.stderr, True)
    rows = []
    try:
        for corner in args.corner:
            characterizer = Characterizer(kit, corner, runner)
            requests = []
            for cell in cells:
                wanted = [(item.name, edge, None) for item in spec(cell).constraints for edge in item.edges]
                try:
                    requests += offgrid.plan(characterizer, root, cell, wanted)
                except UnseenError as error:
                    raise CommandError(str(error)) from None
            rows += offgrid.run(requests)
    finally:
        runner.close()

    print(f"{'corner':6s} {'cell':16s} {'table':32s} {'edge':4s} {'kind':10s} {'point (ns)':18s} "
          f"{'table (ps)':>10s} {'search (ps)':>11s}  share")
    for row in rows:
        where = "/".join(f"{x:g}" for x in row.point)
        print(f"{row.corner:6s} {row.cell:16s} {row.table:32s} {row.edge:4s} {row.kind:10s} {where:18s} "
              f"{row.model_ps:10.1f} {row.direct_ps:11.1f}  {row.optimism:.2f}")
    top = offgrid.worst(rows)
    print(f"worst: {top.label}, table {top.model_ps:.1f} ps against {top.direct_ps:.1f} ps, "
          f"{top.optimism:.3f} of the bound")
    missed = [row for row in rows if row.missed]
    print(f"{len(rows)} points, {runner.simulated} probes simulated, {time.time() - started:.0f} s")
    if args.csv:
        write_csv(args.csv, rows, offgrid.CSV_COLUMNS)
        print(f"wrote {args.csv}")
    for row in missed:
        print(f"ovlet: {row.label}: the table gives {row.model_ps:.1f} ps and a search {row.direct_ps:.1f} ps, "
              f"optimistic by more than 5 % or 2 ps", file=sys.stderr)
    print(f"constraints off the index: {len(missed)} optimistic beyond the bound")
    return 1 if missed else 0


def check_coupled_net(args, argv):
    """The coupled-net comparison matrix against direct runs; fails on a missed bound."""
    from ovlet import pending
    from ovlet.characterize.run import Characterizer
    from ovlet.dcalc import compare, driven, opensta, stage

    classes = ["miller", "stage", "driven", "opensta"]
    kinds = args.kinds.split(",") if args.kinds else classes
    unknown = set(kinds) - set(classes)
    if unknown:
        raise CommandError(f"--kinds takes {', '.join(classes)}, not {', '.join(sorted(unknown))}", status=2)
    geometries = args.geometry.split(",") if args.geometry else None
    if geometries and set(geometries) - set(compare.GEOMETRIES):
        raise CommandError(f"--geometry takes {', '.join(compare.GEOMETRIES)}", status=2)
    try:
        rows = pending.read(args.path)
    except pending.PendingError as error:
        raise CommandError(str(error), status=2) from None
    root = Path(ovlet.__file__).resolve().parent.parent
    kit, runner = _check_runner(args, "build/coupled")
    started = time.time()
    try:
        characterizer = Characterizer(kit, "tt", runner)
        characterizer.setup(sorted({cell for cell, _ in compare.VICTIMS} | set(driven.INPUTS)))
        outcomes, nets = compare.run(compare.matrix([k for k in kinds if k in ("miller", "stage")], geometries),
                                     root, runner, characterizer)
        if "driven" in kinds:
            outcomes += compare.run_driven_cases(root, runner, characterizer)
        sta_outcomes = []
        if "opensta" in kinds:
            chosen = [g for g in geometries or compare.MATRIX_GEOMETRIES if g in compare.MATRIX_GEOMETRIES]
            nets = {**compare.nets(root, [g for g in chosen if g not in nets]), **nets}
            try:
                sta_outcomes = opensta.run(opensta.matrix(chosen), root, runner, characterizer, nets,
                                           Path(args.run_root or "build/coupled") / "opensta")
            except opensta.StaError as error:
                raise CommandError(f"OpenSTA comparison: {error}") from None
        other_output = None
        if args.report and "miller" in kinds and "coupling" in nets:
            other_output = compare.other_output_runs(root, runner, characterizer, nets["coupling"])
    finally:
        runner.close()
    wall = time.time() - started
    for line in compare.summary_lines(outcomes) + opensta.summary_lines(sta_outcomes):
        print(line)
    complete = {"miller", "stage", "driven"} <= set(kinds) and geometries is None
    problems = compare.verdict(outcomes, {row.key for row in rows}, complete) + opensta.verdict(sta_outcomes)
    for kind in [k for k in kinds if k != "opensta"]:
        found = compare.class_worst(outcomes, kind)
        worst = "  ".join(f"worst {name} {100 * found[name][0]:+.2f} % ({found[name][1]})"
                          for name in ("delay", "slew") if name in found)
        print(f"{kind}: {found['cases']} cases, {found['answered']} answered, {found['refused']} refused  {worst}")
    if sta_outcomes:
        worst = "  ".join(f"worst {quantity} {100 * found[0]:+.2f} % to {reference} ({found[1]})"
                          for quantity in ("delay", "slew") for reference in ("ovlet", "direct")
                          for found in [opensta.worst(sta_outcomes, quantity, reference)])
        print(f"opensta: {len(sta_outcomes)} cases, {sum(o.passed for o in sta_outcomes)} met  {worst}")
    print(f"{runner.simulated} direct and stage runs simulated, {len(outcomes) + len(sta_outcomes)} cases, "
          f"{wall:.0f} s")
    if args.report:
        run_text = (f"{' '.join(['ovlet', *argv])}, {runner.workers} workers, {runner.simulated} direct and stage "
                    f"runs simulated, {wall:.0f} s wall, {time.strftime('%Y-%m-%d')}")
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        text = compare.report_text(outcomes, nets, run_text, other_output, stage.cut_rows(kit),
                                   stage.recording_rows(root, compare.CORNER, outcomes))
        if sta_outcomes:
            text += "\n" + "\n".join(opensta.report_lines(sta_outcomes, f"the same run ({run_text})"))
        Path(args.report).write_text(text + "\n")
        print(f"wrote {args.report}")
    for problem in problems:
        print(f"ovlet: {problem}", file=sys.stderr)
    print(f"coupled-net comparison: {len(problems)} problems")
    return 1 if problems else 0


def _cap_section(args):
    from ovlet.wire.files import read_structure
    from ovlet.wire.section import offset_lines, stack_lines
    from ovlet.wire.stack import kit_stack, read_itf

    if args.file:
        if args.layer or args.upper:
            raise CommandError("give a cross-section either with --file or with --layer, not both", status=2)
        structure = read_structure(args.file)
        kind = "cross-section" if hasattr(structure, "lines") else "crossover"
        return structure, f"{kind} of {args.file}"
    if not args.layer:
        raise CommandError("give --layer (with --width, --spacing, --neighbours or --upper) or --file", status=2)
    stack = read_itf(args.stack) if args.stack else kit_stack()
    if args.upper:
        if args.offset is None:
            raise CommandError("--upper needs --offset, the distance from the lower line's right edge "
                               "to the upper's left (negative overlaps)", status=2)
        section = offset_lines(stack, args.layer, args.upper, args.offset, args.width, args.width_upper)
        line = section.lines
        return section, (f"{line[0].name} on {args.layer} ({line[0].width:g} um) and {line[1].name} on "
                         f"{args.upper} ({line[1].width:g} um), offset {args.offset:g} um")
    if args.neighbours < 0:
        raise CommandError("--neighbours counts lines on each side and can't be negative", status=2)
    names = ["line"] if args.neighbours == 0 else None
    section = stack_lines(stack, args.layer, args.width, args.spacing, args.neighbours, names)
    line = section.lines[args.neighbours]
    spacing = "" if args.neighbours == 0 else (
        f", spacing {section.lines[args.neighbours + 1].x - line.right:.4g} um, "
        f"{args.neighbours} neighbour{'s' if args.neighbours > 1 else ''} each side")
    return section, f"line on {args.layer}, width {line.width:g} um{spacing}"


def cmd_cap(args, argv):
    from ovlet.wire import WireError
    from ovlet.wire.extract import extract
    from ovlet.wire.report import extraction_text, write_wire_report

    try:
        if args.report:
            write_wire_report(args.report, "ovlet " + " ".join(argv))
            print(f"wrote {args.report}")
            return 0
        if args.crossover_report:
            from ovlet.wire.cross_report import write_crossover_report

            write_crossover_report(args.crossover_report, "ovlet " + " ".join(argv), args.record)
            print(f"wrote {args.crossover_report}" + (f" and {args.record}" if args.record else ""))
            return 0
        section, title = _cap_section(args)
        if args.length is not None and not args.length > 0:
            raise CommandError(f"--length {args.length:g} must be positive", status=2)
        if args.margin is not None:
            section = section.with_margin(args.margin)
        if not hasattr(section, "lines"):
            return _cap_crossover(section, title, args)
        if args.level is not None:
            raise CommandError("--level belongs to a crossover", status=2)
        extraction = extract(section)
    except WireError as error:
        raise CommandError(str(error)) from None
    print(title)
    for line in extraction_text(extraction, section, args.length):
        print(line)
    return 0


def _cap_crossover(crossover, title, args):
    from ovlet.wire.cross import extract_crossover, line_per_length, solve_crossover
    from ovlet.wire.extract import Extraction
    from ovlet.wire.report import crossover_text

    if args.level is not None:
        if args.level < 0:
            raise CommandError(f"--level {args.level} can't be negative", status=2)
        if crossover.margin is None and crossover.box is None:
            crossover = crossover.with_margin(crossover.default_margin())
        extraction = Extraction(solve_crossover(crossover, args.level))
    else:
        extraction = extract_crossover(crossover)
    per_length = line_per_length(crossover)
    print(title)
    for line in crossover_text(extraction, per_length, args.length):
        print(line)
    return 0


def cmd_default(args, argv):
    """Characterise the default arc, write its Liberty and print one point."""
    args.cell = [DEFAULT_CELL]
    args.arc = [DEFAULT_ARC]
    code = cmd_characterize(args, argv)
    if code:
        return code
    args.cell = DEFAULT_CELL
    args.arc = DEFAULT_ARC
    args.models = Path(args.out) / "ecsm"
    args.slew = DEFAULT_SLEW_NS
    args.load = DEFAULT_LOAD_PF
    return cmd_delay(args, argv)


def cmd_record(args, argv):
    """Stage recordings of whole cells, written under ecsm/<corner>/ or compared with the committed ones."""
    from ovlet.characterize.run import Characterizer
    from ovlet.dcalc import DelayError, stage
    from ovlet.dcalc.recording import RecordingError, read, write
    from ovlet.spice.cache import Cache
    from ovlet.spice.runner import Runner

    cells = args.cell or list(CELLS)
    check_cells(cells)
    root = Path(args.models_root) if args.models_root else Path(ovlet.__file__).resolve().parent.parent
    out = Path(args.out) if args.out else root
    kit = Kit()
    runner = Runner(kit, workers=args.jobs, cache=Cache(args.cache) if args.cache else None,
                    run_root=os.path.join(args.run_root, "run"))
    problems, costs, spreads, indices = [], [], [], []
    started_run = time.time()
    try:
        for corner in args.corner:
            characterizer = Characterizer(kit, corner, runner)
            characterizer.setup(cells)
            for cell in cells:
                started, before = time.time(), runner.simulated
                generator = " ".join(["ovlet", *argv])
                try:
                    found = stage.record_cell(characterizer, runner, root, cell, args.arc, generator)
                except DelayError as error:
                    raise CommandError(f"{cell} at {corner}: {error}") from None
                costs.append((corner, cell, len(found.arcs), runner.simulated - before, time.time() - started))
                committed = stage.recordings_path(root, corner, cell)
                if args.compare:
                    try:
                        gap, where = stage.difference(found, read(committed))
                    except RecordingError as error:
                        raise CommandError(f"{cell} at {corner}: {error}") from None
                    problem = stage.rebuild_problem(gap, where)
                    print(f"{cell} {corner}: rebuilt recordings differ from {committed} by at most "
                          f"{gap * 1e3:.3f} mV/V ({where}), {'outside' if problem else 'within'} "
                          f"{stage.REBUILD_LIMIT * 1e3:g} mV/V")
                    if problem:
                        problems.append(f"{cell} {corner}: {problem}")
                    continue
                path = stage.recordings_path(out, corner, cell)
                path.parent.mkdir(parents=True, exist_ok=True)
                if args.arc and path.exists():
                    # a run of some arcs replaces those arcs in the file and keeps the others
                    try:
                        found = stage.merged(read(path), found)
                    except RecordingError as error:
                        raise CommandError(f"{path}: {error}") from None
                write(path, found)
                indices += [(corner, cell, arc) for arc in found.arcs if arc.other_loads]
                print(f"wrote {path}: {len(found.arcs)} arc edges, {costs[-1][3]} runs simulated")
                if args.spread:
                    spreads += stage.spread_rows(characterizer, runner, root, cell)
    finally:
        runner.close()
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        run_text = (f", {runner.simulated} runs simulated and {time.time() - started_run:.0f} s wall, "
                    f"on {time.strftime('%Y-%m-%d')}")
        Path(args.report).write_text("\n".join(stage.record_report(costs, spreads, " ".join(["ovlet", *argv]),
                                                                      runner.workers, run_text, indices)) + "\n")
        print(f"wrote {args.report}")
    for problem in problems:
        print(f"ovlet: {problem}", file=sys.stderr)
    return 1 if problems else 0


def cmd_playback(args, argv):
    """ECSM waveforms played back into two receivers against direct runs of the cell into the same net."""
    from ovlet.characterize import playback
    from ovlet.characterize.run import Characterizer
    from ovlet.spice.cache import Cache
    from ovlet.spice.runner import Runner

    cells = args.cell or sorted(CELLS)
    check_cells(cells)
    for cell in cells:
        known = {name for arc in spec(cell).arcs for name in (arc.name, arc.name.split(" when ")[0])}
        for name in args.arc or ():
            if name not in known:
                raise CommandError(f"{cell} has no delay arc {name}", status=2)
    root = Path(args.models_root) if args.models_root else Path(ovlet.__file__).resolve().parent.parent

    # every model is read before the first run, so a missing one fails at once
    for corner in args.corner:
        for cell in cells:
            try:
                playback.read_model(root, cell, corner)
            except playback.PlaybackError as error:
                raise CommandError(str(error)) from None

    kit = Kit()
    started = time.time()
    runner = Runner(kit, workers=args.jobs, cache=Cache(args.cache) if args.cache else None,
                    run_root=os.path.join(args.run_root, "run"))
    runner.progress = Progress.to(sys.stderr, True)
    rows = []
    measured = {}
    try:
        for corner in args.corner:
            characterizer = Characterizer(kit, corner, runner)
            characterizer.setup(cells)
            try:
                receivers = measured[corner] = playback.receiver_capacitance(characterizer)
                print(f"{corner}: receivers {receivers['rise'] * 1e3:.3f} fF rising, "
                      f"{receivers['fall'] * 1e3:.3f} fF falling")
                for cell in cells:
                    rows += playback.check_cell(characterizer, root, cell, args.arc, receivers=receivers)
            except playback.PlaybackError as error:
                raise CommandError(str(error)) from None
    finally:
        runner.close()
    wall = time.time() - started

    print(f"{'corner':6s} {'cell':16s} {'arc':32s} {'edge':4s} {'points':>6s}  worst")
    for corner, cell, arc, edge, points, top in playback.summary(rows):
        print(f"{corner:6s} {cell:16s} {arc:32s} {edge:4s} {points:6d}  {top.quantity} {top.error_ps:+.2f} ps "
              f"({top.error_pct:+.2f} %) at {top.kind} {top.slew_ns:g} ns, {top.load_pf:g} pF, "
              f"{top.share:.2f} of the bound")
    if args.csv:
        playback.write_csv(args.csv, rows)
        print(f"wrote {args.csv}")
    missed = playback.misses(rows)
    for row in missed:
        condition = f" when {row.when}" if row.when else ""
        print(f"ovlet: {row.cell} {row.corner} {row.arc}{condition} {row.edge} {row.kind} at {row.slew_ns:g} ns, "
              f"{row.load_pf:g} pF: {row.quantity} {row.error_ps:+.2f} ps ({row.error_pct:+.2f} %), "
              f"outside 5 % or 2 ps", file=sys.stderr)
    points = len({(r.corner, r.cell, r.arc, r.when, r.edge, r.slew_ns, r.load_pf) for r in rows})
    print(f"playback: {points} points, {len(rows)} comparisons, {len(missed)} outside the bound, "
          f"{runner.simulated} runs simulated, {wall:.0f} s")
    if args.report:
        run_text = (f"`{' '.join(['ovlet', *argv])}`, {runner.workers} workers, {runner.simulated} runs simulated, "
                    f"{wall:.0f} s wall, {time.strftime('%Y-%m-%d')}")
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("\n".join(playback.report_lines(rows, measured, run_text)) + "\n")
        print(f"wrote {args.report}")
    return 1 if missed else 0


def build_parser():
    parser = argparse.ArgumentParser(prog="ovlet")
    parser.set_defaults(handler=cmd_default, corner=["tt"], out=os.environ.get("OVLET_OUT", "build/demo"),
                        jobs=None, cache=None, report=None, index_from=None, update=None, models=None,
                        edge=None, layer=None, length=None, width=None, spacing=None, receiver=None,
                        pin_cap=None, neighbour=None, mode=None)
    parser.add_argument("--quiet", action="store_true", help="show no progress")
    commands = parser.add_subparsers(dest="command")

    def common(sub, many_cells=True):
        sub.add_argument("--corner", action="append", help=f"one of {' '.join(CORNERS)} (default: tt)")
        if many_cells:
            sub.add_argument("--cell", action="append", help="cell name, repeatable")

    def models(sub):
        sub.add_argument("--models", help="folder that holds <corner>/<cell>.json "
                         "(default: the committed ecsm/ beside the package)")

    sub = commands.add_parser("characterize", help="simulate cells and write ECSM and Liberty")
    common(sub)
    sub.add_argument("--out", default=".", help="folder that receives ecsm/ and lib/")
    sub.add_argument("--arc", action="append", help="arc such as CLK->Q, repeatable")
    sub.add_argument("--quiet", action="store_true", help="show no progress on standard error")
    sub.add_argument("--jobs", type=int, help="worker processes (default: one a core)")
    sub.add_argument("--cache", help="result cache folder (default: $OVLET_CACHE or build/cache)")
    sub.add_argument("--report", help="Markdown report of the run")
    sub.add_argument("--index-from", help="take each table's index from ecsm/ under this folder "
                     "and add no points")
    sub.add_argument("--update", action="append", help="make only this part again, such as energy:D, write it "
                     "into the model in ecsm/ under --out and keep the rest of the file; repeatable")
    sub.set_defaults(handler=cmd_characterize)

    sub = commands.add_parser("liberty", help="write Liberty from committed ECSM files")
    common(sub)
    models(sub)
    sub.add_argument("--out", default=".", help="folder that receives lib/")
    sub.add_argument("--arc", action="append", help="keep only these arcs and constraints, repeatable")
    sub.add_argument("--lib-dir", help="folder that receives <corner>/<cell>.lib (default: lib/ under --out)")
    sub.set_defaults(handler=cmd_liberty)

    sub = commands.add_parser("check", help="own checks")
    sub.add_argument("what", choices=["pending", "coupled-net", "unseen", "constraints", "cuts"])
    sub.add_argument("path", help="the pending list, signoff/pending")
    sub.add_argument("--kinds", help="coupled-net: classes to run, of miller,stage,driven,opensta (default: all)")
    sub.add_argument("--geometry", help="coupled-net: geometries to run, of coupling,ground,metal3 (default: all)")
    sub.add_argument("--report", help="coupled-net: write the Markdown report here")
    sub.add_argument("--jobs", type=int, help="coupled-net, unseen, constraints: worker processes "
                     "(default: one a core)")
    sub.add_argument("--cache", help="coupled-net, unseen, constraints: result cache folder "
                     "(default: $OVLET_CACHE or build/cache)")
    sub.add_argument("--run-root", help="coupled-net, unseen, constraints: folder of the run folders "
                     "(default: build/coupled, build/unseen or build/constraints)")
    sub.add_argument("--corner", action="append", help=f"unseen, constraints: one of {' '.join(CORNERS)} "
                     "(default: tt)")
    sub.add_argument("--cell", action="append", help="unseen, constraints: cell name, repeatable "
                     "(default: all six)")
    sub.add_argument("--arc", action="append", help="unseen: arc such as CLK->Q, repeatable (default: every arc "
                     "of the model)")
    sub.add_argument("--points", help="unseen: kinds of point, of centre,last,list (default: all)")
    sub.add_argument("--models-root", help="unseen, constraints: folder that holds ecsm/ and lib/ (default: the "
                     "committed files beside the package)")
    sub.add_argument("--csv", help="unseen, constraints: write every comparison to this CSV file")
    sub.set_defaults(handler=cmd_check)

    sub = commands.add_parser("cap", help="capacitance per length of a wire cross-section")
    sub.add_argument("--layer", help="metal of the line, such as Metal2")
    sub.add_argument("--width", type=float, help="line width in um (default: the layer's minimum)")
    sub.add_argument("--spacing", type=float, help="spacing to the neighbours in um (default: the minimum)")
    sub.add_argument("--neighbours", type=int, default=1, help="lines on each side (default: 1)")
    sub.add_argument("--upper", help="layer of a second line above, for an offset pair")
    sub.add_argument("--offset", type=float, help="lower line's right edge to the upper's left in um")
    sub.add_argument("--width-upper", type=float, help="width of the upper line in um")
    sub.add_argument("--stack", help="ITF file (default: the kit's sg13g2_typ.itf)")
    sub.add_argument("--file", help="TOML file with [[line]] tables")
    sub.add_argument("--length", type=float, help="also print totals over this length in um, "
                     "in fF, with the resistance of lines on the stack")
    sub.add_argument("--margin", type=float, help="distance to the natural sides and top in um "
                     "(default: doubled until no value moves by more than 0.5 %%)")
    sub.add_argument("--report", help="write the Markdown report of the reference structures and "
                     "routing layers here, and nothing else")
    sub.add_argument("--crossover-report", help="run the crossover convergence study and write its Markdown "
                     "report here, and nothing else")
    sub.add_argument("--record", help="with --crossover-report, also write the converged values as JSON here")
    sub.add_argument("--level", type=int, help="solve this mesh level only, with no convergence check")
    sub.set_defaults(handler=cmd_cap)

    sub = commands.add_parser("delay", help="delay and slew of an arc from its ECSM table")
    common(sub, many_cells=False)
    models(sub)
    sub.add_argument("--cell", required=True)
    sub.add_argument("--arc", required=True, help="such as CLK->Q")
    sub.add_argument("--slew", type=float, required=True, help="input slew in ns")
    sub.add_argument("--load", type=float, help="lumped load in pF, when no wire is given")
    sub.add_argument("--edge", choices=["rise", "fall"], help="output edge (default: both)")
    sub.add_argument("--layer", help="metal of the victim wire, such as Metal2")
    sub.add_argument("--length", type=float, help="wire length in um")
    sub.add_argument("--width", type=float, help="wire width in um (default: the layer's minimum)")
    sub.add_argument("--spacing", type=float, help="spacing to the left and right neighbours in um "
                     "(default: the layer's minimum)")
    sub.add_argument("--receiver", help="receiving pin as CELL/PIN, its capacitance read from lib/")
    sub.add_argument("--pin-cap", type=float, help="receiving pin capacitance in pF")
    sub.add_argument("--neighbour", action="append", help="left or right as NAME=quiet|same|opposite, a ramp as "
                     "NAME=rise|fall,ARRIVAL,SLEW in ns, or the left line driven by a second cell as "
                     "left=CELL:ARC,same|opposite,OFFSET[,SLEW] in ns (default: quiet), repeatable")
    sub.add_argument("--spef", help="write the victim net as SPEF in fF to this file (needs --receiver)")
    sub.add_argument("--mode", choices=["miller", "stage"], help="default: stage when a neighbour is a ramp "
                     "or a second cell, else miller")
    sub.add_argument("--other-load", action="append", help="stage mode: load in pF on the cell's other outputs, "
                     "as PF or PIN=PF, and on a second cell's as left.PIN=PF, repeatable (default: the net's quiet "
                     "total, the tables' convention)")
    sub.add_argument("--cache", help="stage mode: result cache folder (default: $OVLET_CACHE or build/cache)")
    sub.add_argument("--run-root", default="build/delay", help="stage mode: folder of the run folders "
                     "(default: build/delay)")
    sub.set_defaults(handler=cmd_delay)

    sub = commands.add_parser("report", help="histograms of the table errors against the kit, sign-off "
                              "and direct runs")
    sub.add_argument("--signoff", help="sign-off's output folder, such as build/signoff/ovlet")
    sub.add_argument("--unseen", action="append", help="CSV written by ovlet check unseen, repeatable")
    sub.add_argument("--out", default="reports/errors.md", help="Markdown report; a PNG a corner is "
                     "placed beside it (default: reports/errors.md)")
    sub.add_argument("--run", required=True, help="the run or runs that made the inputs, written into "
                     "the report")
    sub.set_defaults(handler=cmd_report)

    def arcs_at_corners(sub):
        sub.add_argument("--cell", action="append", help="cell name, repeatable (default: all six)")
        sub.add_argument("--arc", action="append", help="delay arc such as CLK->Q, repeatable (default: every "
                         "delay arc of the cell)")
        sub.add_argument("--corner", action="append", help=f"one of {' '.join(CORNERS)} (default: tt)")
        sub.add_argument("--models-root", help="folder that holds ecsm/, as the project's root does (default: the "
                         "committed files beside the package)")

    sub = commands.add_parser("record", help="stage-mode recordings of the cut nodes of whole cells")
    arcs_at_corners(sub)
    sub.add_argument("--out", help="folder that receives ecsm/<corner>/<cell>.stage.json (default: the models "
                     "root)")
    sub.add_argument("--compare", action="store_true", help="rebuild and compare with the committed recordings "
                     "instead of writing")
    sub.add_argument("--spread", action="store_true", help="also run each output's cut over the victim's own "
                     "load, for the report")
    sub.add_argument("--report", help="write the Markdown table of runs, time and spread here")
    sub.add_argument("--jobs", type=int, help="worker processes (default: one a core)")
    sub.add_argument("--cache", help="result cache folder (default: $OVLET_CACHE or build/cache)")
    sub.add_argument("--run-root", default="build/record", help="folder of the run folders "
                     "(default: build/record)")
    sub.set_defaults(handler=cmd_record)

    sub = commands.add_parser("playback", help="ECSM waveforms played back into receivers against direct runs")
    arcs_at_corners(sub)
    sub.add_argument("--jobs", type=int, help="worker processes (default: one a core)")
    sub.add_argument("--cache", help="result cache folder (default: $OVLET_CACHE or build/cache)")
    sub.add_argument("--run-root", default="build/playback", help="folder of the run folders "
                     "(default: build/playback)")
    sub.add_argument("--csv", help="write every comparison to this CSV file")
    sub.add_argument("--report", help="write the Markdown section of the run, worst error per arc and edge")
    sub.set_defaults(handler=cmd_playback)
    return parser


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    args = build_parser().parse_args(argv)
    if not args.corner:
        args.corner = ["tt"]
    try:
        check_corners(args.corner)
        return args.handler(args, argv)
    except CommandError as error:
        print(f"ovlet: {error}", file=sys.stderr)
        return error.status
    except KitError as error:
        print(f"ovlet: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # imported on failure only, because the simulation modules take seconds to load
        from ovlet.characterize.run import TableError
        from ovlet.spice.runner import SimulationError

        if not isinstance(error, (SimulationError, TableError, GridError, KeyError)):
            raise
        print(f"ovlet: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
