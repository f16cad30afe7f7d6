import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ovlet.kit import KIT_NAME
from ovlet.wire import WireError

ITF_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

_STATEMENT = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+([A-Za-z_][\w.]*)\s*\{([^{}]*)\}")
_TECHNOLOGY = re.compile(r"TECHNOLOGY\s*=\s*(\S+)")
_SETTING = re.compile(r"([A-Z_]+)\s*=\s*([^\s=]+)")


class StackError(WireError):
    pass


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom: float
    thickness: float
    permittivity: float

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Conductor:
    name: str
    bottom: float
    thickness: float
    min_width: float
    min_spacing: float
    sheet_resistance: float
    layer_type: str | None

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area: float
    resistance: float


@dataclass
class Stack:
    technology: str
    dielectrics: list
    conductors: dict
    vias: list
    source: str

    @property
    def height(self):
        return self.dielectrics[-1].top

    @property
    def metals(self):
        """Routing conductors, bottom up."""
        found = [c for c in self.conductors.values() if c.layer_type is None]
        return sorted(found, key=lambda c: c.bottom)

    def layer(self, name):
        if name not in self.conductors:
            known = " ".join(c.name for c in sorted(self.conductors.values(), key=lambda c: c.bottom))
            raise StackError(f"{self.source} has no conductor {name!r}; it has {known}")
        return self.conductors[name]

    def band_at(self, z):
        for band in self.dielectrics:
            if band.bottom <= z < band.top:
                return band
        raise StackError(f"height {z} um is outside the stack of {self.source}")


def _number(text, key, where):
    try:
        value = float(text)
    except ValueError:
        raise StackError(f"{where}: {key}={text} is not a number") from None
    return value


def _settings(body, where):
    settings = {}
    for match in _SETTING.finditer(body):
        if match.group(1) in settings:
            raise StackError(f"{where}: {match.group(1)} is given twice")
        settings[match.group(1)] = match.group(2)
    rest = _SETTING.sub("", body)
    if rest.strip():
        raise StackError(f"{where}: unreadable text {rest.strip()!r}")
    return settings


def _required(settings, key, where, positive=True):
    if key not in settings:
        raise StackError(f"{where}: {key} is missing")
    value = _number(settings[key], key, where)
    if not math.isfinite(value):
        raise StackError(f"{where}: {key}={settings[key]} is not finite")
    if positive and not value > 0:
        raise StackError(f"{where}: {key}={settings[key]} must be positive")
    return value


def parse_itf(text, source="<itf>"):
    """Layer stack of an ITF file, bottom up, heights in um above the substrate.

    The file lists layers top down. Dielectric thicknesses add up from the
    substrate, and a conductor adds no height: its bottom is the bottom of the
    dielectric listed just above it, and it may reach into dielectrics further up.
    """
    lines = [line.split("$", 1)[0] for line in text.splitlines()]
    body = "\n".join(lines)

    technology = None
    entries = []
    position = 0
    for match in re.finditer(r"\S", body):
        if match.start() < position:
            continue
        start = match.start()
        statement = _STATEMENT.match(body, start)
        if statement:
            line = body.count("\n", 0, start) + 1
            entries.append((statement.group(1), statement.group(2), statement.group(3), f"{source}:{line}"))
            position = statement.end()
            continue
        setting = _TECHNOLOGY.match(body, start)
        if setting and technology is None:
            technology = setting.group(1)
            position = setting.end()
            continue
        line = body.count("\n", 0, start) + 1
        snippet = body[start:].split("\n", 1)[0].strip()
        raise StackError(f"{source}:{line}: unreadable statement {snippet!r}")

    if technology is None:
        raise StackError(f"{source}: no TECHNOLOGY line")
    layers = [entry for entry in entries if entry[0] != "VIA"]
    if not any(kind == "DIELECTRIC" for kind, *_ in layers):
        raise StackError(f"{source}: no DIELECTRIC layer")

    # bottom up
    dielectrics = []
    conductors = {}
    height = 0.0
    for kind, name, text, where in reversed(layers):
        settings = _settings(text, where)
        thickness = _required(settings, "THICKNESS", where)
        if kind == "DIELECTRIC":
            permittivity = _required(settings, "ER", where)
            if permittivity < 1.0:
                raise StackError(f"{where}: ER={settings['ER']} is below vacuum")
            dielectrics.append(Dielectric(name, round(height, 9), thickness, permittivity))
            height += thickness
            continue
        if name in conductors:
            raise StackError(f"{where}: conductor {name} is listed twice")
        conductors[name] = Conductor(
            name, round(height, 9), thickness,
            _required(settings, "WMIN", where), _required(settings, "SMIN", where),
            _required(settings, "RPSQ", where), settings.get("LAYER_TYPE"))

    total = dielectrics[-1].top
    ordered = sorted(conductors.values(), key=lambda c: c.bottom)
    for conductor in ordered:
        if conductor.bottom <= 0.0:
            raise StackError(f"{source}: conductor {conductor.name} sits on the substrate with no dielectric below")
        if conductor.top > total + 1e-9:
            raise StackError(f"{source}: conductor {conductor.name} reaches {conductor.top:.3f} um, "
                             f"above the top of the stack at {total:.3f} um")
    for lower, upper in zip(ordered, ordered[1:]):
        if lower.top > upper.bottom + 1e-9:
            raise StackError(f"{source}: conductor {lower.name} ({lower.bottom:.3f} to {lower.top:.3f} um) "
                             f"runs into {upper.name} at {upper.bottom:.3f} um")

    vias = []
    for kind, name, text, where in entries:
        if kind != "VIA":
            continue
        settings = _settings(text, where)
        for key in ("FROM", "TO"):
            if settings.get(key) not in conductors:
                raise StackError(f"{where}: via {name} {key}={settings.get(key)} names no conductor")
        vias.append(Via(name, settings["FROM"], settings["TO"], _required(settings, "AREA", where),
                        _required(settings, "RPV", where)))
    return Stack(technology, dielectrics, conductors, vias, source)


def itf_path(root=None):
    if root is None:
        base = os.environ.get("PDK_ROOT")
        if not base:
            raise StackError("PDK_ROOT is not set")
        root = Path(base) / KIT_NAME
    return Path(root) / ITF_FILE


def read_itf(path):
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{path} is missing")
    return parse_itf(path.read_text(), str(path))


def kit_stack(root=None):
    return read_itf(itf_path(root))


def read_lef_heights(path):
    """HEIGHT and THICKNESS of each routing layer of a technology LEF."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{path} is missing")
    layers = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2:
            name = words[1]
            layers[name] = {}
        elif words[0] == "END" and len(words) == 2 and words[1] == name:
            name = None
        elif name and words[0] in ("HEIGHT", "THICKNESS", "TYPE") and len(words) >= 2:
            if words[0] == "TYPE":
                layers[name]["TYPE"] = words[1]
                continue
            value = _number(words[1], words[0], f"{path}: layer {name}")
            if not math.isfinite(value):
                raise StackError(f"{path}: layer {name}: {words[0]} {words[1]} is not finite")
            layers[name][words[0]] = value
    found = {key: value for key, value in layers.items()
             if value.get("TYPE") == "ROUTING" and "HEIGHT" in value and "THICKNESS" in value}
    if not found:
        raise StackError(f"{path}: no routing layer with HEIGHT and THICKNESS")
    return found
