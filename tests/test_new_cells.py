import re

import numpy as np
import pytest

from ovlet.characterize import families
from ovlet.characterize.cells import SELECTS, spec
from ovlet.characterize.constraints import PULSES, PointTask
from ovlet.characterize.logic import evaluate
from ovlet.characterize.power import PowerError, leakage_condition, leakage_sources
from ovlet.characterize.probes import BUILDERS, REOPEN_NS, ProbeError, flop_probe, gate_probe, latch_probe
from test_constraints import crossings

NS = 1e-9
NEW = ("sg13g2_dfrbpq_1", "sg13g2_sdfrbp_1", "sg13g2_dllr_1", "sg13g2_lgcp_1")
SCAN = spec("sg13g2_sdfrbp_1")
LOW_LATCH = spec("sg13g2_dllr_1")
GATE = spec("sg13g2_lgcp_1")


@pytest.fixture(scope="module")
def header(kit):
    header, _ = kit.header("tt", NEW)
    return header


@pytest.fixture(scope="module")
def characterizer(kit):
    from ovlet.characterize.run import Characterizer

    characterizer = Characterizer(kit, "tt", runner=None)
    characterizer.setup(list(NEW))
    return characterizer


def level_at(source, time):
    times, levels = zip(*source.points)
    return round(float(np.interp(time, times, levels)))


def rising_edges(source):
    return [time for time, rising in crossings(source.points) if rising]


def stored_at(probe, cell_spec, time):
    return evaluate(cell_spec.data_function, {pin: level_at(probe.sources[pin], time)
                                              for pin in cell_spec.data_pins})


# cell roles
@pytest.mark.parametrize("cell, clock, open_level, reset, data", [
    ("sg13g2_dfrbp_2", "CLK", 1, "RESET_B", ("D",)),
    ("sg13g2_dlhq_1", "GATE", 1, None, ("D",)),
    ("sg13g2_dfrbpq_1", "CLK", 1, "RESET_B", ("D",)),
    ("sg13g2_sdfrbp_1", "CLK", 1, "RESET_B", ("D", "SCE", "SCD")),
    ("sg13g2_dllr_1", "GATE_N", 0, "RESET_B", ("D",)),
    ("sg13g2_lgcp_1", "CLK", 0, None, ("GATE",)),
])
def test_cell_roles(cell, clock, open_level, reset, data):
    cell_spec = spec(cell)
    assert (cell_spec.clock, cell_spec.open_level, cell_spec.reset, cell_spec.data_pins) == \
        (clock, open_level, reset, data)


@pytest.mark.parametrize("stored", [0, 1])
def test_output_levels(stored):
    levels = {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, "RESET_B": 1}
    assert SCAN.output_level("Q", levels, stored) == stored
    assert SCAN.output_level("Q_N", levels, stored) == 1 - stored
    assert GATE.output_level("GCLK", {"CLK": 1, "GATE": 1 - stored}, stored) == stored
    assert GATE.output_level("GCLK", {"CLK": 0, "GATE": 1}, stored) == 0


@pytest.mark.parametrize("cell, levels, expected", [
    ("sg13g2_dfrbp_2", {"CLK": 1, "D": 1, "RESET_B": 0}, (False, 0)),
    ("sg13g2_sdfrbp_1", {"CLK": 0, "D": 1, "SCD": 1, "SCE": 0, "RESET_B": 0}, (False, 0)),
    ("sg13g2_sdfrbp_1", {"CLK": 1, "D": 1, "SCD": 1, "SCE": 0, "RESET_B": 1}, (True, None)),
    ("sg13g2_dllr_1", {"GATE_N": 0, "D": 1, "RESET_B": 0}, (False, 0)),
    ("sg13g2_dllr_1", {"GATE_N": 0, "D": 1, "RESET_B": 1}, (False, 1)),
    ("sg13g2_dllr_1", {"GATE_N": 0, "D": 0, "RESET_B": 1}, (False, 0)),
    ("sg13g2_dllr_1", {"GATE_N": 1, "D": 1, "RESET_B": 1}, (True, None)),
    ("sg13g2_dlhq_1", {"GATE": 1, "D": 1}, (False, 1)),
    ("sg13g2_dlhq_1", {"GATE": 0, "D": 1}, (True, None)),
    ("sg13g2_lgcp_1", {"CLK": 0, "GATE": 1}, (False, 1)),
    ("sg13g2_lgcp_1", {"CLK": 0, "GATE": 0}, (False, 0)),
    ("sg13g2_lgcp_1", {"CLK": 1, "GATE": 1}, (True, None)),
])
def test_stored_is_free(cell, levels, expected):
    assert spec(cell).stored_is_free(levels) == expected


