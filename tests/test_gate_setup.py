import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, require

pytestmark = pytest.mark.spice

# both ramps of the table's first point, 0 to 100 %
RAMP_NS = 0.0186 / 0.6
CLOCK_50_NS = 2.0
PUSH_OUT = 0.10


def committed_setup(edge="rise"):
    record = json.loads((ROOT / "ecsm" / "tt" / "sg13g2_lgcp_1.json").read_text())
    for table in record["constraints"]:
        if (table["pin"], table["timing_type"], table["edge"]) == ("GATE", "setup_rising", edge):
            assert table["index_1"][0] == table["index_2"][0] == 0.0186
            return table["values"][0][0]
    raise AssertionError("no setup of GATE rising in the committed file")


# the two start histories: one clock pulse with GATE low first, or CLK idle low
# from the operating point, which leaves the latch's stack nodes elsewhere
HISTORIES = {
    "pulse": ("one clock pulse with GATE low comes first", "0 0 0.3845n 0 0.4155n 1.2 0.9845n 1.2 1.0155n 0"),
    "idle": ("CLK idle low with GATE low from the operating point", "0 0"),
}


def run(separation_ns, kit, folder, history="pulse"):
    """GCLK of the deck with GATE crossing 50 % the separation before CLK, from plain batch ngspice."""
    require("ngspice")
    middle = CLOCK_50_NS - separation_ns
    comment, clock = HISTORIES[history]
    text = (CASES / "second_run_gate_setup.sp").read_text().format(
        separation_ps=f"{1e3 * separation_ns:.3f}", gate_start=f"{middle - RAMP_NS / 2:.6f}",
        gate_end=f"{middle + RAMP_NS / 2:.6f}", history=comment, clock=clock)
    shutil.copyfile(kit.path("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / "gate.sp").write_text(text)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.root.parent), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}
    assert "clk_rise" in values and "gclk_end" in values, done.stdout[-2000:]
    return values


def passes(values, ample_ps):
    """GCLK passes the pulse: it rises at most PUSH_OUT late and stays within 10 % of the rail."""
    if "gclk_rise" not in values or "gclk_high" not in values:
        return False
    delay = 1e12 * (values["gclk_rise"] - values["clk_rise"])
    return delay <= (1 + PUSH_OUT) * ample_ps and values["gclk_least"] >= 1.08


def limit(value, kit, folder, history):
    """The second run's own limit from one history, bisected to 0.25 ps from 20 ps either side of value."""
    ample = run(1.0, kit, folder, history)
    ample_ps = 1e12 * (ample["gclk_rise"] - ample["clk_rise"])
    assert ample["gclk_least"] >= 1.08
    failing, passing = value - 0.020, value + 0.020
    assert not passes(run(failing, kit, folder, history), ample_ps)
    assert passes(run(passing, kit, folder, history), ample_ps)
    while passing - failing > 0.00025:
        middle = (passing + failing) / 2
        if passes(run(middle, kit, folder, history), ample_ps):
            passing = middle
        else:
            failing = middle
    return passing


def test_enable_setup_against_a_second_run(kit, tmp_path):
    """The table takes the larger limit of the two histories, as the second run does."""
    value = committed_setup()
    limits = {history: limit(value, kit, tmp_path, history) for history in HISTORIES}
    assert abs(value - max(limits.values())) <= 0.0015, (value, limits)


def test_a_pulse_cut_short_does_not_pass():
    values = {"clk_rise": 2e-9, "gclk_rise": 2.05e-9, "gclk_high": 2.07e-9, "gclk_end": 0.2, "gclk_least": 0.1}
    assert not passes(values, 50.0)
    assert passes({**values, "gclk_end": 1.2, "gclk_least": 1.19}, 50.0)
    assert not passes({**values, "gclk_end": 1.2, "gclk_least": 1.19, "gclk_rise": 2.0551e-9}, 50.0)
    assert not passes({"clk_rise": 2e-9, "gclk_end": 0.0, "gclk_least": 0.0}, 50.0)
