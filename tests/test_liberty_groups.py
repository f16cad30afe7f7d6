import pytest
from liberty.parser import parse_liberty

from conftest import ROOT


def cell_group(cell, corner="tt"):
    path = ROOT / "lib" / corner / f"{cell}.lib"
    assert path.is_file(), f"{path} is missing"
    library = parse_liberty(path.read_text())
    [group] = [g for g in library.get_groups("cell") if str(g.args[0]).strip('"') == cell]
    return group


def pins(group):
    return {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}


def text(value):
    return str(value).strip().strip('"')


def test_clock_gate_groups():
    group = cell_group("sg13g2_lgcp_1")
    assert text(group["clock_gating_integrated_cell"]) == "latch_posedge"
    found = pins(group)
    assert text(found["int_GATE"]["direction"]) == "internal"
    assert text(found["int_GATE"]["internal_node"]) == "int_GATE"
    assert text(found["GCLK"]["clock_gate_out_pin"]) == "true"
    assert text(found["GCLK"]["state_function"]) == "CLK&int_GATE"
    # a function would let logic mapping take the cell for an and gate
    assert found["GCLK"].get("function") is None
    assert text(found["CLK"]["clock"]) == text(found["CLK"]["clock_gate_clock_pin"]) == "true"
    assert text(found["GATE"]["clock_gate_enable_pin"]) == "true"
    assert found["GATE"].get("clock") is None
    [table] = group.get_groups("statetable")
    assert [text(arg) for arg in table.args] == ["CLK GATE", "int_GATE"]
    assert text(table["table"]) == "L L : - : L, L H : - : H, H - : - : N"
    kinds = {text(t["timing_type"]) for t in found["GATE"].get_groups("timing")}
    assert kinds == {"setup_rising", "hold_rising"}


def test_scan_flop_groups():
    group = cell_group("sg13g2_sdfrbp_1")
    [flop] = group.get_groups("ff")
    assert text(flop["next_state"]) == "(D&!SCE)|(SCD&SCE)"
    assert text(flop["clear"]) == "!RESET_B"
    found = pins(group)
    assert {name: text(found[name]["nextstate_type"]) for name in ("D", "SCD", "SCE")} == \
        {"D": "data", "SCD": "scan_in", "SCE": "scan_enable"}
    [test_cell] = group.get_groups("test_cell")
    [plain] = test_cell.get_groups("ff")
    assert text(plain["next_state"]) == "D"
    roles = {text(pin.args[0]): text(pin["signal_type"]) for pin in test_cell.get_groups("pin")
             if pin.get("signal_type") is not None}
    assert roles == {"SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out",
                     "Q_N": "test_scan_out_inverted"}
    for name in ("D", "SCD", "SCE"):
        kinds = {text(t["timing_type"]) for t in found[name].get_groups("timing")}
        assert kinds == {"setup_rising", "hold_rising"}


# D and SCD name the select in every energy group, so a pin that the mux does
# not pass is charged its own edges only
@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_scan_flop_data_pin_energy_groups(corner):
    found = pins(cell_group("sg13g2_sdfrbp_1", corner))
    whens = {name: sorted(text(group["when"]) for group in found[name].get_groups("internal_power"))
             for name in ("D", "SCD", "SCE")}
    assert whens == {"D": ["!CLK&!SCE", "CLK&!SCE", "SCE"], "SCD": ["!CLK&SCE", "!SCE", "CLK&SCE"],
                     "SCE": ["!CLK", "CLK"]}


def test_active_low_latch_groups():
    group = cell_group("sg13g2_dllr_1")
    [latch] = group.get_groups("latch")
    assert (text(latch["enable"]), text(latch["data_in"]), text(latch["clear"])) == ("!GATE_N", "D", "!RESET_B")
    found = pins(group)
    assert text(found["GATE_N"]["clock"]) == "true"
    assert found["D"].get("clock") is None
    arcs = {(text(t["related_pin"]), text(t["timing_type"]), text(t["timing_sense"]))
            for t in found["Q_N"].get_groups("timing")}
    assert ("GATE_N", "falling_edge", "non_unate") in arcs
    assert ("RESET_B", "preset", "negative_unate") in arcs
    assert ("RESET_B", "combinational_fall", "negative_unate") in arcs
    assert ("D", "combinational", "negative_unate") in arcs


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dfrbpq_1"])
def test_cells_without_scan_or_gate_carry_neither(cell):
    group = cell_group(cell)
    assert group.get("clock_gating_integrated_cell") is None
    assert group.get_groups("test_cell") == [] and group.get_groups("statetable") == []
    assert all(pin.get("nextstate_type") is None for pin in group.get_groups("pin"))