def test_stored_is_free_without_the_reset_level_raises():
    with pytest.raises(ValueError, match="RESET_B"):
        LOW_LATCH.stored_is_free({"GATE_N": 1, "D": 1})


# scan capture
@pytest.mark.parametrize("side", SCAN.arcs[0].sides)
def test_capture_levels_move_only_the_free_pin(side):
    one, zero = families.capture_levels(SCAN, side)
    (free,) = set(SCAN.data_pins) - set(side)
    assert evaluate(SCAN.data_function, one) == 1 and evaluate(SCAN.data_function, zero) == 0
    assert [pin for pin in one if one[pin] != zero[pin]] == [free]
    assert all(one[pin] == zero[pin] == level for pin, level in side.items())


@pytest.mark.parametrize("side", [None, {"SCE": 0}, {"D": 0, "SCD": 1, "SCE": 1}])
def test_capture_side_that_frees_other_than_one_pin_raises(side):
    with pytest.raises(ValueError, match="not one data pin"):
        families.capture_levels(SCAN, side)


SOURCE = re.compile(r"v(\w+) (\w+) 0 pwl\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)")


def data_lines(text, vdd):
    """Each pin's first level, move times and last level from the decks' data source lines."""
    found = {}
    for line in text.splitlines():
        match = SOURCE.fullmatch(line)
        assert match, line
        name, pin, first, start, again, end, last = match.groups()
        assert name == pin.lower() and first == again
        levels = float(first) / vdd, float(last) / vdd
        assert set(levels) <= {0.0, 1.0}
        found[pin] = (int(levels[0]), float(start), float(end), int(levels[1]))
    return found


def first_and_last(lines):
    return ({pin: line[0] for pin, line in lines.items()}, {pin: line[3] for pin, line in lines.items()})


@pytest.mark.parametrize("side", SCAN.arcs[0].sides)
def test_clock_deck_stores_one_then_zero(side, header):
    values, _, _ = families.flop_clock(0.1, 0.01, 0.3, "Q", header, "tt", side, cell_spec=SCAN)
    lines = data_lines(values["data_sources"], header.voltage)
    first, last = first_and_last(lines)
    assert evaluate(SCAN.data_function, first) == 1 and evaluate(SCAN.data_function, last) == 0
    assert all(values["rise1_end"] < start and end < values["rise2"] for _, start, end, _ in lines.values())


@pytest.mark.parametrize("side", SCAN.arcs[2].sides + SCAN.arcs[3].sides)
def test_reset_deck_stores_one_then_takes_the_side(side, header):
    values, events, _ = families.flop_reset(0.1, 0.01, 0.3, "Q_N", header, "tt", side, cell_spec=SCAN)
    lines = data_lines(values["data_sources"], header.voltage)
    first, last = first_and_last(lines)
    assert set(lines) == set(SCAN.data_pins)
    assert evaluate(SCAN.data_function, first) == 1
    assert last == {pin: side[pin] for pin in SCAN.data_pins}
    assert all(values["rise1_end"] < start and end < values["assert"] for _, start, end, _ in lines.values())
    assert values["clock_level"] == header.voltage * side["CLK"]
    assert (events[0].input, events[0].input_rising, events[0].output_rising) == ("RESET_B", False, True)


def test_reset_side_with_two_free_data_pins_raises(header):
    with pytest.raises(ValueError, match="D, SCD"):
        families.flop_reset(0.1, 0.01, 0.3, "Q", header, "tt", {"CLK": 0, "SCE": 1}, cell_spec=SCAN)


