import hashlib
import os
import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

STDCELL = "libs.ref/sg13g2_stdcell"
SPICE_NETLIST = f"{STDCELL}/spice/sg13g2_stdcell.spice"
CDL_NETLIST = f"{STDCELL}/cdl/sg13g2_stdcell.cdl"
LEF_FILE = f"{STDCELL}/lef/sg13g2_stdcell.lef"
LIBERTY_DIR = f"{STDCELL}/lib"
NGSPICE_DIR = "libs.tech/ngspice"
CORNER_LIB = f"{NGSPICE_DIR}/models/cornerMOSlv.lib"
SPICEINIT = f"{NGSPICE_DIR}/.spiceinit"

HEADER_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    kit_liberty: str | None


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C"),
    "sf": Corner("sf", "mos_sf", 1.20, 25.0, None),
    "fs": Corner("fs", "mos_fs", 1.20, 25.0, None),
}


@dataclass
class Header:
    """Units and thresholds of a shipped Liberty file."""

    library: str
    attributes: dict
    time_scale: float
    cap_scale: float
    voltage: float
    temperature: float

    def pct(self, key):
        return float(self.attributes[key]) / 100.0

    @property
    def slew_derate(self):
        return float(self.attributes["slew_derate_from_library"])


@dataclass
class KitCell:
    name: str
    ports: list
    area: float
    max_capacitance: dict = field(default_factory=dict)
    kit_index: dict = field(default_factory=dict)
    constraint_index: tuple | None = None


def _unit_scale(text, base):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", text)
    if not match:
        raise KitError(f"unreadable unit {text!r}")
    value = float(match.group(1))
    prefix = match.group(2).lower()
    if not prefix.endswith(base):
        raise KitError(f"unit {text!r} is not in {base}")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    head = prefix[: -len(base)]
    if head not in scale:
        raise KitError(f"unknown prefix in unit {text!r}")
    return value * scale[head]


def _strip(value):
    return str(value).strip().strip('"')


def read_subckts(path):
    """Map subcircuit name to (ports, text) for a SPICE or CDL file."""
    text = Path(path).read_text()
    cells = {}
    pattern = re.compile(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*", re.S | re.M | re.I)
    for match in pattern.finditer(text):
        ports = match.group(2).split()
        cells[match.group(1)] = (ports, match.group(0) + "\n")
    return cells


def read_lef_sizes(path):
    sizes = {}
    macro = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1]
        elif words[0] == "SIZE" and macro and len(words) >= 4:
            sizes[macro] = float(words[1]) * float(words[3])
        elif words[0] == "END" and len(words) > 1 and words[1] == macro:
            macro = None
    return sizes


def read_corner_sections(path):
    """Map section name to the text between .LIB and .ENDL."""
    sections = {}
    current = None
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".lib" and len(words) == 2:
            current = words[1]
            lines = []
        elif head == ".endl" and current:
            sections[current] = "\n".join(lines) + "\n"
            current = None
        elif current:
            lines.append(line)
    return sections


