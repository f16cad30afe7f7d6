import math
import tomllib
from pathlib import Path

from ovlet.wire.section import Line, Section, SectionError, stack_bands, stack_line, uniform
from ovlet.wire.stack import kit_stack, read_itf

_TOP_KEYS = {"stack", "permittivity", "ceiling", "margin", "line"}
_LINE_KEYS = {"name", "layer", "x", "width", "bottom", "thickness", "grounded"}


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SectionError(f"{where}: {key} must be a finite number, not {value!r}")
    return float(value)


def read_section(path):
    """A cross-section from a TOML file, lines on the kit's stack or in one dielectric."""
    path = Path(path)
    if not path.is_file():
        raise SectionError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SectionError(f"{path}: {error}") from None
    unknown = set(data) - _TOP_KEYS
    if unknown:
        raise SectionError(f"{path}: unknown key {sorted(unknown)[0]!r}")
    rows = data.get("line")
    if not isinstance(rows, list) or not rows:
        raise SectionError(f"{path}: no [[line]]")

    homogeneous = "permittivity" in data
    if homogeneous and "stack" in data:
        raise SectionError(f"{path}: give either a stack or one permittivity")
    stack = None
    if not homogeneous:
        if "stack" in data and not isinstance(data["stack"], str):
            raise SectionError(f"{path}: stack must be the path of an ITF file")
        stack = read_itf(path.parent / data["stack"]) if "stack" in data else kit_stack()

    lines = []
    grounded = []
    for number, row in enumerate(rows, 1):
        where = f"{path}: line {number}"
        if not isinstance(row, dict):
            raise SectionError(f"{where}: a line must be a [[line]] table")
        unknown = set(row) - _LINE_KEYS
        if unknown:
            raise SectionError(f"{where}: unknown key {sorted(unknown)[0]!r}")
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise SectionError(f"{where}: no name")
        x = _number(row, "x", where)
        width = _number(row, "width", where)
        if homogeneous:
            if "layer" in row:
                raise SectionError(f"{where}: a layer needs the stack, not one permittivity")
            lines.append(Line(name, x, width, _number(row, "bottom", where), _number(row, "thickness", where)))
        else:
            if "layer" not in row:
                raise SectionError(f"{where}: no layer")
            lines.append(stack_line(stack, name, row["layer"], x, width))
        if row.get("grounded", False) is True:
            grounded.append(name)
        elif row.get("grounded", False) is not False:
            raise SectionError(f"{where}: grounded must be true or false")

    margin = _number(data, "margin", str(path)) if "margin" in data else None
    if homogeneous:
        permittivity = _number(data, "permittivity", str(path))
        ceiling = _number(data, "ceiling", str(path)) if "ceiling" in data else None
        top = ceiling if ceiling is not None else max(line.top for line in lines)
        return Section(lines, uniform(permittivity, top), ceiling=ceiling, margin=margin, grounded=tuple(grounded))
    if "ceiling" in data:
        raise SectionError(f"{path}: a top plane is given only with one permittivity")
    return Section(lines, stack_bands(stack), margin=margin, grounded=tuple(grounded))
