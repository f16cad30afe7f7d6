import math
import os
from dataclasses import dataclass
from pathlib import Path

from ovlet.characterize.cells import CELLS, spec
from ovlet.dcalc import DelayError
from ovlet.dcalc.calculator import Thresholds, miller
from ovlet.dcalc.net import Wire, receiver_capacitance, wire_net
from ovlet.dcalc.neighbour import parse


class OptionError(DelayError):
    """Options of a coupled-net delay that are wrong or do not fit together, told in one line."""


@dataclass(frozen=True)
class Request:
    """A coupled-net delay as ovlet delay asks for it.

    neighbours and other_loads hold the texts of --neighbour and
    --other-load, and root the folder that holds ecsm/ and lib/.
    """

    cell: str
    arc: str
    corner: str
    slew: float
    layer: str
    length: float
    root: Path
    width: float | None = None
    spacing: float | None = None
    pin_cap: float | None = None
    receiver: str | None = None
    neighbours: tuple = ()
    mode: str | None = None
    other_loads: tuple = ()
    spef: str | None = None
    cache: str | None = None
    run_root: str = "build/delay"


def _receiver(request):
    """Receiving pin capacitance in pF, given or read from Ovlet's Liberty of the receiving cell."""
    if request.pin_cap is not None and request.receiver:
        raise OptionError("give the receiving pin either with --pin-cap or with --receiver")
    if request.pin_cap is not None:
        if not request.pin_cap >= 0:
            raise OptionError(f"--pin-cap {request.pin_cap:g} pF can't be negative")
        return request.pin_cap, f"{request.pin_cap * 1e3:.3f} fF as given"
    if not request.receiver:
        raise OptionError("give the receiving pin with --receiver CELL/PIN or --pin-cap in pF")
    cell, _, pin = request.receiver.partition("/")
    if not pin:
        raise OptionError(f"--receiver {request.receiver!r} must read CELL/PIN")
    lib = Path(request.root) / "lib" / request.corner / f"{cell}.lib"
    return receiver_capacitance(lib, cell, pin), f"{request.receiver} from lib/{request.corner}/{cell}.lib"


def _cell_neighbour(text, wire, pin, slew):
    """NAME=CELL:ARC,same|opposite,OFFSET[,SLEW] as a second cell driving that line."""
    from ovlet.dcalc.stage import neighbour_line

    name, _, rest = text.partition("=")
    cell, _, rest = rest.partition(":")
    parts = [part.strip() for part in rest.split(",")]
    if name.strip() != "left" or len(parts) not in (3, 4) or parts[1] not in ("same", "opposite"):
        raise DelayError(f"neighbour {text!r}: a second cell is written left=CELL:ARC,same|opposite,OFFSET[,SLEW] "
                         f"in ns, and drives the left line")
    if cell not in CELLS:
        raise DelayError(f"Ovlet does not characterise {cell}; its cells are {' '.join(CELLS)}")
    arc = next((a for a in spec(cell).arcs if a.name == parts[0]), None)
    if arc is None:
        raise DelayError(f"neighbour {text!r}: {cell} has no arc {parts[0]}")
    try:
        offset = float(parts[2])
        own_slew = float(parts[3]) if len(parts) == 4 else slew
    except ValueError:
        raise DelayError(f"neighbour {text!r}: offset and slew must be numbers in ns") from None
    if not (math.isfinite(offset) and math.isfinite(own_slew) and own_slew > 0):
        raise DelayError(f"neighbour {text!r}: the offset must be finite and the slew positive")
    return {"name": "left", "cell": cell, "arc": arc, "activity": parts[1], "offset": offset, "slew": own_slew,
            "net": neighbour_line(wire, pin), "text": text}


