import json
import subprocess
import sys

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import ROOT
from ovlet.cli import result_from_ecsm, select

FLOP = "sg13g2_dfrbp_2"


def read(cell, folder="lib/tt"):
    library = parse_liberty((ROOT / folder / f"{cell}.lib").read_text())
    record = json.loads((ROOT / "ecsm" / "tt" / f"{cell}.json").read_text())
    return library.get_groups("cell")[0], record


def pin(cell_group, name):
    return next(p for p in cell_group.get_groups("pin") if str(p.args[0]).strip('"') == name)


def values(table):
    return np.array(table.get_array("values"), dtype=float)


# units: energy in pJ (1 V squared times 1 pF), leakage in pW, constraints in ns
def test_input_pin_energy_is_written_in_pj():
    cell, record = read(FLOP)
    stored = next(t for t in record["power"] if t["pin"] == "CLK" and "related_pin" not in t)
    group = pin(cell, "CLK").get_groups("internal_power")[0]
    written = values(group.get_groups("rise_power")[0]).ravel()
    assert written == pytest.approx(np.array(stored["rise"]) * 1e-3, rel=1e-6)
    assert 0.001 < written[0] < 0.1


def test_output_energy_is_written_in_pj():
    cell, record = read(FLOP)
    stored = next(t for t in record["power"] if t["pin"] == "Q" and t.get("related_pin") == "CLK")
    group = next(g for g in pin(cell, "Q").get_groups("internal_power")
                 if str(g["related_pin"]).strip('"') == "CLK")
    assert values(group.get_groups("fall_power")[0]) == pytest.approx(np.array(stored["fall"]) * 1e-3, rel=1e-6)


def test_leakage_is_written_in_pw_with_its_mean():
    cell, record = read(FLOP)
    states = {s["when"]: s["power_pw"] for s in record["leakage"]}
    written = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert written.keys() == states.keys()
    for when, value in states.items():
        assert written[when] == pytest.approx(value, rel=1e-6)
    assert float(cell["cell_leakage_power"]) == pytest.approx(np.mean(list(states.values())), rel=1e-6)
    assert 100 < float(cell["cell_leakage_power"]) < 10000


def test_setup_table_is_written_in_ns_on_its_edges():
    cell, record = read(FLOP)
    group = next(g for g in pin(cell, "D").get_groups("timing")
                 if str(g["timing_type"]) == "setup_rising")
    assert str(group["related_pin"]).strip('"') == "CLK"
    for edge in ("rise", "fall"):
        stored = next(t for t in record["constraints"]
                      if t["timing_type"] == "setup_rising" and t["edge"] == edge)
        assert values(group.get_groups(f"{edge}_constraint")[0]) == pytest.approx(np.array(stored["values"]))


def test_sample_view_keeps_the_sampled_tables_only():
    result = select(result_from_ecsm(ROOT / "ecsm" / "tt" / f"{FLOP}.json"), ["CLK->Q", "setup_rising:D"])
    assert {(t.related_pin, t.pin) for t in result.tables} == {("CLK", "Q")}
    assert {t.timing_type for t in result.constraints} == {"setup_rising"}
    assert {t.pin for t in result.power if t.related_pin is None} == {"CLK", "D", "RESET_B"}
    assert {(t.related_pin, t.pin) for t in result.power if t.related_pin} == {("CLK", "Q")}
    assert result.leakage


def test_sample_view_refuses_a_table_it_does_not_have():
    with pytest.raises(KeyError):
        select(result_from_ecsm(ROOT / "ecsm" / "tt" / f"{FLOP}.json"), ["CLK->Q", "setup_falling:D"])


def test_commands_refuse_an_unknown_table(tmp_path):
    for command in (["liberty", "--cell", FLOP, "--arc", "CLK->D", "--out", str(ROOT),
                     "--lib-dir", str(tmp_path)],
                    ["characterize", "--cell", FLOP, "--arc", "hold_falling:D", "--out", str(tmp_path)]):
        done = subprocess.run([sys.executable, "-m", "ovlet.cli", *command], cwd=ROOT, capture_output=True,
                              text=True, env={"PATH": "/usr/bin:/bin", "PDK_ROOT": "/opt/pdk"})
        assert done.returncode != 0
        assert "has no" in done.stderr
    assert not any(tmp_path.rglob("*.lib"))
