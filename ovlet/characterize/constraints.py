from dataclasses import dataclass, field

import numpy as np

from ovlet.characterize import grid
from ovlet.characterize.search import (FIRST_STEP_NS, STEP_FLOOR_NS, STEP_SHARE, BracketError, Outcome,
                                       Search)
from ovlet.models.ecsm import bilinear

# push-out as a share of the ample-margin delay, excursion and the band around
# a rail that counts as stored, both as shares of the swing
PUSH_OUT = 0.10
EXCURSION = 0.10
RAIL = 0.10

# push-out and excursion far from the limit fall roughly exponentially with
# the margin, so regula falsi works on their logarithm, clipped at this floor
LOG_FLOOR = 1e-4

# a margin this large came from the floor and says only that the probe passed well
CLIPPED = 0.99 * float(np.log(min(PUSH_OUT, EXCURSION) / LOG_FLOOR))

# starting guesses for the first point of a table, in ns; every other point
# starts from the table's finished points
FIRST_GUESS_NS = {
    "setup": 0.1,
    "hold": 0.0,
    "recovery": 0.1,
    "removal": 0.1,
    "pulse": 0.15,
    "latch_setup": 0.1,
    "latch_hold": 0.0,
    "latch_recovery": 0.1,
    "latch_removal": 0.1,
    "gate_pulse": 0.05,
}

PULSES = ("pulse", "gate_pulse")


class ConstraintError(Exception):
    """A search that could not be finished, so its table is not written."""


def stored(output, level):
    return abs(output["final"] - level) < RAIL


def log_margin(limit, found):
    """Positive inside the limit and zero on it."""
    return float(np.log(limit / max(found, LOG_FLOOR)))


def judge_push_out(probe, reference, levels):
    """New value stored on every output, each at most PUSH_OUT later than with
    ample margin and none falling back by RAIL of the swing once there.

    levels maps each output to the share of vdd it must end at. The margin is
    the log of PUSH_OUT over the worst output's push-out.
    """
    push_outs = []
    for node, level in levels.items():
        base = reference["outputs"][node]
        if base["t50"] is None or not stored(base, level):
            raise ConstraintError(f"the ample-margin probe did not store {level} on {node}")
        ample = base["t50"] - reference["t_ref"]
        if ample <= 0:
            raise ConstraintError(f"the ample-margin delay of {node} is not positive")
        found = probe["outputs"][node]
        if found["t50"] is None or not stored(found, level):
            return Outcome(False, None, f"{node} did not store {level}")
        if found.get("relapse") is None or found["relapse"] >= RAIL:
            return Outcome(False, None, f"{node} fell back from {level}")
        delay = found["t50"] - probe["t_ref"]
        push_outs.append((delay - ample) / ample)
    worst = max(push_outs)
    return Outcome(worst <= PUSH_OUT, log_margin(PUSH_OUT, worst), f"push-out {100 * worst:.2f} %")


def judge_kept(probe, levels):
    """Old value kept on every output, none moving by EXCURSION of the swing or more.

    An output that lost its value has swung the whole way whatever the
    distance to the limit, so that probe has no margin.
    """
    worst = max(probe["outputs"][node]["excursion"] for node in levels)
    for node, level in levels.items():
        if not stored(probe["outputs"][node], level):
            return Outcome(False, None, f"{node} lost {level}")
    return Outcome(worst < EXCURSION, log_margin(EXCURSION, worst), f"excursion {100 * worst:.2f} % of the swing")


def judge_stored(probe, levels):
    """Old value stored on every output when the probe ends."""
    for node, level in levels.items():
        if not stored(probe["outputs"][node], level):
            return Outcome(False, None, f"{node} lost {level}")
    return Outcome(True, None, "kept")


def judge_full_swing(probe, levels, swings):
    """Each node in swings leaves its rail and comes within RAIL of the other one
    before it returns, and every node ends where it started.

    The margin is the log of the worst swing's reach over 1 - RAIL.
    """
    if not swings:
        raise ConstraintError("a full-swing probe names no node that must swing")
    for node, level in levels.items():
        if not stored(probe["outputs"][node], level):
            return Outcome(False, None, f"{node} did not end at {level}")
    reach = min(probe["outputs"][node]["excursion"] for node in swings)
    margin = float(np.log(max(reach, LOG_FLOOR) / (1 - RAIL)))
    return Outcome(reach >= 1 - RAIL, margin, f"swing {100 * reach:.2f} % of the rails")


