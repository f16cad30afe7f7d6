import hashlib
import io
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import Future
from pathlib import Path
from types import SimpleNamespace

import pytest

from ovlet import cli
from ovlet.characterize.cells import CELLS
from ovlet.characterize.run import Characterizer
from ovlet.progress import Progress
from ovlet.spice.cache import Cache
from ovlet.spice.runner import Runner, SimulationError

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sg13g2_dfrbp_2"
COMMITTED = ROOT / "ecsm" / "tt" / f"{FLOP}.json"
DELAY = ["delay", "--cell", FLOP, "--arc", "CLK->Q", "--slew", "0.1", "--load", "0.01"]
DELAY_LINE = re.compile(r"^\s+(rise|fall)\s+delay\s+(-?\d+\.\d+) ps\s+slew\s+(-?\d+\.\d+) ps", re.M)
TABLE_LINE = re.compile(r"^(\S+ \S+ .+): (\d+) of (\d+) points, \d+ s$")


def delay_with(**changes):
    args = list(DELAY)
    for option, value in changes.items():
        flag = f"--{option}"
        if flag in args:
            args[args.index(flag) + 1] = value
        else:
            args += [flag, value]
    return args


def copy_model(folder, shift_ns=0.0, keep=None):
    """A copy of the committed flop model under folder/tt, its times moved by shift_ns."""
    record = json.loads(COMMITTED.read_text())
    for table in record["tables"]:
        table["times"] = [[[t + shift_ns for t in point] for point in row] for row in table["times"]]
    if keep is not None:
        record["tables"] = [t for t in record["tables"] if t["related_pin"] in keep]
    path = folder / "tt" / f"{FLOP}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    return folder


# run from a folder outside the project

