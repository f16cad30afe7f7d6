import os
from pathlib import Path

import pytest

from ovlet.kit import KIT_NAME
from ovlet.wire import WireError
from ovlet.wire.stack import TECH_LEF, StackError, itf_path, kit_stack, parse_itf, read_itf, read_lef_heights

METAL = "WMIN=0.1 SMIN=0.1 RPSQ=0.1"

# bottom and thickness in um, summed from the thicknesses in sg13g2_typ.itf
KIT_METALS = {
    "Metal1": (1.48, 0.42),
    "Metal2": (2.40, 0.49),
    "Metal3": (3.43, 0.49),
    "Metal4": (4.46, 0.49),
    "Metal5": (5.49, 0.49),
    "TopMetal1": (6.83, 2.0),
    "TopMetal2": (11.63, 3.0),
}


def itf(*statements, technology="small"):
    return "\n".join([f"TECHNOLOGY = {technology}", *statements]) + "\n"


def two_metals(upper="THICKNESS=0.5", lower="THICKNESS=0.3", middle="THICKNESS=1.0 ER=4.0"):
    return itf(
        "DIELECTRIC top {THICKNESS=2.0 ER=3.0}",
        f"CONDUCTOR m2 {{{upper} {METAL}}}",
        f"DIELECTRIC middle {{{middle}}}",
        f"CONDUCTOR m1 {{{lower} {METAL}}}",
        "DIELECTRIC base {THICKNESS=0.5 ER=3.9}",
    )


@pytest.fixture(scope="module")
def stack():
    return kit_stack()


# kit stack

def test_kit_stack_is_read_from_pdk_root():
    assert itf_path() == Path(os.environ["PDK_ROOT"]) / KIT_NAME / "libs.tech/parasitics/itf/sg13g2_typ.itf"


def test_kit_metals_sit_where_the_rule_puts_them(stack):
    assert stack.technology == "sg13g2"
    assert [metal.name for metal in stack.metals] == list(KIT_METALS)
    for name, (bottom, thickness) in KIT_METALS.items():
        conductor = stack.layer(name)
        assert conductor.bottom == pytest.approx(bottom, abs=1e-9), name
        assert conductor.thickness == pytest.approx(thickness), name


def test_kit_metal2_rules(stack):
    metal2 = stack.layer("Metal2")
    assert (metal2.min_width, metal2.min_spacing, metal2.sheet_resistance) == (0.2, 0.21, 0.088)
    assert metal2.layer_type is None
    assert stack.layer("GatPoly").layer_type == "GATE"
    assert stack.layer("Activ").layer_type == "DIFFUSION"


def test_kit_dielectrics(stack):
    ox2 = [band for band in stack.dielectrics if band.name == "ox2"]
    assert len(ox2) == 1
    assert ox2[0].bottom == pytest.approx(2.40)
    assert ox2[0].top == pytest.approx(3.43)
    assert ox2[0].permittivity == 4.1

    assert stack.dielectrics[0].name == "Trench"
    assert stack.dielectrics[0].bottom == 0.0
    assert stack.dielectrics[-1].name == "air"
    assert stack.height == pytest.approx(20.03)
    for lower, upper in zip(stack.dielectrics, stack.dielectrics[1:]):
        assert upper.bottom == pytest.approx(lower.top)


def test_kit_twice_listed_oxide_is_two_bands(stack):
    bands = [band for band in stack.dielectrics if band.name == "oxTopMetal2"]
    assert [band.thickness for band in bands] == [1.5, 1.5]
    assert bands[0].bottom == pytest.approx(11.63)
    assert bands[1].bottom == pytest.approx(13.13)
    assert bands[1].top == pytest.approx(stack.layer("TopMetal2").top)


def test_kit_vias(stack):
    assert len(stack.vias) == 8
    via1 = next(via for via in stack.vias if via.name == "Via1")
    assert (via1.lower, via1.upper, via1.area, via1.resistance) == ("Metal1", "Metal2", 0.0361, 9.0)


def test_kit_band_at(stack):
    assert stack.band_at(2.40).name == "ox2"
    assert stack.band_at(3.4299).name == "ox2"
    assert stack.band_at(0.0).name == "Trench"
    with pytest.raises(StackError):
        stack.band_at(stack.height)
    with pytest.raises(StackError):
        stack.band_at(-0.01)


