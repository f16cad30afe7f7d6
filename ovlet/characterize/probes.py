from dataclasses import dataclass

from ovlet.characterize.families import FAST_SLEW_NS, NS, SETTLE_SCALE, ramp_time

# a probe near its limit can hover before it resolves, so the window after the
# last edge is longer than for delay points
PROBE_SETTLE_NS = 1.5
# the ample-margin reference puts this much time between the two edges' ramps
AMPLE_NS = 1.0
# smallest pulse a search may ask for
LEAST_PULSE_NS = 0.001
# flat top of a pulse too short to reach the rail, so PWL times keep increasing
TOP_S = 0.05e-12

SEQUENCES = {
    "setup": "store the opposite value with a full clock cycle, move D, then the measured clock edge",
    "hold": "store a value with a full clock cycle, set D, the measured clock edge, then move D away",
    "recovery": "reset from the start with D high, release RESET_B, then the measured clock edge",
    "removal": "reset from the start with D high, the clock edge, then release RESET_B",
    "pulse": "write the opposite state, then one pulse of the given width",
    "latch_setup": "store the opposite value with a gate pulse, open, move D, then close the gate",
    "latch_hold": "store the value with a gate pulse, open, close the gate, then move D away",
}


class ProbeError(Exception):
    pass


class Source:
    """PWL points of one input, as shares of vdd."""

    def __init__(self, level):
        self.points = [(0.0, float(level))]

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, middle, level, ramp):
        """Straight ramp to level whose 50 % crossing is at middle."""
        self.points += [(middle - ramp / 2, self.level), (middle + ramp / 2, float(level))]

    def pulse(self, middle, width, level, ramp):
        """Pulse to level and back whose 50 % crossings lie width apart.

        A pulse shorter than its ramp never reaches level; it turns at the
        height where both ramps meet, so the crossings still lie width apart.
        """
        start = self.level
        if width > ramp:
            top = float(level)
            rise_end, fall_start = middle + ramp / 2, middle + width - ramp / 2
        else:
            # the flat top is cut out of the ramps, which keep their slope
            top = start + (level - start) * (0.5 + (width / 2 - TOP_S) / ramp)
            rise_end, fall_start = middle + width / 2 - TOP_S, middle + width / 2 + TOP_S
        self.points += [(middle - ramp / 2, start), (rise_end, top), (fall_start, top),
                        (middle + width + ramp / 2, start)]

    def pwl(self, vdd, stop):
        points = list(self.points)
        if stop > points[-1][0]:
            points.append((stop, points[-1][1]))
        times = [t for t, _ in points]
        if any(b <= a for a, b in zip(times, times[1:])):
            raise ProbeError(f"PWL times do not increase: {times}")
        return [x for t, level in points for x in (t, level * vdd)]


@dataclass
class Probe:
    sources: dict
    reference: str
    reference_rising: bool
    outputs: dict
    targets: dict
    start: float
    stop: float
    sequence: str


def _edge_pair(related, related_level, related_ramp, constrained, constrained_level, constrained_ramp,
               shift, begin, settle):
    """Place the related edge and the constrained one shift after it, both starting no
    earlier than begin. Returns the window's start and stop."""
    edge_time = begin + max(related_ramp / 2, -shift + constrained_ramp / 2)
    related.move(edge_time, related_level, related_ramp)
    constrained.move(edge_time + shift, constrained_level, constrained_ramp)
    start = min(edge_time - related_ramp / 2, edge_time + shift - constrained_ramp / 2)
    stop = max(edge_time + related_ramp / 2, edge_time + shift + constrained_ramp / 2) + settle
    return start, stop


def _setting(header, slew_ns, rising):
    return ramp_time(slew_ns, header, rising)


def _outputs(functions, stored):
    """Level each output starts from when the cell holds the given value."""
    return {name: (1 - stored if function == "IQN" else stored) for name, function in functions.items()}