# scan flop probes
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", SELECTS)
def test_select_setup_stores_the_other_input(side, edge, header):
    probe = flop_probe("SCE", "setup", edge, 0.2, 0.05, 0.04, side, header, "tt", SCAN)
    was = side["D"] if edge == "rise" else side["SCD"]
    assert probe.outputs == {"Q": was, "Q_N": 1 - was}
    assert probe.targets == {"Q": 1 - was, "Q_N": was}

    first, measured = rising_edges(probe.sources["CLK"])
    assert level_at(probe.sources["RESET_B"], first) == 1
    assert stored_at(probe, SCAN, first) == was
    assert stored_at(probe, SCAN, probe.start) == was
    assert stored_at(probe, SCAN, probe.stop) == 1 - was
    [(moved, _)] = crossings(probe.sources["SCE"].points)
    assert moved - measured == pytest.approx(-0.04 * NS, abs=1e-18)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", SELECTS)
def test_select_hold_is_timed_only_when_the_edge_changes_q(side, edge, header):
    captured = side["D"] if edge == "rise" else side["SCD"]
    changed = flop_probe("SCE", "hold", edge, 0.2, 0.05, 0.04, {**side, "Q": 1 - captured}, header, "tt", SCAN)
    kept = flop_probe("SCE", "hold", edge, 0.2, 0.05, 0.04, {**side, "Q": captured}, header, "tt", SCAN)
    assert changed.outputs == {"Q": 1 - captured, "Q_N": captured}
    assert changed.targets == kept.outputs == kept.targets == {"Q": captured, "Q_N": 1 - captured}

    first, measured = rising_edges(changed.sources["CLK"])
    assert stored_at(changed, SCAN, first) == 1 - captured
    assert stored_at(changed, SCAN, measured) == captured
    # with SCE high at the edge, the old value can only be stored through SCE itself
    moved, _ = crossings(changed.sources["SCE"].points)[-1]
    assert moved - measured == pytest.approx(0.04 * NS, abs=1e-18)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("pin, side", [("D", {"SCD": 0}), ("SCD", {"D": 1}), ("SCE", {"D": 1, "SCD": 1})])
def test_pin_that_does_not_change_the_capture_raises(pin, side, kind, header):
    held = {"D": {"SCE": 1}, "SCD": {"SCE": 0}, "SCE": None}[pin]
    with pytest.raises(ProbeError, match="does not change"):
        flop_probe(pin, kind, "rise", 0.2, 0.05, 0.04, side, header, "tt", SCAN, held)


# low-enable latch probes
@pytest.mark.parametrize("value", [0.04, -0.03])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind, sign", [("latch_setup", -1), ("latch_hold", 1)])
def test_latch_data_edge_is_placed_from_the_closing_gate(kind, sign, edge, value, header):
    probe = latch_probe("D", kind, edge, 0.3, 0.05, value, None, header, "tt", LOW_LATCH)
    gate = probe.sources["GATE_N"]
    assert level_at(gate, probe.start) == 0
    [(moved, rising)] = crossings(probe.sources["D"].points)
    assert rising == (edge == "rise")
    assert moved - rising_edges(gate)[-1] == pytest.approx(sign * value * NS, abs=1e-18)
    assert probe.sources["RESET_B"].points == [(0.0, 1.0)]


@pytest.mark.parametrize("kind, sign, stored", [("latch_recovery", -1, 1), ("latch_removal", 1, 0)])
def test_latch_reset_release_is_placed_from_the_closing_gate(kind, sign, stored, header):
    probe = latch_probe("RESET_B", kind, "rise", 0.3, 0.05, 0.04, None, header, "tt", LOW_LATCH)
    [(released, rising)] = crossings(probe.sources["RESET_B"].points)
    [closed] = rising_edges(probe.sources["GATE_N"])
    assert rising and released - closed == pytest.approx(sign * 0.04 * NS, abs=1e-18)
    assert probe.outputs == {"Q": 0, "Q_N": 1}
    assert probe.targets == {"Q": stored, "Q_N": 1 - stored}


