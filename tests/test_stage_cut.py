from pathlib import Path

import pytest

from ovlet.characterize.cells import CELLS
from ovlet.dcalc import DelayError
from ovlet.dcalc.cut import RAILS, region

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "tests" / "cases" / "stage_cut_cell.sp"
OUTPUTS = ("Z", "ZN")
LATCH_CUT = ("lat", "ck2", "ckb")
LATCH_SIDE = ("XN4", "XP4", "XN5", "XN6", "XP5", "XP6", "XN7", "XN8", "XP7", "XP8", "XN9", "XP9", "XN10", "XP10")


@pytest.fixture(scope="module")
def text():
    return CELL.read_text()


def names(part):
    return tuple(device.name for device in part.devices)


def written(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


# regions of the case cell

@pytest.mark.parametrize("output, cut, devices, inside, boundary, outputs", [
    ("Z", ("mid",), ("XN9", "XP9"), (), ("mid",), ("Z",)),
    ("Z", ("latb",), ("XN7", "XN8", "XP7", "XP8", "XN9", "XP9"), ("mid", "n1"), ("latb", "EN"), ("Z",)),
    ("ZN", ("latb",), ("XN10", "XP10"), (), ("latb",), ("ZN",)),
    ("Z", LATCH_CUT, LATCH_SIDE, ("ZN", "fbn", "fbp", "latb", "mid", "n1"), ("lat", "ck2", "ckb", "EN"), OUTPUTS),
    ("ZN", LATCH_CUT, LATCH_SIDE, ("Z", "fbn", "fbp", "latb", "mid", "n1"), ("lat", "ck2", "ckb", "EN"), OUTPUTS),
], ids=["Z after the buffer's first stage", "Z after the latch inverter", "ZN after the latch inverter",
        "Z after the latch node", "ZN after the latch node"])
def test_region_of_each_cut(text, output, cut, devices, inside, boundary, outputs):
    part = region(text, output, cut, OUTPUTS)
    assert (part.cell, part.output, part.cut) == ("stage_cut_cell", output, cut)
    assert names(part) == devices
    assert part.inside == inside
    assert part.boundary == boundary
    assert part.outputs == outputs


def test_clock_phases_and_input_gate_stay_outside(text):
    part = region(text, "Z", LATCH_CUT, OUTPUTS)
    assert not {"XN1", "XP1", "XN2", "XP2", "XN3", "XP3"} & set(names(part))
    assert "D" not in part.boundary and "CK" not in part.boundary
    assert not set(part.inside) & {*LATCH_CUT, *RAILS, "D", "EN", "CK", "Z"}


def test_cut_order_is_kept_in_the_boundary(text):
    part = region(text, "Z", ("ckb", "lat", "ck2"), OUTPUTS)
    assert part.boundary == ("ckb", "lat", "ck2", "EN")
    assert names(part) == LATCH_SIDE


# cuts that are refused

@pytest.mark.parametrize("output, cut, words", [
    ("Z", ("lat", "nowhere"), "cut node nowhere is not in the netlist"),
    ("Z", ("EN",), "cut node EN is a port"),
    ("Z", ("ZN",), "cut node ZN is a port"),
    ("Z", ("mid", "lat"), "cut node lat does not border"),
    ("ZN", ("latb", "mid"), "cut node mid does not border"),
    ("Z", (), "names no node"),
    ("D", ("lat",), "has no output D"),
    ("lat", ("latb",), "has no output lat"),
], ids=["missing node", "input port", "output port", "past the first stage", "past the other output",
        "empty cut", "input as output", "internal node as output"])
def test_refused_cut(text, output, cut, words):
    with pytest.raises(DelayError, match=words):
        region(text, output, cut, OUTPUTS)


def test_output_left_out_of_the_outputs_is_refused(text):
    with pytest.raises(DelayError, match="has no output ZN"):
        region(text, "ZN", ("latb",), ("Z",))


# garbled netlists

def garbled(text, case):
    lines = text.splitlines()
    if case == "no .subckt":
        return "\n".join(line for line in lines if not line.startswith(".subckt"))
    if case == "no .ends":
        return "\n".join(line for line in lines if not line.startswith(".ends"))
    if case == "resistor":
        return text.replace("XN8 n1 EN VSS VSS", "R1 n1 VSS 1k\nXN8 n1 EN VSS VSS")
    if case == "short transistor line":
        return text.replace("XN6 fbn latb VSS VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 ng=1 m=1", "XN6 fbn latb VSS")
    if case == "no transistor":
        return "\n".join(line for line in lines if not line.startswith("X"))
    if case == "empty":
        return "* nothing but a comment\n\n"
    raise AssertionError(case)


@pytest.mark.parametrize("case, words", [
    ("no .subckt", "does not begin with .subckt"),
    ("no .ends", "has no .ends"),
    ("resistor", "is not a transistor line"),
    ("short transistor line", "is not a transistor line"),
    ("no transistor", "holds no transistor"),
    ("empty", "is empty"),
])
def test_garbled_netlist_is_refused(text, case, words):
    with pytest.raises(DelayError, match=words):
        region(garbled(text, case), "Z", LATCH_CUT, OUTPUTS)


# device lines

def test_subckt_keeps_every_line_as_written(text):
    # widths are spelled three ways and the output stages carry a tab, so a line rebuilt from its fields would differ
    part = region(text, "Z", LATCH_CUT, OUTPUTS)
    lines = part.subckt("z_region").splitlines()
    assert lines[0] == ".subckt z_region lat ck2 ckb EN Z ZN VDD VSS"
    assert lines[-1] == ".ends z_region"
    lines_as_written = written(text)
    assert lines[1:-1] == [lines_as_written[name] for name in LATCH_SIDE]
    assert "\t" in lines_as_written["XN9"] and lines_as_written["XN9"] in lines
    assert [device.line for device in part.devices] == lines[1:-1]


def test_device_terminals(text):
    part = region(text, "Z", ("latb",), OUTPUTS)
    first = part.devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.bulk) == ("XN7", "mid", "latb", "n1", "VSS")
    assert first.channel == ("mid", "n1") and first.nodes == ("mid", "latb", "n1")


