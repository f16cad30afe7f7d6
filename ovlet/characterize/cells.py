import itertools
from dataclasses import dataclass, field

from ovlet.characterize import logic


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    timing_type: str
    timing_sense: str
    family: str
    edges: tuple
    sides: tuple = (None,)
    when: str | None = None
    held: dict | None = None

    @property
    def name(self):
        name = f"{self.related}->{self.output}"
        return f"{name} when {self.when}" if self.when else name


@dataclass(frozen=True)
class Constraint:
    """A constraint table: the constrained pin, its related pin and how a probe is judged.

    edges are the constrained pin's edges that get a table (rise_constraint,
    fall_constraint). For a pulse width, rise is the high pulse and fall the low
    one. sides are held levels of other pins and histories the sequences that
    lead to the probe's inputs (None for the kind's own, others named in
    probes.HISTORY_SEQUENCES); each side state is searched from each history
    and the table takes the larger value at each point. held levels apply to
    every side.
    """

    pin: str
    related: str
    timing_type: str
    kind: str
    edges: tuple
    sides: tuple = (None,)
    held: dict | None = None
    histories: tuple = (None,)

    @property
    def name(self):
        return f"{self.timing_type}:{self.pin}"

    @property
    def states(self):
        """Every side state with every start history, in the order searched."""
        return tuple((side, history) for side in self.sides for history in self.histories)


@dataclass(frozen=True)
class PinPower:
    """An input pin that rises and falls with no output change, in one state.

    With settles_on, the pin's edges are each followed by a falling edge of
    that pin, whose extra energy over a falling edge with nothing to update
    counts as the measured pin's.
    """

    pin: str
    when: str | None
    plan: dict
    settles_on: str | None = None


@dataclass(frozen=True)
class Cut:
    """Stage-mode cut of an output, and the largest excursion of the output beyond a
    rail, as a share of vdd, over which the cut study measured it."""

    nodes: tuple
    swing: float


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    arcs: tuple
    functions: dict
    storage: dict
    pin_caps: dict = field(default_factory=dict)
    constraints: tuple = ()
    pin_power: tuple = ()
    leakage: tuple = ()
    state_output: str = "Q"
    cuts: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return tuple(self.functions)

    @property
    def clock(self):
        """Pin whose edge stores (a flop) or whose level opens the storage (a latch or clock gate)."""
        return (self.storage.get("clocked_on") or self.storage["enable"]).lstrip("!")

    @property
    def open_level(self):
        """Level of the clock pin that makes a latch transparent; 1 for a flop's active edge."""
        return 0 if self.storage.get("enable", "").startswith("!") else 1

    @property
    def reset(self):
        clear = self.storage.get("clear")
        if clear is None:
            return None
        if not clear.startswith("!"):
            raise ValueError(f"{self.name}: only an active-low clear is handled")
        return clear[1:]

    @property
    def data_function(self):
        return self.storage.get("next_state") or self.storage["data_in"]

    @property
    def data_pins(self):
        return tuple(logic.names(self.data_function))

    def output_level(self, output, levels, stored):
        """Level of an output when the storage holds stored and the inputs are at levels."""
        state = {**levels, "IQ": stored, "IQN": 1 - stored}
        if "state" in self.storage:
            state[self.storage["state"]] = stored
        return logic.evaluate(self.functions[output], state)

    def stored_is_free(self, levels):
        """Whether the inputs leave the stored value open; if not, the value they force."""
        missing = [pin for pin in (self.reset, self.clock) if pin and pin not in levels]
        if missing:
            raise ValueError(f"{self.name}: the state gives no level for {', '.join(missing)}")
        if self.reset and levels[self.reset] == 0:
            return False, 0
        if self.kind != "flop" and levels[self.clock] == self.open_level:
            return False, logic.evaluate(self.data_function, levels)
        return True, None


# the reset is slower with the clock low for fast reset edges and with the clock
# high for slow ones, so each clock level gets its own conditional arc
CLOCK_LOW = ({"CLK": 0, "D": 0}, {"CLK": 0, "D": 1})
CLOCK_HIGH = ({"CLK": 1, "D": 0}, {"CLK": 1, "D": 1})

