import os
from pathlib import Path

import pytest

from ovlet.kit import KIT_NAME, Kit, KitError, read_liberty_header

CELLS = ["sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfrbp_1",
         "sg13g2_dlhq_1", "sg13g2_dllr_1", "sg13g2_lgcp_1"]

TYPICAL = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

HEADER = {
    "time_unit": '"1ns"',
    "voltage_unit": '"1V"',
    "current_unit": '"1uA"',
    "leakage_power_unit": '"1pW"',
    "pulling_resistance_unit": '"1kohm"',
    "input_threshold_pct_rise": "50",
    "input_threshold_pct_fall": "50",
    "output_threshold_pct_rise": "50",
    "output_threshold_pct_fall": "50",
    "slew_lower_threshold_pct_rise": "20",
    "slew_lower_threshold_pct_fall": "20",
    "slew_upper_threshold_pct_rise": "80",
    "slew_upper_threshold_pct_fall": "80",
    "slew_derate_from_library": "1",
}


@pytest.fixture(scope="module")
def kit():
    return Kit()


def small_liberty(path, drop=(), **changes):
    lines = ["library (small_header) {", "  capacitive_load_unit (1,pf);"]
    for key, value in {**HEADER, **changes}.items():
        if key not in drop:
            lines.append(f"  {key} : {value};")
    lines += ["  operating_conditions (typical) {", "    process : 1;", "    temperature : 25;",
              "    voltage : 1.2;", "  }", "}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_kit_reads_the_six_cells_from_the_cdl(kit):
    assert set(CELLS) <= kit.cdl_cells
    kit.check_cells(CELLS)


def test_unknown_cell_fails_before_anything_else(kit):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.check_cells(["sg13g2_nocell_1"])
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.check_cells(["sg13g2_dfrbp_2", "sg13g2_nocell_1"])


def test_unknown_cell_is_refused_before_the_liberty_is_read():
    fresh = Kit()
    with pytest.raises(KitError):
        fresh.cell("sg13g2_nocell_1")
    assert fresh._headers == {}


def test_wrong_kit_root_is_refused(tmp_path):
    with pytest.raises(KitError):
        Kit(tmp_path / "nokit")
    (tmp_path / "nokit" / "libs.ref").mkdir(parents=True)
    with pytest.raises(KitError):
        Kit(tmp_path / "nokit")


def test_pdk_root_without_the_kit_is_refused(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError):
        Kit()


def test_kit_root_defaults_to_pdk_root(kit):
    assert kit.root == Path(os.environ["PDK_ROOT"]) / KIT_NAME


def test_corner_sections_exist(kit):
    for section in ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"):
        assert section in kit.corner_sections
    for name in ("tt", "ss", "ff", "sf", "fs"):
        assert kit.corner(name).section == f"mos_{name}"


def test_unknown_corner_is_refused(kit):
    with pytest.raises(KitError):
        kit.corner("xx")


def test_typical_model_files(kit):
    names = [path.name for path in kit.model_files("tt")]
    assert "sg13g2_moslv_mod.lib" in names
    assert "sg13g2_moslv_parm.lib" in names
    assert all(path.is_file() for path in kit.model_files("tt"))


def test_cell_area_and_max_capacitance(kit):
    cell = kit.cell("sg13g2_dfrbp_2")
    assert cell.area == pytest.approx(14.4 * 3.78)
    assert cell.max_capacitance["Q"] == pytest.approx(0.6)
    assert "CLK" in cell.ports and "Q" in cell.ports


def test_typical_liberty_header(kit):
    header, _ = read_liberty_header(kit.path(TYPICAL))
    assert header.time_scale == pytest.approx(1e-9)
    assert header.cap_scale == pytest.approx(1e-12)
    assert header.slew_derate == 1.0
    for edge in ("rise", "fall"):
        assert header.pct(f"slew_lower_threshold_pct_{edge}") == pytest.approx(0.2)
        assert header.pct(f"output_threshold_pct_{edge}") == pytest.approx(0.5)
        assert header.pct(f"input_threshold_pct_{edge}") == pytest.approx(0.5)
        assert header.pct(f"slew_upper_threshold_pct_{edge}") == pytest.approx(0.8)


def test_small_header_reads(tmp_path):
    header, cells = read_liberty_header(small_liberty(tmp_path / "small.lib"))
    assert header.time_scale == pytest.approx(1e-9)
    assert header.cap_scale == pytest.approx(1e-12)
    assert header.voltage == pytest.approx(1.2)
    assert cells == {}


def test_header_without_slew_derate_fails(tmp_path):
    path = small_liberty(tmp_path / "small.lib", drop=("slew_derate_from_library",))
    with pytest.raises(KitError, match="slew_derate_from_library"):
        read_liberty_header(path)


def test_header_with_garbled_time_unit_fails(tmp_path):
    path = small_liberty(tmp_path / "small.lib", time_unit='"1parsec"')
    with pytest.raises(KitError):
        read_liberty_header(path)


def test_header_with_threshold_of_150_fails(tmp_path):
    path = small_liberty(tmp_path / "small.lib", slew_upper_threshold_pct_rise="150")
    with pytest.raises(KitError):
        read_liberty_header(path)


def test_header_that_does_not_parse_fails(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text('library (small_header) {\n  time_unit : "1ns"\n')
    with pytest.raises(KitError):
        read_liberty_header(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(KitError):
        read_liberty_header(tmp_path / "missing.lib")
