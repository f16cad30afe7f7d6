import os
import re
import shutil
import subprocess

from dataclasses import dataclass

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT, misses_are_listed, require
from ovlet.kit import CORNERS

pytestmark = [pytest.mark.spice, pytest.mark.sta]

SCRIPT = CASES / "power_sta" / "power.tcl"
# each deck is written for tt; every corner takes its section, temperature and supply
DECK_VDD = 1.2
DECK_VOLTS = re.compile(r"(?<![\d.])1\.2(?![\d])")


@dataclass(frozen=True)
class Toggle:
    """A flop whose data input moves once a clock period.

    Its outputs toggle on every rising clock, or stay at output_levels where
    the scan mux passes the other data input.
    """

    cell: str
    deck: str
    top: str
    toggle: str
    still: tuple
    outputs: tuple
    output_levels: tuple = ()


# each data pin whose energy groups carry the master's update, moving where the
# master takes it, and D and SCD of the scan flop also where the mux passes the
# other pin, so that the master never takes it
STILL_OUTPUTS = (("Q", 0), ("Q_N", 1))
TOGGLES = {
    "dfrbp_2-D": Toggle("sg13g2_dfrbp_2", "flop_toggle.sp", "flop_toggle", "D", (("RESET_B", 1),), ("Q", "Q_N")),
    "dfrbpq_1-D": Toggle("sg13g2_dfrbpq_1", "dfrbpq_toggle.sp", "dfrbpq_toggle", "D", (("RESET_B", 1),), ("Q",)),
    "sdfrbp_1-D": Toggle("sg13g2_sdfrbp_1", "sdfrbp_d_toggle.sp", "sdfrbp_toggle", "D",
                         (("RESET_B", 1), ("SCD", 0), ("SCE", 0)), ("Q", "Q_N")),
    "sdfrbp_1-SCD": Toggle("sg13g2_sdfrbp_1", "sdfrbp_scd_toggle.sp", "sdfrbp_toggle", "SCD",
                           (("RESET_B", 1), ("D", 0), ("SCE", 1)), ("Q", "Q_N")),
    "sdfrbp_1-D-scan-mode": Toggle("sg13g2_sdfrbp_1", "sdfrbp_d_scan.sp", "sdfrbp_toggle", "D",
                                   (("RESET_B", 1), ("SCD", 0), ("SCE", 1)), ("Q", "Q_N"), STILL_OUTPUTS),
    "sdfrbp_1-SCD-functional-mode": Toggle("sg13g2_sdfrbp_1", "sdfrbp_scd_functional.sp", "sdfrbp_toggle", "SCD",
                                           (("RESET_B", 1), ("D", 0), ("SCE", 0)), ("Q", "Q_N"), STILL_OUTPUTS),
}

PERIOD = 10e-9
CYCLES = 8
LOAD = 10e-15
OUTPUT_TOGGLES = 1 / PERIOD
SAMPLES = (25, 35, 45, 55, 65, 75, 85, 95)

HEADER = [["Internal", "Switching", "Leakage", "Total"],
          ["Power", "Power", "Power", "Power", "(Watts)"]]
NUMBER = r"[-+]?\d+\.\d+e[-+]\d+"
ROW = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)")

# with this Liberty a capture counted in full on both Q and Q_N puts the total
# about 38 % high, a missing Q_N half puts it about 19 % low, and the CLK rise
# and fall energies swapped where the capture is split move it by about 8 %.
TOTAL_BOUND = 0.04
INTERNAL_BOUND = 0.05


def parse_power(text):
    """Internal, switching, leakage and total power in W of each instance of report_power -instances."""
    headers = []
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or re.fullmatch(r"-+", line.strip()):
            continue
        if words in HEADER:
            headers.append(words)
        elif match := ROW.fullmatch(line):
            rows[match[5]] = [float(value) for value in match.groups()[:4]]
        else:
            raise AssertionError(f"unparsed line in OpenSTA's power report: {line!r}")
    assert headers == HEADER, text
    return rows