# pin capacitance stimuli: (time in ns, level as a share of vdd) steps for every
# input; the measured pin makes its rising and falling edge at CAP_EDGES_NS
CAP_EDGES_NS = (1.5, 3.0)

FLOP_CAPS = {
    "CLK": {"RESET_B": [(0, 0), (0.1, 1)], "D": [(0, 0)]},
    "D": {"RESET_B": [(0, 0), (0.1, 1)], "CLK": [(0, 0)]},
    "RESET_B": {"CLK": [(0, 0)], "D": [(0, 0)]},
}

LATCH_CAPS = {
    "D": {"GATE": [(0, 0), (0.1, 1), (0.6, 0)]},
    "GATE": {"D": [(0, 0)], "GATE": [(0, 0), (0.1, 1), (0.6, 0)]},
}

# input pins switching with no output change: the pin capacitance sequences,
# and D of the flop also with the clock high
FLOP_POWER = (
    PinPower("CLK", None, FLOP_CAPS["CLK"]),
    PinPower("D", "!CLK", FLOP_CAPS["D"]),
    # with the clock high the master takes the new D only at the next falling
    # clock edge, and that update belongs to the D edge that caused it
    PinPower("D", "CLK", {"RESET_B": [(0, 0), (0.1, 1)]}, settles_on="CLK"),
    PinPower("RESET_B", None, FLOP_CAPS["RESET_B"]),
)

LATCH_POWER = (
    PinPower("GATE", None, LATCH_CAPS["GATE"]),
    PinPower("D", "!GATE", LATCH_CAPS["D"]),
)

# leakage states as (input levels, stored value); with the reset asserted the
# flop can only hold 0, and an open latch holds D
FLOP_LEAKAGE = tuple(
    ({"CLK": clk, "D": d, "RESET_B": 0}, 0) for clk in (0, 1) for d in (0, 1)
) + tuple(
    ({"CLK": clk, "D": d, "RESET_B": 1}, q) for clk in (0, 1) for d in (0, 1) for q in (0, 1)
)

LATCH_LEAKAGE = tuple(
    ({"GATE": 1, "D": d}, d) for d in (0, 1)
) + tuple(
    ({"GATE": 0, "D": d}, q) for d in (0, 1) for q in (0, 1)
)

FLOP_CONSTRAINTS = (
    Constraint("D", "CLK", "setup_rising", "setup", ("rise", "fall")),
    # hold is searched with the output kept and with it changing at the edge
    Constraint("D", "CLK", "hold_rising", "hold", ("rise", "fall"), ({"Q": 0}, {"Q": 1})),
    Constraint("RESET_B", "CLK", "recovery_rising", "recovery", ("rise",)),
    Constraint("RESET_B", "CLK", "removal_rising", "removal", ("rise",)),
    Constraint("CLK", "CLK", "min_pulse_width", "pulse", ("rise", "fall")),
    Constraint("RESET_B", "RESET_B", "min_pulse_width", "pulse", ("fall",), ({"CLK": 0}, {"CLK": 1})),
)

LATCH_CONSTRAINTS = (
    Constraint("D", "GATE", "setup_falling", "latch_setup", ("rise", "fall")),
    Constraint("D", "GATE", "hold_falling", "latch_hold", ("rise", "fall")),
    Constraint("GATE", "GATE", "min_pulse_width", "pulse", ("rise",)),
)

# scan flop: each clock arc captures through D (SCE low) or SCD (SCE high),
# with the other data input at either level
SCAN_CAPTURE = (
    {"SCE": 0, "SCD": 0}, {"SCE": 0, "SCD": 1}, {"SCE": 1, "D": 0}, {"SCE": 1, "D": 1},
)
SCAN_CLOCK_LOW = tuple({"CLK": 0, "D": d, "SCD": scd, "SCE": sce} for sce in (0, 1) for scd in (0, 1) for d in (0, 1))
SCAN_CLOCK_HIGH = tuple({**side, "CLK": 1} for side in SCAN_CLOCK_LOW)

RELEASED = [(0, 0), (0.1, 1)]