def delay(request, tables, kit, header):
    """The coupled-net delay of an arc's tables into a wire, as the lines of its report.

    Each line is given as soon as it is known, so the lines before a
    refusal still reach the user. An OptionError is a usage error, any other
    DelayError a delay that cannot be given.
    """
    try:
        wire = Wire(request.layer, request.length, request.width, request.spacing)
        pin, pin_text = _receiver(request)
        couplings = {"left": 0.0, "right": 0.0}
        texts = request.neighbours
        cells = [text for text in texts if ":" in text.partition("=")[2]]
        neighbours = [parse(text, couplings) for text in texts if text not in cells]
        if len(cells) > 1:
            raise OptionError("one neighbour may be driven by a second cell")
        names = [n.name for n in neighbours] + [text.partition("=")[0].strip() for text in cells]
        if len(set(names)) < len(names):
            raise OptionError("each neighbour may be given once")
        moving = any(n.is_ramp for n in neighbours) or bool(cells)
        mode = request.mode or ("stage" if moving else "miller")
        if mode == "miller" and moving:
            raise OptionError("the Miller mode takes quiet, same or opposite neighbours; "
                              "ramps and second cells need --mode stage")
        if request.other_loads and mode == "miller":
            raise OptionError("--other-load belongs to the stage mode; the Miller mode reads the tables, whose "
                              "other outputs carry the same load")
        if request.spef and not request.receiver:
            raise OptionError("--spef needs the receiving pin as --receiver CELL/PIN, which the SPEF names")
    except DelayError as error:
        raise OptionError(str(error)) from None
    try:
        net = wire_net(wire, pin)
        second = _cell_neighbour(cells[0], wire, pin, request.slew) if cells else None
        loads = _other_loads(request, second) if mode == "stage" else {}
    except DelayError as error:
        raise OptionError(str(error)) from None
    neighbours = [type(n)(n.name, net.couplings[n.name], n.activity, n.edge, n.arrival, n.slew) for n in neighbours]
    thresholds = {edge: Thresholds.from_header(header, edge) for edge in ("rise", "fall")}

    yield f"{request.cell} {request.arc} at {request.corner}, input slew {request.slew:g} ns, {mode} mode"
    yield f"net: {net.title}, receiving pin {pin_text}"
    couplings = "  ".join(f"coupling {name} {value * 1e3:.3f} fF" for name, value in net.couplings.items())
    yield (f"  ground {net.ground * 1e3:.3f} fF  pin {net.pin * 1e3:.3f} fF  {couplings}  "
           f"total {net.total * 1e3:.3f} fF  resistance {net.resistance:.2f} ohm")
    shown = [n.label() for n in neighbours] + ([second["text"]] if second else [])
    yield "  neighbours: " + ", ".join(shown) if shown else "  neighbours: quiet"
    if mode == "miller":
        results = [miller(table, request.slew, net, neighbours, thresholds[table.output_edge]) for table in tables]
    else:
        results = yield from _stage_delay(request, kit, tables, net, neighbours, second, loads)
    yield (f"  {'edge':4s}  {'delay ps':>9s}  {'slew ps':>8s}  {'C_eff fF':>8s}  "
           + "  ".join(f"{'k ' + name:>7s}" for name in net.couplings) + f"  {'R C_eff ps':>10s}")
    for item in results:
        if mode == "miller":
            factors = "  ".join(f"{item.factors[name]:7.2f}" for name in net.couplings)
            load = f"{net.miller_load(item.factors) * 1e3:8.3f}"
        else:
            factors = "  ".join(f"{'-':>7s}" for _ in net.couplings)
            load = f"{'-':>8s}"
        flag = "  over 1 % of the delay" if item.flagged else ""
        yield (f"  {item.edge:4s}  {item.delay * 1e3:9.2f}  {item.slew * 1e3:8.2f}  {load}  {factors}  "
               f"{item.rc * 1e3:10.3f}{flag}")
    yield "  crossings after the input's 50 % crossing, ps:"
    yield f"  {'fraction':>7s} " + " ".join(f"{fraction:7g}" for fraction in results[0].fractions)
    for item in results:
        yield f"  {item.edge:>7s} " + " ".join(f"{t * 1e3:7.2f}" for t in item.times)
    if second:
        yield (f"  crossings of the {second['name']} line, driven by {second['cell']}, "
               f"after the victim's input's 50 % crossing, ps:")
        for item in results:
            own = item.edge if second["activity"] == "same" else {"rise": "fall", "fall": "rise"}[item.edge]
            yield f"  {own:>7s} " + item.notes[0]
    if mode == "stage":
        yield "  the stage mode reads no C_eff; R C_eff uses the net's quiet total"
    if any(item.flagged for item in results):
        yield "  note: R_wire C_eff exceeds 1 % of the cell delay, and the wire is treated as lumped"
    if request.spef:
        yield _write_spef(request, net, neighbours, mode, pin_text)


