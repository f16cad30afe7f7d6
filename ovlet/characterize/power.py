import itertools
from dataclasses import dataclass

import numpy as np

from ovlet.characterize import logic

FJ = 1e-15

# a transient sets the leakage state and its node voltages at this time seed
# the operating point; stacked nodes relax for hundreds of ns after the inputs
# stop, so the power is read at DC and never from the transient
LEAKAGE_SET_NS = 3.0


class PowerError(Exception):
    pass


@dataclass
class PowerTable:
    """Internal energy in fJ: an output arc (slew x load) or an input pin that
    switches with no output change (slew only, related_pin None). An arc with
    one output edge has None for the other."""

    pin: str
    related_pin: str | None
    when: str | None
    index_1: list
    index_2: list | None
    rise: np.ndarray | None
    fall: np.ndarray | None

    def to_json(self):
        record = {"pin": self.pin}
        if self.related_pin:
            record["related_pin"] = self.related_pin
        if self.when:
            record["when"] = self.when
        record["index_1"] = [float(x) for x in self.index_1]
        if self.index_2 is not None:
            record["index_2"] = [float(x) for x in self.index_2]
        for edge in ("rise", "fall"):
            values = getattr(self, edge)
            if values is not None:
                record[edge] = np.round(np.asarray(values, dtype=float), 6).tolist()
        return record

    @classmethod
    def from_json(cls, record):
        shape = (len(record["index_1"]),) + ((len(record["index_2"]),) if "index_2" in record else ())
        edges = {}
        for edge in ("rise", "fall"):
            if edge in record:
                edges[edge] = np.asarray(record[edge], dtype=float)
                if edges[edge].shape != shape:
                    raise PowerError(f"energy table of {record['pin']} has the wrong shape")
        if not edges:
            raise PowerError(f"energy table of {record['pin']} has neither edge")
        return cls(record["pin"], record.get("related_pin"), record.get("when"), list(record["index_1"]),
                   record.get("index_2"), edges.get("rise"), edges.get("fall"))


def supply_energy(charge, vdd):
    """Energy delivered by a supply whose branch charge over a window is given.

    The branch current flows into the positive node, so a supply that
    delivers charge has a negative branch charge.
    """
    return -vdd * charge


def load_share(load, vdd, output_rising):
    """Energy the supply spends on the load itself: all of C V^2 on a rising output, none on a fall."""
    return load * vdd * vdd if output_rising else 0.0


def applies(when, state):
    """Whether a condition of and-ed pins (A&!B) holds in a state of pin levels.

    A pin that the state does not name makes the condition unknown, which is
    an error rather than a guess.
    """
    if not when:
        return True
    terms = [term.strip() for term in when.split("&")]
    for term in terms:
        if term.lstrip("!") not in state:
            raise PowerError(f"condition {when!r} names {term.lstrip('!')}, which the event does not set")
    return all((state[term.lstrip("!")] == 0) == term.startswith("!") for term in terms)


def check_groups(pin, whens, complete):
    """Refuse energy groups of a pin whose when conditions overlap or, where complete, leave a state out.

    The states are every combination of the pins that the conditions name.
    A pin whose energy is nowhere else (no arc's related pin) must be
    complete, since OpenSTA charges nothing for an edge in a state that no
    group allows.
    """
    names = sorted({term.strip().lstrip("!") for when in whens if when for term in when.split("&")})
    for levels in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, levels))
        count = sum(applies(when, state) for when in whens)
        label = condition(state) or "every state"
        if count > 1:
            raise PowerError(f"{count} energy groups of {pin} apply with {label}")
        if complete and count == 0:
            raise PowerError(f"no energy group of {pin} applies with {label}")


def arc_energy(event, leakage, window, load, vdd, rising_outputs, pin_energy, outputs):
    """Internal energy of one output of an event, in J.

    The supply energy of the event less leakage over its window, the share
    of the loads on the rising_outputs outputs that rise, and the energy the
    related pin's own table already counts, shared between the outputs that
    switch together.
    """
    internal = event - leakage * window - rising_outputs * load_share(load, vdd, True) - pin_energy
    return internal / outputs


def condition(levels, stored=None, state="Q"):
    """Liberty when of a leakage state: inputs in order, then the state output where the inputs leave it open."""
    terms = [pin if level else f"!{pin}" for pin, level in levels.items()]
    if stored is not None:
        terms.append(state if stored else f"!{state}")
    return "&".join(terms)


def leakage_sources(cell_spec, levels, stored, fast):
    """PWL points (ns, share of vdd) that set a leakage state and then hold still."""
    free, forced = cell_spec.stored_is_free(levels)
    if not free and stored != forced:
        raise PowerError(f"{cell_spec.name} can only hold {forced} with {condition(levels)}")
    data = {pin: levels[pin] for pin in cell_spec.data_pins}
    clock = cell_spec.clock
    if cell_spec.kind == "flop":
        first = logic.setting(cell_spec.data_function, data, stored)
        plan = {
            cell_spec.reset: [(0, 0), (0.1, 0), (0.1 + fast, levels[cell_spec.reset])],
            clock: [(0, 0), (0.4, 0), (0.4 + fast, 1), (1.0, 1), (1.0 + fast, levels[clock])],
        }
        plan.update({pin: [(0, first[pin]), (1.3, first[pin]), (1.3 + fast, levels[pin])] for pin in data})
        return plan
    if cell_spec.kind == "latch":
        opened, closed = cell_spec.open_level, 1 - cell_spec.open_level
        plan = {
            clock: [(0, closed), (0.1, closed), (0.1 + fast, opened), (0.6, opened), (0.6 + fast, levels[clock])],
            "D": [(0, stored), (0.9, stored), (0.9 + fast, levels["D"])],
        }
        if cell_spec.reset:
            plan[cell_spec.reset] = [(0, 1), (0.9, 1), (0.9 + fast, levels[cell_spec.reset])]
        return plan
    if cell_spec.kind == "clock_gate":
        (enable,) = cell_spec.data_pins
        # the latch takes the stored value while the clock is low, then closes on it
        return {
            clock: [(0, 0), (0.4, 0), (0.4 + fast, 1), (1.3, 1), (1.3 + fast, levels[clock])],
            enable: [(0, stored), (0.9, stored), (0.9 + fast, levels[enable])],
        }
    raise PowerError(f"no leakage sequence for a {cell_spec.kind}")


def subcircuit_nodes(text, ports):
    """Internal nodes of a subcircuit whose devices are subcircuit calls (X lines)."""
    nodes = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        terminals = []
        for word in words[1:]:
            if "=" in word:
                break
            terminals.append(word)
        for node in terminals[:-1]:
            if node not in ports and node not in nodes:
                nodes.append(node)
    return nodes


def leakage_condition(cell_spec, levels, stored):
    """The state's when; the stored value is named only where the inputs leave it free."""
    free, _ = cell_spec.stored_is_free(levels)
    return condition(levels, stored, cell_spec.state_output) if free else condition(levels)
