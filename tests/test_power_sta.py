import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, require
from ovlet.kit import CORNERS

pytestmark = [pytest.mark.spice, pytest.mark.sta]

SCRIPT = CASES / "power_sta" / "power.tcl"
DECK = CASES / "power_sta" / "flop_toggle.sp"
# the deck is written for tt; every corner takes its section, temperature and supply
DECK_VDD = 1.2
DECK_VOLTS = re.compile(r"(?<![\d.])1\.2(?![\d])")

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


@pytest.fixture(scope="module")
def opensta(corner):
    require("sta")
    liberty = ROOT / "lib" / corner.name / "sg13g2_dfrbp_2.lib"
    assert liberty.is_file(), liberty
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                          env={**os.environ, "OVLET_LIBERTY": str(liberty)}, capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == "", done.stdout + done.stderr
    rows = parse_power(done.stdout)
    assert list(rows) == ["flop"], done.stdout
    internal, switching, leakage, total = rows["flop"]
    assert total == pytest.approx(internal + switching + leakage, rel=1e-5)
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def corner_deck(corner):
    text = DECK.read_text()
    for old, new in (("mos_tt", corner.section), (".temp 25", f".temp {corner.temp:g}")):
        assert old in text, old
        text = text.replace(old, new)
    return DECK_VOLTS.sub(f"{corner.vdd:g}", text)


@pytest.fixture(scope="module")
def ngspice(kit, corner, tmp_path_factory):
    require("ngspice")
    folder = tmp_path_factory.mktemp(f"power_sta_{corner.name}")
    shutil.copyfile(kit.path("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / "flop_toggle.sp").write_text(corner_deck(corner))
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.root.parent), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "flop_toggle.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}


def supply_power(values, vdd):
    return -values["charge"] * vdd / (CYCLES * PERIOD)


def load_power(vdd):
    # each output rises once every two toggles, and the supply spends C V^2 on each rise
    return 2 * LOAD * vdd**2 * OUTPUT_TOGGLES / 2


def test_corner_deck_moves_every_supply_level():
    deck = corner_deck(CORNERS["ss"])
    assert "mos_ss" in deck and ".temp 125" in deck
    assert not DECK_VOLTS.search(deck)
    assert deck.count("1.08") == DECK.read_text().count(f"{DECK_VDD:g}")


def test_flop_toggles_on_every_rising_clock(ngspice, corner):
    for index, time in enumerate(SAMPLES):
        high, low = ("q", "qn") if index % 2 else ("qn", "q")
        assert ngspice[f"{high}_{time}"] > 0.9 * corner.vdd, (time, ngspice[f"{high}_{time}"])
        assert ngspice[f"{low}_{time}"] < 0.1 * corner.vdd, (time, ngspice[f"{low}_{time}"])


def test_opensta_switching_is_the_load_power(opensta, corner):
    assert opensta["switching"] == pytest.approx(load_power(corner.vdd), rel=1e-4)
    assert 0 < opensta["leakage"] < 1e-3 * opensta["total"]


def test_opensta_total_matches_supply_power(opensta, ngspice, corner):
    supply = supply_power(ngspice, corner.vdd)
    assert opensta["total"] / supply == pytest.approx(1, abs=TOTAL_BOUND), (opensta, supply)


def test_opensta_internal_matches_supply_less_loads(opensta, ngspice, corner):
    rest = supply_power(ngspice, corner.vdd) - load_power(corner.vdd) - opensta["leakage"]
    assert opensta["internal"] / rest == pytest.approx(1, abs=INTERNAL_BOUND), (opensta, rest)


def test_parser_refuses_an_unknown_line():
    report = "\n".join(" ".join(words) for words in HEADER) + "\n 1.0e-06 2.0e-06 3.0e-10 3.0e-06 flop\n"
    assert parse_power(report)["flop"][0] == 1e-6
    with pytest.raises(AssertionError, match="unparsed"):
        parse_power(report + "Warning: flop has no power\n")
