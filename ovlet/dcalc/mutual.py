from dataclasses import dataclass

from ovlet.dcalc import DelayError
from ovlet.dcalc.neighbour import Neighbour
from ovlet.dcalc.waveform import hold_conductance, waveform
from ovlet.models.ecsm import GridError

# rounds of the pair iteration, and the largest move of either 50 % crossing
# in the last round, in ns
ROUNDS = 6
SETTLED_NS = 0.0002


@dataclass
class Side:
    """One of two coupled nets: its cell's table of the edge it makes, its net and its input slew.

    hold is the table of the cell's other edge, offset the input's 50 %
    crossing after the victim's input 50 % crossing (ns), and name the name
    under which the other net lists this one among its couplings.
    """

    table: object
    hold: object
    net: object
    slew: float
    name: str
    offset: float = 0.0

    def quiet(self, thresholds):
        edge = self.table.output_edge
        limits = thresholds[edge]
        try:
            return (self.table.delay(self.slew, self.net.total, limits.middle),
                    self.table.slew(self.slew, self.net.total, limits.lower, limits.upper, limits.derate))
        except GridError as error:
            raise DelayError(f"round 1, neighbour {self.name}: its quiet total {self.net.total * 1e3:.3f} fF "
                             f"is off its table ({error})") from None


def as_ramp(side, other, arrival, slew):
    """Side as a ramp neighbour of other, its arrival counted from other's input."""
    return Neighbour(side.name, other.net.couplings[side.name], "ramp", side.table.output_edge,
                     arrival + side.offset - other.offset, slew)


def pair(victim, neighbour, thresholds, limit=None):
    """Victim and neighbour each in the waveform mode with the other as its ramp, until both settle.

    The neighbour starts from its own table at its quiet total. Returns the
    victim's result, the neighbour's last ramp (arrival from the victim's
    input) and the rounds taken. Either side refused, or no settling within
    ROUNDS, raises.
    """
    arrival, slew = neighbour.quiet(thresholds)
    previous = None
    for round_ in range(1, ROUNDS + 1):
        ramp = as_ramp(neighbour, victim, arrival, slew)
        try:
            result = waveform(victim.table, victim.slew, victim.net, [ramp], thresholds,
                              hold_conductance(victim.hold, victim.slew), limit)
        except DelayError as error:
            raise DelayError(f"round {round_}, victim: {error}") from None
        back = as_ramp(victim, neighbour, result.delay, result.slew)
        try:
            own = waveform(neighbour.table, neighbour.slew, neighbour.net, [back], thresholds,
                           hold_conductance(neighbour.hold, neighbour.slew), limit)
        except DelayError as error:
            raise DelayError(f"round {round_}, neighbour {neighbour.name}: {error}") from None
        moved = None if previous is None else max(abs(result.delay - previous[0]), abs(own.delay - previous[1]))
        if moved is not None and moved <= SETTLED_NS:
            return result, ramp, round_
        previous = (result.delay, own.delay)
        arrival, slew = own.delay, own.slew
    raise DelayError(f"the pair did not settle in {ROUNDS} rounds; the last round moved a 50 % crossing "
                     f"by {moved * 1e3:.2f} ps")
