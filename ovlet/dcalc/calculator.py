from dataclasses import dataclass, field

import numpy as np

from ovlet.dcalc import DelayError
from ovlet.dcalc.neighbour import MILLER
from ovlet.models.ecsm import GridError

# the wire is lumped, so its resistance is only reported, and flagged where
# R_wire C_eff exceeds this share of the cell delay
RC_FLAG_SHARE = 0.01


@dataclass(frozen=True)
class Thresholds:
    """Output thresholds of one edge as shares of the swing, and the slew derate."""

    lower: float
    middle: float
    upper: float
    derate: float = 1.0

    @classmethod
    def from_header(cls, header, edge):
        return cls(round(header.pct(f"slew_lower_threshold_pct_{edge}"), 6),
                   round(header.pct(f"output_threshold_pct_{edge}"), 6),
                   round(header.pct(f"slew_upper_threshold_pct_{edge}"), 6),
                   header.slew_derate)


@dataclass
class Result:
    """Delay and slew of one arc and edge into a coupled net, in ns.

    times holds the crossing of every fraction after the input's 50 %
    crossing. factors is the Miller factor of each neighbour and load the
    capacitance that the delay was read at (Miller mode) or the net's quiet
    total (stage mode), in pF.
    """

    mode: str
    edge: str
    delay: float
    slew: float
    fractions: list
    times: np.ndarray
    factors: dict
    load: float
    resistance: float
    rc: float
    notes: list = field(default_factory=list)

    @property
    def flagged(self):
        return self.rc > RC_FLAG_SHARE * self.delay


def rc_ns(resistance, load):
    """R in ohm times C in pF, in ns."""
    return resistance * load * 1e-3


def summarise(mode, edge, fractions, times, thresholds, factors, load, net, notes=()):
    fractions = list(fractions)
    times = np.asarray(times, dtype=float)
    for name, value in (("lower", thresholds.lower), ("middle", thresholds.middle), ("upper", thresholds.upper)):
        if value not in fractions:
            raise DelayError(f"the {name} threshold {value:g} is not among the table's fractions")
    delay = float(times[fractions.index(thresholds.middle)])
    slew = float(times[fractions.index(thresholds.upper)] - times[fractions.index(thresholds.lower)]) \
        * thresholds.derate
    return Result(mode, edge, delay, slew, fractions, times, dict(factors), load, net.resistance,
                  rc_ns(net.resistance, load), list(notes))


def miller(table, slew, net, neighbours, thresholds):
    """Delay into C_eff = C_pin + C_ground + sum of k_i C_couple,i, read from the ECSM table.

    A neighbour left out of the list is quiet. Ramps belong to the stage mode.
    """
    factors = {name: MILLER["quiet"] for name in net.couplings}
    for neighbour in neighbours:
        if neighbour.is_ramp:
            raise DelayError(f"neighbour {neighbour.name} is a ramp; the Miller mode takes quiet, same or "
                             f"opposite, and the stage mode takes ramps")
        if neighbour.name not in factors:
            raise DelayError(f"the net has no neighbour {neighbour.name}")
        factors[neighbour.name] = MILLER[neighbour.activity]
    load = net.miller_load(factors)
    try:
        times = table.waveform(slew, load)
    except GridError as error:
        raise DelayError(f"Miller mode: C_eff {load * 1e3:.3f} fF at input slew {slew:g} ns is off the "
                         f"table ({error})") from None
    return summarise("miller", table.output_edge, table.fractions, times, thresholds, factors, load, net)
