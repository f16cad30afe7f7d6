import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT, require
from ovlet.dcalc import DelayError, opensta, spef
from ovlet.dcalc.net import Net, Wire, receiver_capacitance, wire_net

FLOP = "sg13g2_dfrbp_2"
LIB = ROOT / "lib" / "tt" / f"{FLOP}.lib"
DRIVER = spef.Pin(spef.DRIVER, FLOP, "Q")
RECEIVER = spef.Pin(spef.RECEIVER, FLOP, "D")
DESIGN = spef.design_name(FLOP, "Q")
NET = Net(0.0017, 0.0015, {"left": 0.012, "right": 0.009})
PATCH = ROOT / "tests" / "faults" / "spef_coupling_in_pf.patch"


def cap_lines(body):
    block = body.split("*CAP\n", 1)[1].split("*RES", 1)[0]
    return [line.split() for line in block.strip().splitlines()]


def read_back(tmp_path, body, name="net.spef"):
    path = tmp_path / name
    path.write_text(body)
    require("sta")
    return opensta.run_sta([LIB], DESIGN, path, "clk", 0.0966, "CLK", "Q", tmp_path)


# writer

def test_quiet_neighbours_keep_their_coupling_entries():
    lines = cap_lines(spef.text(NET, {}, DRIVER, RECEIVER, DESIGN))
    assert lines == [["1", "driver:Q", "1.7"], ["2", "driver:Q", "left", "12"], ["3", "driver:Q", "right", "9"]]


@pytest.mark.parametrize("factors, ground", [({"left": 2.0}, 1.7 + 24.0), ({"left": 0.0, "right": 2.0}, 1.7 + 18.0),
                                             ({"right": 2.0, "left": 0.0}, 1.7 + 18.0)])
def test_other_factors_are_written_decoupled_on_ground(factors, ground):
    lines = cap_lines(spef.text(NET, factors, DRIVER, RECEIVER, DESIGN))
    assert float(lines[0][2]) == pytest.approx(ground)
    kept = {line[2] for line in lines[1:]}
    assert kept == {name for name in NET.couplings if factors.get(name, 1.0) == 1.0}
    kept_pf = sum(NET.couplings[name] for name in kept)
    assert spef.total(NET, factors) == pytest.approx(ground * 1e-3 + kept_pf)
    assert spef.total(NET, factors) + NET.pin == pytest.approx(NET.miller_load(factors))


def test_header_names_units_pins_and_pin_capacitance():
    body = spef.text(NET, {}, DRIVER, RECEIVER, DESIGN)
    assert "*C_UNIT 1 FF" in body and "*T_UNIT 1 NS" in body
    assert '*DESIGN_FLOW "PIN_CAP NONE"' in body
    assert "*I driver:Q O *D sg13g2_dfrbp_2" in body and "*I receiver:D I *D sg13g2_dfrbp_2" in body
    included = spef.text(NET, {}, DRIVER, RECEIVER, DESIGN, unit="pF", pin_included=True)
    assert "*C_UNIT 1 PF" in included and '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in included
    assert ["2", "receiver:D", "0.0015"] in cap_lines(included)


@pytest.mark.parametrize("factors", [{"left": -1.0}, {"left": float("nan")}, {"middle": 1.0}])
def test_unwritable_factors_are_refused(factors):
    with pytest.raises(DelayError):
        spef.text(NET, factors, DRIVER, RECEIVER, DESIGN)


def test_unknown_unit_and_names_are_refused():
    with pytest.raises(DelayError, match="unit"):
        spef.text(NET, {}, DRIVER, RECEIVER, DESIGN, unit="nF")
    with pytest.raises(DelayError):
        spef.Pin("driver", FLOP, "Q N")


def test_header_reader_takes_unit_and_pin_flag(tmp_path):
    path = tmp_path / "net.spef"
    path.write_text(spef.text(NET, {}, DRIVER, RECEIVER, DESIGN))
    assert spef.read_header(path) == (1e-3, False)
    path.write_text(spef.text(NET, {}, DRIVER, RECEIVER, DESIGN, unit="PF", pin_included=True))
    assert spef.read_header(path) == (1.0, True)


@pytest.mark.parametrize("change", [("*C_UNIT 1 FF\n", ""), ("*C_UNIT 1 FF", "*C_UNIT 1 KF"),
                                    ("*C_UNIT 1 FF", "*C_UNIT x FF"), ('*DESIGN_FLOW "PIN_CAP NONE"\n', ""),
                                    ('*SPEF "IEEE 1481-1998"', "*SPEF")])
def test_header_without_unit_or_pin_flag_is_refused(tmp_path, change):
    path = tmp_path / "net.spef"
    path.write_text(spef.text(NET, {}, DRIVER, RECEIVER, DESIGN).replace(*change))
    with pytest.raises(DelayError):
        spef.read_header(path)
    with pytest.raises(DelayError):
        spef.read_header(tmp_path / "missing.spef")


