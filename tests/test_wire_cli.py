import re
from pathlib import Path

import pytest

from ovlet import cli
from ovlet.wire import WireError
from ovlet.wire.cross import Box
from ovlet.wire.files import read_section, read_structure
from ovlet.wire.section import Band, stack_bands
from ovlet.wire.stack import kit_stack

METAL2_PAIR = """
[[line]]
name = "victim"
x = 0.0
width = 0.2
layer = "Metal2"

[[line]]
name = "shield"
x = 0.41
width = 0.3
layer = "Metal2"
grounded = true
"""

HOMOGENEOUS = """
permittivity = 3.9
ceiling = 3.0
margin = 4.0

[[line]]
name = "a"
x = 0.0
width = 1.0
bottom = 1.0
thickness = 1.0

[[line]]
name = "b"
x = 2.0
width = 1.0
bottom = 1.0
thickness = 1.0
grounded = true
"""

SMALL_ITF = """TECHNOLOGY = small
DIELECTRIC top {THICKNESS=2.0 ER=3.0}
CONDUCTOR m1 {THICKNESS=0.3 WMIN=0.1 SMIN=0.1 RPSQ=0.1}
DIELECTRIC base {THICKNESS=0.5 ER=3.9}
"""


def toml_value(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def line_table(name="a", x=0.0, width=0.2, layer="Metal2", **more):
    """A [[line]] table, leaving out every key given as None."""
    fields = {"name": name, "x": x, "width": width, "layer": layer, **more}
    rows = [f"{key} = {toml_value(value)}" for key, value in fields.items() if value is not None]
    return "\n[[line]]\n" + "\n".join(rows) + "\n"


def write(tmp_path, text, name="section.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(argv):
    try:
        return cli.main(argv)
    except SystemExit as exit:
        return exit.code


# reading a cross-section

def test_kit_stack_file_reads(tmp_path):
    section = read_section(write(tmp_path, METAL2_PAIR))
    metal2 = kit_stack().layer("Metal2")

    assert [item.name for item in section.lines] == ["victim", "shield"]
    assert section.names == ["victim"]
    assert section.grounded == ("shield",)
    victim, shield = section.lines
    assert (victim.x, victim.width, victim.layer) == (0.0, 0.2, "Metal2")
    assert (shield.x, shield.width, shield.layer) == (0.41, 0.3, "Metal2")
    for item in section.lines:
        assert item.bottom == pytest.approx(2.40)
        assert item.bottom == metal2.bottom
        assert item.thickness == metal2.thickness
    assert section.bands == stack_bands(kit_stack())
    assert section.ceiling is None
    assert section.margin is None


def test_homogeneous_file_reads(tmp_path):
    section = read_section(write(tmp_path, HOMOGENEOUS))

    assert section.bands == [Band("dielectric", 0.0, 3.0, 3.9)]
    assert section.ceiling == 3.0
    assert section.margin == 4.0
    assert section.names == ["a"]
    assert section.grounded == ("b",)
    assert [(item.x, item.width, item.bottom, item.thickness, item.layer) for item in section.lines] == \
        [(0.0, 1.0, 1.0, 1.0, None), (2.0, 1.0, 1.0, 1.0, None)]


def test_homogeneous_file_without_ceiling_reads(tmp_path):
    text = "permittivity = 4\n" + line_table(layer=None, bottom=1, thickness=0.5)
    section = read_section(write(tmp_path, text))
    assert section.ceiling is None
    assert section.bands == [Band("dielectric", 0.0, 1.5, 4.0)]
    assert section.grounded == ()


def test_stack_beside_the_file_reads(tmp_path):
    write(tmp_path, SMALL_ITF, "small.itf")
    section = read_section(write(tmp_path, 'stack = "small.itf"\n' + line_table(layer="m1")))
    assert section.lines[0].bottom == pytest.approx(0.5)
    assert section.lines[0].thickness == pytest.approx(0.3)
    assert [band.name for band in section.bands] == ["base", "top"]


BROKEN = {
    "toml syntax": "margin = \n" + line_table(),
    "unknown top key": "colour = 1\n" + line_table(),
    "unknown line key": line_table(height=1.0),
    "no line": "margin = 10.0\n",
    "empty": "",
    "line not a table list": "line = 5\n",
    "no name": line_table(name=None),
    "empty name": line_table(name=""),
    "no x": line_table(x=None),
    "no width": line_table(width=None),
    "width not a number": line_table(width="wide"),
    "width a boolean": line_table(width=True),
    "no layer": line_table(layer=None),
    "layer the stack lacks": line_table(layer="Metal9"),
    "stack missing": 'stack = "absent.itf"\n' + line_table(),
    "stack and permittivity": ('stack = "small.itf"\npermittivity = 3.9\n'
                               + line_table(layer=None, bottom=1, thickness=1)),
    "layer with permittivity": "permittivity = 3.9\n" + line_table(bottom=1, thickness=1),
    "no bottom with permittivity": "permittivity = 3.9\n" + line_table(layer=None, thickness=1),
    "ceiling on the stack": "ceiling = 20.0\n" + line_table(),
    "grounded a string": line_table(grounded="yes"),
    "grounded a number": line_table(grounded=1),
    "overlapping lines": line_table("a", x=0.0, width=1.0) + line_table("b", x=0.5, width=1.0),
    "touching lines": line_table("a", x=0.0, width=1.0) + line_table("b", x=1.0, width=1.0),
    "same name twice": line_table("a", x=0.0) + line_table("a", x=1.0),
    "zero width": line_table(width=0.0),
    "negative width": line_table(width=-0.2),
    "every line grounded": line_table(grounded=True),
    "zero margin": "margin = 0\n" + line_table(),
}

BROKEN.update({
    "lines not tables": "line = [1, 2]\n",
    "stack not a string": "stack = 5\n" + line_table(),
    "infinite margin": "margin = inf\n" + line_table(),
    "width not finite": line_table(width=float("nan")),
})

BROKEN_CASES = [pytest.param(text, id=key) for key, text in BROKEN.items()]


@pytest.mark.parametrize("text", BROKEN_CASES)
def test_broken_file_fails_to_read(tmp_path, text):
    write(tmp_path, SMALL_ITF, "small.itf")
    with pytest.raises(WireError):
        read_section(write(tmp_path, text))


@pytest.mark.parametrize("text", BROKEN_CASES)
def test_broken_file_fails_the_command(tmp_path, capsys, text):
    write(tmp_path, SMALL_ITF, "small.itf")
    path = write(tmp_path, text)
    assert run(["cap", "--file", str(path), "--margin", "4"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith("ovlet:")


def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    with pytest.raises(WireError, match="missing"):
        read_section(path)
    assert run(["cap", "--file", str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith("ovlet:")
    assert "absent.toml" in err


def test_smallest_width_passes(tmp_path):
    section = read_section(write(tmp_path, line_table(width=1e-6)))
    assert section.lines[0].width == 1e-6


# usage errors

def usage(tmp_path):
    path = write(tmp_path, METAL2_PAIR)
    return {
        "nothing to solve": ["cap"],
        "file and layer": ["cap", "--file", str(path), "--layer", "Metal2"],
        "file and upper": ["cap", "--file", str(path), "--upper", "Metal3"],
        "upper without offset": ["cap", "--layer", "Metal2", "--upper", "Metal3"],
        "negative neighbours": ["cap", "--layer", "Metal2", "--neighbours", "-1"],
    }


@pytest.mark.parametrize("case", ["nothing to solve", "file and layer", "file and upper",
                                  "upper without offset", "negative neighbours"])
def test_usage_error_exits_2(tmp_path, capsys, case):
    assert run(usage(tmp_path)[case]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith("ovlet:")


def test_unknown_layer_exits_1(capsys):
    assert run(["cap", "--layer", "Metal9", "--margin", "4"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("ovlet:") and "Metal9" in err


# runs

def test_isolated_line_has_ground_equal_to_total(capsys):
    assert run(["cap", "--layer", "Metal2", "--neighbours", "0"]) == 0
    out, err = capsys.readouterr()
    lines = out.splitlines()

    assert lines[0] == "line on Metal2, width 0.2 um"
    assert lines[1] == "Maxwell matrix (aF/um), from energies"
    assert lines[2].split() == ["line"]
    matrix = float(lines[3].split()[1])
    found = re.search(r"^  line: ground (\S+)  total (\S+)$", out, re.M)
    assert found, out
    assert found.group(1) == found.group(2)
    assert float(found.group(2)) == matrix
    assert "coupling" not in found.group(0)
    assert matrix > 0
    assert re.search(r"^margin to the natural sides and top at mesh level 1: .* um taken$", out, re.M)
    assert re.search(r"^reported: level \d+, every value within 0\.5 % of the level before$", out, re.M)


def test_file_run_prints_the_free_lines(tmp_path, capsys):
    path = write(tmp_path, HOMOGENEOUS)
    assert run(["cap", "--file", str(path), "--margin", "4"]) == 0
    out, err = capsys.readouterr()
    lines = out.splitlines()

    assert lines[0] == f"cross-section of {path}"
    assert lines[1] == "Maxwell matrix (aF/um), from energies"
    assert lines[2].split() == ["a"]
    assert re.search(r"^  a: ground (\S+)  total (\S+)$", out, re.M)
    assert not re.search(r"^  b:", out, re.M)
    assert "margin 4 um as given" in lines
    assert re.search(r"^reported: level \d+", out, re.M)


def test_length_gives_totals_and_resistance(capsys):
    assert run(["cap", "--layer", "Metal2", "--neighbours", "0", "--margin", "12", "--length", "500"]) == 0
    out, _ = capsys.readouterr()
    per_length = float(re.search(r"^  line: ground (\S+)  total", out, re.M).group(1))
    total = re.search(r"^  line: ground (\S+)  total (\S+)  resistance (\S+)$",
                      out.split("over 500 um (fF, ohm)")[1], re.M)
    assert total, out
    # 500 um of aF/um is per_length / 2 fF, and 0.088 ohm a square over 0.2 um is 220 ohm
    assert float(total.group(1)) == pytest.approx(per_length / 2, abs=1e-3)
    assert float(total.group(3)) == pytest.approx(220.0)


@pytest.mark.parametrize("length", ["0", "-5"])
def test_length_must_be_positive(capsys, length):
    assert run(["cap", "--layer", "Metal2", "--length", length]) == 2
    assert capsys.readouterr().err.startswith("ovlet: --length")


def test_manual_example_runs(capsys):
    path = Path(__file__).parent / "cases" / "wire_shielded_line.toml"
    section = read_section(path)
    assert section.names == ["q"]
    assert section.grounded == ("shield",)
    assert section.lines[1].x - section.lines[0].right == pytest.approx(0.21)
    assert run(["cap", "--file", str(path), "--margin", "12"]) == 0
    out, _ = capsys.readouterr()
    found = re.search(r"^  q: ground (\S+)  total (\S+)$", out, re.M)
    # the shield is ground, so all of q's capacitance is ground capacitance
    assert found and found.group(1) == found.group(2)


# crossovers

KIT_CROSSOVER = """
margin = 6.0

[lower]
layer = "Metal1"

[upper]
name = "m2"
layer = "Metal2"
width = 0.4
at = 0.5
"""

PLAIN_CROSSOVER = """
permittivity = 3.9
box = { x0 = -3.0, x1 = 3.0, y0 = -3.0, y1 = 3.0, top = 5.5 }

[lower]
width = 1.0
bottom = 1.0
thickness = 0.5

[upper]
width = 1.0
bottom = 2.0
thickness = 0.5
"""


def test_kit_crossover_file_reads(tmp_path):
    crossover = read_structure(write(tmp_path, KIT_CROSSOVER))
    stack = kit_stack()
    lower, upper = crossover.lower, crossover.upper
    assert crossover.names == ["lower", "m2"]
    assert (lower.layer, lower.width, lower.x) == ("Metal1", stack.layer("Metal1").min_width, -0.08)
    assert (upper.layer, upper.width, upper.x) == ("Metal2", 0.4, pytest.approx(0.3))
    assert upper.bottom == stack.layer("Metal2").bottom
    assert crossover.margin == 6.0 and crossover.box is None
    assert crossover.bands == stack_bands(stack)


def test_plain_crossover_file_reads(tmp_path):
    crossover = read_structure(write(tmp_path, PLAIN_CROSSOVER))
    assert crossover.box == Box(-3.0, 3.0, -3.0, 3.0, 5.5)
    assert crossover.bands == [Band("dielectric", 0.0, 2.5, 3.9)]
    assert crossover.region()[1] == 4


def crossover_text(**changes):
    tables = {"lower": {"width": 1.0, "bottom": 1.0, "thickness": 0.5},
              "upper": {"width": 1.0, "bottom": 2.0, "thickness": 0.5}}
    top = {"permittivity": 3.9, "margin": 3.0}
    for key, value in changes.items():
        role, _, field = key.partition("__")
        target = tables[role] if field else top
        name = field or role
        if value is None:
            target.pop(name, None)
        else:
            target[name] = value
    text = "".join(f"{key} = {toml_value(value)}\n" for key, value in top.items() if not isinstance(value, dict))
    for role, table in tables.items():
        text += f"\n[{role}]\n" + "".join(f"{key} = {toml_value(value)}\n" for key, value in table.items())
    return text


BROKEN_CROSSOVERS = {
    "overlapping lines": crossover_text(upper__bottom=1.2),
    "zero width": crossover_text(lower__width=0.0),
    "no upper": crossover_text().split("[upper]")[0],
    "unknown key": crossover_text(colour=1),
    "unknown line key": crossover_text(lower__x=0.0),
    "layer with permittivity": crossover_text(lower__layer="Metal1"),
    "no thickness": crossover_text(upper__thickness=None),
    "bottom on the stack": crossover_text(permittivity=None, lower__layer="Metal1", lower__width=None,
                                          lower__thickness=None, upper__layer="Metal2", upper__bottom=None,
                                          upper__thickness=None, upper__width=None),
    "margin and box": crossover_text() + "",
    "crossing outside the box": crossover_text(margin=None).replace(
        "permittivity", "box = { x0 = 1.0, x1 = 5.0, y0 = -3.0, y1 = 3.0, top = 5.5 }\npermittivity"),
    "box missing a side": crossover_text(margin=None).replace(
        "permittivity", "box = { x0 = -3.0, x1 = 3.0, y0 = -3.0, top = 5.5 }\npermittivity"),
    "name a number": crossover_text(lower__name=5),
}
BROKEN_CROSSOVERS["margin and box"] = crossover_text().replace(
    "permittivity", "box = { x0 = -3.0, x1 = 3.0, y0 = -3.0, y1 = 3.0, top = 5.5 }\npermittivity")


@pytest.mark.parametrize("text", [pytest.param(text, id=key) for key, text in BROKEN_CROSSOVERS.items()])
def test_broken_crossover_fails_the_command(tmp_path, capsys, text):
    path = write(tmp_path, text)
    with pytest.raises(WireError):
        read_structure(path)
    assert run(["cap", "--file", str(path), "--level", "0"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("ovlet:")


def test_crossover_file_runs_one_level(tmp_path, capsys):
    path = write(tmp_path, crossover_text())
    assert run(["cap", "--file", str(path), "--level", "0", "--length", "20"]) == 0
    out, _ = capsys.readouterr()
    lines = out.splitlines()
    assert lines[0] == f"crossover of {path}"
    per_length = re.search(r"^per length, each line alone, 2D solver \(aF/um\): lower (\S+)  upper (\S+)$", out, re.M)
    crossing = re.search(r"^crossing \(aF\): excess lower (\S+)  excess upper (\S+)  coupling (\S+)$", out, re.M)
    total = re.search(r"^a lower line 20 um long that crosses once \(fF\): self (\S+)  coupling (\S+)$", out, re.M)
    assert per_length and crossing and total, out
    assert float(total.group(1)) == pytest.approx(
        (20 * float(per_length.group(1)) + float(crossing.group(1))) / 1000, abs=2e-4)
    assert "solved as a quarter between two mirror planes" in out
    assert re.search(r"^level 0 only: .* not checked for convergence$", out, re.M)


def test_level_belongs_to_a_crossover(tmp_path, capsys):
    path = write(tmp_path, HOMOGENEOUS)
    assert run(["cap", "--file", str(path), "--level", "0"]) == 2
    assert capsys.readouterr().err.startswith("ovlet: --level")


def test_crossover_example_runs_one_level(capsys):
    path = Path(__file__).parent / "cases" / "crossover_metal1_metal2.toml"
    crossover = read_structure(path)
    assert [line.layer for line in (crossover.lower, crossover.upper)] == ["Metal1", "Metal2"]
    assert crossover.margin is None and crossover.box is None
    assert run(["cap", "--file", str(path), "--level", "0"]) == 0
    out, _ = capsys.readouterr()
    assert re.search(r"^crossing \(aF\): excess lower \S+  excess upper \S+  coupling \S+$", out, re.M), out
