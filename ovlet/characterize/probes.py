from dataclasses import dataclass

from ovlet.characterize import logic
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
    "latch_recovery": "reset from the start with the latch open on D high, release the reset, then close",
    "latch_removal": "reset from the start with the latch open on D high, close, then release the reset",
    "reset_pulse": "store 1 with a gate pulse, then one reset pulse of the given width",
    "gate_setup": "a clock pulse with the old enable, move the enable, then the measured clock edge",
    "gate_hold": "a clock pulse with the old enable, the measured clock edge, then move the enable away",
    "gate_pulse": "store the enable high with the clock low, then one clock pulse of the given width",
    "gate_pulse_capture": "store the enable high, lower it with the clock high, then one low clock pulse of the "
                          "given width",
}

# A latch's stacks hold floating nodes whose charge depends on how the inputs
# reached their levels, so some tables are also searched from a second start
# history and take the larger value. Each history has a sequence per kind.
HISTORY_SEQUENCES = {
    ("latch_recovery", "reopened"): "reset from the start with the latch closed on D low, D rises, the latch "
                                    "opens, release the reset 7 ns later, then close",
    ("latch_removal", "reopened"): "reset from the start with the latch closed on D low, D rises, the latch "
                                   "opens, close 7 ns later, then release the reset",
    ("gate_setup", "idle"): "the clock idle low with the old enable from the operating point, move the enable, "
                            "then the measured clock edge",
    ("gate_hold", "idle"): "the clock idle low with the old enable from the operating point, the measured clock "
                           "edge, then move the enable away",
}
# time the latch of a reopened history stays open before the measured edges
REOPEN_NS = 7.0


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
    swings: tuple = ()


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


def _outputs(cell_spec, stored):
    """Level each output starts from when the cell holds the given value."""
    return {name: (1 - stored if function == "IQN" else stored) for name, function in cell_spec.functions.items()}


def _data_sources(cell_spec, levels, stored, change_at, fast):
    """Sources of the data pins: first at levels that store stored, then at the given levels.

    Pins that must differ for the first clock edge move back at change_at.
    """
    pins = cell_spec.data_pins
    first = logic.setting(cell_spec.data_function, {pin: levels[pin] for pin in pins}, stored)
    sources = {}
    for pin in pins:
        sources[pin] = Source(first[pin])
        if first[pin] != levels[pin]:
            sources[pin].move(change_at, levels[pin], fast)
    return sources


def _levels(cell_spec, held, side, default=0):
    """Levels of every data pin: held and side levels, the rest at default."""
    levels = {pin: default for pin in cell_spec.data_pins}
    for source in (held or {}), (side or {}):
        levels.update({pin: level for pin, level in source.items() if pin in levels})
    return levels