def judge(kind, probe, reference, starts, targets, swings=()):
    """Outcome of a probe; starts and targets map each output to the level it
    starts from and the one it must hold at the end.

    A probe whose outputs must move is judged by push-out against the
    ample-margin reference. One whose outputs must stay is judged by their
    excursion, except a latch hold, which needs only the old value at the
    end, and a clock gate's pulse, where the nodes in swings must swing out
    and back.
    """
    if kind not in FIRST_GUESS_NS:
        raise ConstraintError(f"no rule for constraint kind {kind!r}")
    if targets != starts:
        return judge_push_out(probe, reference, targets)
    if kind == "latch_hold":
        return judge_stored(probe, starts)
    if kind == "gate_pulse":
        return judge_full_swing(probe, starts, swings)
    return judge_kept(probe, starts)


@dataclass
class ConstraintTable:
    """Constraint values in ns; index_2 is None for a pulse width."""

    pin: str
    related_pin: str
    timing_type: str
    edge: str
    index_1: list
    index_2: list | None
    values: np.ndarray
    probes: np.ndarray
    sides: list = field(default_factory=list)
    rounds: list = field(default_factory=list)

    def to_json(self):
        record = {
            "pin": self.pin,
            "related_pin": self.related_pin,
            "timing_type": self.timing_type,
            "edge": self.edge,
            "index_1": [float(x) for x in self.index_1],
        }
        if self.index_2 is not None:
            record["index_2"] = [float(x) for x in self.index_2]
        record["values"] = np.round(np.asarray(self.values, dtype=float), 6).tolist()
        record["probes"] = np.asarray(self.probes, dtype=int).tolist()
        if self.sides:
            record["sides"] = self.sides
        if self.rounds:
            record["rounds"] = self.rounds
        return record

    @classmethod
    def from_json(cls, record):
        values = np.asarray(record["values"], dtype=float)
        shape = (len(record["index_1"]),) + ((len(record["index_2"]),) if "index_2" in record else ())
        if values.shape != shape:
            raise ValueError(f"constraint {record['timing_type']} of {record['pin']} has the wrong shape")
        probes = np.asarray(record["probes"], dtype=int)
        if probes.shape != shape:
            raise ValueError(f"constraint {record['timing_type']} of {record['pin']} has probe counts of the wrong shape")
        rounds = list(record.get("rounds", []))
        added = {"index_1": set(), "index_2": set()}
        for step in rounds:
            for axis in added:
                added[axis] |= set(step.get(axis, []))
        for axis, values_added in added.items():
            if not values_added <= set(record.get(axis) or []):
                raise ValueError(f"constraint {record['timing_type']} of {record['pin']} has rounds that add "
                                 f"{axis} points its index lacks")
        axes = [set(record["index_1"])] + ([set(record["index_2"])] if "index_2" in record else [])
        for step in rounds:
            if step.get("again") and (step.get("index_1") or step.get("index_2")):
                raise ValueError(f"constraint {record['timing_type']} of {record['pin']} has a round that both "
                                 f"adds to its index and searches again")
            for point in step.get("again", []):
                if len(point) != len(axes) or any(x not in axis for x, axis in zip(point, axes)):
                    raise ValueError(f"constraint {record['timing_type']} of {record['pin']} has rounds that "
                                     f"search again a point {point} off its index")
        return cls(record["pin"], record["related_pin"], record["timing_type"], record["edge"],
                   list(record["index_1"]), record.get("index_2"), values, probes, list(record.get("sides", [])),
                   rounds)


@dataclass
class PointTask:
    """One search: a constraint, edge, side and index point.

    index holds the table's index vectors (one for a pulse width). timed
    says that its probes move the outputs, so each is judged against an
    ample-margin reference.
    """

    constraint: object
    edge: str
    side: dict | None
    point: tuple
    slews: tuple
    index: tuple
    least: float | None
    timed: bool = False
    search: Search | None = None
    reference: dict | None = None
    value: float | None = None
    start: tuple | None = None
    history: str | None = None

    @property
    def after(self):
        # a point added by refinement starts from the interpolated table and waits on nothing
        if self.start is not None:
            return []
        return prerequisites(self.point)

    @property
    def label(self):
        state = state_label(self.side, self.history)
        slews = ", ".join(f"{s} ns" for s in self.slews)
        return f"{self.constraint.name} {self.edge}{' ' + state if state else ''} at {slews}"


def state_label(side, history=None):
    """A side state's held levels joined by &, then its start history where it has one other than its kind's own."""
    parts = ["&".join(pin if level else f"!{pin}" for pin, level in side.items())] if side else []
    if history is not None:
        parts.append(history)
    return " ".join(parts)


