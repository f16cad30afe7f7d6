import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ovlet import cli
from ovlet.characterize.constraints import ConstraintTable
from ovlet.characterize.run import CellResult, Characterizer, TableError

ROOT = Path(__file__).resolve().parents[1]
LATCH = "sg13g2_dlhq_1"
COMMITTED = ROOT / "ecsm" / "tt" / f"{LATCH}.json"


def run_main(args, capsys):
    code = cli.main(args)
    captured = capsys.readouterr()
    return SimpleNamespace(returncode=code, stdout=captured.out, stderr=captured.err)


def copy_model(root, record=None):
    path = root / "ecsm" / "tt" / f"{LATCH}.json"
    path.parent.mkdir(parents=True)
    path.write_text(COMMITTED.read_text() if record is None else json.dumps(record))
    return path


def grown(cell, model):
    """Each table with a made-up row at 0.098 ns, as a round of the update would add it."""
    result = CellResult(cell, "tt")
    for table in model.constraints:
        index_1 = sorted(table.index_1 + [0.098])
        row = index_1.index(0.098)
        values = np.insert(np.asarray(table.values), row, 0.4242, axis=0)
        probes = np.insert(np.asarray(table.probes), row, 7, axis=0)
        rounds = [{"index_1": [0.098]} | ({} if table.index_2 is None else {"index_2": []})]
        result.constraints.append(ConstraintTable(table.pin, table.related_pin, table.timing_type, table.edge,
                                                  index_1, table.index_2, values, probes, [], rounds))
    return result


def update(tmp_path, monkeypatch, capsys, *parts):
    monkeypatch.setattr(Characterizer, "update_constraints", lambda self, cell, model: grown(cell, model))
    command = ["characterize", "--cell", LATCH, "--out", str(tmp_path), "--cache", str(tmp_path / "cache"), "--quiet"]
    for part in parts:
        command += ["--update", part]
    return run_main(command, capsys)


def test_update_writes_the_grown_tables_and_keeps_the_rest(tmp_path, monkeypatch, capsys):
    path = copy_model(tmp_path)
    before = json.loads(path.read_text())
    done = update(tmp_path, monkeypatch, capsys, "constraints")
    assert done.returncode == 0, done.stderr
    after = json.loads(path.read_text())

    clause = (f", constraint index grown by ovlet characterize --cell {LATCH} --corner tt --update constraints "
              f"(ovlet {cli.__version__})")
    assert after["comment"] == before["comment"].removesuffix(clause) + clause
    assert after["comment"].count("constraint index grown by") == 1
    for key in before:
        if key not in ("comment", "constraints"):
            assert after[key] == before[key], key
    assert len(after["constraints"]) == len(before["constraints"])
    for table in after["constraints"]:
        assert 0.098 in table["index_1"] and table["rounds"][0]["index_1"] == [0.098]

    liberty = (tmp_path / "lib" / "tt" / f"{LATCH}.lib").read_text()
    assert "0.0186, 0.098, 0.51636" in liberty
    assert "0.4242" in liberty


def test_constraints_are_updated_alone(tmp_path, capsys):
    scan = "sg13g2_sdfrbp_1"
    path = tmp_path / "ecsm" / "tt" / f"{scan}.json"
    path.parent.mkdir(parents=True)
    path.write_text((ROOT / "ecsm" / "tt" / f"{scan}.json").read_text())
    before = path.read_text()
    done = run_main(["characterize", "--cell", scan, "--out", str(tmp_path), "--quiet", "--update", "constraints",
                     "--update", "energy:D"], capsys)
    assert done.returncode == 2
    assert "made alone" in done.stderr
    assert path.read_text() == before


def test_the_update_grows_every_table_of_the_model(kit, monkeypatch):
    seen = []

    def refine(self, cell, states, result, replay=None):
        seen.extend(states)

    monkeypatch.setattr(Characterizer, "refine_constraints", refine)
    model = cli.result_from_ecsm(COMMITTED)
    runner = SimpleNamespace(simulated=0, progress=SimpleNamespace(table=lambda label: _Quiet()))
    result = Characterizer(kit, "tt", runner).update_constraints(LATCH, model)
    assert [(s.constraint.name, s.edge) for s in seen] == \
        [(f"{t.timing_type}:{t.pin}", t.edge) for t in model.constraints]
    for table, made in zip(model.constraints, result.constraints):
        assert np.array_equal(np.round(table.values, 6), made.values)
        assert made.index_1 == table.index_1


def test_a_model_without_a_constraint_table_is_refused(kit, monkeypatch):
    monkeypatch.setattr(Characterizer, "refine_constraints", lambda *args, **kwargs: None)
    model = cli.result_from_ecsm(COMMITTED)
    model.constraints = model.constraints[1:]
    runner = SimpleNamespace(simulated=0, progress=SimpleNamespace(table=lambda label: _Quiet()))
    with pytest.raises(TableError, match="lacks constraint tables"):
        Characterizer(kit, "tt", runner).update_constraints(LATCH, model)


class _Quiet:
    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False


def test_the_generator_line_names_an_update_once(tmp_path, monkeypatch, capsys):
    record = json.loads(COMMITTED.read_text())
    first = record["comment"].split(", constraint index grown by")[0]
    record["comment"] = first
    path = copy_model(tmp_path, record)
    assert update(tmp_path, monkeypatch, capsys, "constraints").returncode == 0
    once = json.loads(path.read_text())["comment"]
    assert once.startswith(first + ", constraint index grown by ovlet characterize")
    assert update(tmp_path, monkeypatch, capsys, "constraints").returncode == 0
    assert json.loads(path.read_text())["comment"] == once