def _stage_arc(request):
    arc = next((a for a in spec(request.cell).arcs if a.name == request.arc), None)
    if arc is None:
        raise OptionError(f"the stage mode takes an unconditional arc, and {request.cell} {request.arc} has "
                          f"conditions")
    return arc


def _other_loads(request, second):
    from ovlet.dcalc import stage

    arc = _stage_arc(request)
    return stage.parse_other_loads(request.other_loads, request.cell, arc.output, second and second["name"],
                                   second and second["cell"], second and second["arc"].output)


def _stage_delay(request, kit, tables, net, neighbours, second, loads):
    """Both edges (or the one asked) in the stage mode, one reduced-deck run an edge; yields its lines."""
    # the simulation modules take a second to load, so the Miller mode goes without them
    from ovlet.characterize.run import Characterizer
    from ovlet.dcalc import stage
    from ovlet.spice.cache import Cache
    from ovlet.spice.runner import Runner

    arc = _stage_arc(request)
    others = [o for o in spec(request.cell).outputs if o != arc.output]
    if len({loads.get((None, o), net.total) for o in others}) > 1:
        raise OptionError(f"the stage mode takes one load for {', '.join(others)}")
    other_load = loads.get((None, others[0]), net.total) if others else None
    for other in others:
        given = (None, other) in loads
        text = "as given" if given else "the tables' convention, the net's quiet total"
        yield f"  other output {other}: {other_load * 1e3:.3f} fF ({text})"
    packed = None
    if second:
        line = second["net"]
        second_others = [o for o in spec(second["cell"]).outputs if o != second["arc"].output]
        second_load = loads.get((second["name"], second_others[0]), line.total) if second_others else None
        for other in second_others:
            given = (second["name"], other) in loads
            text = "as given" if given else "the tables' convention, its net's quiet total"
            yield f"  other output {second['name']}.{other}: {second_load * 1e3:.3f} fF ({text})"
        edge = "rise" if second["activity"] == "same" else "fall"
        packed = (second["name"], second["cell"], second["arc"], edge, second["offset"], second["slew"], line,
                  second_load)
    edges = [table.output_edge for table in tables if not table.when]
    runner = Runner(kit, workers=min(2, len(edges)), cache=Cache(request.cache) if request.cache else None,
                    run_root=os.path.join(request.run_root, "run"))
    try:
        characterizer = Characterizer(kit, request.corner, runner)
        characterizer.setup(sorted({request.cell} | ({second["cell"]} if second else set())))
        return stage.delay(characterizer, runner, request.root, request.cell, arc, edges, request.slew, net,
                           neighbours, other_load, packed)
    finally:
        runner.close()


def _write_spef(request, net, neighbours, mode, pin_text):
    """The victim net as SPEF in fF, a neighbour with a Miller factor other than 1 decoupled; gives its line."""
    from ovlet.dcalc import spef
    from ovlet.dcalc.neighbour import MILLER

    # a ramp's factor is no constant, so it keeps its coupling entry
    factors = {n.name: MILLER[n.activity] for n in neighbours if not n.is_ramp}
    output = request.arc.split("->")[1]
    cell, _, pin = request.receiver.partition("/")
    comments = [f"{request.cell} {request.arc}, {mode} mode, {net.title}",
                "neighbours: " + (", ".join(n.label() for n in neighbours) or "quiet"),
                f"lumped: the wire's {net.resistance:.2f} ohm is not written, and the 0 ohm resistor joins the "
                f"receiving pin"]
    try:
        spef.write(request.spef, net, factors, spef.Pin(spef.DRIVER, request.cell, output),
                   spef.Pin(spef.RECEIVER, cell, pin), spef.design_name(request.cell, output), comments=comments)
    except (DelayError, OSError) as error:
        raise DelayError(f"SPEF {request.spef}: {error}") from None
    written = spef.total(net, factors)
    return (f"wrote {request.spef}: {written * 1e3:.3f} fF on net {spef.VICTIM}, without the receiving pin "
            f"({pin_text})")
