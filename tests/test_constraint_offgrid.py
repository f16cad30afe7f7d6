import math

import numpy as np
import pytest

from ovlet.characterize import offgrid
from ovlet.characterize.unseen import UnseenError

from conftest import ROOT, misses_are_listed

KIT_INDEX = [0.0186, 0.51636, 1.263, 2.5074]
LISTED = "cases:constraint-offgrid/"

# cell, corner, table, edge and point kind; each table is searched at its
# own index, so a grown index moves the point into its new first interval
CASES = [
    ("sg13g2_dfrbp_2", "ss", "removal_rising:RESET_B", "rise", "first"),
    ("sg13g2_dfrbp_2", "tt", "min_pulse_width:RESET_B", "fall", "first"),
    ("sg13g2_dfrbp_2", "sf", "setup_rising:D", "rise", "first-last"),
    ("sg13g2_dfrbpq_1", "tt", "min_pulse_width:CLK", "rise", "first"),
    ("sg13g2_dfrbpq_1", "fs", "recovery_rising:RESET_B", "rise", "last"),
    ("sg13g2_dlhq_1", "tt", "min_pulse_width:GATE", "rise", "first"),
    ("sg13g2_dlhq_1", "tt", "setup_falling:D", "fall", "first-last"),
    ("sg13g2_dllr_1", "tt", "min_pulse_width:RESET_B", "fall", "first"),
    ("sg13g2_dllr_1", "ff", "hold_rising:D", "rise", "first"),
    ("sg13g2_dllr_1", "tt", "hold_rising:D", "rise", "last-first"),
    ("sg13g2_lgcp_1", "tt", "hold_rising:GATE", "fall", "first"),
    ("sg13g2_lgcp_1", "ss", "min_pulse_width:CLK", "rise", "first"),
]


def key(case):
    cell, corner, table, edge, kind = case
    return f"{LISTED}{cell}/{corner}/{table}/{edge}/{kind}"


def row(direct, model):
    return offgrid.Row("tt", "cell", "setup_rising:D", "rise", "first", (0.098, 0.098), direct, model)


def test_points_of_the_kit_index():
    points = dict(offgrid.off_index_points(KIT_INDEX, KIT_INDEX))
    first = round(math.sqrt(0.0186 * 0.51636), 6)
    assert points["first"] == (first, first) == (0.098002, 0.098002)
    assert points["last"] == (1.8852, 1.8852)
    assert points["first-last"] == (first, 1.8852)
    assert points["last-first"] == (1.8852, first)
    assert offgrid.off_index_points(KIT_INDEX) == [("first", (first,)), ("last", (1.8852,))]


@pytest.mark.parametrize("index", [[0.0186], [0.5, 0.2], [0.0, 0.5, 1.0]])
def test_an_index_without_off_points_is_refused(index):
    with pytest.raises(UnseenError):
        offgrid.off_index_points(index, KIT_INDEX)


def test_optimism_just_past_the_bound():
    # 100 ps limit: the bound is 5 ps
    assert row(100.0, 94.9).missed
    assert not row(100.0, 95.1).missed
    # a 30 ps limit has the 2 ps floor
    assert row(30.0, 27.9).missed
    assert not row(30.0, 28.1).missed
    # a negative limit is held to its magnitude
    assert row(-176.5, -190.1).missed
    assert not row(-176.5, -183.0).missed


def test_a_pessimistic_table_is_no_miss():
    assert row(100.0, 140.0).optimism == 0.0
    assert not row(100.0, 140.0).missed


def test_worst_takes_the_larger_optimism_in_either_order():
    small, large = row(100.0, 96.0), row(100.0, 90.0)
    assert offgrid.worst([small, large]) is large
    assert offgrid.worst([large, small]) is large
    with pytest.raises(UnseenError):
        offgrid.worst([])


