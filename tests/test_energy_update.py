import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ovlet import cli
from ovlet.characterize.power import PowerTable
from ovlet.characterize.run import CellResult, Characterizer, TableError
from ovlet.models import ecsm

ROOT = Path(__file__).resolve().parents[1]
SCAN = "sg13g2_sdfrbp_1"
COMMITTED = ROOT / "ecsm" / "tt" / f"{SCAN}.json"
GROUP = re.compile(r'  \{\n   "pin": "(\w+)",\n   "when": "[^"]*",\n(?:   .*\n)*?  \},\n')


def run_main(args, capsys):
    code = cli.main(args)
    captured = capsys.readouterr()
    return SimpleNamespace(returncode=code, stdout=captured.out, stderr=captured.err)


def one_line(done, status, *words):
    assert done.returncode == status, done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    for word in words:
        assert word in lines[0], lines[0]


def copy_model(root, text=None):
    path = root / "ecsm" / "tt" / f"{SCAN}.json"
    path.parent.mkdir(parents=True)
    path.write_text(COMMITTED.read_text() if text is None else text)
    return path


def made_up(cell, pins, model):
    """Energy groups of pins with numbers that no run makes, on the model's slews."""
    from ovlet.characterize.cells import spec

    slews = sorted({s for table in model.tables for s in table.index_1})
    result = CellResult(cell, "tt")
    for number, item in enumerate(i for i in spec(cell).pin_power if i.pin in pins):
        values = np.full(len(slews), 0.5 + number)
        result.power.append(PowerTable(item.pin, None, item.when, slews, None, values, -values))
    return result


def update(tmp_path, monkeypatch, capsys, *parts):
    monkeypatch.setattr(Characterizer, "update_pin_energy", lambda self, cell, pins, model: made_up(cell, pins, model))
    command = ["characterize", "--cell", SCAN, "--out", str(tmp_path), "--cache", str(tmp_path / "cache"), "--quiet"]
    for part in parts:
        command += ["--update", part]
    return run_main(command, capsys)


def without_groups(text, pins):
    return GROUP.sub(lambda match: "" if match[1] in pins else match[0], text)


# the update writes every record it does not make back as it read it

def test_every_committed_model_is_written_back_byte_for_byte():
    paths = [p for p in sorted((ROOT / "ecsm").glob("*/*.json")) if not p.name.endswith(".stage.json")]
    assert len(paths) == 30
    for path in paths:
        text = path.read_text()
        assert ecsm._dump(json.loads(text)) == text, path


def test_update_keeps_every_table_it_does_not_name(tmp_path, monkeypatch, capsys):
    path = copy_model(tmp_path)
    before = path.read_text()
    done = update(tmp_path, monkeypatch, capsys, "energy:D")
    assert done.returncode == 0, done.stderr
    after = path.read_text()

    comment = json.loads(after)["comment"]
    assert comment == (json.loads(before)["comment"] + f", pin energy of D updated by ovlet characterize --cell {SCAN} "
                       f"--corner tt --update energy:D (ovlet {cli.__version__})")
    assert without_groups(after, {"D"}).split("\n", 2)[2] == without_groups(before, {"D"}).split("\n", 2)[2]

    found = [t for t in json.loads(after)["power"] if t["pin"] == "D"]
    assert [t["when"] for t in found] == ["!CLK&!SCE", "CLK&!SCE", "SCE"]
    assert [t["rise"][0] for t in found] == [0.5, 1.5, 2.5]

    liberty = (tmp_path / "lib" / "tt" / f"{SCAN}.lib").read_text()
    assert f'comment : "{comment}";' in liberty
    assert 'when : "SCE";' in liberty


def test_update_of_two_pins_names_both(tmp_path, monkeypatch, capsys):
    path = copy_model(tmp_path)
    before = path.read_text()
    assert update(tmp_path, monkeypatch, capsys, "energy:D", "energy:SCD").returncode == 0
    after = path.read_text()
    assert "pin energy of D and SCD updated by" in json.loads(after)["comment"]
    assert "--update energy:D --update energy:SCD" in json.loads(after)["comment"]
    assert without_groups(after, {"D", "SCD"}).split("\n", 2)[2] == \
        without_groups(before, {"D", "SCD"}).split("\n", 2)[2]


# refusals, each before anything is simulated or written

@pytest.mark.parametrize("text, words", [
    ("{", "cannot be read"),
    ("{}", "cannot be read"),
    (None, "does not name its generator"),
])
def test_garbled_model_is_refused(tmp_path, monkeypatch, capsys, text, words):
    if text is None:
        record = json.loads(COMMITTED.read_text())
        record["comment"] = "tables of no named origin"
        text = json.dumps(record)
    path = copy_model(tmp_path, text)
    done = update(tmp_path, monkeypatch, capsys, "energy:D")
    one_line(done, 1, words, str(path))
    assert path.read_text() == text
    assert not (tmp_path / "lib").exists()


