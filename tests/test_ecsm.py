import numpy as np
import pytest

from ovlet.models.ecsm import EcsmTable, GridError, bilinear, monotonic, read, write

SLEWS = [0.1, 0.3, 0.7, 1.5]
LOADS = [0.01, 0.05, 0.2, 0.4]

# two fractions, every value distinct
VALUES = np.stack([
    [[1, 2, 4, 7],
     [3, 5, 8, 12],
     [6, 9, 13, 18],
     [10, 14, 19, 25]],
    [[40, 43, 47, 52],
     [41, 45, 50, 56],
     [44, 49, 55, 62],
     [48, 54, 61, 70]],
], axis=-1).astype(float)


def test_interpolation_inside_interior_cell():
    # u = 0.25, v = 0.2 in the cell (0.3..0.7, 0.05..0.2)
    result = bilinear(SLEWS, LOADS, VALUES, 0.4, 0.08)
    assert result == pytest.approx([6.65, 47.05])


def test_interpolation_in_last_interval():
    # u = 0.75, v = 0.25 in the cell (0.7..1.5, 0.2..0.4)
    result = bilinear(SLEWS, LOADS, VALUES, 1.3, 0.25)
    assert result == pytest.approx([18.9375, 61.625])


def test_interpolation_on_one_grid_line():
    # x on 0.3, v = 0.2 between 0.05 and 0.2
    result = bilinear(SLEWS, LOADS, VALUES, 0.3, 0.08)
    assert result == pytest.approx([5.6, 46.0])


def test_exact_grid_points():
    assert bilinear(SLEWS, LOADS, VALUES, 0.1, 0.01) == pytest.approx([1, 40])
    assert bilinear(SLEWS, LOADS, VALUES, 0.7, 0.05) == pytest.approx([9, 49])
    assert bilinear(SLEWS, LOADS, VALUES, 1.5, 0.4) == pytest.approx([25, 70])
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i, j])


@pytest.mark.parametrize("slew, load", [
    (0.099, 0.1),
    (1.501, 0.1),
    (0.5, 0.0099),
    (0.5, 0.401),
])
def test_point_outside_the_grid_is_refused(slew, load):
    with pytest.raises(GridError):
        bilinear(SLEWS, LOADS, VALUES, slew, load)


def test_mismatched_shape_is_refused():
    with pytest.raises(GridError):
        bilinear(SLEWS, LOADS, VALUES[:3], 0.2, 0.1)
    with pytest.raises(GridError):
        bilinear(SLEWS, LOADS, VALUES[:, :3], 0.2, 0.1)


def test_non_increasing_indices_are_refused():
    with pytest.raises(GridError):
        bilinear([0.1, 0.3, 0.3, 1.5], LOADS, VALUES, 0.2, 0.1)
    with pytest.raises(GridError):
        bilinear(SLEWS, [0.4, 0.2, 0.05, 0.01], VALUES, 0.2, 0.1)


def test_one_point_axis_is_refused():
    with pytest.raises(GridError):
        bilinear([0.1], LOADS, VALUES[:1], 0.1, 0.1)
    with pytest.raises(GridError):
        bilinear(SLEWS, [0.01], VALUES[:, :1], 0.2, 0.01)


def test_monotonic_holds_the_running_maximum():
    assert monotonic([1.0, 3.0, 2.0, 4.0, 3.5]).tolist() == [1.0, 3.0, 3.0, 4.0, 4.0]
    assert monotonic([0.1, 0.2, 0.3]).tolist() == [0.1, 0.2, 0.3]


# ecsm table with fractions 0.2, 0.5 and 0.8
FRACTIONS = [0.2, 0.5, 0.8]
TIMES = np.array([
    [[0.02, 0.05, 0.09], [0.04, 0.08, 0.13]],
    [[0.06, 0.10, 0.16], [0.09, 0.14, 0.21]],
])


def make_table(when=None):
    return EcsmTable("Q", "CLK", "rising_edge", "non_unate", "rise",
                     [0.1, 0.5], [0.01, 0.11], list(FRACTIONS), TIMES.copy(), when)


def test_table_delay_at_cell_centre():
    assert make_table().delay(0.3, 0.06) == pytest.approx(0.0925)


def test_table_delay_on_grid_point():
    assert make_table().delay(0.5, 0.01) == pytest.approx(0.10)


def test_table_slew_with_and_without_derate():
    table = make_table()
    assert table.slew(0.3, 0.06) == pytest.approx(0.095)
    assert table.slew(0.3, 0.06, derate=0.5) == pytest.approx(0.0475)


def test_table_fraction_not_in_table_is_refused():
    with pytest.raises(GridError):
        make_table().crossing(0.3, 0.3, 0.06)


def test_table_nldm_at_grid_points():
    delay, slew = make_table().nldm(0.2, 0.5, 0.8, 1.0)
    assert delay == pytest.approx(np.array([[0.05, 0.08], [0.10, 0.14]]))
    assert slew == pytest.approx(np.array([[0.07, 0.09], [0.10, 0.12]]))


def test_json_round_trip():
    table = make_table(when="!RESET_B")
    back = EcsmTable.from_json(table.to_json(), FRACTIONS)
    assert (back.pin, back.related_pin, back.timing_type, back.timing_sense, back.output_edge) == \
        ("Q", "CLK", "rising_edge", "non_unate", "rise")
    assert back.index_1 == [0.1, 0.5]
    assert back.index_2 == [0.01, 0.11]
    assert back.fractions == FRACTIONS
    assert back.when == "!RESET_B"
    assert np.allclose(back.times, TIMES)


def test_json_round_trip_without_when():
    record = make_table().to_json()
    assert "when" not in record
    assert EcsmTable.from_json(record, FRACTIONS).when is None


def test_json_record_with_wrong_shape_fails():
    record = make_table().to_json()
    with pytest.raises(GridError):
        EcsmTable.from_json(record, [0.2, 0.5])
    record["index_2"] = [0.01, 0.05, 0.11]
    with pytest.raises(GridError):
        EcsmTable.from_json(record, FRACTIONS)


STATES = [["!CLK&!D", "!CLK&D"], ["!CLK&D", "!CLK&!D"]]


def test_side_states_per_point_round_trip_through_the_file(tmp_path):
    table = make_table(when="!CLK")
    table.states = [list(row) for row in STATES]
    path = tmp_path / "cell.json"
    write(path, "cell", "tt", {}, FRACTIONS, [table], "a test")
    _, (back,) = read(path)
    assert back.states == STATES
    # one line a row of states
    assert '    ["!CLK&!D", "!CLK&D"],' in path.read_text()


@pytest.mark.parametrize("states", [
    [["!CLK&!D", "!CLK&D"]],
    [["!CLK&!D"], ["!CLK&D", "!CLK&!D"]],
    [["!CLK&!D", ""], ["!CLK&D", "!CLK&!D"]],
    [["!CLK&!D", 1], ["!CLK&D", "!CLK&!D"]],
])
def test_garbled_side_states_fail(states):
    record = make_table(when="!CLK").to_json()
    record["states"] = states
    with pytest.raises(GridError, match="states"):
        EcsmTable.from_json(record, FRACTIONS)
