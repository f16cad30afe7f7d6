from dataclasses import dataclass, field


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
    one. sides are held levels of other pins; each is searched and the table
    takes the larger value at each point.
    """

    pin: str
    related: str
    timing_type: str
    kind: str
    edges: tuple
    sides: tuple = (None,)

    @property
    def name(self):
        return f"{self.timing_type}:{self.pin}"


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

    @property
    def outputs(self):
        return tuple(self.functions)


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
    ),
}


def spec(cell):
    if cell not in CELLS:
        raise KeyError(f"{cell} has no arc list in Ovlet yet")
    return CELLS[cell]