def prerequisites(point):
    """Points that must be finished before a search starts: the one before it
    down the first column or along its row, and inside the table the one
    above it too."""
    if len(point) == 1:
        return [] if point[0] == 0 else [(point[0] - 1,)]
    i, j = point
    if j == 0:
        return [] if i == 0 else [(i - 1, 0)]
    if i == 0:
        return [(0, j - 1)]
    return [(i, j - 1), (i - 1, j)]


def _along(values, index, k):
    """Guess and step at position k of a line from the finished values before it."""
    if k == 1:
        return values[0], max(STEP_FLOOR_NS, STEP_SHARE * abs(values[0]))
    change = (values[k - 1] - values[k - 2]) * (index[k] - index[k - 1]) / (index[k - 1] - index[k - 2])
    return values[k - 1] + change, max(STEP_FLOOR_NS, STEP_SHARE * abs(change))


def start_of(point, found, index):
    """Guess and first step of a search from the table's finished points.

    found maps points to values in ns. Inside the table the point before it
    along the row moves by what the row above moved over the same step;
    along the first row or column the last two points are extrapolated
    linearly in slew. The step is a share of the change the guess assumes.
    """
    if len(point) == 1:
        (i,) = point
        return _along([found[(k,)] for k in range(i)], index[0], i)
    i, j = point
    if j == 0:
        return _along([found[(k, 0)] for k in range(i)], index[0], i)
    if i == 0:
        return _along([found[(0, k)] for k in range(j)], index[1], j)
    change = found[(i - 1, j)] - found[(i - 1, j - 1)]
    return found[(i, j - 1)] + change, max(STEP_FLOOR_NS, STEP_SHARE * abs(change))


def slowest_side(values_by_side):
    """Per point, the largest value over the side states and the index of the state that gave it.

    values_by_side holds one array a side state. On a tie the first state wins.
    Constraint tables and the delays of conditional arcs are both picked here.
    """
    stack = np.asarray(values_by_side, dtype=float)
    if stack.ndim < 2 or stack.shape[0] == 0 or stack.size == 0:
        raise ValueError("no side state to compare")
    if not np.all(np.isfinite(stack)):
        raise ValueError("a value is not a number")
    return stack.max(axis=0), stack.argmax(axis=0)


def run_searches(tasks, simulate, probe_point, guess_of, on_round=None):
    """Drive every search in rounds, one probe of each ready search a round.

    simulate runs a list of points and returns results by key; probe_point
    builds the point of a task at a value, and guess_of gives the first
    guess of a table's first point. on_round, where given, is called after
    each round for every table whose counts moved, with the table's label,
    its searches finished and planned, and its probes so far. A search that
    cannot finish raises ConstraintError naming the point.
    """
    found = {}
    waiting = list(tasks)
    active = []
    planned = {}
    for task in tasks:
        planned[_table_label(task)] = planned.get(_table_label(task), 0) + 1
    counts = {label: [0, 0] for label in planned}
    shown = {}
    rounds = 0

    def report():
        for label, (finished, probes) in counts.items():
            if on_round is not None and shown.get(label) != (finished, probes):
                shown[label] = (finished, probes)
                on_round(label, finished, planned[label], probes)

    while waiting or active:
        for task in list(waiting):
            table = found.setdefault(_table_key(task), {})
            if any(point not in table for point in task.after):
                continue
            if task.start is not None:
                guess, step = task.start
            elif task.after:
                guess, step = start_of(task.point, table, task.index)
            else:
                guess, step = guess_of(task), FIRST_STEP_NS
            task.search = Search(guess, step, least=task.least, clipped=CLIPPED)
            waiting.remove(task)
            active.append(task)
        if not active:
            raise ConstraintError("searches wait on points that never finish")

        batch = []
        for task in list(active):
            if task.timed and task.reference is None:
                # the reference runs in the same round as the first probe and is read first
                batch.append((task, None, probe_point(task, None)))
            try:
                value = task.search.next()
            except BracketError as error:
                raise ConstraintError(f"{task.label}: {error}") from error
            if value is None:
                task.value = task.search.result()
                found[_table_key(task)][task.point] = task.value
                active.remove(task)
                counts[_table_label(task)][0] += 1
                continue
            batch.append((task, value, probe_point(task, value)))
        if not batch:
            continue

        rounds += 1
        results = simulate([point for _, _, point in batch])
        for task, value, point in batch:
            answer = results[point["key"]]["probe"]
            if value is None:
                task.reference = answer
                continue
            counts[_table_label(task)][1] += 1
            request = point["measure"][0]
            try:
                outcome = judge(task.constraint.kind, answer, task.reference, request["outputs"],
                                request["targets"], request.get("swings", ()))
                task.search.record(value, outcome)
            except (BracketError, ConstraintError) as error:
                raise ConstraintError(f"{task.label}: {error}") from error
        report()
    report()
    return rounds