def read_liberty_header(path, cells=()):
    """Library attributes and the named cells of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file {path} is missing")
    # imported on first use, so that a command refused for a missing model does not wait a second for it
    from liberty.parser import LibertyParser

    wanted = set(cells)
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name in wanted)
    try:
        library = parser.parse_liberty(path.read_text())
    except Exception as error:
        raise KitError(f"Liberty file {path} cannot be parsed: {error}") from error
    if library.group_name != "library":
        raise KitError(f"{path} holds no library group")

    attributes = {}
    for key in HEADER_KEYS:
        value = library.get(key)
        if value is None:
            raise KitError(f"{path} has no {key} in its header")
        attributes[key] = value if key == "capacitive_load_unit" else _strip(value)

    load_unit = attributes["capacitive_load_unit"]
    try:
        cap_scale = float(load_unit[0]) * _unit_scale(f"1{load_unit[1]}", "f")
        time_scale = _unit_scale(attributes["time_unit"], "s")
        for key in HEADER_KEYS[6:]:
            number = float(attributes[key])
            if key.endswith("_pct_rise") or key.endswith("_pct_fall"):
                if not 0.0 < number < 100.0:
                    raise KitError(f"{key} = {number} lies outside 0 to 100")
            elif number <= 0.0:
                raise KitError(f"{key} = {number} is not positive")
    except (TypeError, ValueError, IndexError) as error:
        raise KitError(f"{path} has a garbled header: {error}") from error

    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError(f"{path} has no operating_conditions")
    header = Header(
        library=_strip(library.args[0]),
        attributes=attributes,
        time_scale=time_scale,
        cap_scale=cap_scale,
        voltage=float(conditions[0]["voltage"]),
        temperature=float(conditions[0]["temperature"]),
    )
    return header, {_strip(c.args[0]): c for c in library.get_groups("cell")}


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class Kit:
    def __init__(self, root=None):
        if root is None:
            base = os.environ.get("PDK_ROOT")
            if not base:
                raise KitError("PDK_ROOT is not set")
            root = Path(base) / KIT_NAME
        self.root = Path(root)
        if not (self.root / SPICE_NETLIST).is_file():
            raise KitError(f"{self.root} holds no {KIT_NAME} standard-cell netlist")
        self._headers = {}

    def path(self, relative):
        return self.root / relative

    @cached_property
    def cdl_cells(self):
        return set(read_subckts(self.path(CDL_NETLIST)))

    @cached_property
    def spice_cells(self):
        return read_subckts(self.path(SPICE_NETLIST))

    @cached_property
    def areas(self):
        return read_lef_sizes(self.path(LEF_FILE))

    @cached_property
    def corner_sections(self):
        return read_corner_sections(self.path(CORNER_LIB))

    def check_cells(self, cells):
        missing = [name for name in cells if name not in self.cdl_cells]
        if missing:
            raise KitError(f"cells not in the kit's CDL: {', '.join(missing)}")

    def corner(self, name):
        if name not in CORNERS:
            raise KitError(f"unknown corner {name!r}")
        corner = CORNERS[name]
        if corner.section not in self.corner_sections:
            raise KitError(f"{CORNER_LIB} has no section {corner.section}")
        return corner

    def netlist(self, cell):
        """Ports and subcircuit text of a cell, as the characterisation simulates it."""
        self.check_cells([cell])
        if cell not in self.spice_cells:
            raise KitError(f"{cell} has no subcircuit in {SPICE_NETLIST}")
        ports, text = self.spice_cells[cell]
        return list(ports), text

    def liberty_path(self, corner):
        name = CORNERS[corner].kit_liberty
        if name is None:
            name = CORNERS["tt"].kit_liberty
        return self.path(f"{LIBERTY_DIR}/{name}.lib")

    def header(self, corner, cells=()):
        """Header of the kit's Liberty for a corner, and the named cells' groups.

        The mixed corners have no shipped Liberty, so they take the units and
        thresholds of the typical file.
        """
        key = (corner, tuple(sorted(cells)))
        if key not in self._headers:
            self._headers[key] = read_liberty_header(self.liberty_path(corner), cells)
        return self._headers[key]

    def cell(self, name, corner="tt"):
        self.check_cells([name])
        _, groups = self.header(corner, (name,))
        if name not in groups:
            raise KitError(f"{name} is not in {self.liberty_path(corner).name}")
        group = groups[name]
        max_capacitance = {}
        kit_index = {}
        constraint_index = None
        for pin in group.get_groups("pin"):
            pin_name = _strip(pin.args[0])
            if pin.get("max_capacitance") is not None:
                max_capacitance[pin_name] = float(pin["max_capacitance"])
            for timing in pin.get_groups("timing"):
                for table in timing.get_groups("cell_rise"):
                    kit_index[pin_name] = (
                        [float(x) for x in table.get_array("index_1").ravel()],
                        [float(x) for x in table.get_array("index_2").ravel()],
                    )
                for table in timing.get_groups("rise_constraint") + timing.get_groups("fall_constraint"):
                    if constraint_index is None and table.get("index_2") is not None:
                        constraint_index = (
                            [float(x) for x in table.get_array("index_1").ravel()],
                            [float(x) for x in table.get_array("index_2").ravel()],
                        )
        ports, _ = self.netlist(name)
        if name not in self.areas:
            raise KitError(f"{name} has no SIZE in {LEF_FILE}")
        return KitCell(name, ports, self.areas[name], max_capacitance, kit_index, constraint_index)

    def model_files(self, corner):
        """Files that a corner section reads, directly or through includes."""
        models = self.path(CORNER_LIB).parent
        seen = [self.path(CORNER_LIB)]
        pending = [self.corner_sections[self.corner(corner).section]]
        while pending:
            text = pending.pop()
            for line in text.splitlines():
                words = line.split()
                if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib"):
                    target = models / words[1].strip("'\"")
                    if target not in seen and target.is_file():
                        seen.append(target)
                        pending.append(target.read_text())
        return seen

    def osdi_files(self):
        files = []
        for line in self.path(SPICEINIT).read_text().splitlines():
            words = line.split()
            if words and words[0] == "osdi":
                relative = words[1].strip("'\"").split("libs.tech/", 1)[-1]
                files.append(self.path("libs.tech/" + relative))
        return files
