import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ovlet import cli
from ovlet.models import ecsm

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sg13g2_dfrbp_2"
SLEW = 0.0966
DELAY = ["delay", "--cell", FLOP, "--arc", "CLK->Q", "--slew", str(SLEW)]
WIRE = DELAY + ["--layer", "Metal2", "--length", "100", "--pin-cap", "0.002"]
RECEIVED = DELAY + ["--layer", "Metal2", "--length", "100", "--receiver", f"{FLOP}/D"]

NET_LINE = re.compile(r"^  ground (\S+) fF  pin (\S+) fF  coupling left (\S+) fF  coupling right (\S+) fF  "
                      r"total (\S+) fF  resistance (\S+) ohm$", re.M)
EDGE_LINE = re.compile(r"^  (rise|fall) +(\S+) +(\S+) +(\S+) +(\S+) +(\S+) +(\S+)( +over 1 % of the delay)?$", re.M)
CROSSING_LINE = re.compile(r"^ +(rise|fall) +((?:-?\d+\.\d+ *)+)$", re.M)
CROSSING_HEAD = "  crossings after the input's 50 % crossing, ps:"


@pytest.fixture(autouse=True)
def one_kit(kit, monkeypatch):
    # one parsed kit for every command, because each would parse the kit Liberty header again
    monkeypatch.setattr(cli, "Kit", lambda: kit)


def run(args, capsys):
    try:
        code = cli.main(args)
    except SystemExit as exit:
        code = exit.code
    captured = capsys.readouterr()
    return SimpleNamespace(code=code, out=captured.out, err=captured.err)


def refused(done, status, *words):
    assert done.code == status, done.err
    lines = done.err.splitlines()
    assert len(lines) == 1, done.err
    assert lines[0].startswith("ovlet: ")
    for word in words:
        assert word in lines[0], lines[0]


def table(edge):
    _, tables = ecsm.read(ROOT / "ecsm" / "tt" / f"{FLOP}.json")
    return next(t for t in tables if f"{t.related_pin}->{t.pin}" == "CLK->Q" and t.output_edge == edge)


def edges(out):
    found = {}
    for edge, delay, slew, load, left, right, rc, flag in EDGE_LINE.findall(out):
        found[edge] = SimpleNamespace(delay=float(delay), slew=float(slew), load=float(load), left=float(left),
                                      right=float(right), rc=float(rc), flagged=bool(flag))
    return found


def crossings(out):
    _, rows = out.split(CROSSING_HEAD + "\n")
    return {edge: [float(value) for value in values.split()] for edge, values in CROSSING_LINE.findall(rows)}


# usage

USAGE = {
    "neither load nor wire": DELAY,
    "load and wire": WIRE + ["--load", "0.01"],
    "wire option without a layer": DELAY + ["--load", "0.01", "--length", "100"],
    "no length": DELAY + ["--layer", "Metal2", "--pin-cap", "0.002"],
    "zero length": DELAY + ["--layer", "Metal2", "--length", "0", "--pin-cap", "0.002"],
    "negative length": DELAY + ["--layer", "Metal2", "--length", "-100", "--pin-cap", "0.002"],
    "zero width": WIRE + ["--width", "0"],
    "negative width": WIRE + ["--width", "-0.2"],
    "zero spacing": WIRE + ["--spacing", "0"],
    "negative spacing": WIRE + ["--spacing", "-0.21"],
    "unknown layer": DELAY + ["--layer", "Metal9", "--length", "100", "--pin-cap", "0.002"],
    "no receiving pin": DELAY + ["--layer", "Metal2", "--length", "100"],
    "receiver and pin capacitance": RECEIVED + ["--pin-cap", "0.002"],
    "receiver without a pin": DELAY + ["--layer", "Metal2", "--length", "100", "--receiver", FLOP],
    "receiver pin the cell lacks": DELAY + ["--layer", "Metal2", "--length", "100", "--receiver", f"{FLOP}/E"],
    "receiver pin an output": DELAY + ["--layer", "Metal2", "--length", "100", "--receiver", f"{FLOP}/Q"],
    "negative pin capacitance": DELAY + ["--layer", "Metal2", "--length", "100", "--pin-cap", "-0.002"],
    "neighbour named twice": WIRE + ["--neighbour", "left=quiet", "--neighbour", "left=opposite"],
    "ramp in the Miller mode": WIRE + ["--mode", "miller", "--neighbour", "left=rise,0.28,0.1"],
}
WORDS = {
    "unknown layer": "Metal9",
    "receiver pin the cell lacks": "no input pin E",
    "receiver pin an output": "no input pin Q",
    "neighbour named twice": "once",
    "ramp in the Miller mode": "--mode waveform",
}


@pytest.mark.parametrize("case", list(USAGE))
def test_usage_fails_with_status_2(capsys, case):
    done = run(USAGE[case], capsys)
    refused(done, 2, *([WORDS[case]] if case in WORDS else []))
    assert done.out == ""