def _table_label(task):
    return f"{task.constraint.name} {task.edge}"


def _table_key(task):
    return (task.constraint.name, task.edge, _side_key(task.side), task.history)


def _side_key(side):
    return tuple(sorted((side or {}).items()))


def check_value(estimate):
    """Probe value that holds an interpolated limit to REFINE_SHARE of its bound on the unsafe side."""
    return round(estimate + grid.allowed(estimate, grid.REFINE_SHARE), 6)


def search_start(estimate):
    """Guess and first step of a search that starts from a table's interpolated value."""
    guess = round(estimate, 6)
    return guess, round(max(STEP_FLOOR_NS, grid.allowed(guess)), 6)


def grid_points(index_1, index_2):
    if index_2 is None:
        return [(s,) for s in index_1]
    return [(s, r) for s in index_1 for r in index_2]


@dataclass
class Refining:
    """A constraint table and edge while its index grows.

    Values (ns), side labels and probe counts are kept by point, a tuple of
    index values: (constrained, related), or (constrained,) for a pulse width.
    """

    constraint: object
    edge: str
    index_1: list
    index_2: list | None
    values: dict
    labels: dict
    probes: dict
    rounds: list = field(default_factory=list)

    @classmethod
    def from_table(cls, constraint, table):
        shape = np.shape(table.values)
        sides = np.asarray(table.sides, dtype=object) if table.sides else None
        values, labels, probes = {}, {}, {}
        for position, point in zip(np.ndindex(shape), grid_points(table.index_1, table.index_2)):
            # values as the model file holds them, so a rebuild starts its added points from the same guesses
            values[point] = round(float(table.values[position]), 6)
            probes[point] = int(table.probes[position])
            labels[point] = "" if sides is None else str(sides[position])
        return cls(constraint, table.edge, [float(x) for x in table.index_1],
                   None if table.index_2 is None else [float(x) for x in table.index_2],
                   values, labels, probes, [dict(step) for step in table.rounds])

    @property
    def name(self):
        return f"{self.constraint.name} {self.edge}"

    @property
    def shape(self):
        return (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))

    def array(self, source=None):
        source = self.values if source is None else source
        points = grid_points(self.index_1, self.index_2)
        missing = [point for point in points if point not in source]
        if missing:
            raise ConstraintError(f"{self.name} has no value at {missing[0]}")
        return np.array([source[point] for point in points]).reshape(self.shape)

    def at(self, point):
        """The table's interpolated value, linear in each axis as STA reads it."""
        table = self.array()
        if self.index_2 is None:
            return float(np.interp(point[0], self.index_1, table))
        return float(bilinear(self.index_1, self.index_2, table, *point))

    def check_points(self):
        if self.index_2 is None:
            return [(s,) for s in grid.probe_positions(self.index_1)]
        return [tuple(point) for point in grid.check_points(self.index_1, self.index_2)]

    def positions(self, points):
        """Index values that the off-grid coordinates of points would add, by axis."""
        add_1, add_2 = set(), set()
        for point in points:
            if point[0] not in self.index_1:
                add_1.add(point[0])
            if len(point) > 1 and point[1] not in self.index_2:
                add_2.add(point[1])
        return sorted(add_1), sorted(add_2)

    def grow(self, add_1, add_2):
        """Add index values; returns each new point with its guess and first step, taken from the table before."""
        if set(add_1) & set(self.index_1) or (add_2 and set(add_2) & set(self.index_2)):
            raise ConstraintError(f"{self.name}: a point to add is already on the index")
        if add_2 and self.index_2 is None:
            raise ConstraintError(f"{self.name}: a pulse width has no related index")
        index_1 = sorted(self.index_1 + list(add_1))
        index_2 = None if self.index_2 is None else sorted(self.index_2 + list(add_2))
        starts = []
        for point in grid_points(index_1, index_2):
            if point not in self.values:
                starts.append((point, *search_start(self.at(point))))
        step = {"index_1": [float(x) for x in add_1]}
        if index_2 is not None:
            step["index_2"] = [float(x) for x in add_2]
        self.rounds.append(step)
        self.index_1, self.index_2 = index_1, index_2
        return starts

    def again(self, points):
        """Points of the index whose own probe failed; returns each with the guess and first step of a
        search that starts at that failed probe."""
        if not points:
            raise ConstraintError(f"{self.name}: no point to search again")
        on_index = set(grid_points(self.index_1, self.index_2))
        for point in points:
            if point not in on_index:
                raise ConstraintError(f"{self.name}: {point} is not a point of the index")
        self.rounds.append({"again": [[float(x) for x in point] for point in points]})
        return [(point, *search_start(check_value(self.values[point]))) for point in points]

    def table(self):
        points = grid_points(self.index_1, self.index_2)
        sides = []
        if len(self.constraint.states) > 1:
            sides = np.array([self.labels[point] for point in points], dtype=object).reshape(self.shape).tolist()
        return ConstraintTable(self.constraint.pin, self.constraint.related, self.constraint.timing_type, self.edge,
                               list(self.index_1), None if self.index_2 is None else list(self.index_2),
                               self.array(), self.array(self.probes).astype(int), sides,
                               [dict(step) for step in self.rounds])