@pytest.fixture(scope="module", params=list(CORNERS))
def corner(request):
    return CORNERS[request.param]


@pytest.fixture(scope="module", params=list(TOGGLES))
def toggle(request):
    return TOGGLES[request.param]


def run_opensta(liberty, toggle):
    environment = {**os.environ, "OVLET_LIBERTY": str(liberty), "OVLET_TOP": toggle.top,
                   "OVLET_TOGGLE": toggle.toggle, "OVLET_STILL": " ".join(f"{pin} {level}" for pin, level in toggle.still),
                   "OVLET_OUTPUTS": " ".join(toggle.outputs)}
    if toggle.output_levels:
        environment["OVLET_OUTPUT_LEVELS"] = " ".join(f"{pin} {level}" for pin, level in toggle.output_levels)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == "", done.stdout + done.stderr
    rows = parse_power(done.stdout)
    assert list(rows) == ["flop"], done.stdout
    internal, switching, leakage, total = rows["flop"]
    assert total == pytest.approx(internal + switching + leakage, rel=1e-5)
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


@pytest.fixture(scope="module")
def opensta(corner, toggle):
    require("sta")
    liberty = ROOT / "lib" / corner.name / f"{toggle.cell}.lib"
    assert liberty.is_file(), liberty
    return run_opensta(liberty, toggle)


def corner_deck(corner, toggle):
    text = (CASES / "power_sta" / toggle.deck).read_text()
    for old, new in (("mos_tt", corner.section), (".temp 25", f".temp {corner.temp:g}")):
        assert old in text, old
        text = text.replace(old, new)
    return DECK_VOLTS.sub(f"{corner.vdd:g}", text)


def run_ngspice(kit, corner, toggle, folder):
    require("ngspice")
    shutil.copyfile(kit.path("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / toggle.deck).write_text(corner_deck(corner, toggle))
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.root.parent), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", toggle.deck], cwd=folder, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}


@pytest.fixture(scope="module")
def ngspice(kit, corner, toggle, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"power_sta_{corner.name}_{toggle.top}_{toggle.toggle}")
    return run_ngspice(kit, corner, toggle, folder)


def supply_power(values, vdd):
    return -values["charge"] * vdd / (CYCLES * PERIOD)


def load_power(vdd, toggle):
    # each output rises once every two toggles, and the supply spends C V^2 on each rise
    if toggle.output_levels:
        return 0.0
    return len(toggle.outputs) * LOAD * vdd**2 * OUTPUT_TOGGLES / 2


@pytest.mark.parametrize("name", list(TOGGLES))
def test_corner_deck_moves_every_supply_level(name):
    toggle = TOGGLES[name]
    deck = corner_deck(CORNERS["ss"], toggle)
    assert "mos_ss" in deck and ".temp 125" in deck
    assert not DECK_VOLTS.search(deck)
    assert deck.count("1.08") == (CASES / "power_sta" / toggle.deck).read_text().count(f"{DECK_VDD:g}")
    assert f" {toggle.cell}\n" in deck


def test_outputs_toggle_on_every_rising_clock_or_stay(ngspice, corner, toggle):
    for index, time in enumerate(SAMPLES):
        levels = dict(toggle.output_levels) or {"Q": index % 2, "Q_N": 1 - index % 2}
        for output, name in (("Q", "q"), ("Q_N", "qn")):
            if output not in toggle.outputs:
                assert f"{name}_{time}" not in ngspice
                continue
            volts = ngspice[f"{name}_{time}"]
            assert (volts > 0.9 * corner.vdd) if levels[output] else (volts < 0.1 * corner.vdd), (output, time, volts)


def leakage_range(liberty):
    """Least and greatest leakage_power of the cell's states in a Liberty file, in W."""
    library = parse_liberty(liberty.read_text())
    unit = str(library["leakage_power_unit"]).strip('"')
    scale = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6}[unit.removeprefix("1")]
    [cell] = library.get_groups("cell")
    values = [float(group["value"]) * scale for group in cell.get_groups("leakage_power")]
    assert values, liberty
    return min(values), max(values)


