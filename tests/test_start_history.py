"""The first grid point of each table that a latch's start history moves, probed from both histories.

The written Liberty's value at 0.0186 ns on both pins, plus 5 % or 2 ps, is
probed from the kind's own sequence and from the second history, each
against an ample-margin probe of the same history, and judged by the
characterisation manual's pass rule. A table misses when either probe fails;
a miss stands on signoff/pending under cases:start-history/.
"""
import pytest

from ovlet.characterize import constraints, grid, offgrid
from ovlet.characterize.cells import spec
from ovlet.characterize.unseen import UnseenError

from conftest import ROOT, misses_are_listed

LISTED = "cases:start-history/"
FIRST = 0.0186
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# cell, table, edge and the history probed besides the kind's own sequence
TABLES = [
    ("sg13g2_dllr_1", "recovery_rising:RESET_B", "rise", "reopened"),
    ("sg13g2_dllr_1", "removal_rising:RESET_B", "rise", "reopened"),
    ("sg13g2_lgcp_1", "setup_rising:GATE", "rise", "idle"),
    ("sg13g2_lgcp_1", "setup_rising:GATE", "fall", "idle"),
    ("sg13g2_lgcp_1", "hold_rising:GATE", "rise", "idle"),
    ("sg13g2_lgcp_1", "hold_rising:GATE", "fall", "idle"),
]


def probe_value(value_ns):
    """The table's value plus the bound, 5 % or 2 ps, whichever is larger."""
    return value_ns + grid.allowed(value_ns)


def first_value(root, cell, corner, name, edge):
    """The written Liberty's value at the table's first grid point, which must lie at 0.0186 ns on both pins."""
    constraint = next(item for item in spec(cell).constraints if item.name == name and edge in item.edges)
    tables = offgrid.read_constraints(root / "lib" / corner / f"{cell}.lib", cell)
    key = (constraint.pin, constraint.related, constraint.timing_type, edge)
    if key not in tables:
        raise UnseenError(f"{cell} at {corner} has no {edge} table of {name}")
    table = tables[key]
    if table.index_1[0] != FIRST or table.index_2 is None or table.index_2[0] != FIRST:
        raise UnseenError(f"{cell} {name} {edge} at {corner} does not start at {FIRST} ns on both pins")
    return constraint, float(table.values[0][0])


def plan(characterizer, cell, constraint, edge, value_ns, history):
    """The probe at value_ns and its ample-margin reference, from the kind's own sequence and from history."""
    requests = []
    for start in (None, history):
        task = characterizer.constraint_task(cell, constraint, edge, None, (0, 0), (FIRST, FIRST), history=start)
        probe = characterizer.probe_point(cell, task, value_ns)
        reference = characterizer.probe_point(cell, task, None) if task.timed else None
        requests.append((start, task, probe, reference))
    return requests


def judged(requests, found):
    """Outcome by history name ("own" for the kind's own sequence); a history without its result fails."""
    outcomes = {}
    for start, task, probe, reference in requests:
        if probe["key"] not in found or (reference is not None and reference["key"] not in found):
            raise UnseenError(f"{task.label}: no result")
        request = probe["measure"][0]
        base = None if reference is None else found[reference["key"]]["probe"]
        outcomes[start or "own"] = constraints.judge(task.constraint.kind, found[probe["key"]]["probe"], base,
                                                     request["outputs"], request["targets"],
                                                     request.get("swings", ()))
    return outcomes


def test_the_probe_lies_the_bound_above_the_table():
    assert probe_value(-0.008875) == pytest.approx(-0.006875)
    assert probe_value(0.1) == pytest.approx(0.105)
    assert probe_value(-0.1) == pytest.approx(-0.095)
    # the 2 ps floor gives way to 5 % just above 40 ps
    assert probe_value(0.039) == pytest.approx(0.041)
    assert probe_value(0.041) == pytest.approx(0.04305)


def test_a_missing_table_or_liberty_fails(tmp_path):
    with pytest.raises(UnseenError, match="no Liberty"):
        first_value(tmp_path, "sg13g2_dllr_1", "tt", "recovery_rising:RESET_B", "rise")
    (tmp_path / "lib" / "tt").mkdir(parents=True)
    text = (ROOT / "lib" / "tt" / "sg13g2_dllr_1.lib").read_text()
    start = text.index("timing_type : recovery_rising")
    (tmp_path / "lib" / "tt" / "sg13g2_dllr_1.lib").write_text(
        text[:start] + "timing_type : removal_falling" + text[start + len("timing_type : recovery_rising"):])
    with pytest.raises(UnseenError, match="no rise table"):
        first_value(tmp_path, "sg13g2_dllr_1", "tt", "recovery_rising:RESET_B", "rise")


def test_a_history_without_its_result_fails(kit):
    from ovlet.characterize.run import Characterizer

    characterizer = Characterizer(kit, "tt", None)
    characterizer.setup(["sg13g2_dllr_1"])
    constraint, value = first_value(ROOT, "sg13g2_dllr_1", "tt", "recovery_rising:RESET_B", "rise")
    requests = plan(characterizer, "sg13g2_dllr_1", constraint, "rise", probe_value(value), "reopened")
    assert [start for start, *_ in requests] == [None, "reopened"]
    assert requests[0][2]["key"] != requests[1][2]["key"]
    with pytest.raises(UnseenError, match="no result"):
        judged(requests, {})


@pytest.fixture(scope="module")
def outcomes(kit, runner):
    from ovlet.characterize.run import Characterizer

    planned = []
    for corner in CORNERS:
        characterizer = Characterizer(kit, corner, runner)
        characterizer.setup(["sg13g2_dllr_1", "sg13g2_lgcp_1"])
        for cell, name, edge, history in TABLES:
            constraint, value = first_value(ROOT, cell, corner, name, edge)
            requests = plan(characterizer, cell, constraint, edge, probe_value(value), history)
            planned.append(((cell, corner, name, edge), value, requests))
    points = [point for _, _, requests in planned for _, _, probe, reference in requests
              for point in (probe, reference) if point is not None]
    found = characterizer._simulate_probes(points)
    return {case: (value, judged(requests, found)) for case, value, requests in planned}


def test_tables_hold_from_both_start_histories(outcomes):
    """The table's value plus the bound passes from both histories; a miss stands on the pending list."""
    misses = {}
    for (cell, corner, name, edge), (value, found) in outcomes.items():
        failed = {start: outcome.note for start, outcome in found.items() if not outcome.passed}
        if failed:
            misses[f"{LISTED}{cell}/{corner}/{name}/{edge}"] = (round(1e3 * value, 2), failed)
    misses_are_listed(misses, LISTED)