def refine(states, check, search, replay=None, rounds=grid.REFINE_ROUNDS):
    """Grow each table's index until its interpolation holds at every check point.

    check takes (state, point, value) requests and returns, for each, whether
    the probe at that value passed at every side state. Each round probes the
    check points between the index lines at the interpolated value and every
    point of the index at its own value, each plus REFINE_SHARE of the bound.
    A table with a point of the index whose probe fails adds nothing that
    round: the point is searched again from its failed probe upwards, since
    the limit below it passed only on a run of passing values that failing
    ones lie above. Otherwise a check point whose probe fails adds its
    off-grid coordinate to that axis of the index. search takes (state,
    point, guess, step) requests for every new or failed point of the grid
    and returns (value, label, probes) for each. With replay, a list of each
    state's recorded rounds, no check runs and every round does what it
    recorded. Returns a row per table and round.
    """
    log = []
    changed = set(range(len(states)))
    for number in range(rounds + 1):
        steps = []
        if replay is None:
            between = [(state, point, check_value(state.at(point))) for state in states
                       for point in state.check_points()]
            own = [(state, point, check_value(state.values[point])) for state in states
                   for point in grid_points(state.index_1, state.index_2)]
            requests = between + own
            passed = list(check(requests)) if requests else []
            if len(passed) != len(requests):
                raise ConstraintError(f"{len(requests)} checks gave {len(passed)} outcomes")
            outcomes = list(zip(requests, passed))
            for position, state in enumerate(states):
                failed = [point for (owner, point, _), ok in outcomes[:len(between)] if owner is state and not ok]
                again = [point for (owner, point, _), ok in outcomes[len(between):] if owner is state and not ok]
                checked = sum(1 for owner, _, _ in between if owner is state)
                add_1, add_2 = ([], []) if again else state.positions(failed)
                steps.append((add_1, add_2, again))
                # a table that changed nothing last round is checked again only through the cache
                if position in changed:
                    log.append({"table": state.name, "round": number, "grid": state.shape, "checks": checked,
                                "failed": len(failed), "again": again,
                                "added_1": add_1, "added_2": add_2})
        else:
            if len(replay) != len(states):
                raise ConstraintError("the recorded rounds do not match the tables")
            for state, recorded in zip(states, replay):
                step = recorded[number] if number < len(recorded) else {}
                again = [tuple(float(x) for x in point) for point in step.get("again", [])]
                steps.append((list(step.get("index_1", [])), list(step.get("index_2", [])), again))
                if step:
                    log.append({"table": state.name, "round": number, "grid": state.shape, "checks": None,
                                "failed": None, "again": again,
                                "added_1": steps[-1][0], "added_2": steps[-1][1]})
        changed = {position for position, step in enumerate(steps) if any(step)}
        if not changed:
            return log
        if number == rounds:
            missed = [state.name for position, state in enumerate(states) if position in changed]
            raise ConstraintError(f"interpolation of {', '.join(missed)} still misses after {rounds} rounds")

        requests = []
        for state, (add_1, add_2, again) in zip(states, steps):
            if again:
                requests += [(state, point, guess, step) for point, guess, step in state.again(again)]
            elif add_1 or add_2:
                requests += [(state, point, guess, step) for point, guess, step in state.grow(add_1, add_2)]
        found = list(search(requests))
        if len(found) != len(requests):
            raise ConstraintError(f"{len(requests)} searches gave {len(found)} values")
        for (state, point, _, _), (value, label, probes) in zip(requests, found):
            state.values[point] = float(value)
            state.labels[point] = label
            state.probes[point] = int(probes)
    return log
