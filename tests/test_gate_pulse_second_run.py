import json

import pytest

from conftest import ROOT
from second_run import AGREEMENT_NS, agreement, batch, limit_near

pytestmark = pytest.mark.spice

VDD = 1.2
FIRST_SLEW_NS = 0.0186
# a straight ramp spans its 20-80 % slew over 0.6 of the swing
SPAN = 0.6
RAMP_NS = FIRST_SLEW_NS / SPAN
BEGIN_NS = 0.5
SETTLE_NS = 1.5
# a pulse shorter than its ramps keeps a flat top this long either side of its
# turn, because PWL times must increase
TOP_NS = 0.05e-3
# band around a rail, as a share of the swing
RAIL = 0.10


def committed_pulse():
    record = json.loads((ROOT / "ecsm" / "tt" / "sg13g2_lgcp_1.json").read_text())
    for table in record["constraints"]:
        if (table["pin"], table["timing_type"], table["edge"]) == ("CLK", "min_pulse_width", "rise"):
            assert table["index_1"][0] == FIRST_SLEW_NS
            return table["values"][0]
    raise AssertionError("no high pulse width of CLK in the committed file")


def clock_pulse(width_ns):
    """Corners of the CLK pulse in ns and its top in volts, with its 50 % crossings width_ns apart."""
    middle = BEGIN_NS + RAMP_NS / 2
    if width_ns > RAMP_NS:
        top = VDD
        rise_end, fall_start = middle + RAMP_NS / 2, middle + width_ns - RAMP_NS / 2
    else:
        # both ramps keep their slope and meet below the rail
        top = VDD * (0.5 + (width_ns / 2 - TOP_NS) / RAMP_NS)
        rise_end, fall_start = middle + width_ns / 2 - TOP_NS, middle + width_ns / 2 + TOP_NS
    return BEGIN_NS, rise_end, top, fall_start, middle + width_ns + RAMP_NS / 2


def run(width_ns, kit, folder):
    """Measurements of the deck with one CLK pulse width_ns wide at 50 %, from plain batch ngspice."""
    rise_start, rise_end, top, fall_start, fall_end = clock_pulse(width_ns)
    stop = fall_end + SETTLE_NS

    values = batch("second_run_gate_pulse.sp", {
        "width_ps": f"{1e3 * width_ns:.3f}", "top": f"{top:.6f}",
        "rise_start": f"{rise_start:.6f}", "rise_end": f"{rise_end:.6f}",
        "fall_start": f"{fall_start:.6f}", "fall_end": f"{fall_end:.6f}",
        "stop": f"{stop:.6f}", "finish": f"{stop + 0.010:.6f}"}, kit, folder)
    missing = {"clk_rise", "clk_fall", "gclk_before", "latch_before"} - values.keys()
    assert not missing, f"no {sorted(missing)} measured"

    # pulse placed as asked, on a cell holding the enable with GCLK low
    placed = 1e9 * (values["clk_fall"] - values["clk_rise"])
    assert abs(placed - width_ns) < 1e-5, (placed, width_ns)
    assert abs(values["gclk_before"]) / VDD < RAIL, values
    assert abs(values["latch_before"] - VDD) / VDD < RAIL, values
    return values


def passes(values):
    """GCLK comes within RAIL of VDD and back within RAIL of 0, and int_GATE ends within RAIL of VDD."""
    if not {"gclk_most", "gclk_end", "latch_end"} <= values.keys():
        return False
    reached = values["gclk_most"] / VDD >= 1 - RAIL
    returned = abs(values["gclk_end"]) / VDD < RAIL
    kept = abs(values["latch_end"] - VDD) / VDD < RAIL
    return reached and returned and kept


def test_clock_pulse_width_against_a_second_run(kit, tmp_path):
    value = committed_pulse()
    failing, passing, trail, widened = limit_near(value, lambda x: passes(run(x, kit, tmp_path)), least=0.0)
    assert abs(value - passing) <= AGREEMENT_NS, agreement(value, failing, passing, trail, widened)


def test_a_short_pulse_keeps_its_crossings_apart():
    for width_ns in (0.005, RAMP_NS, 0.067):
        rise_start, rise_end, top, fall_start, fall_end = clock_pulse(width_ns)
        slope = VDD / RAMP_NS
        assert top <= VDD
        assert rise_start < rise_end < fall_start < fall_end
        assert (rise_end - rise_start) * slope == pytest.approx(top)
        assert (fall_end - fall_start) * slope == pytest.approx(top)
        rise_50 = rise_start + VDD / 2 / slope
        fall_50 = fall_end - VDD / 2 / slope
        assert fall_50 - rise_50 == pytest.approx(width_ns)


def test_the_pass_rule_at_its_edges():
    swung = {"gclk_most": VDD, "gclk_end": 0.0, "latch_end": VDD}
    just_inside, just_outside = 0.099 * VDD, 0.101 * VDD
    assert passes(swung)

    # peak of GCLK
    assert passes({**swung, "gclk_most": VDD - just_inside})
    assert not passes({**swung, "gclk_most": VDD - just_outside})

    # GCLK back at 0
    assert passes({**swung, "gclk_end": just_inside})
    assert not passes({**swung, "gclk_end": just_outside})
    assert not passes({**swung, "gclk_end": -just_outside})

    # int_GATE still at 1
    assert passes({**swung, "latch_end": VDD - just_inside})
    assert not passes({**swung, "latch_end": VDD - just_outside})
    assert not passes({**swung, "latch_end": VDD + just_outside})

    for name in swung:
        assert not passes({key: level for key, level in swung.items() if key != name})