def test_kit_metal_steps_match_the_lef(stack):
    # the LEF counts heights from another plane and draws its metals 0.45 um
    # thick against the ITF's 0.49, so only the steps above Metal1 are compared
    lef = read_lef_heights(Path(os.environ["PDK_ROOT"]) / KIT_NAME / TECH_LEF)
    base_itf = stack.layer("Metal1").bottom
    base_lef = lef["Metal1"]["HEIGHT"]
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        step_itf = stack.layer(name).bottom - base_itf
        step_lef = lef[name]["HEIGHT"] - base_lef
        assert abs(step_itf - step_lef) < 0.1, (name, step_itf, step_lef)


def test_layer_missing_from_the_stack(stack):
    with pytest.raises(StackError, match="Metal9"):
        stack.layer("Metal9")


def test_kit_root_without_the_file(tmp_path):
    with pytest.raises(StackError, match="missing"):
        kit_stack(tmp_path / "nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(StackError, match="PDK_ROOT"):
        kit_stack()


# the height rule

def test_conductor_bottom_is_the_dielectric_above():
    stack = parse_itf(two_metals())
    assert stack.layer("m1").bottom == pytest.approx(0.5)
    assert stack.layer("m2").bottom == pytest.approx(1.5)
    assert stack.layer("m1").top == pytest.approx(0.8)
    assert stack.height == pytest.approx(3.5)
    assert [band.name for band in stack.dielectrics] == ["base", "middle", "top"]
    assert [band.bottom for band in stack.dielectrics] == pytest.approx([0.0, 0.5, 1.5])


def test_conductors_add_no_height():
    bare = parse_itf(itf(
        "DIELECTRIC top {THICKNESS=2.0 ER=3.0}",
        "DIELECTRIC middle {THICKNESS=1.0 ER=4.0}",
        "DIELECTRIC base {THICKNESS=0.5 ER=3.9}",
    ))
    metals = parse_itf(two_metals())
    assert metals.height == bare.height
    assert [(band.bottom, band.top) for band in metals.dielectrics] == \
        [(band.bottom, band.top) for band in bare.dielectrics]


def test_conductor_may_reach_into_dielectrics_above():
    stack = parse_itf(itf(
        "DIELECTRIC upper {THICKNESS=1.0 ER=3.0}",
        "DIELECTRIC lower {THICKNESS=0.5 ER=3.0}",
        f"CONDUCTOR thick {{THICKNESS=1.2 {METAL}}}",
        "DIELECTRIC base {THICKNESS=1.0 ER=4.0}",
    ))
    thick = stack.layer("thick")
    assert thick.bottom == pytest.approx(1.0)
    assert thick.top == pytest.approx(2.2)
    assert stack.band_at(thick.top).name == "upper"


def test_conductor_may_reach_the_top_of_the_stack():
    stack = parse_itf(two_metals(upper="THICKNESS=2.0"))
    assert stack.layer("m2").top == pytest.approx(stack.height)


def test_conductors_may_meet_in_height():
    stack = parse_itf(two_metals(lower="THICKNESS=1.0"))
    assert stack.layer("m1").top == pytest.approx(stack.layer("m2").bottom)


def test_comments_and_tabs_are_skipped():
    text = ("$ a comment line\n"
            "TECHNOLOGY = small  $ trailing\n"
            "DIELECTRIC\ttop\t{THICKNESS=1.0\tER=3.0 }  $ note\n"
            "CONDUCTOR  m1 { THICKNESS=0.2 WMIN=0.1 SMIN=0.1 RPSQ=0.1 LAYER_TYPE=GATE }\n"
            "DIELECTRIC base {THICKNESS=0.5 ER=3.9}\n")
    stack = parse_itf(text)
    assert stack.technology == "small"
    assert stack.layer("m1").layer_type == "GATE"
    assert stack.metals == []


def test_via_joins_two_conductors():
    stack = parse_itf(two_metals() + "VIA v1 {FROM=m1 TO=m2 AREA=0.01 RPV=5}\n")
    assert len(stack.vias) == 1
    via = stack.vias[0]
    assert (via.name, via.lower, via.upper, via.area, via.resistance) == ("v1", "m1", "m2", 0.01, 5.0)


# limits

@pytest.mark.parametrize("permittivity", ["1.0", "1", "1.01"])
def test_vacuum_permittivity_passes(permittivity):
    stack = parse_itf(two_metals(middle=f"THICKNESS=1.0 ER={permittivity}"))
    assert stack.dielectrics[1].permittivity == float(permittivity)


@pytest.mark.parametrize("permittivity", ["0.99", "0", "-4"])
def test_permittivity_below_vacuum_fails(permittivity):
    with pytest.raises(StackError, match="ER"):
        parse_itf(two_metals(middle=f"THICKNESS=1.0 ER={permittivity}"))


def test_tiny_thickness_passes():
    stack = parse_itf(two_metals(middle="THICKNESS=1e-6 ER=4.0", lower="THICKNESS=1e-6"))
    assert stack.dielectrics[1].thickness == 1e-6
    assert stack.layer("m1").thickness == 1e-6


@pytest.mark.parametrize("thickness", ["0", "0.0", "-0.5"])
def test_dielectric_without_thickness_fails(thickness):
    with pytest.raises(StackError, match="THICKNESS"):
        parse_itf(two_metals(middle=f"THICKNESS={thickness} ER=4.0"))


@pytest.mark.parametrize("setting", ["THICKNESS=inf ER=4.0", "THICKNESS=1.0 ER=inf", "THICKNESS=nan ER=4.0"])
def test_infinite_dielectric_fails(setting):
    with pytest.raises(StackError):
        parse_itf(two_metals(middle=setting))


@pytest.mark.parametrize("thickness", ["0", "-0.3"])
def test_conductor_without_thickness_fails(thickness):
    with pytest.raises(StackError, match="THICKNESS"):
        parse_itf(two_metals(lower=f"THICKNESS={thickness}"))


def test_conductor_just_above_the_stack_fails():
    with pytest.raises(StackError, match="m2"):
        parse_itf(two_metals(upper="THICKNESS=2.01"))


def test_conductors_just_overlapping_fail():
    with pytest.raises(StackError, match="m1"):
        parse_itf(two_metals(lower="THICKNESS=1.01"))


# failures

def test_missing_file(tmp_path):
    with pytest.raises(StackError, match="missing"):
        read_itf(tmp_path / "absent.itf")


def test_file_is_read(tmp_path):
    path = tmp_path / "small.itf"
    path.write_text(two_metals())
    stack = read_itf(path)
    assert stack.source == str(path)
    assert stack.layer("m2").bottom == pytest.approx(1.5)


BROKEN = {
    "number": two_metals(middle="THICKNESS=abc ER=4"),
    "statement word": itf("DIELECTRIC top {THICKNESS=1 ER=3}", "METAL m1 {THICKNESS=0.2}",
                          "DIELECTRIC base {THICKNESS=1 ER=3}"),
    "word in braces": itf("DIELECTRIC top {THICKNESS=1 ER=3 thick}", "DIELECTRIC base {THICKNESS=1 ER=3}"),
    "unclosed brace": itf("DIELECTRIC top {THICKNESS=1 ER=3", "DIELECTRIC base {THICKNESS=1 ER=3}"),
    "no name": itf("DIELECTRIC {THICKNESS=1 ER=3}"),
    "no thickness": two_metals(middle="ER=4.0"),
    "conductor without thickness": two_metals(lower=""),
    "no permittivity": two_metals(middle="THICKNESS=1.0"),
    "conductor without rules": itf("DIELECTRIC top {THICKNESS=1 ER=3}", "CONDUCTOR m1 {THICKNESS=0.2}",
                                   "DIELECTRIC base {THICKNESS=1 ER=3}"),
    "key twice": two_metals(middle="THICKNESS=1.0 ER=4.0 THICKNESS=1.0"),
    "no technology": "DIELECTRIC base {THICKNESS=1 ER=3}\n",
    "technology twice": itf("TECHNOLOGY = other", "DIELECTRIC base {THICKNESS=1 ER=3}"),
    "no dielectric": itf(f"CONDUCTOR m1 {{THICKNESS=0.2 {METAL}}}"),
    "empty": "",
    "conductor twice": itf("DIELECTRIC top {THICKNESS=1 ER=3}", f"CONDUCTOR m1 {{THICKNESS=0.2 {METAL}}}",
                           "DIELECTRIC middle {THICKNESS=1 ER=3}", f"CONDUCTOR m1 {{THICKNESS=0.2 {METAL}}}",
                           "DIELECTRIC base {THICKNESS=1 ER=3}"),
    "conductor on the substrate": itf("DIELECTRIC base {THICKNESS=1 ER=3}",
                                      f"CONDUCTOR m1 {{THICKNESS=0.2 {METAL}}}"),
    "conductor above the stack": itf(f"CONDUCTOR m1 {{THICKNESS=0.2 {METAL}}}",
                                     "DIELECTRIC base {THICKNESS=1 ER=3}"),
    "conductors overlapping": two_metals(lower="THICKNESS=1.5"),
    "conductors side by side": itf("DIELECTRIC top {THICKNESS=1 ER=3}",
                                   f"CONDUCTOR m2 {{THICKNESS=0.2 {METAL}}}",
                                   f"CONDUCTOR m1 {{THICKNESS=0.2 {METAL}}}",
                                   "DIELECTRIC base {THICKNESS=1 ER=3}"),
    "via to unknown conductor": two_metals() + "VIA v1 {FROM=m1 TO=m9 AREA=0.01 RPV=5}\n",
    "via from unknown conductor": two_metals() + "VIA v1 {FROM=m0 TO=m2 AREA=0.01 RPV=5}\n",
    "via without ends": two_metals() + "VIA v1 {AREA=0.01 RPV=5}\n",
}


@pytest.mark.parametrize("text", BROKEN.values(), ids=BROKEN.keys())
def test_broken_itf_fails(text):
    with pytest.raises(StackError):
        parse_itf(text, "broken.itf")


def test_error_names_the_line():
    text = two_metals(middle="THICKNESS=abc ER=4")
    with pytest.raises(StackError, match=r"broken\.itf:4: THICKNESS=abc"):
        parse_itf(text, "broken.itf")


def test_stack_error_is_a_wire_error():
    assert issubclass(StackError, WireError)


# LEF heights

def small_lef(path, *layers):
    lines = ["VERSION 5.8 ;"]
    for name, kind, extra in layers:
        lines += [f"LAYER {name}", f"  TYPE {kind} ;", *[f"  {line} ;" for line in extra], f"END {name}"]
    path.write_text("\n".join(lines + ["END LIBRARY"]) + "\n")
    return path


def test_lef_routing_layers_are_read(tmp_path):
    path = small_lef(tmp_path / "small.lef",
                     ("Cont", "CUT", []),
                     ("Metal1", "ROUTING", ["HEIGHT 0.93", "THICKNESS 0.40"]),
                     ("Metal2", "ROUTING", ["HEIGHT 1.88"]))
    assert read_lef_heights(path) == {"Metal1": {"TYPE": "ROUTING", "HEIGHT": 0.93, "THICKNESS": 0.40}}


def test_kit_lef_lists_every_routing_metal():
    lef = read_lef_heights(Path(os.environ["PDK_ROOT"]) / KIT_NAME / TECH_LEF)
    assert set(lef) == set(KIT_METALS)


def test_lef_height_not_a_number(tmp_path):
    path = small_lef(tmp_path / "garbled.lef", ("Metal1", "ROUTING", ["HEIGHT abc", "THICKNESS 0.40"]))
    with pytest.raises(StackError):
        read_lef_heights(path)


def test_lef_missing_file(tmp_path):
    with pytest.raises(StackError, match="missing"):
        read_lef_heights(tmp_path / "absent.lef")


def test_lef_without_routing_layer(tmp_path):
    path = small_lef(tmp_path / "cut.lef",
                     ("Cont", "CUT", ["HEIGHT 0.5", "THICKNESS 0.4"]),
                     ("Metal1", "ROUTING", ["HEIGHT 0.93"]))
    with pytest.raises(StackError, match="no routing layer"):
        read_lef_heights(path)