def flop_probe(pin, kind, edge, constrained_ns, related_ns, value_ns, side, header, corner, cell_spec, held=None,
               history=None):
    if history is not None:
        raise ProbeError(f"a flop's {kind} has no start history {history!r}")
    fast = ramp_time(FAST_SLEW_NS, header, True)
    settle = PROBE_SETTLE_NS * SETTLE_SCALE[corner] * NS
    value = value_ns * NS
    side = side or {}
    clock_pin, reset_pin = cell_spec.clock, cell_spec.reset
    function = cell_spec.data_function
    reset, clock = Source(0), Source(0)

    if kind in ("setup", "hold"):
        rising = edge == "rise"
        old = 0 if rising else 1
        levels = {**_levels(cell_spec, held, side), pin: old}
        before = logic.evaluate(function, levels)
        after = logic.evaluate(function, {**levels, pin: 1 - old})
        if before == after:
            raise ProbeError(f"{pin} moving from {old} does not change what {cell_spec.name} stores at {levels}")
        # a hold side state gives the value held before the edge, which the edge may change
        stored = side.get("Q", before) if kind == "hold" else before
        ramp_data = _setting(header, constrained_ns, rising)
        ramp_clock = _setting(header, related_ns, True)
        reset.move(0.1 * NS, 1, fast)
        clock.move(0.4 * NS, 1, fast)
        clock.move(1.0 * NS, 0, fast)
        data = _data_sources(cell_spec, levels, stored, 0.7 * NS, fast)
        shift = -value if kind == "setup" else value
        start, stop = _edge_pair(clock, 1, ramp_clock, data[pin], 1 - old, ramp_data, shift, 1.3 * NS + fast,
                                 settle)
        captured = after if kind == "setup" else before
        return Probe({reset_pin: reset, clock_pin: clock, **data}, clock_pin, True, _outputs(cell_spec, stored),
                     _outputs(cell_spec, captured), start, stop, SEQUENCES[kind])

    one = logic.setting(function, _levels(cell_spec, held, None), 1)

    if kind in ("recovery", "removal"):
        ramp_reset = _setting(header, constrained_ns, True)
        ramp_clock = _setting(header, related_ns, True)
        data = {name: Source(level) for name, level in one.items()}
        shift = -value if kind == "recovery" else value
        start, stop = _edge_pair(clock, 1, ramp_clock, reset, 1, ramp_reset, shift, 0.4 * NS, settle)
        return Probe({reset_pin: reset, clock_pin: clock, **data}, clock_pin, True, _outputs(cell_spec, 0),
                     _outputs(cell_spec, 1 if kind == "recovery" else 0), start, stop, SEQUENCES[kind])

    if kind == "pulse":
        width = max(value, LEAST_PULSE_NS * NS)
        high = edge == "rise"
        ramp = _setting(header, constrained_ns, high)
        if constrained_ns != related_ns:
            raise ProbeError("a pulse width is indexed by its own pin's slew only")
        reset.move(0.1 * NS, 1, fast)
        if pin == reset_pin:
            # reset pulse: store 1, leave the clock at the side level, pulse the reset low
            data = {name: Source(level) for name, level in one.items()}
            clock.move(0.4 * NS, 1, fast)
            clock.move(1.0 * NS, side.get(clock_pin, 0), fast)
            middle = 1.3 * NS + fast + ramp / 2
            reset.pulse(middle, width, 0, ramp)
            stop = middle + width + ramp / 2 + settle
            return Probe({reset_pin: reset, clock_pin: clock, **data}, reset_pin, False,
                         _outputs(cell_spec, 1), _outputs(cell_spec, 0), middle - ramp / 2, stop, SEQUENCES[kind])
        if pin != clock_pin:
            raise ProbeError(f"no pulse probe for pin {pin}")
        if high:
            data = {name: Source(level) for name, level in one.items()}
            middle = 0.6 * NS + ramp / 2
            clock.pulse(middle, width, 1, ramp)
            start = middle - ramp / 2
        else:
            clock.move(0.4 * NS, 1, fast)
            data = _data_sources(cell_spec, one, 0, 0.7 * NS, fast)
            middle = 1.0 * NS + fast + ramp / 2
            clock.pulse(middle, width, 0, ramp)
            # the reference is the rising edge that ends the low pulse
            start = middle
        stop = middle + width + ramp / 2 + settle
        return Probe({reset_pin: reset, clock_pin: clock, **data}, clock_pin, True,
                     _outputs(cell_spec, 0), _outputs(cell_spec, 1), start, stop, SEQUENCES[kind])

    raise ProbeError(f"no flop probe for {kind!r}")


