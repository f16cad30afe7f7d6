from dataclasses import dataclass


@dataclass(frozen=True)
class DrivenCase:
    """A cell-driven neighbour case of ovlet.dcalc.driven, in the comparison's terms."""

    source: object
    kind: str = "driven"

    @property
    def label(self):
        return f"sg13g2_dfrbp_2 CLK->Q {self.source.label}"

    @property
    def edge(self):
        return self.source.edge


def other_load(case, net, neighbours):
    """Load on every other output of the victim cell in pF, the same in the direct run and the model.

    The tables were made with every output at the table's load, so by
    default the other output carries the net's load: C_eff in the Miller
    mode and the quiet total in the stage mode, unless the case leaves it open.
    """
    if case.other == "open":
        return 0.0
    if case.kind == "miller":
        return net.miller_load({n.name: {"quiet": 1.0, "same": 0.0, "opposite": 2.0}[n.activity]
                                for n in neighbours})
    return net.total
