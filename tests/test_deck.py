import pytest

from ovlet.spice.deck import ALTER_PWL_VALUES, DeckError, alter_commands, alterable, render

NETLIST = """.subckt sg13g2_dlhq_1 D GATE Q VDD VSS
MN0 net1 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends"""


def latch_values(**changes):
    values = {
        "cell": "sg13g2_dlhq_1",
        "output": "Q",
        "section": "mos_tt",
        "netlist": NETLIST,
        "options": "reltol=1e-4 chgtol=1e-16",
        "temp": "25",
        "vdd": "1.2",
        "ports": "D GATE Q VDD VSS",
        "gate": "GATE",
        "gate_source": "gate",
        "open": "1.2",
        "closed": "0",
        "others": "",
        "other_loads": "",
        "open0": 1e-9,
        "open0_end": 1.1e-9,
        "rise": 3e-9,
        "rise_end": 3.1e-9,
        "fall": 6e-9,
        "fall_end": 6.1e-9,
        "load": 1e-14,
    }
    values.update(changes)
    return values


def test_render_fills_every_value():
    deck = render("latch_data", latch_values())
    assert deck.startswith("* ovlet transparent latch data to output, sg13g2_dlhq_1 Q\n")
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert "vgate GATE 0 pwl(0 0 1.0000000e-09 0 1.1000000e-09 1.2)" in deck
    assert "cload Q 0 1.0000000e-14" in deck
    assert "x1 D GATE Q VDD VSS sg13g2_dlhq_1" in deck
    assert "$" not in deck


def test_render_with_missing_value_fails():
    values = latch_values()
    del values["fall_end"]
    with pytest.raises(DeckError, match="fall_end"):
        render("latch_data", values)


def test_render_with_extra_value_fails():
    with pytest.raises(DeckError, match="slew"):
        render("latch_data", latch_values(slew=0.1))


def test_alterable_splits_sources_and_loads():
    fixed, values = alterable(render("latch_data", latch_values()))
    assert "vgate GATE 0 pwl[6]" in fixed
    assert "vd D 0 pwl[10]" in fixed
    assert "cload Q 0" in fixed.splitlines()
    assert values["cload"] == ("value", 1e-14)
    assert values["vgate"] == ("pwl", [0.0, 0.0, 1e-9, 0.0, 1.1e-9, 1.2])
    assert values["vd"][1][2] == 3e-9


def test_decks_that_differ_in_load_and_pwl_time_share_fixed_text():
    first, first_values = alterable(render("latch_data", latch_values()))
    second, second_values = alterable(render("latch_data", latch_values(load=2e-14, rise=2.5e-9)))
    assert first == second
    assert first_values != second_values
    assert second_values["cload"] == ("value", 2e-14)
    assert second_values["vd"][1][2] == 2.5e-9


def test_decks_that_differ_in_section_do_not_share_fixed_text():
    first, _ = alterable(render("latch_data", latch_values()))
    second, _ = alterable(render("latch_data", latch_values(section="mos_ss")))
    assert first != second


def test_odd_pwl_list_fails():
    with pytest.raises(DeckError):
        alterable("va A 0 pwl(0 0 1e-9)\n")


def test_pwl_times_that_do_not_increase_fail():
    with pytest.raises(DeckError):
        alterable("va A 0 pwl(0 0 2e-9 1.2 1e-9 0)\n")
    with pytest.raises(DeckError):
        alterable("va A 0 pwl(0 0 1e-9 0 1e-9 1.2)\n")


def test_alter_commands_text():
    values = {"vd": ("pwl", [0.0, 0.0, 1e-9, 1.2]), "cload": ("value", 2e-14)}
    assert alter_commands(values) == [
        "alter cload = 2.0000000e-14",
        "alter @vd[pwl] = [ 0.0000000e+00 0.0000000e+00 1.0000000e-09 1.2000000e+00 ]",
    ]


def _ramp_source(points):
    values = " ".join(f"{k * 1e-11:.3e} {k * 0.01:.3f}" for k in range(points))
    return f"va A 0 pwl({values})"


def test_long_pwl_stays_in_the_fixed_text():
    short, short_values = alterable(_ramp_source(ALTER_PWL_VALUES // 2))
    assert short == f"va A 0 pwl[{ALTER_PWL_VALUES}]"
    assert "va" in short_values
    line = _ramp_source(ALTER_PWL_VALUES // 2 + 1)
    long, long_values = alterable(line)
    assert long == line
    assert long_values == {}


def test_long_pwl_is_still_checked():
    line = _ramp_source(ALTER_PWL_VALUES // 2 + 1).replace("0.000e+00 0.000", "5.000e-11 0.000", 1)
    with pytest.raises(DeckError):
        alterable(line)
