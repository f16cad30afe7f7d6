import math
from dataclasses import dataclass, field
from functools import lru_cache

from ovlet.dcalc import DelayError

AF_PER_UM_TO_PF = 1e-6


@dataclass(frozen=True)
class Wire:
    """A straight line on one metal with a neighbour at equal spacing on each side, in um."""

    layer: str
    length: float
    width: float | None = None
    spacing: float | None = None

    def __post_init__(self):
        for name in ("length", "width", "spacing"):
            value = getattr(self, name)
            if value is None and name != "length":
                continue
            if value is None or not (math.isfinite(value) and value > 0):
                raise DelayError(f"wire {name} {value} um must be positive")


@dataclass
class Net:
    """Lumped capacitances of the victim net in pF and its wire resistance in ohm.

    ground holds the wire's capacitance to ground only; pin is the receiving
    pin's. couplings maps each neighbour name to its coupling over the length.
    """

    ground: float
    pin: float
    couplings: dict = field(default_factory=dict)
    resistance: float = 0.0
    per_length: dict = field(default_factory=dict)
    title: str = ""

    def __post_init__(self):
        values = {"ground": self.ground, "pin": self.pin, "resistance": self.resistance,
                  **{f"coupling to {k}": v for k, v in self.couplings.items()}}
        for name, value in values.items():
            if not (math.isfinite(value) and value >= 0):
                raise DelayError(f"net {name} {value} must be zero or positive")

    @property
    def total(self):
        """Everything the victim charges with its neighbours quiet."""
        return self.pin + self.ground + sum(self.couplings.values())

    def miller_load(self, factors):
        """C_pin + C_ground + sum of k_i C_couple,i, factors by neighbour name."""
        unknown = set(factors) - set(self.couplings)
        if unknown:
            raise DelayError(f"the net has no neighbour {', '.join(sorted(unknown))}")
        return self.pin + self.ground + sum(factors.get(name, 1.0) * value
                                            for name, value in self.couplings.items())


@lru_cache(maxsize=16)
def line_capacitance(layer, width=None, spacing=None):
    """Maxwell matrix of a line with one neighbour on each side on the kit's stack, per length.

    The solve takes seconds, and the comparison and the tests ask for the same
    few cross-sections many times, so each is solved once a process.
    """
    from ovlet.wire import WireError
    from ovlet.wire.extract import extract
    from ovlet.wire.section import stack_lines
    from ovlet.wire.stack import kit_stack

    try:
        stack = kit_stack()
        conductor = stack.layer(layer)
        result = extract(stack_lines(stack, layer, width, spacing, 1)).result
    except WireError as error:
        raise DelayError(str(error)) from None
    return conductor, result


def wire_net(wire, pin):
    """Capacitances of a line with one neighbour on each side, from the field solver.

    The neighbours are named left and right; both sit at the wire's spacing.
    """
    conductor, result = line_capacitance(wire.layer, wire.width, wire.spacing)
    width = conductor.min_width if wire.width is None else wire.width
    spacing = conductor.min_spacing if wire.spacing is None else wire.spacing
    per_length = {"ground": result.ground("line"), "left": result.coupling("line", "left"),
                  "right": result.coupling("line", "right")}
    scale = wire.length * AF_PER_UM_TO_PF
    title = f"{wire.layer}, width {width:g} um, spacing {spacing:g} um, length {wire.length:g} um"
    return Net(per_length["ground"] * scale, pin,
               {"left": per_length["left"] * scale, "right": per_length["right"] * scale},
               conductor.sheet_resistance * wire.length / width, per_length, title)


def receiver_capacitance(lib_path, cell, pin, edge=None):
    """Input capacitance of a receiving pin in pF, read from its Liberty.

    With an edge the pin's rise_ or fall_capacitance is taken where the file
    gives it, else its capacitance.
    """
    from pathlib import Path

    from liberty.parser import parse_liberty

    path = Path(lib_path)
    if not path.is_file():
        raise DelayError(f"no Liberty of the receiving cell at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DelayError(f"the Liberty {path} cannot be parsed: {error}") from None
    unit = library.get("capacitive_load_unit")
    try:
        scale = float(unit[0]) * {"pf": 1.0, "ff": 1e-3}[str(unit[1]).strip('"').lower()]
    except (TypeError, ValueError, IndexError, KeyError):
        raise DelayError(f"the Liberty {path} has no readable capacitive_load_unit") from None
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not cells:
        raise DelayError(f"the Liberty {path} has no cell {cell}")
    pins = [group for group in cells[0].get_groups("pin") if str(group.args[0]).strip('"') == pin]
    if not pins or str(pins[0].get("direction")).strip('"') != "input":
        raise DelayError(f"{cell} has no input pin {pin} in {path}")
    keys = ([f"{edge}_capacitance"] if edge else []) + ["capacitance"]
    for key in keys:
        value = pins[0].get(key)
        if value is not None:
            capacitance = float(value) * scale
            if not (math.isfinite(capacitance) and capacitance > 0):
                raise DelayError(f"{cell}/{pin} has capacitance {value} in {path}")
            return capacitance
    raise DelayError(f"{cell}/{pin} has no capacitance in {path}")
