import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from ovlet import __version__
from ovlet.dcalc import DelayError

# names of the small design that the SPEF and ovlet/tcl/coupled_net.v share
VICTIM = "victim"
DRIVER = "driver"
RECEIVER = "receiver"
UNITS = {"FF": 1e3, "PF": 1.0}
PIN_FLOW = {False: "PIN_CAP NONE", True: "PIN_CAP INPUT_ONLY"}

_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Pin:
    instance: str
    cell: str
    pin: str

    def __post_init__(self):
        for name in (self.instance, self.cell, self.pin):
            if not _NAME.match(name):
                raise DelayError(f"SPEF pin {self.instance}/{self.pin} of {self.cell}: {name!r} is not a plain name")

    @property
    def node(self):
        return f"{self.instance}:{self.pin}"


def design_name(cell, output):
    """Top module of ovlet/tcl/coupled_net.v for a driving cell and output."""
    return f"coupled_{cell}_{output}"


def _value(pf, unit):
    return f"{pf * UNITS[unit]:.6g}"


def entries(net, factors, pin_included=False):
    """Ground and coupling capacitances of the victim in pF, as the SPEF lists them.

    A neighbour with factor 1 keeps its coupling entry. Any other factor is
    written decoupled, k times the coupling added to the ground part, because
    OpenSTA 3.1.0 takes every non-zero coupling reduction factor as 1.
    Returns (ground, pin, {neighbour: coupling}).
    """
    unknown = set(factors) - set(net.couplings)
    if unknown:
        raise DelayError(f"the net has no neighbour {', '.join(sorted(unknown))}")
    ground = net.ground
    couplings = {}
    for name, coupling in net.couplings.items():
        factor = factors.get(name, 1.0)
        if not (math.isfinite(factor) and factor >= 0):
            raise DelayError(f"Miller factor {factor} of neighbour {name} can't be written as a capacitance")
        if factor == 1.0:
            couplings[name] = coupling
        else:
            ground += factor * coupling
    return ground, (net.pin if pin_included else 0.0), couplings


def total(net, factors, pin_included=False):
    """The D_NET total: every capacitance written, in pF."""
    ground, pin, couplings = entries(net, factors, pin_included)
    return ground + pin + sum(couplings.values())


def text(net, factors, driver, receiver, design, unit="FF", pin_included=False, comments=()):
    """IEEE 1481 SPEF of the victim net as a lumped capacitance.

    The ground part sits on the driver's pin, and a 0 ohm resistor joins the
    receiver's pin to it. Without that resistor OpenSTA 3.1.0 never reaches
    the receiver from the driver and leaves its pin capacitance out of the load.
    """
    unit = unit.upper()
    if unit not in UNITS:
        raise DelayError(f"SPEF capacitance unit {unit!r} is none of {', '.join(UNITS)}")
    if not _NAME.match(design):
        raise DelayError(f"SPEF design name {design!r} is not a plain name")
    ground, pin, couplings = entries(net, factors, pin_included)

    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y")}"',
             '*VENDOR "ovlet"', '*PROGRAM "ovlet delay"', f'*VERSION "{__version__}"',
             f'*DESIGN_FLOW "{PIN_FLOW[pin_included]}"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", f"*C_UNIT 1 {unit}", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    lines += [f"// {line}" for line in comments]
    if pin_included:
        lines.append(f"// the receiver's pin capacitance ({_value(net.pin, unit)} {unit}) is included")
    else:
        lines.append("// the receiver's pin capacitance is not included")
    lines += ["", f"*D_NET {VICTIM} {_value(ground + pin + sum(couplings.values()), unit)}", "*CONN",
              f"*I {driver.node} O *D {driver.cell}", f"*I {receiver.node} I *D {receiver.cell}", "*CAP"]
    number = 1
    lines.append(f"{number} {driver.node} {_value(ground, unit)}")
    if pin_included:
        number += 1
        lines.append(f"{number} {receiver.node} {_value(pin, unit)}")
    for name, coupling in couplings.items():
        number += 1
        lines.append(f"{number} {driver.node} {name} {_value(coupling, unit)}")
    lines += ["*RES", f"1 {driver.node} {receiver.node} 0", "*END", ""]
    return "\n".join(lines)


def read_header(path):
    """Capacitance unit in pF and whether the pin capacitance is included, from a SPEF's header.

    A file with no readable *C_UNIT or *DESIGN_FLOW PIN_CAP is refused, so no
    capacitance is ever read in a unit that was guessed.
    """
    path = Path(path)
    if not path.is_file():
        raise DelayError(f"no SPEF at {path}")
    head = path.read_text(errors="replace").split("*D_NET", 1)[0]
    if not head.startswith('*SPEF "IEEE 1481'):
        raise DelayError(f"{path} does not begin with an IEEE 1481 *SPEF line")
    unit = re.findall(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", head, re.M)
    if len(unit) != 1 or unit[0][1].upper() not in UNITS:
        raise DelayError(f"{path} has no single *C_UNIT in FF or PF")
    try:
        scale = float(unit[0][0]) / UNITS[unit[0][1].upper()]
    except ValueError:
        raise DelayError(f"{path}: *C_UNIT {unit[0][0]} is not a number") from None
    if not (math.isfinite(scale) and scale > 0):
        raise DelayError(f"{path}: *C_UNIT {unit[0][0]} must be positive")
    flows = re.findall(r'^\*DESIGN_FLOW\s+(.*)$', head, re.M)
    found = [flag for flag, name in PIN_FLOW.items() if any(f'"{name}"' in flow for flow in flows)]
    if len(found) != 1:
        raise DelayError(f"{path} does not say in *DESIGN_FLOW whether the pin capacitance is included")
    return scale, found[0]


def write(path, net, factors, driver, receiver, design, unit="FF", pin_included=False, comments=()):
    path = Path(path)
    body = text(net, factors, driver, receiver, design, unit, pin_included, comments)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return path