def latch_probe(pin, kind, edge, constrained_ns, related_ns, value_ns, side, header, corner, cell_spec, held=None,
                history=None):
    if history is not None and (kind, history) not in HISTORY_SEQUENCES:
        raise ProbeError(f"a latch's {kind} has no start history {history!r}")
    fast = ramp_time(FAST_SLEW_NS, header, True)
    settle = PROBE_SETTLE_NS * SETTLE_SCALE[corner] * NS
    value = value_ns * NS
    gate_pin, reset_pin = cell_spec.clock, cell_spec.reset
    opened, closed = cell_spec.open_level, 1 - cell_spec.open_level
    gate = Source(closed)
    # the reset, where there is one, is released from the start unless the probe moves it
    others = {reset_pin: Source(1)} if reset_pin else {}

    if kind in ("latch_setup", "latch_hold"):
        rising = edge == "rise"
        old = 0 if rising else 1
        ramp_data = _setting(header, constrained_ns, rising)
        ramp_gate = _setting(header, related_ns, closed == 1)
        data = Source(old)
        gate.pulse(0.1 * NS + fast / 2, 0.5 * NS, opened, fast)
        gate.move(0.9 * NS, opened, fast)
        shift = -value if kind == "latch_setup" else value
        start, stop = _edge_pair(gate, closed, ramp_gate, data, 1 - old, ramp_data, shift, 1.2 * NS + fast,
                                 settle)
        if kind == "latch_setup":
            # D to Q is timed from D's own crossing
            return Probe({gate_pin: gate, "D": data, **others}, "D", rising, _outputs(cell_spec, old),
                         _outputs(cell_spec, 1 - old), start, stop, SEQUENCES[kind])
        return Probe({gate_pin: gate, "D": data, **others}, gate_pin, closed == 1, _outputs(cell_spec, old),
                     _outputs(cell_spec, old), start, stop, SEQUENCES[kind])

    if kind in ("latch_recovery", "latch_removal"):
        # the reset holds the open latch at 0 with D high until it is released
        ramp_reset = _setting(header, constrained_ns, True)
        ramp_gate = _setting(header, related_ns, closed == 1)
        reset = Source(0)
        begin = 0.4 * NS
        sequence = SEQUENCES[kind]
        if history is None:
            gate = Source(opened)
            data = Source(1)
        else:
            # closed on D low, D rises and the latch opens while the reset holds it
            data = Source(0)
            data.move(0.1 * NS + fast / 2, 1, fast)
            gate.move(0.3 * NS + fast / 2, opened, fast)
            begin = 0.3 * NS + fast + REOPEN_NS * NS
            sequence = HISTORY_SEQUENCES[(kind, history)]
        shift = -value if kind == "latch_recovery" else value
        start, stop = _edge_pair(gate, closed, ramp_gate, reset, 1, ramp_reset, shift, begin, settle)
        if kind == "latch_recovery":
            # the output follows the reset's release, so it is timed from there
            return Probe({gate_pin: gate, "D": data, reset_pin: reset}, reset_pin, True, _outputs(cell_spec, 0),
                         _outputs(cell_spec, 1), start, stop, sequence)
        return Probe({gate_pin: gate, "D": data, reset_pin: reset}, gate_pin, closed == 1, _outputs(cell_spec, 0),
                     _outputs(cell_spec, 0), start, stop, sequence)

    if kind == "pulse":
        width = max(value, LEAST_PULSE_NS * NS)
        if pin == reset_pin:
            if edge != "fall":
                raise ProbeError("the reset has a low pulse width only")
            # store 1 with a gate pulse, then pulse the reset low with the latch closed
            ramp = _setting(header, constrained_ns, False)
            data = Source(1)
            gate.pulse(0.1 * NS + fast / 2, 0.5 * NS, opened, fast)
            reset = Source(1)
            middle = 1.0 * NS + fast + ramp / 2
            reset.pulse(middle, width, 0, ramp)
            stop = middle + width + ramp / 2 + settle
            return Probe({gate_pin: gate, "D": data, reset_pin: reset}, reset_pin, False, _outputs(cell_spec, 1),
                         _outputs(cell_spec, 0), middle - ramp / 2, stop, SEQUENCES["reset_pulse"])
        if pin != gate_pin or edge != ("rise" if opened else "fall"):
            raise ProbeError(f"the latch gate {gate_pin} has a pulse width for its open level only")
        ramp = _setting(header, constrained_ns, opened == 1)
        data = Source(0)
        gate.pulse(0.1 * NS + fast / 2, 0.5 * NS, opened, fast)
        data.move(0.9 * NS, 1, fast)
        middle = 1.2 * NS + fast + ramp / 2
        gate.pulse(middle, width, opened, ramp)
        stop = middle + width + ramp / 2 + settle
        return Probe({gate_pin: gate, "D": data, **others}, gate_pin, opened == 1, _outputs(cell_spec, 0),
                     _outputs(cell_spec, 1), middle - ramp / 2, stop, SEQUENCES[kind])

    raise ProbeError(f"no latch probe for {kind!r}")


