import math
import tomllib
from pathlib import Path

from ovlet.wire.cross import Box, CrossError, Crossover
from ovlet.wire.section import Line, Section, SectionError, stack_bands, stack_line, uniform
from ovlet.wire.stack import kit_stack, read_itf

_TOP_KEYS = {"stack", "permittivity", "ceiling", "margin", "line"}
_LINE_KEYS = {"name", "layer", "x", "width", "bottom", "thickness", "grounded"}
_CROSS_KEYS = {"stack", "permittivity", "margin", "box", "lower", "upper"}
_CROSS_LINE_KEYS = {"name", "layer", "width", "at", "bottom", "thickness"}
_BOX_KEYS = ("x0", "x1", "y0", "y1", "top")


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SectionError(f"{where}: {key} must be a finite number, not {value!r}")
    return float(value)


def _check_row(row, where, keys, refusal):
    if not isinstance(row, dict):
        raise SectionError(f"{where}: {refusal}")
    unknown = set(row) - keys
    if unknown:
        raise SectionError(f"{where}: unknown key {sorted(unknown)[0]!r}")


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise SectionError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SectionError(f"{path}: {error}") from None


def read_structure(path):
    """A cross-section or, when the file has [lower] and [upper] tables, a crossover."""
    data = _load(path)
    if "lower" in data or "upper" in data:
        return read_crossover(path, data)
    return read_section(path, data)


def _stack_of(path, data):
    if "permittivity" in data:
        if "stack" in data:
            raise SectionError(f"{path}: give either a stack or one permittivity")
        return None
    if "stack" in data and not isinstance(data["stack"], str):
        raise SectionError(f"{path}: stack must be the path of an ITF file")
    return read_itf(Path(path).parent / data["stack"]) if "stack" in data else kit_stack()


def read_crossover(path, data=None):
    """Two lines crossing at right angles, from [lower] and [upper] tables, both centred on the origin by default.

    The lower line runs along x and the upper along y. at moves a line's
    centre across its run (the lower line in y, the upper in x).
    """
    path = Path(path)
    data = _load(path) if data is None else data
    unknown = set(data) - _CROSS_KEYS
    if unknown:
        raise SectionError(f"{path}: unknown key {sorted(unknown)[0]!r} in a crossover")
    stack = _stack_of(path, data)
    lines = []
    for role in ("lower", "upper"):
        row = data.get(role)
        where = f"{path}: [{role}]"
        _check_row(row, where, _CROSS_LINE_KEYS, "is missing or is not a table")
        name = row.get("name", role)
        if not isinstance(name, str) or not name:
            raise SectionError(f"{where}: the name must be a word")
        at = _number(row, "at", where) if "at" in row else 0.0
        if stack is None:
            if "layer" in row:
                raise SectionError(f"{where}: a layer needs the stack, not one permittivity")
            width = _number(row, "width", where)
            lines.append(Line(name, at - width / 2, width, _number(row, "bottom", where),
                              _number(row, "thickness", where)))
        else:
            if "layer" not in row:
                raise SectionError(f"{where}: no layer")
            for key in ("bottom", "thickness"):
                if key in row:
                    raise SectionError(f"{where}: {key} comes from the stack's layer")
            width = _number(row, "width", where) if "width" in row else stack.layer(row["layer"]).min_width
            lines.append(stack_line(stack, name, row["layer"], at - width / 2, width))
    margin = _number(data, "margin", str(path)) if "margin" in data else None
    box = None
    if "box" in data:
        table = data["box"]
        if not isinstance(table, dict) or set(table) != set(_BOX_KEYS):
            raise SectionError(f"{path}: box must be a table of {', '.join(_BOX_KEYS)}")
        if margin is not None:
            raise SectionError(f"{path}: give either a margin or a box")
        box = Box(*(_number(table, key, f"{path}: box") for key in _BOX_KEYS))
    if stack is None:
        bands = uniform(_number(data, "permittivity", str(path)), lines[1].top)
    else:
        bands = stack_bands(stack)
    try:
        return Crossover(lines[0], lines[1], bands, margin=margin, box=box)
    except CrossError as error:
        raise SectionError(f"{path}: {error}") from None


def read_section(path, data=None):
    """A cross-section from a TOML file, lines on the kit's stack or in one dielectric."""
    path = Path(path)
    data = _load(path) if data is None else data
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
        _check_row(row, where, _LINE_KEYS, "a line must be a [[line]] table")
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
