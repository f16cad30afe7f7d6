import re
import subprocess

import pytest

from conftest import ROOT, misses_are_listed, require
from ovlet.characterize.cells import CELLS

LIBS = ROOT / "lib" / "tt"

DESIGN = """
module top(input clk, rst_n, d, en, d2, en_n, rst2_n, d3, output reg q, output reg q2, output reg q3);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else q <= d;
  always @*
    if (en) q2 = d2;
  always @*
    if (!rst2_n) q3 = 1'b0;
    else if (!en_n) q3 = d3;
endmodule
"""

SCAN_DESIGN = """
module top(input clk, rst_n, d, si, se, output reg q);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else q <= se ? si : d;
endmodule
"""

LATCHES = ("sg13g2_dlhq_1", "sg13g2_dllr_1")

# flop library, design, and the cell each storage element must map to
MAPPINGS = {
    "sg13g2_dfrbp_2": (DESIGN, {"sg13g2_dfrbp_2": 1, "sg13g2_dlhq_1": 1, "sg13g2_dllr_1": 1}),
    "sg13g2_dfrbpq_1": (DESIGN, {"sg13g2_dfrbpq_1": 1, "sg13g2_dlhq_1": 1, "sg13g2_dllr_1": 1}),
    "sg13g2_sdfrbp_1": (SCAN_DESIGN, {"sg13g2_sdfrbp_1": 1}),
}


def yosys(script, tmp_path):
    require("yosys")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)


def counts(text):
    """Cell counts from a Yosys stat report."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s+(\d+)\s+(?:[\d.]+\s+)?(\S+)$", line) or re.match(r"^\s+(\S+)\s+(\d+)$", line)
        if not match:
            continue
        first, second = match.groups()
        count, name = (first, second) if first.isdigit() else (second, first)
        if name.startswith(("sg13g2_", "$_")):
            found[name] = int(count)
    return found


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_yosys_reads_each_library(cell, tmp_path):
    path = LIBS / f"{cell}.lib"
    assert path.is_file(), f"{path} is missing"
    done = yosys(f"read_liberty -lib {path}", tmp_path)
    assert done.returncode == 0, done.stderr
    assert not re.search(r"warning|error", done.stdout + done.stderr, re.I), done.stdout + done.stderr


def test_stat_counts_are_read():
    text = "   Number of cells:   3\n     sg13g2_dfrbpq_1      1\n     $_NOT_      2\n"
    assert counts(text) == {"sg13g2_dfrbpq_1": 1, "$_NOT_": 2}
    assert counts("no report\n") == {}


def test_flops_and_latches_map_to_the_written_cells(tmp_path):
    misses = {}
    for flop, (design, wanted) in MAPPINGS.items():
        (tmp_path / "top.v").write_text(design)
        libraries = " ".join(f"-liberty {LIBS / f'{cell}.lib'}" for cell in (flop, *LATCHES))
        # a latch with an active-low enable and no reset is made one with a reset held off, so dllr can take it
        script = (f"read_verilog top.v; synth -top top; "
                  f"dfflibmap {libraries}; tee -o stat.txt stat")
        done = yosys(script, tmp_path)
        report = (tmp_path / "stat.txt").read_text() if (tmp_path / "stat.txt").exists() else ""
        found = counts(report)
        left = {name: count for name, count in found.items() if name.startswith(("$_DFF", "$_DLATCH", "$_SDFF"))}
        mapped = {name: found.get(name, 0) for name in wanted}
        if done.returncode != 0 or left or mapped != wanted:
            error = done.stderr.strip().splitlines()[-1:] if done.returncode else []
            misses[f"cases:yosys-map/{flop}"] = {"mapped": mapped, "left": left, "error": error}
        (tmp_path / "stat.txt").unlink(missing_ok=True)
    misses_are_listed(misses, "cases:yosys-map/")
