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


def crossings(out, head=CROSSING_HEAD):
    _, rows = out.split(head + "\n")
    rows = rows.split("\n  crossings of the")[0]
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
    "second cell in the Miller mode": WIRE + ["--mode", "miller", "--neighbour",
                                              "left=sg13g2_dlhq_1:GATE->Q,opposite,0.1"],
    "second cell on the right": WIRE + ["--neighbour", "right=sg13g2_dlhq_1:GATE->Q,opposite,0.1"],
    "second cell of a wrong kit": WIRE + ["--neighbour", "left=nokit_dff:CLK->Q,same,0"],
    "second cell with no such arc": WIRE + ["--neighbour", "left=sg13g2_dlhq_1:CLK->Q,same,0"],
    "second cell moving sideways": WIRE + ["--neighbour", "left=sg13g2_dlhq_1:GATE->Q,up,0.1"],
    "other load in the Miller mode": WIRE + ["--other-load", "0.01"],
    "other load of the victim": WIRE + ["--neighbour", "left=rise,0.28,0.1", "--other-load", "Q=0.01"],
    "other load of an unknown pin": WIRE + ["--neighbour", "left=rise,0.28,0.1", "--other-load", "QB=0.01"],
    "negative other load": WIRE + ["--neighbour", "left=rise,0.28,0.1", "--other-load", "-0.01"],
    "other load given twice": WIRE + ["--neighbour", "left=rise,0.28,0.1", "--other-load", "0.01",
                                      "--other-load", "Q_N=0.02"],
}
WORDS = {
    "unknown layer": "Metal9",
    "receiver pin the cell lacks": "no input pin E",
    "receiver pin an output": "no input pin Q",
    "neighbour named twice": "once",
    "ramp in the Miller mode": "--mode stage",
    "second cell in the Miller mode": "--mode stage",
    "second cell on the right": "left=CELL:ARC",
    "second cell of a wrong kit": "nokit_dff",
    "second cell with no such arc": "no arc CLK->Q",
    "second cell moving sideways": "same|opposite",
    "other load in the Miller mode": "stage mode",
    "other load of the victim": "not another output",
    "other load of an unknown pin": "not another output",
    "negative other load": "zero or positive",
    "other load given twice": "twice",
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


STAGE_LINE = re.compile(r"^  (rise|fall) +(\S+) +(\S+) +- +- +- +(\S+)( +over 1 % of the delay)?$", re.M)
OTHER_LINE = re.compile(r"^  other output (\S+): (\S+) fF \((.*)\)$", re.M)


def stage_rows(out):
    return {edge: (float(delay), float(slew)) for edge, delay, slew, _, _ in STAGE_LINE.findall(out)}


def test_stage_mode_with_a_ramp(capsys):
    done = run(RECEIVED + ["--edge", "rise", "--neighbour", "right=fall,0.3,0.2"], capsys)
    assert done.code == 0, done.err
    assert done.err == ""
    assert "stage mode" in done.out.splitlines()[0]
    assert "  neighbours: right=fall,0.3,0.2" in done.out.splitlines()
    total = float(NET_LINE.search(done.out).group(5))
    assert OTHER_LINE.findall(done.out) == [("Q_N", f"{total:.3f}", "the tables' convention, the net's quiet total")]
    rows = stage_rows(done.out)
    assert list(rows) == ["rise"]
    delay, slew = rows["rise"]
    times = crossings(done.out)["rise"]
    assert times[5] == delay
    assert slew == pytest.approx(times[8] - times[2], abs=0.02)
    # an opposite ramp during the edge slows it against the quiet net
    assert delay > table("rise").delay(SLEW, total * 1e-3, 0.5) * 1e3


def test_stage_mode_reads_the_other_load(capsys):
    ramp = ["--edge", "rise", "--neighbour", "right=fall,0.3,0.2"]
    open_q_n = run(RECEIVED + ramp + ["--other-load", "Q_N=0"], capsys)
    assert open_q_n.code == 0, open_q_n.err
    assert OTHER_LINE.findall(open_q_n.out) == [("Q_N", "0.000", "as given")]
    loaded = run(RECEIVED + ramp, capsys)
    # Q of the flop is slower with Q_N open than with Q_N at the net's quiet total
    assert stage_rows(open_q_n.out)["rise"][0] > stage_rows(loaded.out)["rise"][0] + 5


@pytest.mark.parametrize("order", [1, -1])
def test_stage_mode_other_loads_of_two_cells_in_both_orders(capsys, order):
    loads = [["--other-load", "Q_N=0.01"], ["--other-load", "left.Q_N=0.03"]][::order]
    done = run(RECEIVED + ["--edge", "fall", "--neighbour", "left=sg13g2_dfrbp_2:CLK->Q,opposite,0"]
               + loads[0] + loads[1], capsys)
    assert done.code == 0, done.err
    assert OTHER_LINE.findall(done.out) == [("Q_N", "10.000", "as given"), ("left.Q_N", "30.000", "as given")]
    assert "fall" in stage_rows(done.out)


def test_stage_mode_with_a_second_cell(capsys):
    done = run(RECEIVED + ["--neighbour", "left=sg13g2_dlhq_1:GATE->Q,opposite,0.1"], capsys)
    assert done.code == 0, done.err
    assert "stage mode" in done.out.splitlines()[0]
    rows = stage_rows(done.out)
    assert set(rows) == {"rise", "fall"}
    for edge, (delay, _) in rows.items():
        assert crossings(done.out)[edge][5] == delay
    # the latch's Q moves opposite to the victim, after its gate opens 0.1 ns after the clock
    line = crossings(done.out, "  crossings of the left line, driven by sg13g2_dlhq_1, "
                               "after the victim's input's 50 % crossing, ps:")
    assert set(line) == {"rise", "fall"}
    assert all(times == sorted(times) and times[5] > 100 for times in line.values())


def test_stage_mode_refuses_a_slew_off_the_recordings(capsys):
    done = run(["delay", "--cell", FLOP, "--arc", "CLK->Q", "--slew", "3.0", "--layer", "Metal2", "--length", "100",
                "--receiver", f"{FLOP}/D", "--neighbour", "left=rise,0.3,0.02"], capsys)
    refused(done, 1, "outside the recorded index", "3")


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


def test_failed_stage_run_is_one_line_with_the_deck_in_a_file(capsys, monkeypatch, tmp_path):
    from ovlet.spice import measure

    def refuse(*args, **kwargs):
        raise measure.MeasureError("output was not at its starting rail when the input edge began")

    # the pool's workers are forked after this, so they measure with it too
    monkeypatch.setattr(measure, "measure_edge", refuse)
    done = run(RECEIVED + ["--edge", "fall", "--neighbour", "left=fall,0.215,0.02", "--cache", str(tmp_path / "cache"),
                           "--run-root", str(tmp_path / "run")], capsys)
    refused(done, 1, "1 point(s) failed", "starting rail", "decks and logs in")
    path = Path(done.err.split("decks and logs in ")[1].rstrip(")\n"))
    assert path.is_file() and path.is_relative_to(tmp_path / "run")
    written = path.read_text()
    assert "--- deck ---" in written and "* ovlet stage mode" in written and "--- log tail ---" in written