@pytest.fixture(scope="module")
def outside(tmp_path_factory):
    """Every subprocess case, started together to keep the wall time down."""
    base = tmp_path_factory.mktemp("outside")
    work = base / "work"
    work.mkdir()
    # a package installed without the committed ecsm/ beside it
    site = base / "site"
    shutil.copytree(ROOT / "ovlet", site / "ovlet", ignore=shutil.ignore_patterns("__pycache__"))
    models = copy_model(base / "models", shift_ns=0.1)
    cases = {
        "committed": (DELAY, ROOT),
        "models": (DELAY + ["--models", str(models)], ROOT),
        "corner": (delay_with(corner="ss", models=str(models)), ROOT),
        "cell": (delay_with(cell="sg13g2_nocell_1"), ROOT),
        "arc": (delay_with(arc="CLK->D"), ROOT),
        "unknown corner": (delay_with(corner="xx"), ROOT),
        "no models folder": (DELAY, site),
    }
    running = {}
    for name, (args, path) in cases.items():
        env = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"], "PDK": "ihp-sg13g2",
               "PYTHONPATH": str(path)}
        running[name] = subprocess.Popen([sys.executable, "-m", "ovlet.cli", *args], cwd=work, env=env,
                                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    done = {}
    for name, process in running.items():
        stdout, stderr = process.communicate(timeout=120)
        done[name] = SimpleNamespace(returncode=process.returncode, stdout=stdout, stderr=stderr)
    return SimpleNamespace(done=done, models=models, site=site)


def one_line(done, *words):
    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("ovlet: ")
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


def delays(stdout):
    return {edge: (float(delay), float(slew)) for edge, delay, slew in DELAY_LINE.findall(stdout)}


def test_delay_from_outside_the_project(outside):
    done = outside.done["committed"]
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert set(delays(done.stdout)) == {"rise", "fall"}


def test_delay_reads_the_folder_given_with_models(outside):
    done = outside.done["models"]
    assert done.returncode == 0, done.stderr
    committed = delays(outside.done["committed"].stdout)
    # every time of the copy is 0.1 ns later, so only the delay moves
    for edge, (delay, slew) in delays(done.stdout).items():
        assert delay == pytest.approx(committed[edge][0] + 100.0, abs=0.011)
        assert slew == pytest.approx(committed[edge][1], abs=0.011)


def test_model_missing_at_another_corner(outside):
    models = outside.models
    one_line(outside.done["corner"], f"no model of {FLOP} at ss in {models}",
             f"make it with: ovlet characterize --cell {FLOP} --corner ss --out <dir>")


def test_unknown_cell(outside):
    one_line(outside.done["cell"], "sg13g2_nocell_1", *CELLS)


def test_unknown_arc(outside):
    line = one_line(outside.done["arc"], "CLK->D", "CLK->Q", "CLK->Q_N", "RESET_B->Q")
    assert "make it with" not in line


def test_unknown_corner(outside):
    one_line(outside.done["unknown corner"], "corner xx", "tt ss ff sf fs")


def test_package_without_models(outside):
    one_line(outside.done["no models folder"], f"no models folder at {outside.site / 'ecsm'}", "--models",
             f"ovlet characterize --cell {FLOP} --corner tt --out")


# other refusals, in the process

def run_main(args, capsys):
    code = cli.main(args)
    captured = capsys.readouterr()
    return SimpleNamespace(returncode=code, stdout=captured.out, stderr=captured.err)


def test_arc_without_a_table_names_the_arcs_of_the_model(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    models = copy_model(tmp_path / "ecsm", keep={"CLK"})
    done = run_main(delay_with(arc="RESET_B->Q", models=str(models)), capsys)
    one_line(done, "no table for RESET_B->Q, only CLK->Q, CLK->Q_N",
             f"make it with: ovlet characterize --cell {FLOP} --corner tt --out {tmp_path}")


def test_constraint_is_not_a_delay_arc(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    one_line(run_main(delay_with(arc="setup_rising:D"), capsys), "no delay arc setup_rising:D", "CLK->Q")


@pytest.mark.parametrize("text", ["{", "{}", '{"cell": "sg13g2_dfrbp_2", "corner": "tt", "fractions": [0.5], '
                                  '"tables": [{"times": [1]}]}'])
def test_garbled_model(tmp_path, capsys, monkeypatch, text):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "ecsm" / "tt" / f"{FLOP}.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    one_line(run_main(delay_with(models=str(tmp_path / "ecsm")), capsys), f"the model {path} cannot be read",
             "make it again with: ovlet characterize")


def test_model_of_another_cell(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "tt" / f"{FLOP}.json"
    path.parent.mkdir(parents=True)
    shutil.copy(ROOT / "ecsm" / "tt" / "sg13g2_dlhq_1.json", path)
    one_line(run_main(delay_with(models=str(tmp_path)), capsys), "holds sg13g2_dlhq_1 at tt")


def test_liberty_of_a_missing_model_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    models = copy_model(tmp_path / "ecsm")
    done = run_main(["liberty", "--cell", FLOP, "--corner", "ff", "--models", str(models),
                     "--lib-dir", str(tmp_path)], capsys)
    one_line(done, f"no model of {FLOP} at ff", f"--corner ff --out {tmp_path}")
    assert not any(tmp_path.rglob("*.lib"))


def test_liberty_of_a_missing_table(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    models = copy_model(tmp_path / "ecsm", keep={"CLK"})
    done = run_main(["liberty", "--cell", FLOP, "--arc", "RESET_B->Q_N", "--models", str(models),
                     "--lib-dir", str(tmp_path)], capsys)
    one_line(done, "no table for RESET_B->Q_N", "CLK->Q", "setup_rising:D", "make it with")


def test_characterize_without_the_index_model(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    models = copy_model(tmp_path / "root" / "ecsm")
    done = run_main(["characterize", "--cell", FLOP, "--corner", "sf", "--index-from", str(models.parent),
                     "--out", str(tmp_path)], capsys)
    one_line(done, f"no model of {FLOP} at sf in {models} to take the index from",
             f"--corner sf --out {models.parent}")


def test_characterize_of_an_unknown_arc_names_the_arcs(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    done = run_main(["characterize", "--cell", FLOP, "--arc", "CLK->D", "--out", str(tmp_path)], capsys)
    one_line(done, "has no arc or constraint CLK->D", "CLK->Q", "setup_rising:D")


# progress

class Clock:
    def __init__(self, *times):
        self.times = list(times)

    def __call__(self):
        return self.times.pop(0)


def test_progress_counts_a_table():
    stream = io.StringIO()
    progress = Progress(stream, clock=Clock(100.0, 141.2))
    with progress.table("cell tt CLK->Q") as table:
        progress.plan(3)
        progress.advance(2)
        assert stream.getvalue() == ""
        progress.plan(2)
        progress.advance()
        progress.advance(2)
        assert (table.done, table.planned) == (5, 5)
    assert stream.getvalue() == "cell tt CLK->Q: 5 of 5 points, 41 s\n"


def test_progress_writes_one_line_a_table_and_none_for_a_failed_one():
    stream = io.StringIO()
    progress = Progress(stream, clock=lambda: 7.0)
    for label in ("a", "b"):
        with progress.table(label):
            progress.plan(1)
            progress.advance(1)
    with pytest.raises(SimulationError):
        with progress.table("c"):
            progress.plan(4)
            raise SimulationError("point failed")
    assert stream.getvalue().splitlines() == ["a: 1 of 1 points, 0 s", "b: 1 of 1 points, 0 s"]
    # the failed table is closed
    with progress.table("d"):
        pass


def test_progress_of_the_searches():
    stream = io.StringIO()
    progress = Progress(stream, clock=Clock(10.0, 25.0))
    label = "cell tt setup_rising:D"
    progress.searches(label, 0, 4, 0)
    progress.searches(label, 2, 4, 9)
    assert stream.getvalue() == ""
    progress.searches(label, 4, 4, 17)
    assert stream.getvalue() == f"{label}: 4 of 4 searches, 17 probes, 15 s\n"


def test_quiet_progress_writes_nothing_but_still_counts():
    stream = io.StringIO()
    progress = Progress.to(stream, quiet=True)
    with progress.table("a"):
        progress.plan(1)
        with pytest.raises(ValueError):
            progress.advance(2)
        progress.advance(1)
    progress.searches("b", 1, 1, 3)
    assert stream.getvalue() == ""
    assert Progress.to(stream).bar is False


@pytest.mark.parametrize("call", [
    lambda p: p.advance(1),
    lambda p: p.plan(-1),
    lambda p: (p.plan(2), p.advance(-1)),
    lambda p: (p.plan(2), p.advance(1.5)),
    lambda p: (p.plan(2), p.advance(3)),
    lambda p: p.searches("s", 3, 2, 0),
    lambda p: p.searches("s", -1, 2, 0),
    lambda p: (p.searches("s", 2, 4, 10), p.searches("s", 1, 4, 12)),
    lambda p: (p.searches("s", 2, 4, 10), p.searches("s", 3, 4, 9)),
])
def test_garbled_progress_calls_fail(call):
    progress = Progress(io.StringIO())
    with pytest.raises(ValueError):
        with progress.table("a"):
            call(progress)


def test_a_table_inside_a_table_fails():
    progress = Progress(io.StringIO())
    with progress.table("a"):
        with pytest.raises(RuntimeError):
            with progress.table("b"):
                pass


class Executor:
    """Answers every point at once without ngspice, or with an error for the keys in fail."""

    def __init__(self, fail=()):
        self.fail = set(fail)
        self.sent = 0

    def submit(self, function, job):
        self.sent += len(job["points"])
        future = Future()
        future.set_result([{"key": p["key"], "error": "no convergence"} if p["key"] in self.fail
                           else {"key": p["key"], "result": {"label": p["label"]}} for p in job["points"]])
        return future


def fake_point(label):
    return {"key": hashlib.sha256(label.encode()).hexdigest(), "label": label, "deck": ""}


def fake_kit():
    return SimpleNamespace(path=lambda relative: Path("/pdk/ihp-sg13g2") / relative, root=Path("/pdk/ihp-sg13g2"))


def test_runner_counts_simulated_failed_and_cached_points(tmp_path):
    stream = io.StringIO()
    points = [fake_point(f"p{k}") for k in range(5)]
    executor = Executor(fail={points[4]["key"]})
    runner = Runner(fake_kit(), executor=executor, workers=2, cache=Cache(tmp_path / "cache"),
                    run_root=tmp_path / "run")
    runner.progress = Progress(stream, clock=lambda: 0.0)
    failures = []
    with runner.progress.table("first"):
        runner.run(runner.split(points[:3]))
        runner.run([points[3:]], failures=failures)
    with runner.progress.table("again"):
        runner.run(runner.split(points[:4]))
    assert len(failures) == 1
    assert executor.sent == 5
    assert stream.getvalue().splitlines() == ["first: 5 of 5 points, 0 s", "again: 4 of 4 points, 0 s"]


def characterize_without_ngspice(monkeypatch, tmp_path):
    """Characterizer steps that send made-up points through the real Runner and its cache."""

    def send(self, what, count):
        self.runner.run(self.runner.split([fake_point(f"{what} {k}") for k in range(count)]))

    def arc_tables(self, cell, arc, result):
        send(self, arc.name, 3)
        result.tables.append(SimpleNamespace(index_1=[0.1, 0.2]))

    monkeypatch.setattr(Characterizer, "setup", lambda self, cells: None)
    monkeypatch.setattr(Characterizer, "arc_tables", arc_tables)
    monkeypatch.setattr(Characterizer, "capacitances", lambda self, cell, result: send(self, "cap", 2))
    monkeypatch.setattr(Characterizer, "leakages", lambda self, cell, result: send(self, "leak", 4))
    monkeypatch.setattr(Characterizer, "pin_energies", lambda self, cell, slews, result: send(self, "pin", 2))
    monkeypatch.setattr(Characterizer, "arc_energies", lambda self, cell, result: None)
    monkeypatch.setattr(Runner, "_pool", lambda self: Executor())
    monkeypatch.setattr(cli, "write_models", lambda *args: (tmp_path / "a.json", tmp_path / "a.lib"))
    monkeypatch.chdir(tmp_path)
    return ["characterize", "--cell", FLOP, "--arc", "CLK->Q", "--out", str(tmp_path),
            "--cache", str(tmp_path / "cache")]


def test_characterize_writes_one_progress_line_a_table(tmp_path, capsys, monkeypatch):
    command = characterize_without_ngspice(monkeypatch, tmp_path)
    want = [(f"{FLOP} tt CLK->Q", 3), (f"{FLOP} tt pin capacitance", 2), (f"{FLOP} tt leakage", 4),
            (f"{FLOP} tt pin energy", 2)]
    for simulated in (11, 0):
        done = run_main(command, capsys)
        assert done.returncode == 0
        # the second run takes every point from the cache and counts it as done
        assert f"{simulated} points simulated, {11 - simulated} from the cache" in done.stdout
        lines = done.stderr.splitlines()
        found = [TABLE_LINE.match(line) for line in lines]
        assert all(found), lines
        assert [(m[1], int(m[2])) for m in found] == want
        assert all(m[2] == m[3] for m in found)


def test_quiet_characterize_shows_no_progress(tmp_path, capsys, monkeypatch):
    command = characterize_without_ngspice(monkeypatch, tmp_path)
    done = run_main(command + ["--quiet"], capsys)
    assert done.returncode == 0
    assert done.stderr == ""
    assert "11 points simulated" in done.stdout


def test_demo_reads_the_model_it_wrote(outside, tmp_path, capsys, monkeypatch):
    characterize_without_ngspice(monkeypatch, tmp_path)
    out = tmp_path / "demo"
    monkeypatch.setenv("OVLET_OUT", str(out))
    monkeypatch.setenv("OVLET_CACHE", str(tmp_path / "cache"))
    monkeypatch.setattr(cli, "write_models", lambda *args: (copy_model(out / "ecsm", shift_ns=0.2), None))
    committed = delays(outside.done["committed"].stdout)
    done = run_main(["--quiet"], capsys)
    assert done.returncode == 0, done.stderr
    # the demo's model is 0.2 ns later than the committed one
    found = delays(done.stdout)
    assert set(found) == {"rise", "fall"}
    for edge, (delay, _) in found.items():
        assert delay == pytest.approx(committed[edge][0] + 200.0, abs=0.011)
