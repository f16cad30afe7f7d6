import math

from ovlet.characterize import families
from ovlet.characterize.cells import spec
from ovlet.dcalc import DelayError
from ovlet.dcalc.neighbour import ramp_span
from ovlet.spice.cache import point_key
from ovlet.spice.deck import number, render

DECKS = {"flop_clock": "coupled_flop_clock", "latch_gate": "coupled_latch_gate", "gate_clock": "coupled_gate_clock"}

# the window is sized for the ground, the pin and this many times every coupling
WORST_MILLER = 3.0


def _checked(net, neighbours):
    """Neighbours by name, each one of the net's own and given once."""
    given = {}
    for neighbour in neighbours:
        if neighbour.name not in net.couplings:
            raise DelayError(f"the net has no neighbour {neighbour.name!r}, only "
                             f"{', '.join(net.couplings) or 'none'}")
        if neighbour.name in given:
            raise DelayError(f"neighbour {neighbour.name} is given twice")
        if not math.isclose(neighbour.coupling, net.couplings[neighbour.name], rel_tol=1e-9, abs_tol=1e-15):
            raise DelayError(f"neighbour {neighbour.name} couples {neighbour.coupling:g} pF, "
                             f"the net {net.couplings[neighbour.name]:g} pF")
        given[neighbour.name] = neighbour
    return given


def _event(events, edge):
    found = [event for event in events if event.output_rising == (edge == "rise")]
    if len(found) != 1:
        raise DelayError(f"the schedule has {len(found)} events with a {edge} output")
    return found[0]


def _ramp(neighbour, header, input_middle):
    """Start and end in s of a ramp neighbour's full swing."""
    lower = header.pct(f"slew_lower_threshold_pct_{neighbour.edge}")
    upper = header.pct(f"slew_upper_threshold_pct_{neighbour.edge}")
    span = ramp_span(neighbour.slew, lower, upper, header.slew_derate) * families.NS
    middle = input_middle + neighbour.arrival * families.NS
    start, end = middle - span / 2, middle + span / 2
    if start <= 0:
        raise DelayError(f"neighbour {neighbour.name} would start its ramp {-start / families.NS:.4g} ns "
                         f"before the run begins")
    return start, end


def still_source(name, node, activity, output):
    """The source of a neighbour node that is quiet, follows the output or mirrors it."""
    if activity == "quiet":
        return f"v{name} {node} 0 0"
    if activity == "same":
        return f"e{name} {node} 0 {output} 0 1"
    if activity == "opposite":
        return f"e{name} {node} 0 VDD {output} 1"
    raise DelayError(f"neighbour {name}: {activity!r} is no still activity")


def _neighbour_lines(net, given, ramps, output, vdd):
    lines = []
    for name, coupling in net.couplings.items():
        if coupling == 0:
            continue
        node = f"n{name}"
        lines.append(f"c{name} {output} {node} {number(coupling * families.PF)}")
        activity = given[name].activity if name in given else "quiet"
        if activity != "ramp":
            lines.append(still_source(name, node, activity, output))
        else:
            start, end = ramps[name]
            before, after = ("0", vdd) if given[name].edge == "rise" else (vdd, "0")
            lines.append(f"v{name} {node} 0 pwl(0 {before} {number(start)} {before} {number(end)} {after})")
    return "".join(f"\n{line}" for line in lines)


def _clashes(deck):
    """Element names written twice at the top level of a deck."""
    top = deck.split("\n.temp", 1)[1].splitlines()[1:]
    names = [line.split()[0].lower() for line in top if line.strip() and line[0] not in "*.+"]
    return sorted({name for name in names if names.count(name) > 1})


def _other_net_lines(output, net, neighbours, ramps, vdd):
    """An other output's own net: ground, pin and couplings to ramps or quiet lines."""
    lines = [f"co{output.lower()}ground {output} 0 {number((net.ground + net.pin) * families.PF)}"]
    given = {neighbour.name: neighbour for neighbour in neighbours}
    for name, coupling in net.couplings.items():
        node = f"o{name}"
        lines.append(f"co{name} {output} {node} {number(coupling * families.PF)}")
        if name in given:
            start, end = ramps[f"o{name}"]
            before, after = ("0", vdd) if given[name].edge == "rise" else (vdd, "0")
            lines.append(f"vo{name} {node} 0 pwl(0 {before} {number(start)} {before} {number(end)} {after})")
        else:
            lines.append(f"vo{name} {node} 0 0")
    return "".join(f"\n{line}" for line in lines)