# hand calculation of one lumped net

def test_lumped_total_against_a_hand_calculation():
    pin = receiver_capacitance(LIB, FLOP, "D")
    net = wire_net(Wire("Metal2", 100.0, spacing=4.0), pin)
    per = net.per_length
    by_hand = (per["ground"] + per["left"] + per["right"]) * 100.0 * 1e-6
    assert spef.total(net, {}) == pytest.approx(by_hand, rel=1e-9)
    assert 5e-3 < by_hand < 1e-2
    assert spef.total(net, {}) + pin == pytest.approx(net.total, rel=1e-12)


@pytest.mark.sta
def test_report_net_against_a_hand_calculation(tmp_path):
    pin = receiver_capacitance(LIB, FLOP, "D", "rise")
    net = wire_net(Wire("Metal2", 100.0, spacing=4.0), pin)
    per = net.per_length
    by_hand = (per["ground"] + per["left"] + per["right"]) * 100.0 * 1e-6 + pin
    (least, _), _ = read_back(tmp_path, spef.text(net, {}, DRIVER, RECEIVER, DESIGN))
    assert least == pytest.approx(by_hand, rel=1e-5)


# read back by OpenSTA

@pytest.mark.sta
@pytest.mark.parametrize("unit", ["FF", "PF"])
@pytest.mark.parametrize("pin_included", [False, True])
def test_opensta_reads_back_the_written_total(tmp_path, unit, pin_included):
    pin = receiver_capacitance(LIB, FLOP, "D", "rise")
    net = Net(NET.ground, pin, dict(NET.couplings))
    body = spef.text(net, {"right": 2.0}, DRIVER, RECEIVER, DESIGN, unit=unit, pin_included=pin_included)
    (least, greatest), edges = read_back(tmp_path, body)
    written = spef.total(net, {"right": 2.0}, pin_included)
    total = written if pin_included else written + pin
    assert total == pytest.approx(net.miller_load({"right": 2.0}), rel=1e-12)
    assert least == pytest.approx(total, rel=1e-5)
    assert greatest == pytest.approx(total, rel=2e-4)
    assert set(edges) == {"rise", "fall"}


@pytest.mark.sta
@pytest.mark.parametrize("body", [
    "garbage\n",
    spef.text(NET, {}, DRIVER, RECEIVER, DESIGN).replace("*C_UNIT 1 FF\n", ""),
    spef.text(NET, {}, DRIVER, RECEIVER, DESIGN).replace("*END", ""),
    spef.text(NET, {}, DRIVER, RECEIVER, DESIGN).replace("driver:Q left", "driver:X left"),
    spef.text(NET, {}, DRIVER, RECEIVER, DESIGN).replace("*D_NET victim", "*D_NET nowhere"),
])
def test_garbled_or_unitless_spef_fails_the_comparison(tmp_path, body):
    with pytest.raises(opensta.StaError):
        read_back(tmp_path, body)


def test_missing_opensta_fails(tmp_path, monkeypatch):
    path = tmp_path / "net.spef"
    path.write_text(spef.text(NET, {}, DRIVER, RECEIVER, DESIGN))
    monkeypatch.setattr(opensta.shutil, "which", lambda name: None)
    with pytest.raises(opensta.StaError, match="not on PATH"):
        opensta.run_sta([LIB], DESIGN, path, "clk", 0.0966, "CLK", "Q", tmp_path)


# the planted pF fault, applied to a copy

WRITE = """
import sys
from ovlet.dcalc import spef
from ovlet.dcalc.net import Net
net = Net(0.0017, {pin!r}, {{"left": 0.012, "right": 0.009}})
sys.stdout.write(spef.text(net, {{}}, spef.Pin("driver", "sg13g2_dfrbp_2", "Q"),
                 spef.Pin("receiver", "sg13g2_dfrbp_2", "D"), "coupled_sg13g2_dfrbp_2_Q"))
"""


def test_pf_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("deliberate test bug")


@pytest.mark.sta
def test_pf_fault_shows_a_factor_of_1000_in_report_net(tmp_path):
    shutil.copytree(ROOT / "ovlet", tmp_path / "copy" / "ovlet")
    require("patch")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path / "copy", capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    pin = receiver_capacitance(LIB, FLOP, "D", "rise")
    script = WRITE.format(pin=pin)
    bodies = {}
    for name, folder in (("clean", ROOT), ("patched", tmp_path / "copy")):
        found = subprocess.run([sys.executable, "-c", script], cwd=folder, capture_output=True, text=True,
                               env={**os.environ, "PYTHONPATH": ""})
        assert found.returncode == 0, found.stderr
        bodies[name] = found.stdout
    clean, _ = read_back(tmp_path, bodies["clean"], "clean.spef")
    patched, _ = read_back(tmp_path, bodies["patched"], "patched.spef")
    coupling = 0.021
    assert clean[0] == pytest.approx(0.0017 + coupling + pin, rel=1e-5)
    assert clean[0] - patched[0] == pytest.approx(coupling * (1 - 1e-3), rel=1e-4)
    assert cap_lines(bodies["patched"])[1:] == [["2", "driver:Q", "left", "0.012"], ["3", "driver:Q", "right", "0.009"]]