def test_interpolation_off_the_grid_and_in_the_last_interval():
    values = np.array([[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [5.0, 13.0, 17.0]])
    table = offgrid.LibertyTable([0.1, 0.5, 2.5], [0.2, 1.0, 3.0], values)
    # u = 0.5 between 0.1 and 0.5, v = 0.25 between 0.2 and 1.0
    assert table.at((0.3, 0.4)) == pytest.approx(0.375 * 1 + 0.375 * 3 + 0.125 * 2 + 0.125 * 7)
    # last interval of both axes: u = 0.75, v = 0.5
    assert table.at((2.0, 2.0)) == pytest.approx(0.125 * 7 + 0.375 * 13 + 0.125 * 11 + 0.375 * 17)
    pulse = offgrid.LibertyTable([0.1, 0.5, 2.5], None, np.array([2.0, 6.0, 14.0]))
    assert pulse.at((2.0,)) == pytest.approx(12.0)
    with pytest.raises(Exception):
        pulse.at((3.0,))


def test_the_written_liberty_is_read():
    tables = offgrid.read_constraints(ROOT / "lib" / "tt" / "sg13g2_dlhq_1.lib", "sg13g2_dlhq_1")
    setup = tables[("D", "GATE", "setup_falling", "fall")]
    assert setup.values.shape == (len(setup.index_1), len(setup.index_2))
    pulse = tables[("GATE", "GATE", "min_pulse_width", "rise")]
    assert pulse.index_2 is None and pulse.values.shape == (len(pulse.index_1),)
    assert all(value > 0 for value in pulse.values)


def test_a_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(UnseenError, match="no Liberty"):
        offgrid.read_constraints(tmp_path / "none.lib", "sg13g2_dlhq_1")
    text = (ROOT / "lib" / "tt" / "sg13g2_dlhq_1.lib").read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text[: len(text) // 2])
    with pytest.raises(UnseenError, match="cannot be parsed"):
        offgrid.read_constraints(broken, "sg13g2_dlhq_1")
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text.replace("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                                    "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"))
    with pytest.raises(UnseenError, match="has variables"):
        offgrid.read_constraints(swapped, "sg13g2_dlhq_1")
    with pytest.raises(UnseenError, match="no cell"):
        offgrid.read_constraints(ROOT / "lib" / "tt" / "sg13g2_dlhq_1.lib", "nokit_cell")


@pytest.fixture(scope="module")
def rows(kit, runner):
    from ovlet.characterize.run import Characterizer

    characterizers = {}
    requests = []
    for case in CASES:
        cell, corner, table, edge, kind = case
        if corner not in characterizers:
            characterizers[corner] = Characterizer(kit, corner, runner)
        requests += offgrid.plan(characterizers[corner], ROOT, cell, [(table, edge, (kind,))])
    found = offgrid.run(requests)
    return dict(zip(CASES, found))


def test_constraints_hold_between_their_points(rows):
    """The Liberty's value within 5 % or 2 ps of a search on the unsafe side; a miss stands on the pending list."""
    misses = {}
    for case, found in rows.items():
        if found.missed:
            misses[key(case)] = (round(found.model_ps, 1), round(found.direct_ps, 1))
    misses_are_listed(misses, LISTED)


def test_the_command_fails_without_a_liberty(tmp_path, capsys):
    from ovlet import cli

    code = cli.main(["check", "constraints", str(ROOT / "signoff" / "pending"), "--cell", "sg13g2_dlhq_1",
                     "--models-root", str(tmp_path), "--cache", str(tmp_path / "cache"),
                     "--run-root", str(tmp_path / "run")])
    assert code == 1
    assert "no Liberty" in capsys.readouterr().err


def test_a_csv_row_names_the_point():
    found = row(100.0, 94.0)
    assert found.csv_row()[5:7] == ["0.098", "0.098"]
    assert found.csv_row()[-2:] == ["-6.0000", "5.0000"]
    assert len(found.csv_row()) == len(offgrid.CSV_COLUMNS)


def test_a_pulse_width_has_no_mixed_point(kit):
    from ovlet.characterize.run import Characterizer

    characterizer = Characterizer(kit, "tt", None)
    wanted = [("min_pulse_width:GATE", "rise", None)]
    requests = offgrid.plan(characterizer, ROOT, "sg13g2_dlhq_1", wanted)
    assert [request.kind for request in requests] == ["first", "last"]
    with pytest.raises(UnseenError, match="no point first-last"):
        offgrid.plan(characterizer, ROOT, "sg13g2_dlhq_1", [("min_pulse_width:GATE", "rise", ("first-last",))])
