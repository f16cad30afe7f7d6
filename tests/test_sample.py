import re
import tomllib

from conftest import ROOT
from ovlet.characterize.cells import CELLS, spec
from ovlet.kit import CORNERS
from ovlet.pending import read


def make_variables():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    return {name: value.strip() for name, value in re.findall(r"^(\w+)\s*=\s*(.*)$", text, re.M)}


def sample_pairs():
    variables = make_variables()
    return [(corner, cell) for corner in variables["CORNERS"].split()
            for cell in variables.get(f"SAMPLE_{corner}", "").split()]


def test_every_corner_is_rebuilt_with_one_cell():
    pairs = sample_pairs()
    assert make_variables()["CORNERS"].split() == list(CORNERS)
    assert [corner for corner, _ in pairs] == list(CORNERS)
    cells = [cell for _, cell in pairs]
    assert len(set(cells)) == len(cells) and set(cells) <= set(CELLS)


def test_every_rebuilt_cell_has_a_delay_arc_and_a_constraint_table():
    variables = make_variables()
    for _, cell in sample_pairs():
        arcs = re.findall(r"--arc '?([^' ]+)'?", variables[f"SAMPLE_{cell}"])
        delay = [arc for arc in arcs if "->" in arc]
        constraint = [arc for arc in arcs if ":" in arc]
        assert delay and constraint and len(delay) + len(constraint) == len(arcs), cell
        clock = spec(cell).clock
        assert any(arc.startswith(f"{clock}->") for arc in delay), cell


def test_rebuilt_pairs_are_the_sample():
    config = tomllib.loads((ROOT / "signoff" / "ovlet.toml").read_text())
    found = [(item["committed"], item["built"]) for item in config["rebuilt"]]
    want = [(f"lib/sample/{corner}/{cell}.lib", f"build/sample/lib/{corner}/{cell}.lib")
            for corner, cell in sample_pairs()]
    assert sorted(found) == sorted(want)
    for committed, _ in found:
        assert (ROOT / committed).is_file(), committed
    assert sorted(p.relative_to(ROOT).as_posix() for p in (ROOT / "lib" / "sample").rglob("*.lib")) == \
        sorted(committed for committed, _ in found)


def test_sample_views_hold_the_sample_arcs():
    variables = make_variables()
    for corner, cell in sample_pairs():
        arcs = re.findall(r"--arc '?([^' ]+)'?", variables[f"SAMPLE_{cell}"])
        text = (ROOT / "lib" / "sample" / corner / f"{cell}.lib").read_text()
        types = set(re.findall(r"timing_type : (\w+);", text))
        constraint_types = {arc.split(":")[0] for arc in arcs if ":" in arc}
        delay_types = types - constraint_types
        assert constraint_types <= types, (corner, cell)
        assert delay_types and delay_types <= {"rising_edge", "falling_edge", "combinational", "clear", "preset"}, \
            (corner, cell)
        related = set(re.findall(r'related_pin : "(\w+)"', text))
        assert {arc.split("->")[0] for arc in arcs if "->" in arc} <= related, (corner, cell)


def test_unseen_step_checks_a_clock_arc_of_every_sampled_cell():
    variables = make_variables()
    for _, cell in sample_pairs():
        arcs = re.findall(r"--arc '?([^' ]+)'?", variables[f"UNSEEN_{cell}"])
        assert len(arcs) == 1 and arcs[0] in variables[f"SAMPLE_{cell}"], cell


def test_signoff_judges_every_corner():
    config = tomllib.loads((ROOT / "signoff" / "ovlet.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "ovlet.limits.toml").read_text())
    corners = {item["name"]: item.get("lib") for item in config["corner"]}
    assert list(corners) == [item["name"] for item in limits["corner"]]
    written = {corner: globs for corner, globs in corners.items() if globs is not None}
    assert set(written) == set(CORNERS)
    for corner, globs in written.items():
        assert globs == [f"lib/{corner}/*.lib"]
        assert sorted(p.stem for p in (ROOT / "lib" / corner).glob("*.lib")) == sorted(CELLS), corner


def test_corners_not_written_stand_on_the_pending_list():
    config = tomllib.loads((ROOT / "signoff" / "ovlet.toml").read_text())
    keys = {row.key for row in read(ROOT / "signoff" / "pending")}
    missing = [item["name"] for item in config["corner"] if "lib" not in item]
    assert missing, "every locked corner is written, so this test and its rows can go"
    for corner in missing:
        assert corner not in CORNERS
        assert f"ovlet:liberty:{corner}/present" in keys, corner
        assert not (ROOT / "lib" / corner).exists(), corner
