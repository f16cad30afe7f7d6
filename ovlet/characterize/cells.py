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

    @property
    def name(self):
        name = f"{self.related}->{self.output}"
        return f"{name} when {self.when}" if self.when else name


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    arcs: tuple
    functions: dict
    storage: dict
    pin_caps: dict = field(default_factory=dict)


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
    ),
    "sg13g2_dlhq_1": CellSpec(
        name="sg13g2_dlhq_1",
        kind="latch",
        arcs=(
            Arc("Q", "GATE", "rising_edge", "non_unate", "latch_gate", ("rise", "fall")),
            Arc("Q", "D", "combinational", "positive_unate", "latch_data", ("rise", "fall")),
        ),
        functions={"Q": "IQ"},
        storage={"group": "latch", "enable": "GATE", "data_in": "D"},
        pin_caps=LATCH_CAPS,
    ),
}


def spec(cell):
    if cell not in CELLS:
        raise KeyError(f"{cell} has no arc list in Ovlet yet")
    return CELLS[cell]