@pytest.mark.parametrize("kind, sign, stored", [("latch_recovery", -1, 1), ("latch_removal", 1, 0)])
def test_a_reopened_latch_closes_on_d_low_and_opens_in_reset(kind, sign, stored, header):
    probe = latch_probe("RESET_B", kind, "rise", 0.3, 0.05, 0.04, None, header, "tt", LOW_LATCH, history="reopened")
    own = latch_probe("RESET_B", kind, "rise", 0.3, 0.05, 0.04, None, header, "tt", LOW_LATCH)
    gate, data = probe.sources["GATE_N"], probe.sources["D"]
    # closed on D low from the operating point, D rises, then the latch opens
    assert (level_at(gate, 0.0), level_at(data, 0.0)) == (1, 0)
    [(rose, d_rising)] = crossings(data.points)
    (opened, opening), (closed, closing) = crossings(gate.points)
    assert d_rising and (opening, closing) == (False, True) and rose < opened
    [(released, rising)] = crossings(probe.sources["RESET_B"].points)
    assert rising and released - closed == pytest.approx(sign * 0.04 * NS, abs=1e-18)
    assert min(released, closed) - opened >= REOPEN_NS * NS
    assert (probe.outputs, probe.targets) == (own.outputs, own.targets)
    assert probe.reference == own.reference and probe.sequence != own.sequence
    assert probe.stop - probe.start == pytest.approx(own.stop - own.start, abs=1e-18)


@pytest.mark.parametrize("kind, history", [("latch_setup", "reopened"), ("latch_recovery", "idle"),
                                           ("latch_removal", "nokit")])
def test_a_latch_history_its_kind_lacks_raises(kind, history, header):
    with pytest.raises(ProbeError, match="no start history"):
        latch_probe("RESET_B", kind, "rise", 0.3, 0.05, 0.04, None, header, "tt", LOW_LATCH, history=history)


@pytest.mark.parametrize("width", [0.3, 0.01])
def test_gate_pulse_is_low_and_width_wide(width, header):
    probe = latch_probe("GATE_N", "pulse", "fall", 0.1, 0.1, width, None, header, "tt", LOW_LATCH)
    (opened, opening), (closed, closing) = crossings(probe.sources["GATE_N"].points)[-2:]
    assert (opening, closing) == (False, True)
    assert closed - opened == pytest.approx(width * NS, abs=1e-18)
    assert (probe.outputs["Q"], probe.targets["Q"]) == (0, 1)


@pytest.mark.parametrize("pin, edge", [("GATE_N", "rise"), ("RESET_B", "rise"), ("D", "fall")])
def test_latch_pulse_on_the_wrong_level_or_pin_raises(pin, edge, header):
    with pytest.raises(ProbeError):
        latch_probe(pin, "pulse", edge, 0.1, 0.1, 0.2, None, header, "tt", LOW_LATCH)


# clock gate probes
@pytest.mark.parametrize("kind, edge, sign, passes", [
    ("setup", "rise", -1, 1), ("setup", "fall", -1, 0), ("hold", "rise", 1, 0), ("hold", "fall", 1, 1),
])
def test_gate_enable_probe(kind, edge, sign, passes, header):
    probe = gate_probe("GATE", kind, edge, 0.3, 0.05, 0.04, None, header, "tt", GATE)
    assert probe.outputs == {"GCLK": 0} and probe.targets == {"GCLK": passes}

    [(moved, rising)] = crossings(probe.sources["GATE"].points)
    clock = probe.sources["CLK"]
    *_, (measured, last_rising) = crossings(clock.points)
    assert rising == (edge == "rise") and last_rising
    assert moved - measured == pytest.approx(sign * 0.04 * NS, abs=1e-18)
    assert clock.pwl(header.voltage, probe.stop)[-2:] == [probe.stop, header.voltage]


@pytest.mark.parametrize("kind, edge, sign, passes", [
    ("setup", "rise", -1, 1), ("setup", "fall", -1, 0), ("hold", "rise", 1, 0), ("hold", "fall", 1, 1),
])
def test_gate_enable_probe_from_an_idle_clock(kind, edge, sign, passes, header):
    probe = gate_probe("GATE", kind, edge, 0.3, 0.05, 0.04, None, header, "tt", GATE, history="idle")
    assert probe.outputs == {"GCLK": 0} and probe.targets == {"GCLK": passes}
    clock = probe.sources["CLK"]
    # the measured edge is the clock's first, with the old enable from the operating point
    [(measured, rising)] = crossings(clock.points)
    [(moved, enable_rising)] = crossings(probe.sources["GATE"].points)
    assert rising and enable_rising == (edge == "rise")
    assert level_at(probe.sources["GATE"], 0.0) == (0 if edge == "rise" else 1)
    assert moved - measured == pytest.approx(sign * 0.04 * NS, abs=1e-18)
    assert "idle" in probe.sequence