# cuts of the kit's cells

def components(devices, stops):
    """Non-stop nodes grouped by the devices that join them, as a node -> group representative map."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for device in devices:
        kept = [node for node in device.nodes if node not in stops]
        for node in kept:
            root(node)
        for first, second in zip(kept, kept[1:]):
            parent[root(first)] = root(second)
    return root


def cut_study_row(cell, output, cut):
    """The row of reports/cuts.md for one cell, output and cut, by column name."""
    rows = [line.strip("|").split("|") for line in (ROOT / "reports" / "cuts.md").read_text().splitlines()
            if line.startswith("|")]
    head = [name.strip() for name in rows[0]]
    for row in rows[2:]:
        found = dict(zip(head, (value.strip() for value in row)))
        if (found["cell"], found["output"], found["cut"]) == (cell, output, ", ".join(cut)):
            return found
    raise AssertionError(f"reports/cuts.md has no row for {cell} {output} cut {', '.join(cut)}")


@pytest.mark.parametrize("cell, output", [(cell, output) for cell, item in CELLS.items() for output in item.cuts])
def test_every_kit_cut_gives_a_region_of_its_output(kit, cell, output):
    ports, text = kit.netlist(cell)
    outputs = CELLS[cell].outputs
    part = region(text, output, CELLS[cell].cuts[output].nodes, outputs)
    assert output in part.outputs
    assert set(part.outputs) <= set(outputs)
    assert set(part.boundary) <= set(part.cut) | set(ports)
    assert set(part.cut) <= set(part.boundary)
    kit_lines = written(text)
    assert [device.line for device in part.devices] == [kit_lines[name] for name in names(part)]


def test_flop_q_region_is_the_cut_study_s(kit):
    from ovlet.dcalc.cut import parse

    cell, output = "sg13g2_dfrbp_2", "Q"
    ports, text = kit.netlist(cell)
    cut = CELLS[cell].cuts[output].nodes
    outputs = CELLS[cell].outputs
    _, _, devices = parse(text)
    stops = {*cut, *RAILS, *(port for port in ports if port not in outputs and port not in RAILS)}
    group = components(devices, stops)
    expected = tuple(device.name for device in devices
                     if any(node not in stops and group(node) == group(output) for node in device.nodes))

    part = region(text, output, cut, outputs)
    assert names(part) == expected
    assert {"XN16", "XP16", "XN14", "XP14", "XN9", "XP9"} <= set(expected)
    assert not {"XN4", "XP4", "XN8", "XP8", "XN2", "XP2"} & set(expected)
    row = cut_study_row(cell, output, cut)
    assert int(row["transistors"]) == len(expected)
    assert row["outputs inside"] == ", ".join(part.outputs)


# the cut study's pick

def study_result(cut, devices, delay, slew, swing=0.5, refused=None):
    from ovlet.dcalc.cutstudy import CutResult

    result = CutResult("sg13g2_dfrbp_2", "Q", cut, devices, ("Q",), refused=refused)
    if refused is None:
        result.rows = [{"label": "a", "delay": delay, "slew": 0.0, "swing": swing},
                       {"label": "b", "delay": 0.0, "slew": slew, "swing": swing / 2}]
    return result


@pytest.mark.parametrize("error, met", [(0.01 * 1.001, False), (0.01 * 0.999, True), (-0.01 * 1.001, False)])
def test_cut_limit_just_past_each_side(error, met):
    assert study_result(("net5",), 4, error, 0.0).met is met
    assert study_result(("net5",), 4, 0.0, error).met is met


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_fewest_transistors_that_meet_in_either_order(order):
    from ovlet.dcalc.cutstudy import chosen

    results = [study_result(("net6",), 23, 0.001, 0.001), study_result(("net4",), 16, 0.002, -0.003),
               study_result(("net5",), 4, 0.02, 0.0), study_result(("net1",), 2, 0.0, 0.0, refused="not a cut")]
    assert chosen(results[::order])[("sg13g2_dfrbp_2", "Q")].cut == ("net4",)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_and_swing_in_either_order(order):
    from ovlet.dcalc.cutstudy import CutResult

    result = CutResult("sg13g2_dfrbp_2", "Q", ("net4",), 16, ("Q",))
    result.rows = [{"label": "small", "delay": 0.002, "slew": -0.004, "swing": 0.61},
                   {"label": "large", "delay": -0.003, "slew": 0.001, "swing": 0.64}][::order]
    assert result.worst("delay") == (-0.003, "large")
    assert result.worst("slew") == (-0.004, "small")
    assert result.swing == 0.64


def test_study_problems_name_a_wrong_cut_or_swing():
    from types import SimpleNamespace

    from ovlet.characterize.cells import Cut
    from ovlet.dcalc.cutstudy import CANDIDATES, problems

    picked = {key: SimpleNamespace(cut=CELLS[key[0]].cuts[key[1]].nodes, swing=CELLS[key[0]].cuts[key[1]].swing + 0.004)
              for key in CANDIDATES}
    assert problems(picked, CELLS) == []
    changed = dict(picked)
    changed[("sg13g2_dfrbp_2", "Q")] = SimpleNamespace(cut=("net5",), swing=0.7)
    assert problems(changed, CELLS) == ["sg13g2_dfrbp_2 Q: the cell table's cut is net4, clkpos, clkneg, the study "
                                        "picks net5"]
    wider = dict(picked)
    wider[("sg13g2_lgcp_1", "GCLK")] = SimpleNamespace(cut=("int_GATE",), swing=0.7312)
    assert problems(wider, CELLS) == ["sg13g2_lgcp_1 GCLK: the cell table gives a swing of 0.72, the study "
                                      "measured 0.7312, so 0.73"]
    missing = {key: value for key, value in picked.items() if key != ("sg13g2_dlhq_1", "Q")}
    assert problems(missing, CELLS) == ["sg13g2_dlhq_1 Q: no candidate cut meets 1 %"]
    assert Cut(("x",), 0.5).swing == 0.5