def flop_probe(pin, kind, edge, constrained_ns, related_ns, value_ns, side, header, corner, functions):
    fast = ramp_time(FAST_SLEW_NS, header, True)
    settle = PROBE_SETTLE_NS * SETTLE_SCALE[corner] * NS
    value = value_ns * NS
    side = side or {}
    reset, clock, data = Source(0), Source(0), Source(0)

    if kind in ("setup", "hold"):
        rising = edge == "rise"
        old = 0 if rising else 1
        # a hold side state gives the value held before the edge, which the edge may change
        stored = side.get("Q", old) if kind == "hold" else old
        ramp_data = _setting(header, constrained_ns, rising)
        ramp_clock = _setting(header, related_ns, True)
        data = Source(stored)
        reset.move(0.1 * NS, 1, fast)
        clock.move(0.4 * NS, 1, fast)
        clock.move(1.0 * NS, 0, fast)
        if stored != old:
            data.move(1.15 * NS, old, fast)
        shift = -value if kind == "setup" else value
        start, stop = _edge_pair(clock, 1, ramp_clock, data, 1 - old, ramp_data, shift, 1.3 * NS + fast, settle)
        captured = 1 - old if kind == "setup" else old
        return Probe({"RESET_B": reset, "CLK": clock, "D": data}, "CLK", True,
                     _outputs(functions, stored), _outputs(functions, captured), start, stop, SEQUENCES[kind])

    if kind in ("recovery", "removal"):
        ramp_reset = _setting(header, constrained_ns, True)
        ramp_clock = _setting(header, related_ns, True)
        data = Source(1)
        shift = -value if kind == "recovery" else value
        start, stop = _edge_pair(clock, 1, ramp_clock, reset, 1, ramp_reset, shift, 0.4 * NS, settle)
        return Probe({"RESET_B": reset, "CLK": clock, "D": data}, "CLK", True, _outputs(functions, 0),
                     _outputs(functions, 1 if kind == "recovery" else 0), start, stop, SEQUENCES[kind])

    if kind == "pulse":
        width = max(value, LEAST_PULSE_NS * NS)
        high = edge == "rise"
        ramp = _setting(header, constrained_ns, high)
        if constrained_ns != related_ns:
            raise ProbeError("a pulse width is indexed by its own pin's slew only")
        reset.move(0.1 * NS, 1, fast)
        if pin == "RESET_B":
            # reset pulse: store 1, leave the clock at the side level, pulse RESET_B low
            data = Source(1)
            clock.move(0.4 * NS, 1, fast)
            clock.move(1.0 * NS, side.get("CLK", 0), fast)
            middle = 1.3 * NS + fast + ramp / 2
            reset.pulse(middle, width, 0, ramp)
            stop = middle + width + ramp / 2 + settle
            return Probe({"RESET_B": reset, "CLK": clock, "D": data}, "RESET_B", False,
                         _outputs(functions, 1), _outputs(functions, 0), middle - ramp / 2, stop, SEQUENCES[kind])
        if pin != "CLK":
            raise ProbeError(f"no pulse probe for pin {pin}")
        if high:
            data = Source(1)
            middle = 0.6 * NS + ramp / 2
            clock.pulse(middle, width, 1, ramp)
            start = middle - ramp / 2
        else:
            clock.move(0.4 * NS, 1, fast)
            data.move(0.7 * NS, 1, fast)
            middle = 1.0 * NS + fast + ramp / 2
            clock.pulse(middle, width, 0, ramp)
            # the reference is the rising edge that ends the low pulse
            start = middle
        stop = middle + width + ramp / 2 + settle
        return Probe({"RESET_B": reset, "CLK": clock, "D": data}, "CLK", True,
                     _outputs(functions, 0), _outputs(functions, 1), start, stop, SEQUENCES[kind])

    raise ProbeError(f"no flop probe for {kind!r}")


def latch_probe(pin, kind, edge, constrained_ns, related_ns, value_ns, side, header, corner, functions):
    fast = ramp_time(FAST_SLEW_NS, header, True)
    settle = PROBE_SETTLE_NS * SETTLE_SCALE[corner] * NS
    value = value_ns * NS
    gate = Source(0)

    if kind in ("latch_setup", "latch_hold"):
        rising = edge == "rise"
        old = 0 if rising else 1
        ramp_data = _setting(header, constrained_ns, rising)
        ramp_gate = _setting(header, related_ns, False)
        data = Source(old)
        gate.pulse(0.1 * NS + fast / 2, 0.5 * NS, 1, fast)
        gate.move(0.9 * NS, 1, fast)
        shift = -value if kind == "latch_setup" else value
        start, stop = _edge_pair(gate, 0, ramp_gate, data, 1 - old, ramp_data, shift, 1.2 * NS + fast, settle)
        if kind == "latch_setup":
            # D to Q is timed from D's own crossing
            return Probe({"GATE": gate, "D": data}, "D", rising, _outputs(functions, old),
                         _outputs(functions, 1 - old), start, stop, SEQUENCES[kind])
        return Probe({"GATE": gate, "D": data}, "GATE", False, _outputs(functions, old),
                     _outputs(functions, old), start, stop, SEQUENCES[kind])

    if kind == "pulse":
        if edge != "rise":
            raise ProbeError("the latch gate has a high pulse width only")
        width = max(value, LEAST_PULSE_NS * NS)
        ramp = _setting(header, constrained_ns, True)
        data = Source(0)
        gate.pulse(0.1 * NS + fast / 2, 0.5 * NS, 1, fast)
        data.move(0.9 * NS, 1, fast)
        middle = 1.2 * NS + fast + ramp / 2
        gate.pulse(middle, width, 1, ramp)
        stop = middle + width + ramp / 2 + settle
        return Probe({"GATE": gate, "D": data}, "GATE", True, _outputs(functions, 0),
                     _outputs(functions, 1), middle - ramp / 2, stop, SEQUENCES[kind])

    raise ProbeError(f"no latch probe for {kind!r}")


def ample(kind, constrained_ns, related_ns, header, edge):
    """Value of the reference probe, far enough from the limit that nothing pushes out."""
    rising = edge == "rise"
    con = ramp_time(constrained_ns, header, rising) / NS
    rel = ramp_time(related_ns, header, True) / NS
    if kind == "pulse":
        return con + 2 * AMPLE_NS
    return con / 2 + rel / 2 + AMPLE_NS