SCAN_CAPS = {
    "CLK": {"RESET_B": RELEASED, "D": [(0, 0)], "SCD": [(0, 0)], "SCE": [(0, 0)]},
    "D": {"RESET_B": RELEASED, "CLK": [(0, 0)], "SCD": [(0, 0)], "SCE": [(0, 0)]},
    "SCD": {"RESET_B": RELEASED, "CLK": [(0, 0)], "D": [(0, 0)], "SCE": [(0, 0)]},
    "SCE": {"RESET_B": RELEASED, "CLK": [(0, 0)], "D": [(0, 0)], "SCD": [(0, 0)]},
    "RESET_B": {"CLK": [(0, 0)], "D": [(0, 0)], "SCD": [(0, 0)], "SCE": [(0, 0)]},
}

# each data pin is measured in the state where it moves the master (D with
# SCE low, SCD with SCE high, SCE with D and SCD apart). Where the mux does not
# pass D or SCD the pin's own edges differ by at most 0.043 fJ between the clock
# levels, so one group measured with the clock low covers both.
SCAN_POWER = (
    PinPower("CLK", None, SCAN_CAPS["CLK"]),
    PinPower("D", "!CLK&!SCE", SCAN_CAPS["D"]),
    PinPower("D", "CLK&!SCE", {"RESET_B": RELEASED, "SCD": [(0, 0)], "SCE": [(0, 0)]}, settles_on="CLK"),
    PinPower("D", "SCE", {"RESET_B": RELEASED, "CLK": [(0, 0)], "SCD": [(0, 0)], "SCE": [(0, 1)]}),
    PinPower("SCD", "!CLK&SCE", {"RESET_B": RELEASED, "CLK": [(0, 0)], "D": [(0, 0)], "SCE": [(0, 1)]}),
    PinPower("SCD", "CLK&SCE", {"RESET_B": RELEASED, "D": [(0, 0)], "SCE": [(0, 1)]}, settles_on="CLK"),
    PinPower("SCD", "!SCE", SCAN_CAPS["SCD"]),
    PinPower("SCE", "!CLK", {"RESET_B": RELEASED, "CLK": [(0, 0)], "D": [(0, 0)], "SCD": [(0, 1)]}),
    PinPower("SCE", "CLK", {"RESET_B": RELEASED, "D": [(0, 0)], "SCD": [(0, 1)]}, settles_on="CLK"),
    PinPower("RESET_B", None, SCAN_CAPS["RESET_B"]),
)

SCAN_INPUTS = [dict(zip(("CLK", "D", "SCD", "SCE"), bits)) for bits in itertools.product((0, 1), repeat=4)]
SCAN_LEAKAGE = tuple(({**inputs, "RESET_B": 0}, 0) for inputs in SCAN_INPUTS) + tuple(
    ({**inputs, "RESET_B": 1}, q) for inputs in SCAN_INPUTS for q in (0, 1)
)


def with_outputs(sides):
    """Hold sides with the flop holding either value before the edge."""
    return tuple({**side, "Q": q} for side in sides for q in (0, 1))


SELECTS = ({"D": 0, "SCD": 1}, {"D": 1, "SCD": 0})

SCAN_CONSTRAINTS = (
    Constraint("D", "CLK", "setup_rising", "setup", ("rise", "fall"), ({"SCD": 0}, {"SCD": 1}), {"SCE": 0}),
    Constraint("D", "CLK", "hold_rising", "hold", ("rise", "fall"), with_outputs(({"SCD": 0}, {"SCD": 1})),
               {"SCE": 0}),
    Constraint("SCD", "CLK", "setup_rising", "setup", ("rise", "fall"), ({"D": 0}, {"D": 1}), {"SCE": 1}),
    Constraint("SCD", "CLK", "hold_rising", "hold", ("rise", "fall"), with_outputs(({"D": 0}, {"D": 1})),
               {"SCE": 1}),
    # the select pin is searched storing either level
    Constraint("SCE", "CLK", "setup_rising", "setup", ("rise", "fall"), SELECTS),
    Constraint("SCE", "CLK", "hold_rising", "hold", ("rise", "fall"), with_outputs(SELECTS)),
    Constraint("RESET_B", "CLK", "recovery_rising", "recovery", ("rise",)),
    Constraint("RESET_B", "CLK", "removal_rising", "removal", ("rise",)),
    Constraint("CLK", "CLK", "min_pulse_width", "pulse", ("rise", "fall")),
    Constraint("RESET_B", "RESET_B", "min_pulse_width", "pulse", ("fall",), ({"CLK": 0}, {"CLK": 1})),
)