def test_model_with_a_garbled_energy_table_is_refused(tmp_path, monkeypatch, capsys):
    record = json.loads(COMMITTED.read_text())
    record["power"][0]["rise"] = record["power"][0]["rise"][:-1]
    path = copy_model(tmp_path, json.dumps(record))
    one_line(update(tmp_path, monkeypatch, capsys, "energy:D"), 1, "cannot be read", "wrong shape")
    assert json.loads(path.read_text()) == record


def test_missing_model_is_refused(tmp_path, monkeypatch, capsys):
    done = update(tmp_path, monkeypatch, capsys, "energy:D")
    one_line(done, 1, f"no model of {SCAN} at tt", "to update", f"--out {tmp_path}")
    assert not any(tmp_path.rglob("*.json"))


def test_model_without_a_kept_group_is_refused(tmp_path, monkeypatch, capsys):
    record = json.loads(COMMITTED.read_text())
    record["power"] = [t for t in record["power"] if not (t["pin"] == "SCE" and t.get("when") == "CLK")]
    path = copy_model(tmp_path, json.dumps(record))
    one_line(update(tmp_path, monkeypatch, capsys, "energy:D"), 1, "no energy group of SCE when CLK",
             "update energy:SCE too")
    assert json.loads(path.read_text()) == record


def test_model_with_a_group_the_cell_no_longer_has_is_refused(tmp_path, monkeypatch, capsys):
    record = json.loads(COMMITTED.read_text())
    stale = dict(next(t for t in record["power"] if t["pin"] == "SCE"), when="SCD")
    record["power"].insert(0, stale)
    copy_model(tmp_path, json.dumps(record))
    one_line(update(tmp_path, monkeypatch, capsys, "energy:D"), 1, "no longer has (SCE when SCD)")


@pytest.mark.parametrize("part", ["energy:CLK", "energy:RESET_B", "energy:Q", "leakage", "energy:nokit"])
def test_part_that_cannot_be_updated_is_refused(tmp_path, monkeypatch, capsys, part):
    copy_model(tmp_path)
    one_line(update(tmp_path, monkeypatch, capsys, part), 2, f"has no part {part} to update",
             "energy:D, energy:SCD, energy:SCE")


@pytest.mark.parametrize("option", [["--arc", "CLK->Q"], ["--index-from", "."]])
def test_update_with_a_table_choice_is_refused(tmp_path, capsys, option):
    copy_model(tmp_path)
    done = run_main(["characterize", "--cell", SCAN, "--update", "energy:D", "--out", str(tmp_path), *option],
                    capsys)
    one_line(done, 2, "--update takes no --arc or --index-from")


def test_merge_keeps_output_energy_after_the_pin_groups():
    from ovlet.characterize.cells import spec

    records = json.loads(COMMITTED.read_text())["power"]
    fresh = [{"pin": "D", "when": when, "index_1": [0.1], "rise": [1.0]} for when in ("!CLK&!SCE", "CLK&!SCE", "SCE")]
    merged = cli.merge_energy(spec(SCAN), records, fresh, ["D"], COMMITTED)
    assert merged[1:4] == fresh
    assert [t for t in merged if t["pin"] != "D"] == [t for t in records if t["pin"] != "D"]


# the characteriser's side

def test_characterizer_refuses_a_related_pin(kit):
    characterizer = Characterizer(kit, "tt", runner=None)
    model = cli.result_from_ecsm(COMMITTED)
    with pytest.raises(TableError, match="less the energy of CLK"):
        characterizer.update_pin_energy(SCAN, ["CLK"], model)
    with pytest.raises(TableError, match="no energy group of Q"):
        characterizer.update_pin_energy(SCAN, ["Q"], model)


def test_characterizer_refuses_a_model_off_its_slew_index(kit):
    characterizer = Characterizer(kit, "tt", runner=None)
    model = cli.result_from_ecsm(COMMITTED)
    clock = next(t for t in model.power if t.pin == "CLK")
    clock.index_1 = clock.index_1[:-1]
    with pytest.raises(TableError, match="energy of CLK .* not on the slew index"):
        characterizer.update_pin_energy(SCAN, ["D"], model)


def test_characterizer_refuses_a_model_without_leakage(kit, runner):
    characterizer = Characterizer(kit, "tt", runner)
    model = cli.result_from_ecsm(COMMITTED)
    model.leakage = []
    with pytest.raises(TableError, match="no leakage state"):
        characterizer.update_pin_energy(SCAN, ["D"], model)


@pytest.mark.spice
def test_update_makes_the_committed_energy_of_d_again(kit, runner):
    characterizer = Characterizer(kit, "tt", runner)
    result = characterizer.update_pin_energy(SCAN, ["D"], cli.result_from_ecsm(COMMITTED))
    committed = {t["when"]: t for t in json.loads(COMMITTED.read_text())["power"]
                 if t["pin"] == "D" and "related_pin" not in t}
    assert [t.when for t in result.power] == list(committed) == ["!CLK&!SCE", "CLK&!SCE", "SCE"]
    for table in result.power:
        assert table.to_json() == committed[table.when]
