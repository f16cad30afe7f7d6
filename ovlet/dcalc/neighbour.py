import math
import re
from dataclasses import dataclass

from ovlet.dcalc import DelayError

# Miller factor of a neighbour that stays still, follows the victim or mirrors it
MILLER = {"quiet": 1.0, "same": 0.0, "opposite": 2.0}
EDGES = ("rise", "fall")

_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Neighbour:
    """One neighbour of the victim net.

    coupling is the whole coupling capacitance over the wire in pF. A ramp
    neighbour has its own edge, its 50 % crossing in ns after the victim's
    input 50 % crossing, and its slew in ns by the library's thresholds.
    """

    name: str
    coupling: float
    activity: str
    edge: str | None = None
    arrival: float | None = None
    slew: float | None = None

    def __post_init__(self):
        if not _NAME.match(self.name):
            raise DelayError(f"neighbour name {self.name!r} is not a plain word")
        if not (math.isfinite(self.coupling) and self.coupling >= 0):
            raise DelayError(f"neighbour {self.name}: coupling {self.coupling} pF must be zero or positive")
        if self.activity == "ramp":
            if self.edge not in EDGES:
                raise DelayError(f"neighbour {self.name}: a ramp rises or falls, not {self.edge!r}")
            if self.arrival is None or not math.isfinite(self.arrival):
                raise DelayError(f"neighbour {self.name}: a ramp needs a finite arrival in ns")
            if self.slew is None or not (math.isfinite(self.slew) and self.slew > 0):
                raise DelayError(f"neighbour {self.name}: a ramp needs a positive slew in ns")
        elif self.activity in MILLER:
            if (self.edge, self.arrival, self.slew) != (None, None, None):
                raise DelayError(f"neighbour {self.name}: {self.activity} takes no edge, arrival or slew")
        else:
            raise DelayError(f"neighbour {self.name}: activity {self.activity!r} is none of "
                             f"{', '.join(MILLER)} or ramp")

    @property
    def is_ramp(self):
        return self.activity == "ramp"

    def label(self):
        if self.is_ramp:
            return f"{self.name}={self.edge},{self.arrival:g},{self.slew:g}"
        return f"{self.name}={self.activity}"


def parse(text, couplings):
    """A neighbour from NAME=quiet|same|opposite or NAME=rise|fall,ARRIVAL,SLEW (ns).

    couplings maps each neighbour name of the wire to its coupling in pF.
    """
    name, sep, rest = text.partition("=")
    name = name.strip()
    if not sep or not name or not rest.strip():
        raise DelayError(f"neighbour {text!r} does not read as NAME=ACTIVITY, such as left=opposite "
                         f"or right=rise,0.05,0.02")
    if name not in couplings:
        raise DelayError(f"neighbour {text!r}: the wire has no neighbour {name!r}, only "
                         f"{', '.join(couplings) or 'none'}")
    parts = [part.strip() for part in rest.split(",")]
    if len(parts) == 1:
        if parts[0] not in MILLER:
            raise DelayError(f"neighbour {text!r}: {parts[0]!r} is none of {', '.join(MILLER)}, "
                             f"and a ramp is written EDGE,ARRIVAL,SLEW")
        return Neighbour(name, couplings[name], parts[0])
    if len(parts) != 3 or parts[0] not in EDGES:
        raise DelayError(f"neighbour {text!r}: a ramp is written {name}=rise|fall,ARRIVAL,SLEW in ns")
    try:
        arrival, slew = float(parts[1]), float(parts[2])
    except ValueError:
        raise DelayError(f"neighbour {text!r}: arrival and slew must be numbers in ns") from None
    return Neighbour(name, couplings[name], "ramp", parts[0], arrival, slew)


def ramp_span(slew, lower, upper, derate):
    """Full 0 to 100 % time of a straight ramp whose slew, by the given thresholds, is slew."""
    return slew / (derate * (upper - lower))
