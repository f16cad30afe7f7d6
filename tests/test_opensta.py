import os
import re
import subprocess

import pytest

from conftest import ROOT, misses_are_listed, require
from ovlet.characterize.cells import CELLS as SPECS
from ovlet.models import ecsm

pytestmark = pytest.mark.sta

CELLS = tuple(SPECS)
EDGE = {"^": "rise", "v": "fall"}


def opensta_arcs(paths):
    require("sta")
    script = ROOT / "ovlet" / "tcl" / "lib_arcs.tcl"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          env={**os.environ, "OVLET_LIBS": " ".join(str(p) for p in paths)},
                          capture_output=True, text=True)
    return done, parse_report(done.stdout)


CHECKS = ("setup", "hold", "recovery", "removal", "width")


def parse_report(text):
    """(cell, from, to, when, from edge, to edge, role) for every arc that report_lib_cell lists.

    The role is the timing check's name, or delay for every other arc.
    """
    arcs = set()
    cell = None
    in_arcs = False
    current = None
    for line in text.splitlines():
        if line.startswith("Cell "):
            cell = line.split()[1]
            in_arcs = False
        elif line.startswith("Timing arcs"):
            in_arcs = True
        elif in_arcs and re.match(r"^ \S+ -> \S+$", line):
            source, _, sink = line.split()
            current = [source, sink, None, None]
        elif in_arcs and line.strip().startswith("when "):
            # OpenSTA prints an and as *
            current[2] = line.strip()[5:].replace("*", "&")
        elif in_arcs and re.match(r"^\s+[\^v] -> [\^v]$", line):
            start, _, end = line.split()
            role = current[3] if current[3] in CHECKS else "delay"
            arcs.add((cell, current[0], current[1], current[2], EDGE[start], EDGE[end], role))
        elif in_arcs and current is not None and current[3] is None and line.startswith("  "):
            current[3] = line.strip()
    return arcs


def characterised_arcs(cells):
    arcs = set()
    for cell in cells:
        record, tables = ecsm.read(ROOT / "ecsm" / "tt" / f"{cell}.json")
        for table in tables:
            arcs.add((cell, table.related_pin, table.pin, table.when, table.input_edge, table.output_edge, "delay"))
        for table in record.get("constraints", []):
            kind = table["timing_type"]
            if kind == "min_pulse_width":
                other = "fall" if table["edge"] == "rise" else "rise"
                arcs.add((cell, table["related_pin"], table["pin"], None, table["edge"], other, "width"))
            else:
                related = "rise" if kind.endswith("_rising") else "fall"
                arcs.add((cell, table["related_pin"], table["pin"], None, related, table["edge"], kind.split("_")[0]))
    return arcs


def test_opensta_lists_exactly_the_characterised_arcs():
    paths = [ROOT / "lib" / "tt" / f"{cell}.lib" for cell in CELLS]
    done, listed = opensta_arcs(paths)
    assert done.returncode == 0, done.stderr
    complaints = [l for l in (done.stdout + done.stderr).splitlines() if re.match(r"^(Warning|Error)", l)]
    assert complaints == []
    # an arc OpenSTA lists otherwise than it was characterised is a miss, listed by cell and pin pair
    misses = {}
    for arc in sorted(listed ^ characterised_arcs(CELLS), key=str):
        misses.setdefault(f"cases:opensta-arcs/{arc[0]}/{arc[1]}->{arc[2]}", []).append(arc)
    misses_are_listed(misses, "cases:opensta-arcs/")
    assert ("sg13g2_dfrbp_2", "RESET_B", "Q_N", "!CLK", "fall", "rise", "delay") in listed
    assert ("sg13g2_dfrbp_2", "CLK", "D", None, "rise", "fall", "hold") in listed
    assert ("sg13g2_dlhq_1", "GATE", "D", None, "fall", "rise", "setup") in listed
    assert ("sg13g2_dfrbp_2", "RESET_B", "RESET_B", None, "fall", "rise", "width") in listed
    assert ("sg13g2_sdfrbp_1", "CLK", "SCE", None, "rise", "fall", "setup") in listed
    assert ("sg13g2_dllr_1", "GATE_N", "Q_N", None, "fall", "rise", "delay") in listed
    assert ("sg13g2_dllr_1", "GATE_N", "GATE_N", None, "fall", "rise", "width") in listed
    assert ("sg13g2_lgcp_1", "CLK", "GCLK", None, "fall", "fall", "delay") in listed
    assert ("sg13g2_lgcp_1", "CLK", "GATE", None, "rise", "rise", "hold") in listed


def test_clear_arc_on_q_n_would_vanish(tmp_path):
    # a clear arc with rise tables only is dropped by OpenSTA without a word,
    # which is why RESET_B to Q_N is written as preset
    text = (ROOT / "lib" / "tt" / "sg13g2_dfrbp_2.lib").read_text()
    broken = re.sub(r"(timing_sense : )negative_unate;(\s+timing_type : )preset;",
                    r"\1positive_unate;\2clear;", text)
    assert broken != text
    path = tmp_path / "clear_on_q_n.lib"
    path.write_text(broken)
    done, listed = opensta_arcs([path])
    assert not any(arc[2] == "Q_N" and arc[1] == "RESET_B" for arc in listed)


def test_parser_reads_a_garbled_report_as_nothing():
    assert parse_report("no cells here\n") == set()