@pytest.mark.parametrize("kind, history", [("setup", "reopened"), ("gate_pulse", "idle"), ("hold", "nokit")])
def test_a_gate_history_its_kind_lacks_raises(kind, history, header):
    with pytest.raises(ProbeError, match="no start history"):
        gate_probe("GATE", kind, "rise", 0.1, 0.1, 0.1, None, header, "tt", GATE, history=history)


def test_a_flop_has_no_start_history(header):
    with pytest.raises(ProbeError, match="no start history"):
        flop_probe("RESET_B", "recovery", "rise", 0.1, 0.1, 0.1, None, header, "tt", SCAN, history="idle")


@pytest.mark.parametrize("kind", ["pulse", "recovery", "latch_setup"])
def test_gate_probe_of_unknown_kind_raises(kind, header):
    with pytest.raises(ProbeError, match="no clock gate probe"):
        gate_probe("GATE", kind, "rise", 0.1, 0.1, 0.1, None, header, "tt", GATE)


@pytest.mark.parametrize("edge, width", [("rise", 0.3), ("rise", 0.01), ("fall", 0.3), ("fall", 0.01)])
def test_gate_clock_pulse_is_width_wide_with_the_enable_held(edge, width, header):
    probe = gate_probe("CLK", "gate_pulse", edge, 0.1, 0.1, width, {"GATE": 1}, header, "tt", GATE)
    high = edge == "rise"
    (start, starting), (end, ending) = crossings(probe.sources["CLK"].points)[-2:]
    assert (starting, ending) == (high, not high)
    assert end - start == pytest.approx(width * NS, abs=1e-18)
    assert probe.sources["GATE"].points == [(0.0, 1.0)]
    levels = {"GCLK": 0 if high else 1, "x1.int_GATE": 1}
    assert probe.outputs == levels and probe.targets == levels
    assert probe.swings == ("GCLK",)
    assert (probe.reference, probe.reference_rising) == ("CLK", high)
    assert probe.start < start < end < probe.stop


@pytest.mark.parametrize("width", [0.3, 0.01])
def test_gate_low_clock_pulse_after_the_enable_fell_must_take_it(width, header):
    probe = gate_probe("CLK", "gate_pulse", "fall", 0.1, 0.1, width, {"GATE": 0}, header, "tt", GATE)
    *_, (raised, _), (start, starting), (end, ending) = crossings(probe.sources["CLK"].points)
    [(lowered, rising)] = crossings(probe.sources["GATE"].points)
    assert not rising and raised < lowered < start
    assert (starting, ending) == (False, True)
    assert end - start == pytest.approx(width * NS, abs=1e-18)
    assert probe.outputs == {"GCLK": 1, "x1.int_GATE": 1}
    assert probe.targets == {"GCLK": 0, "x1.int_GATE": 0}
    assert (probe.reference, probe.reference_rising) == ("CLK", False)


@pytest.mark.parametrize("pin, slews, edge, side", [("GATE", (0.1, 0.1), "rise", None), ("CLK", (0.1, 0.2), "rise", None),
                                                    ("CLK", (0.1, 0.1), "rise", {"GATE": 0})])
def test_gate_clock_pulse_that_cannot_be_probed_raises(pin, slews, edge, side, header):
    with pytest.raises(ProbeError):
        gate_probe(pin, "gate_pulse", edge, *slews, 0.2, side, header, "tt", GATE)


def test_clock_gate_has_both_clock_pulse_widths():
    pulses = [c for c in GATE.constraints if c.timing_type == "min_pulse_width"]
    assert [(c.pin, c.related, c.kind, c.edges, c.sides) for c in pulses] == [
        ("CLK", "CLK", "gate_pulse", ("rise",), ({"GATE": 1},)),
        ("CLK", "CLK", "gate_pulse", ("fall",), ({"GATE": 1}, {"GATE": 0})),
    ]