def test_opensta_switching_is_the_load_power(opensta, corner, toggle):
    assert opensta["switching"] == pytest.approx(load_power(corner.vdd, toggle), rel=1e-4, abs=0)


def test_opensta_leakage_lies_among_the_states(opensta, corner, toggle):
    least, greatest = leakage_range(ROOT / "lib" / corner.name / f"{toggle.cell}.lib")
    assert least <= opensta["leakage"] <= greatest, (opensta, least, greatest)
    # a flop whose outputs toggle spends far more than it leaks; one whose outputs stay still spends
    # about half as much, so that share is held for the toggling patterns only
    if not toggle.output_levels:
        assert 0 < opensta["leakage"] < 1e-3 * opensta["total"], opensta


def test_leakage_range_reads_the_unit(tmp_path):
    liberty = tmp_path / "cell.lib"
    text = ('library (x) {\n  leakage_power_unit : "1nW";\n  cell (c) {\n'
            '    leakage_power () {\n      when : "A";\n      value : 2.5;\n    }\n'
            '    leakage_power () {\n      when : "!A";\n      value : 0.5;\n    }\n  }\n}\n')
    liberty.write_text(text)
    assert leakage_range(liberty) == (pytest.approx(0.5e-9), pytest.approx(2.5e-9))
    liberty.write_text(text.replace("1nW", "1kW"))
    with pytest.raises(KeyError):
        leakage_range(liberty)
    liberty.write_text(text.replace("leakage_power ()", "other ()"))
    with pytest.raises(AssertionError):
        leakage_range(liberty)


def test_opensta_total_matches_supply_power(opensta, ngspice, corner):
    supply = supply_power(ngspice, corner.vdd)
    assert opensta["total"] / supply == pytest.approx(1, abs=TOTAL_BOUND), (opensta, supply)


def test_opensta_internal_matches_supply_less_loads(opensta, ngspice, corner, toggle):
    rest = supply_power(ngspice, corner.vdd) - load_power(corner.vdd, toggle) - opensta["leakage"]
    assert opensta["internal"] / rest == pytest.approx(1, abs=INTERNAL_BOUND), (opensta, rest)


def test_parser_refuses_an_unknown_line():
    report = "\n".join(" ".join(words) for words in HEADER) + "\n 1.0e-06 2.0e-06 3.0e-10 3.0e-06 flop\n"
    assert parse_power(report)["flop"][0] == 1e-6
    with pytest.raises(AssertionError, match="unparsed"):
        parse_power(report + "Warning: flop has no power\n")


# SCE's energy groups are measured with D and SCD apart and name only CLK, so an SCE edge
# with D equal to SCD is charged a master update that does not happen
SELECT_EQUAL = Toggle("sg13g2_sdfrbp_1", "sdfrbp_sce_equal.sp", "sdfrbp_toggle", "SCE",
                      (("RESET_B", 1), ("D", 0), ("SCD", 0)), ("Q", "Q_N"), STILL_OUTPUTS)


def test_select_pin_with_equal_data_is_a_listed_miss(kit, tmp_path):
    require("sta")
    misses = {}
    for corner in CORNERS.values():
        folder = tmp_path / corner.name
        folder.mkdir()
        values = run_ngspice(kit, corner, SELECT_EQUAL, folder)
        for time in SAMPLES:
            assert values[f"q_{time}"] < 0.1 * corner.vdd and values[f"qn_{time}"] > 0.9 * corner.vdd, (time, values)
        opensta = run_opensta(ROOT / "lib" / corner.name / f"{SELECT_EQUAL.cell}.lib", SELECT_EQUAL)
        assert opensta["switching"] == 0
        error = opensta["total"] / supply_power(values, corner.vdd) - 1
        if abs(error) > TOTAL_BOUND:
            misses.setdefault(f"cases:power-sta/{SELECT_EQUAL.cell}/SCE-equal-data", []).append(
                f"{corner.name} {error:+.1%}")
    misses_are_listed(misses, "cases:power-sta/")