# reading OpenSTA's report

REPORT = """REPORT_NET
Net victim
 Pin capacitance: 0.0017203-0.0017204
 Wire capacitance: 0.0264460
 Total capacitance: 0.0281663-0.0281664
REPORT_DCALC
CLK ^ -> Q ^
Delay = 0.2841083
Slew = 0.0676635
Driver waveform slew = 0.0676635
CLK ^ -> Q v
Delay = 0.2515311
Slew = 0.0542579
END
"""


def test_report_is_read():
    total, edges = opensta.parse(REPORT, "CLK", "Q")
    assert total == (0.0281663, 0.0281664)
    assert edges == {"rise": {"delay": 0.2841083, "slew": 0.0676635},
                     "fall": {"delay": 0.2515311, "slew": 0.0542579}}


@pytest.mark.parametrize("change", [
    ("END\n", ""), ("REPORT_NET\n", ""), (" Total capacitance: 0.0281663-0.0281664\n", ""),
    ("Total capacitance: 0.0281663", "Total capacitance: x"), ("Delay = 0.2515311", "Delay = fast"),
    ("Slew = 0.0542579\n", ""), ("CLK ^ -> Q v", "CLK ^ -> Q_N v"), ("CLK ^ -> Q v", "CLK ^ -> Q ^"),
    ("Delay = 0.2841083\n", "Delay = 0.2841083\nDelay = 0.3\n"),
])
def test_garbled_report_is_refused(change):
    with pytest.raises(opensta.StaError):
        opensta.parse(REPORT.replace(*change), "CLK", "Q")


def test_warnings_are_found():
    assert opensta.complaints("x\nWarning: net.spef line 3, pin not found.\n") != []
    assert opensta.complaints("Error: cannot read file x.\n") != []
    assert opensta.complaints("Delay = 0.28\n") == []


# the comparison's limits

def outcome(sta_delay, reference=0.2, total=0.028, sta_total=(0.028, 0.028), label="a"):
    model = SimpleNamespace(delay=reference, slew=reference)
    case = SimpleNamespace(label=label)
    return opensta.Outcome(case, total, sta_total, model, {"delay": reference, "slew": reference},
                           {"delay": sta_delay, "slew": reference})


@pytest.mark.parametrize("reference, inside, past", [(0.030, 0.00199, 0.00201), (0.060, 0.00299, 0.00301)])
@pytest.mark.parametrize("sign", [1, -1])
def test_delay_bound_on_both_sides_of_40_ps(reference, inside, past, sign):
    assert opensta.verdict([outcome(reference + sign * inside, reference)]) == []
    problems = opensta.verdict([outcome(reference + sign * past, reference)])
    assert len(problems) == 2 and all("outside 5 % or 2 ps" in p for p in problems)


@pytest.mark.parametrize("share, ok", [(0.00099, True), (0.00101, False), (-0.00101, False)])
def test_net_capacitance_bound(share, ok):
    found = outcome(0.2, sta_total=(0.028, 0.028 * (1 + share)))
    assert (opensta.verdict([found]) == []) == ok
    found = outcome(0.2, sta_total=(0.028 * (1 + share), 0.028))
    assert (opensta.verdict([found]) == []) == ok


def test_worst_is_the_largest_error_in_either_order():
    small, large = outcome(0.201, label="small"), outcome(0.195, label="large")
    assert opensta.worst([small, large], "delay", "ovlet")[1] == "large"
    assert opensta.worst([large, small], "delay", "ovlet")[1] == "large"
    assert opensta.worst([large, small], "delay", "direct")[0] == pytest.approx(-0.025)


def test_matrix_covers_victims_edges_geometries_and_neighbours():
    cases = opensta.matrix(["coupling", "ground"])
    assert len(cases) == 3 * 2 * 2 * 3
    assert {(c.cell, c.arc) for c in cases} == set(opensta.VICTIMS)
    assert ("sg13g2_dfrbp_2", "CLK->Q_N") in opensta.VICTIMS


def test_netlist_has_a_top_for_every_victim():
    text = opensta.VERILOG.read_text()
    for cell, arc in opensta.VICTIMS:
        output = arc.split("->")[1]
        assert re.search(rf"^module {spef.design_name(cell, output)} ", text, re.M)