GARBLED = ["left", "=quiet", "left=", "top=quiet", "left=noisy", "left=rise,0.1", "left=rise,soon,0.02",
           "left=rise,0.1,0", "left=rise,0.1,-0.02", "left=up,0.1,0.02"]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_neighbour_fails_with_status_2(capsys, text):
    done = run(WIRE + ["--neighbour", text], capsys)
    refused(done, 2, "neighbour")
    assert done.out == ""


def test_missing_model_folder(tmp_path, capsys):
    done = run(WIRE + ["--models", str(tmp_path / "absent")], capsys)
    refused(done, 1, f"no models folder at {tmp_path / 'absent'}", "--models")
    assert done.out == ""


# field solves

def test_miller_mode_on_metal2(capsys):
    done = run(RECEIVED + ["--neighbour", "left=opposite"], capsys)
    assert done.code == 0, done.err
    assert done.err == ""
    assert "miller mode" in done.out.splitlines()[0]
    ground, pin, left, right, total, resistance = (float(value) for value in NET_LINE.search(done.out).groups())
    assert resistance == 44.0
    assert pin == 1.720
    assert total == pytest.approx(ground + pin + left + right, abs=0.002)

    found = edges(done.out)
    assert set(found) == {"rise", "fall"}
    effective = pin + ground + 2 * left + right
    for edge, row in found.items():
        assert (row.left, row.right) == (2.0, 1.0)
        assert row.load == pytest.approx(effective, abs=0.002)
        # 44 ohm times C_eff in fF is ps / 1000
        assert row.rc == pytest.approx(44.0 * row.load * 1e-3, abs=0.001)
        assert row.flagged == (row.rc > 0.01 * row.delay)
        assert row.delay == pytest.approx(table(edge).delay(SLEW, row.load * 1e-3) * 1e3, abs=0.01)
        assert crossings(done.out)[edge][5] == row.delay


def test_waveform_mode_with_a_ramp(capsys):
    done = run(RECEIVED + ["--edge", "rise", "--neighbour", "right=fall,0.3,0.2"], capsys)
    assert done.code == 0, done.err
    assert done.err == ""
    assert "waveform mode" in done.out.splitlines()[0]
    assert "  neighbours: right=fall,0.3,0.2" in done.out.splitlines()
    ground, pin, left, right, _, _ = (float(value) for value in NET_LINE.search(done.out).groups())

    found = edges(done.out)
    assert list(found) == ["rise"]
    row = found["rise"]
    # an opposite ramp during the edge
    assert row.left == 1.0 and row.right > 1.0
    # the factors are printed to 0.01 and the loads to 0.001 fF
    assert row.load == pytest.approx(pin + ground + row.left * left + row.right * right,
                                     abs=0.002 + 0.005 * (left + right))
    times = crossings(done.out)["rise"]
    assert times[5] == row.delay
    assert row.slew == pytest.approx(times[8] - times[2], abs=0.02)


def test_strong_ramp_is_refused(capsys):
    done = run(RECEIVED + ["--edge", "rise", "--neighbour", "left=rise,0.28,0.01"], capsys)
    refused(done, 1, "rise edge", "strength", "left=rise,0.28,0.01")


def test_spef_is_written_with_the_miller_factors(capsys, tmp_path):
    from ovlet.dcalc import spef

    path = tmp_path / "victim.spef"
    done = run(RECEIVED + ["--neighbour", "left=opposite", "--spef", str(path)], capsys)
    assert done.code == 0, done.err
    ground, pin, left, right, total, _ = (float(x) for x in NET_LINE.search(done.out).groups())
    body = path.read_text()
    assert spef.read_header(path) == (1e-3, False)
    assert '*DESIGN "coupled_sg13g2_dfrbp_2_Q"' in body
    entries = body.split("*CAP\n", 1)[1].split("*RES", 1)[0].split("\n")
    assert entries[0].split()[:2] == ["1", "driver:Q"]
    assert float(entries[0].split()[2]) == pytest.approx(ground + 2 * left, abs=2e-3)
    assert entries[1].split()[2] == "right"
    assert float(entries[1].split()[3]) == pytest.approx(right, abs=1e-3)
    assert "left" not in body.split("*CAP", 1)[1]
    loads = {item.load for item in edges(done.out).values()}
    assert len(loads) == 1
    assert float(body.split("*D_NET victim ", 1)[1].split()[0]) + pin == pytest.approx(loads.pop(), abs=2e-3)
    assert f"wrote {path}" in done.out


def test_spef_needs_a_receiving_cell(capsys, tmp_path):
    refused(run(WIRE + ["--spef", str(tmp_path / "x.spef")], capsys), 2, "--receiver")
    refused(run(DELAY + ["--load", "0.01", "--spef", str(tmp_path / "x.spef")], capsys), 2, "--spef")
    assert not (tmp_path / "x.spef").exists()