@pytest.mark.parametrize("cell, builder", [
    ("sg13g2_dfrbpq_1", flop_probe), ("sg13g2_sdfrbp_1", flop_probe),
    ("sg13g2_dllr_1", latch_probe), ("sg13g2_lgcp_1", gate_probe),
])
def test_builder_of_each_cell(cell, builder):
    assert BUILDERS[spec(cell).kind] is builder


# decks
def drives_every_input(deck, ports, outputs):
    for pin in ports:
        if pin not in outputs and pin not in ("VDD", "VSS"):
            assert len(re.findall(rf"^v\w+ {pin} 0 ", deck, re.M)) == 1, pin


@pytest.mark.parametrize("cell", NEW)
def test_every_delay_and_probe_deck_builds(cell, characterizer):
    cell_spec = spec(cell)
    ports, _ = characterizer.kit.netlist(cell)
    for arc in cell_spec.arcs:
        for side in arc.sides:
            point = characterizer.delay_point(cell, arc, arc.output, side, 0.1, 0.01)
            drives_every_input(point["deck"], ports, cell_spec.outputs)
    for constraint in cell_spec.constraints:
        slews = (0.0186,) if constraint.kind in PULSES else (0.0186, 0.0186)
        for side in constraint.sides:
            for edge in constraint.edges:
                task = PointTask(constraint, edge, side, (0,) * len(slews), slews, None, None)
                point = characterizer.probe_point(cell, task, None)
                drives_every_input(point["deck"], ports, cell_spec.outputs)


# leakage
LEAKAGE = [(cell, levels, stored) for cell in NEW for levels, stored in spec(cell).leakage]


@pytest.mark.parametrize("cell, levels, stored", LEAKAGE)
def test_leakage_state(cell, levels, stored):
    cell_spec = spec(cell)
    plan = leakage_sources(cell_spec, levels, stored, 0.03)
    assert {pin: points[-1][1] for pin, points in plan.items()} == levels

    free, _ = cell_spec.stored_is_free(levels)
    state = cell_spec.state_output
    when = leakage_condition(cell_spec, levels, stored).split("&")
    assert (when[-1] == (state if stored else f"!{state}")) == free
    assert len(when) == len(levels) + free


@pytest.mark.parametrize("cell, levels, stored", [
    ("sg13g2_dfrbpq_1", {"CLK": 0, "D": 1, "RESET_B": 0}, 1),
    ("sg13g2_sdfrbp_1", {"CLK": 1, "D": 1, "SCD": 1, "SCE": 0, "RESET_B": 0}, 1),
    ("sg13g2_dllr_1", {"D": 1, "GATE_N": 1, "RESET_B": 0}, 1),
    ("sg13g2_dllr_1", {"D": 1, "GATE_N": 0, "RESET_B": 1}, 0),
    ("sg13g2_dllr_1", {"D": 0, "GATE_N": 0, "RESET_B": 1}, 1),
    ("sg13g2_lgcp_1", {"CLK": 0, "GATE": 0}, 1),
])
def test_leakage_state_the_inputs_forbid_raises(cell, levels, stored):
    with pytest.raises(PowerError, match="can only hold"):
        leakage_sources(spec(cell), levels, stored, 0.03)


# time step per family
def test_families_that_follow_a_slow_input_take_a_finer_step():
    assert families.tmax("flop_clock") == families.tmax("latch_gate") == families.TMAX_S == 20e-12
    assert families.tmax("latch_reset") == 10e-12
    assert families.tmax("latch_release") == families.tmax("gate_clock") == 5e-12
    assert set(families.FAMILY_TMAX_S) <= set(families.SCHEDULES)


def test_reset_release_of_the_open_latch(header):
    arc = next(a for a in LOW_LATCH.arcs if a.family == "latch_release" and a.output == "Q_N")
    values, events, stop = families.latch_release(0.1, 0.01, 0.3, "Q_N", header, "tt", arc.sides[0],
                                                  cell_spec=LOW_LATCH)
    assert values["gate"] == "GATE_N" and values["gate_level"] == "0" and values["data_level"] == "1.2"
    [event] = events
    assert (event.name, event.input, event.input_rising, event.output_rising) == ("fall", "RESET_B", True, False)
    assert event.start == values["release"] and event.stop == stop
