import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "ovlet"
ABOVE_SPICE = ("ovlet.dcalc", "ovlet.characterize")


def imported(text, package):
    """Every module and name that the import statements of a file name, function-local ones included.

    package is the file's own package, such as ovlet.spice, against which
    relative imports are resolved.
    """
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            parts = package.split(".")
            base = ".".join(parts[:len(parts) - node.level + 1]) if node.level else ""
            module = ".".join(part for part in (base, node.module) if part)
            found.add(module)
            found |= {f"{module}.{alias.name}" for alias in node.names}
    return found


def within(name, packages):
    return any(name == package or name.startswith(package + ".") for package in packages)


def test_reader_sees_local_relative_and_package_imports():
    text = ("import numpy\n"
            "from ovlet import dcalc\n"
            "def record():\n"
            "    from ovlet.dcalc.recording import decimate\n"
            "    from ..characterize import run\n")
    found = imported(text, "ovlet.spice")
    assert {"ovlet.dcalc", "ovlet.dcalc.recording.decimate", "ovlet.characterize.run"} <= found
    assert [name for name in sorted(found) if within(name, ABOVE_SPICE)] == [
        "ovlet.characterize", "ovlet.characterize.run", "ovlet.dcalc", "ovlet.dcalc.recording",
        "ovlet.dcalc.recording.decimate"]
    assert not within("ovlet.dcalcs", ABOVE_SPICE)


def test_reader_fails_on_a_garbled_file():
    with pytest.raises(SyntaxError):
        imported("def record(:\n", "ovlet.spice")


def test_spice_imports_nothing_from_the_layers_above():
    files = sorted((PACKAGE / "spice").glob("*.py"))
    assert len(files) > 3
    found = {f"{path.name}: {name}" for path in files for name in imported(path.read_text(), "ovlet.spice")
             if within(name, ABOVE_SPICE)}
    assert not found


def test_stage_model_does_not_import_its_checker():
    found = imported((PACKAGE / "dcalc" / "stage.py").read_text(), "ovlet.dcalc")
    assert "ovlet.dcalc.recording" in found
    assert not [name for name in found if within(name, ("ovlet.dcalc.compare",))]