def gate_probe(pin, kind, edge, constrained_ns, related_ns, value_ns, side, header, corner, cell_spec, held=None,
               history=None):
    """Setup or hold of a clock gate's enable to the clock edge that ends the latch's open phase,
    or a pulse of its clock.

    For setup and hold the gated clock must then pass the pulse, or block it
    with no glitch, as the enable seen at the edge says. The probe ends with
    the clock still high, so a pulse cut short shows as a fall back from the
    rail. A clock pulse with the enable held high must reach GCLK out and
    back while the latch keeps its enable. A low pulse after the enable has
    fallen must let the latch take it, so GCLK stays low once the clock is
    high again.
    """
    if history is not None and (f"gate_{kind}", history) not in HISTORY_SEQUENCES:
        raise ProbeError(f"a clock gate's {kind} has no start history {history!r}")
    fast = ramp_time(FAST_SLEW_NS, header, True)
    settle = PROBE_SETTLE_NS * SETTLE_SCALE[corner] * NS
    value = value_ns * NS
    clock_pin = cell_spec.clock
    enable_pin = cell_spec.data_pins[0]
    (output,) = cell_spec.outputs

    if kind == "gate_pulse":
        if pin != clock_pin:
            raise ProbeError(f"no clock gate pulse probe for pin {pin}")
        if constrained_ns != related_ns:
            raise ProbeError("a pulse width is indexed by its own pin's slew only")
        high = edge == "rise"
        enabled = (side or {}).get(enable_pin, 1)
        if high and not enabled:
            raise ProbeError("a high clock pulse is probed with the enable high only")
        width = max(value, LEAST_PULSE_NS * NS)
        ramp = _setting(header, constrained_ns, high)
        clock, enable = Source(0), Source(1)
        if high:
            middle = 0.6 * NS + ramp / 2
        else:
            clock.move(0.4 * NS, 1, fast)
            if not enabled:
                # the enable falls while the latch is closed, so the low pulse must let it in
                enable.move(0.7 * NS, 0, fast)
            middle = 1.0 * NS + fast + ramp / 2
        clock.pulse(middle, width, 1 if high else 0, ramp)
        stop = middle + width + ramp / 2 + settle
        # the latch's node is probed by its name in the cell's netlist
        node = f"x1.{cell_spec.storage['state']}"
        starts = {output: 0 if high else 1, node: 1}
        if enabled:
            return Probe({clock_pin: clock, enable_pin: enable}, clock_pin, high, starts, dict(starts),
                         middle - ramp / 2, stop, SEQUENCES[kind], swings=(output,))
        return Probe({clock_pin: clock, enable_pin: enable}, clock_pin, False, starts, {output: 0, node: 0},
                     middle - ramp / 2, stop, SEQUENCES["gate_pulse_capture"])

    if kind not in ("setup", "hold"):
        raise ProbeError(f"no clock gate probe for {kind!r}")
    rising = edge == "rise"
    old = 0 if rising else 1
    ramp_enable = _setting(header, constrained_ns, rising)
    ramp_clock = _setting(header, related_ns, True)
    clock, enable = Source(0), Source(old)
    sequence = SEQUENCES[f"gate_{kind}"]
    if history is None:
        # a full clock cycle with the old enable first
        clock.move(0.4 * NS, 1, fast)
        clock.move(1.0 * NS, 0, fast)
        begin = 1.3 * NS + fast
    else:
        begin = 0.4 * NS
        sequence = HISTORY_SEQUENCES[(f"gate_{kind}", history)]
    shift = -value if kind == "setup" else value
    start, stop = _edge_pair(clock, 1, ramp_clock, enable, 1 - old, ramp_enable, shift, begin, settle)
    passes = 1 - old if kind == "setup" else old
    return Probe({clock_pin: clock, pin: enable}, clock_pin, True, {output: 0}, {output: passes}, start, stop,
                 sequence)


BUILDERS = {"flop": flop_probe, "latch": latch_probe, "clock_gate": gate_probe}


def ample(kind, constrained_ns, related_ns, header, edge):
    """Value of the reference probe, far enough from the limit that nothing pushes out."""
    rising = edge == "rise"
    con = ramp_time(constrained_ns, header, rising) / NS
    rel = ramp_time(related_ns, header, True) / NS
    if kind in ("pulse", "gate_pulse"):
        return con + 2 * AMPLE_NS
    return con / 2 + rel / 2 + AMPLE_NS