# latch with GATE_N: the reset clears a stored 1 with the latch closed (D
# either level) or open on D high
LATCH_CLOSED = ({"GATE_N": 1, "D": 0}, {"GATE_N": 1, "D": 1})
LATCH_OPEN = ({"GATE_N": 0, "D": 1},)

LOW_LATCH_CAPS = {
    "D": {"GATE_N": [(0, 1), (0.1, 0), (0.6, 1)], "RESET_B": [(0, 1)]},
    "GATE_N": {"D": [(0, 0)], "RESET_B": [(0, 1)], "GATE_N": [(0, 1), (0.1, 0)]},
    "RESET_B": {"D": [(0, 0)], "GATE_N": [(0, 1), (0.1, 0), (0.6, 1)]},
}

LOW_LATCH_POWER = (
    PinPower("GATE_N", None, LOW_LATCH_CAPS["GATE_N"]),
    PinPower("D", "GATE_N", LOW_LATCH_CAPS["D"]),
    PinPower("RESET_B", None, LOW_LATCH_CAPS["RESET_B"]),
)

LOW_LATCH_LEAKAGE = tuple(
    ({"D": d, "GATE_N": gate, "RESET_B": 0}, 0) for d in (0, 1) for gate in (0, 1)
) + tuple(
    ({"D": d, "GATE_N": 0, "RESET_B": 1}, d) for d in (0, 1)
) + tuple(
    ({"D": d, "GATE_N": 1, "RESET_B": 1}, q) for d in (0, 1) for q in (0, 1)
)

LOW_LATCH_CONSTRAINTS = (
    Constraint("D", "GATE_N", "setup_rising", "latch_setup", ("rise", "fall")),
    Constraint("D", "GATE_N", "hold_rising", "latch_hold", ("rise", "fall")),
    # the stacks of the feedback keep charge from before the reset's release,
    # so the latch is also reopened in reset before the measured edges
    Constraint("RESET_B", "GATE_N", "recovery_rising", "latch_recovery", ("rise",), histories=(None, "reopened")),
    Constraint("RESET_B", "GATE_N", "removal_rising", "latch_removal", ("rise",), histories=(None, "reopened")),
    Constraint("GATE_N", "GATE_N", "min_pulse_width", "pulse", ("fall",)),
    Constraint("RESET_B", "RESET_B", "min_pulse_width", "pulse", ("fall",)),
)

# clock gate: GATE passes through a latch that is open while CLK is low
GATE_CAPS = {
    "CLK": {"GATE": [(0, 0)]},
    "GATE": {"CLK": [(0, 0)]},
}

GATE_POWER = (
    PinPower("CLK", "!GATE", GATE_CAPS["CLK"]),
    PinPower("GATE", "!CLK", GATE_CAPS["GATE"]),
    # the latch takes GATE low first, so GCLK stays low while GATE moves
    PinPower("GATE", "CLK", {"CLK": [(0, 0), (0.1, 1)]}),
)

GATE_LEAKAGE = tuple(
    ({"CLK": 0, "GATE": gate}, gate) for gate in (0, 1)
) + tuple(
    ({"CLK": 1, "GATE": gate}, stored) for gate in (0, 1) for stored in (0, 1)
)

GATE_CONSTRAINTS = (
    # after a clock pulse and with the clock idle from the operating point,
    # which leave the latch's stack nodes at different levels
    Constraint("GATE", "CLK", "setup_rising", "setup", ("rise", "fall"), histories=(None, "idle")),
    Constraint("GATE", "CLK", "hold_rising", "hold", ("rise", "fall"), histories=(None, "idle")),
    # a high clock pulse is probed with the gate enabled; a low one also after the
    # enable has fallen, where the open latch must take it
    Constraint("CLK", "CLK", "min_pulse_width", "gate_pulse", ("rise",), ({"GATE": 1},)),
    Constraint("CLK", "CLK", "min_pulse_width", "gate_pulse", ("fall",), ({"GATE": 1}, {"GATE": 0})),
)