def coupled_point(characterizer, cell, arc, edge, slew, net, neighbours, other_load=None, other_net=None):
    """Deck and request of one arc edge driving the victim net, every neighbour an ideal source.

    slew is in ns and other_load, on every other output of the cell, in pF
    (by default the net's quiet total). other_net, as (net, ramp neighbours),
    replaces that load on the cell's one other output by a net of its own.
    """
    cell_spec = spec(cell)
    if arc not in cell_spec.arcs:
        raise DelayError(f"{cell} has no arc {arc.name} of family {arc.family}")
    if arc.family not in DECKS:
        raise DelayError(f"{cell} {arc.name}: no coupled deck for family {arc.family}")
    if edge not in arc.edges:
        raise DelayError(f"{cell} {arc.name} has no {edge!r} output edge")
    if not (math.isfinite(slew) and slew > 0):
        raise DelayError(f"input slew {slew} ns must be positive")
    other_load = net.total if other_load is None else other_load
    if not (math.isfinite(other_load) and other_load >= 0):
        raise DelayError(f"other output load {other_load} pF must be zero or positive")
    given = _checked(net, neighbours)

    corner = characterizer.corner_name
    header = characterizer.header
    output = arc.output
    max_load = characterizer.kit.cell(cell, corner).max_capacitance[output]
    load = min(net.pin + net.ground + WORST_MILLER * sum(net.couplings.values()), max_load)
    settle = families.settle_time(load, max_load, corner)

    # a ramp that ends late gets a whole settling time of its own before the
    # event closes, because the victim must first recover from its push
    schedule = families.SCHEDULES[arc.family]
    stretch = 1.0
    while True:
        values, events, stop = schedule(slew, load, max_load, output, header, corner, arc.sides[0],
                                        stretch=stretch, cell_spec=cell_spec)
        event = _event(events, edge)
        input_middle = event.start + families.ramp_time(slew, header, event.input_rising) / 2
        ramps = {name: _ramp(neighbour, header, input_middle)
                 for name, neighbour in given.items() if neighbour.is_ramp and net.couplings[name] > 0}
        if other_net is not None:
            ramps.update({f"o{n.name}": _ramp(n, header, input_middle) for n in other_net[1] if n.is_ramp})
        short = max((end for _, end in ramps.values()), default=0.0) + settle - event.stop
        if short <= 0:
            break
        stretch = math.ceil((stretch + short / settle) * 100) / 100

    # deck
    vdd = f"{characterizer.corner.vdd:g}"
    others = [other for other in cell_spec.outputs if other != output]
    if other_net is not None:
        if len(others) != 1:
            raise DelayError(f"{cell} has {len(others)} other outputs, so an other output's net is ambiguous")
        other_loads = _other_net_lines(others[0], other_net[0], other_net[1], ramps, vdd)
    else:
        other_loads = "".join(f"\nc{other.lower()} {other} 0 {number(other_load * families.PF)}"
                              for other in others)
    deck_values = {**characterizer._common(cell), **values, "output": output,
                   "ground": (net.ground + net.pin) * families.PF,
                   "neighbours": _neighbour_lines(net, given, ramps, output, vdd), "other_loads": other_loads}
    deck = render(DECKS[arc.family], deck_values)
    clashes = _clashes(deck)
    if clashes:
        raise DelayError(f"neighbour names give elements that the deck already has: {', '.join(clashes)}")

    # request
    tmax = families.tmax(arc.family)
    measured = {"kind": "coupled_edge", "name": edge, "input": event.input, "input_rising": event.input_rising,
                "output": output, "output_rising": event.output_rising, "start": event.start, "stop": event.stop}
    held = min((start for start, _ in ramps.values()), default=event.start)
    if held < event.start:
        measured["held"] = held
    request = {"tran": [tmax, stop, tmax], "measure": [measured]}
    activities = " ".join(neighbour.label() for neighbour in neighbours) or "no neighbour given"
    label = (f"{cell} {arc.name} {edge} slew {slew} ns, ground {net.ground:g} pF, pin {net.pin:g} pF, "
             f"{activities}")
    if stretch != 1.0:
        label += f" window x{stretch:g}"
    return {
        "key": point_key(characterizer.context, deck, request),
        "label": label,
        "deck": deck,
        "vdd": characterizer.corner.vdd,
        "edge": edge,
        **request,
    }


def run_coupled(characterizer, runner, points):
    """Input 50 % time in s and each fraction's last crossing after it in ns, a dict a point."""
    results = runner.run(runner.split(list(points)))
    found = []
    for point in points:
        answer = results[point["key"]][point["edge"]]
        found.append({"t_in": answer["t_in"], "times": [t / families.NS for t in answer["times"]]})
    return found
