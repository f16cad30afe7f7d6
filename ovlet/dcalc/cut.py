import re
from dataclasses import dataclass

from ovlet.dcalc import DelayError

RAILS = ("VDD", "VSS")
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)([^\n]*)$", re.I)


@dataclass(frozen=True)
class Device:
    """One transistor line of a cell netlist, kept as the netlist writes it."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    line: str

    @property
    def channel(self):
        return (self.drain, self.source)

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source)


@dataclass(frozen=True)
class Region:
    """The part of a cell between its cut and one output.

    devices are netlist lines in netlist order, inside the nodes simulated
    there, boundary the cut nodes and input pins that the reduced deck drives
    from recordings, and outputs every cell output inside the region.
    """

    cell: str
    output: str
    cut: tuple
    devices: tuple
    inside: tuple
    boundary: tuple
    outputs: tuple

    def subckt(self, name):
        """The region as a subcircuit whose ports are its boundary, its outputs and the rails."""
        ports = " ".join((*self.boundary, *self.outputs, *RAILS))
        body = "\n".join(device.line for device in self.devices)
        return f".subckt {name} {ports}\n{body}\n.ends {name}"


def _lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """Cell name, ports and transistors of one .subckt of the kit netlist."""
    lines = _lines(text)
    if not lines:
        raise DelayError("the netlist is empty")
    head = _SUBCKT.match(lines[0])
    if not head:
        raise DelayError(f"the netlist does not begin with .subckt: {lines[0]!r}")
    cell, ports = head.group(1), head.group(2).split()
    devices = []
    for line in lines[1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if words[0][0] not in "Xx" or len(words) < 6:
            raise DelayError(f"{cell}: {line!r} is not a transistor line (name, d g s b, model)")
        devices.append(Device(words[0], words[1], words[2], words[3], words[4], line))
    else:
        raise DelayError(f"{cell}: the netlist has no .ends")
    if not devices:
        raise DelayError(f"{cell}: the netlist holds no transistor")
    return cell, ports, devices


def region(text, output, cut, outputs):
    """Transistors between the cut and an output, from a cell netlist.

    The region is the output's connected part of the transistor graph once
    the cut nodes, the rails and the input pins are taken out. outputs names
    every output of the cell, since the netlist's ports carry no direction.
    """
    cell, ports, devices = parse(text)
    outputs = tuple(outputs)
    cut = tuple(cut)
    if not cut:
        raise DelayError(f"{cell} {output}: the cut names no node")
    if output not in ports or output not in outputs:
        raise DelayError(f"{cell} has no output {output}")
    nodes = {node for device in devices for node in device.nodes}
    for node in cut:
        if node not in nodes:
            raise DelayError(f"{cell} {output}: cut node {node} is not in the netlist")
        if node in ports:
            raise DelayError(f"{cell} {output}: cut node {node} is a port, not an internal node")
    inputs = {port for port in ports if port not in outputs and port not in RAILS}
    stops = set(cut) | set(RAILS) | inputs

    inside = {output}
    chosen = set()
    queue = [output]
    while queue:
        node = queue.pop()
        for index, device in enumerate(devices):
            if index in chosen or node not in device.nodes:
                continue
            chosen.add(index)
            for other in device.nodes:
                if other not in stops and other not in inside:
                    inside.add(other)
                    queue.append(other)

    picked = [devices[k] for k in sorted(chosen)]
    touched = {node for device in picked for node in device.nodes}
    boundary = tuple(node for node in (*cut, *sorted(inputs)) if node in touched)
    reached = [node for node in cut if node in touched]
    if not reached:
        raise DelayError(f"{cell} {output}: no cut node drives the output, so the region is not "
                         f"cut from the cell ({', '.join(cut)} lie outside it)")
    unused = [node for node in cut if node not in touched]
    if unused:
        raise DelayError(f"{cell} {output}: cut node {', '.join(unused)} does not border the output's region")
    return Region(cell, output, cut, tuple(picked), tuple(sorted(inside - {output})), boundary,
                  tuple(name for name in outputs if name in inside))