# stage-mode cuts of the flops, chosen by ovlet check cuts (doc/dcalc.rst): the
# slave latch's input and both clock phases, or the master latch's node; the
# swing is the largest excursion of the study's cases, rounded down
SLAVE_CUT = ("net4", "clkpos", "clkneg")
MASTER_CUT = ("net6", "clkpos", "clkneg")

CELLS = {
    "sg13g2_dfrbp_2": CellSpec(
        name="sg13g2_dfrbp_2",
        kind="flop",
        arcs=(
            Arc("Q", "CLK", "rising_edge", "non_unate", "flop_clock", ("rise", "fall")),
            Arc("Q_N", "CLK", "rising_edge", "non_unate", "flop_clock", ("rise", "fall")),
            Arc("Q", "RESET_B", "clear", "positive_unate", "flop_reset", ("fall",), CLOCK_LOW, "!CLK"),
            Arc("Q", "RESET_B", "clear", "positive_unate", "flop_reset", ("fall",), CLOCK_HIGH, "CLK"),
            Arc("Q_N", "RESET_B", "preset", "negative_unate", "flop_reset", ("rise",), CLOCK_LOW, "!CLK"),
            Arc("Q_N", "RESET_B", "preset", "negative_unate", "flop_reset", ("rise",), CLOCK_HIGH, "CLK"),
        ),
        functions={"Q": "IQ", "Q_N": "IQN"},
        storage={"group": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        pin_caps=FLOP_CAPS,
        constraints=FLOP_CONSTRAINTS,
        pin_power=FLOP_POWER,
        leakage=FLOP_LEAKAGE,
        cuts={"Q": Cut(SLAVE_CUT, 0.65), "Q_N": Cut(MASTER_CUT, 0.64)},
    ),
    "sg13g2_dlhq_1": CellSpec(
        name="sg13g2_dlhq_1",
        kind="latch",
        arcs=(
            Arc("Q", "GATE", "rising_edge", "non_unate", "latch_gate", ("rise", "fall")),
            Arc("Q", "D", "combinational", "positive_unate", "latch_data", ("rise", "fall"), held={"GATE": 1}),
        ),
        functions={"Q": "IQ"},
        storage={"group": "latch", "enable": "GATE", "data_in": "D"},
        pin_caps=LATCH_CAPS,
        constraints=LATCH_CONSTRAINTS,
        pin_power=LATCH_POWER,
        leakage=LATCH_LEAKAGE,
        cuts={"Q": Cut(("qint", "GATE_BB", "GATE_B"), 0.72)},
    ),
    "sg13g2_dfrbpq_1": CellSpec(
        name="sg13g2_dfrbpq_1",
        kind="flop",
        arcs=(
            Arc("Q", "CLK", "rising_edge", "non_unate", "flop_clock", ("rise", "fall")),
            Arc("Q", "RESET_B", "clear", "positive_unate", "flop_reset", ("fall",), CLOCK_LOW, "!CLK"),
            Arc("Q", "RESET_B", "clear", "positive_unate", "flop_reset", ("fall",), CLOCK_HIGH, "CLK"),
        ),
        functions={"Q": "IQ"},
        storage={"group": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        pin_caps=FLOP_CAPS,
        constraints=FLOP_CONSTRAINTS,
        pin_power=FLOP_POWER,
        leakage=FLOP_LEAKAGE,
        cuts={"Q": Cut(("net5",), 0.72)},
    ),
    "sg13g2_sdfrbp_1": CellSpec(
        name="sg13g2_sdfrbp_1",
        kind="flop",
        arcs=(
            Arc("Q", "CLK", "rising_edge", "non_unate", "flop_clock", ("rise", "fall"), SCAN_CAPTURE),
            Arc("Q_N", "CLK", "rising_edge", "non_unate", "flop_clock", ("rise", "fall"), SCAN_CAPTURE),
            Arc("Q", "RESET_B", "clear", "positive_unate", "flop_reset", ("fall",), SCAN_CLOCK_LOW, "!CLK"),
            Arc("Q", "RESET_B", "clear", "positive_unate", "flop_reset", ("fall",), SCAN_CLOCK_HIGH, "CLK"),
            Arc("Q_N", "RESET_B", "preset", "negative_unate", "flop_reset", ("rise",), SCAN_CLOCK_LOW, "!CLK"),
            Arc("Q_N", "RESET_B", "preset", "negative_unate", "flop_reset", ("rise",), SCAN_CLOCK_HIGH, "CLK"),
        ),
        functions={"Q": "IQ", "Q_N": "IQN"},
        storage={"group": "ff", "clocked_on": "CLK", "next_state": "(D&!SCE)|(SCD&SCE)", "clear": "!RESET_B",
                 "scan": {"data": "D", "scan_in": "SCD", "scan_enable": "SCE"}},
        pin_caps=SCAN_CAPS,
        constraints=SCAN_CONSTRAINTS,
        pin_power=SCAN_POWER,
        leakage=SCAN_LEAKAGE,
        cuts={"Q": Cut(("net5",), 0.72), "Q_N": Cut(MASTER_CUT, 0.72)},
    ),
    "sg13g2_dllr_1": CellSpec(
        name="sg13g2_dllr_1",
        kind="latch",
        arcs=(
            Arc("Q", "GATE_N", "falling_edge", "non_unate", "latch_gate", ("rise", "fall")),
            Arc("Q_N", "GATE_N", "falling_edge", "non_unate", "latch_gate", ("rise", "fall")),
            Arc("Q", "D", "combinational", "positive_unate", "latch_data", ("rise", "fall"), held={"GATE_N": 0}),
            Arc("Q_N", "D", "combinational", "negative_unate", "latch_data", ("rise", "fall"), held={"GATE_N": 0}),
            Arc("Q", "RESET_B", "clear", "positive_unate", "latch_reset", ("fall",), LATCH_CLOSED, "GATE_N"),
            Arc("Q", "RESET_B", "clear", "positive_unate", "latch_reset", ("fall",), LATCH_OPEN, "!GATE_N"),
            Arc("Q_N", "RESET_B", "preset", "negative_unate", "latch_reset", ("rise",), LATCH_CLOSED, "GATE_N"),
            Arc("Q_N", "RESET_B", "preset", "negative_unate", "latch_reset", ("rise",), LATCH_OPEN, "!GATE_N"),
            # releasing the reset of the open latch lets D through
            Arc("Q", "RESET_B", "combinational_rise", "positive_unate", "latch_release", ("rise",), LATCH_OPEN,
                "!GATE_N&D"),
            Arc("Q_N", "RESET_B", "combinational_fall", "negative_unate", "latch_release", ("fall",), LATCH_OPEN,
                "!GATE_N&D"),
        ),
        functions={"Q": "IQ", "Q_N": "IQN"},
        storage={"group": "latch", "enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"},
        pin_caps=LOW_LATCH_CAPS,
        constraints=LOW_LATCH_CONSTRAINTS,
        pin_power=LOW_LATCH_POWER,
        leakage=LOW_LATCH_LEAKAGE,
        cuts={"Q": Cut(("qint", "gnb", "gnbb"), 0.72), "Q_N": Cut(("qint_b",), 0.72)},
    ),
    "sg13g2_lgcp_1": CellSpec(
        name="sg13g2_lgcp_1",
        kind="clock_gate",
        arcs=(
            Arc("GCLK", "CLK", "combinational", "positive_unate", "gate_clock", ("rise", "fall"), held={"GATE": 1}),
        ),
        functions={"GCLK": "CLK&int_GATE"},
        storage={"group": "clock_gate", "enable": "!CLK", "data_in": "GATE", "state": "int_GATE"},
        pin_caps=GATE_CAPS,
        constraints=GATE_CONSTRAINTS,
        pin_power=GATE_POWER,
        leakage=GATE_LEAKAGE,
        state_output="GCLK",
        cuts={"GCLK": Cut(("int_GATE",), 0.72)},
    ),
}


def spec(cell):
    if cell not in CELLS:
        raise KeyError(f"{cell} has no arc list in Ovlet yet")
    return CELLS[cell]
