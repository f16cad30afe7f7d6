from dataclasses import dataclass

from ovlet.characterize import logic
from ovlet.spice.deck import number

NS = 1e-9
PF = 1e-12

# edges that the tables do not index, and the settling allowance after an edge;
# at tt the last crossing (98 %) came at most 0.3 ns + 2.7 ns x load / max load
# after the input's 50 % crossing
FAST_SLEW_NS = 0.02
SETTLE_NS = 0.5
SETTLE_NS_AT_MAX_LOAD = 4.0
SETTLE_SCALE = {"tt": 1.0, "ss": 1.8, "ff": 0.8, "sf": 1.3, "fs": 1.3}

# time from a data, store or release edge to the next edge of the deck; at ss the
# scan flop took D through its mux only 0.46 ns ahead of CLK (0.3 ns failed to
# store), and at tt a 0.3 ns lead still pushed its clock to Q out by 0.64 ps
LEAD_NS = 1.0

TMAX_S = 20e-12
# outputs that follow a slow input ramp closely need a finer step: at 2.5 ns
# input slew and 1 fF, halving the step from 10 ps moved a crossing of the
# clock gate by 0.45 ps and one of the latch's reset release by 0.29 ps, and
# halving it from 20 ps moved one of the latch's reset assertion by 0.29 ps
FAMILY_TMAX_S = {"gate_clock": 5e-12, "latch_reset": 10e-12, "latch_release": 5e-12}


def tmax(family):
    return FAMILY_TMAX_S.get(family, TMAX_S)


@dataclass(frozen=True)
class Event:
    name: str
    input: str
    input_rising: bool
    output_rising: bool
    start: float
    stop: float


def ramp_time(slew_ns, header, rising):
    """Full 0 to 100 % time of a straight ramp with the given slew."""
    edge = "rise" if rising else "fall"
    span = header.pct(f"slew_upper_threshold_pct_{edge}") - header.pct(f"slew_lower_threshold_pct_{edge}")
    return slew_ns * NS / (header.slew_derate * span)


def settle_time(load_pf, max_load_pf, corner):
    return (SETTLE_NS + SETTLE_NS_AT_MAX_LOAD * load_pf / max_load_pf) * SETTLE_SCALE[corner] * NS


class Timeline:
    def __init__(self, start=0.1 * NS):
        self.now = start
        self.values = {}

    def mark(self, name, duration, gap=0.0):
        self.now += gap
        self.values[name] = self.now
        self.values[f"{name}_end"] = self.now + duration
        self.now += duration
        return self.values[name]

    def wait(self, duration):
        self.now += duration


def rail(header, level):
    """A fixed level as the decks write it."""
    return f"{header.voltage * level:g}"


def _stores_one_first(cell_spec, output):
    """Whether the output rises when the storage takes 1."""
    return cell_spec.functions[output] == "IQ"


def _gate(cell_spec, header):
    """Template values that name the latch's gate pin and its open and closed levels."""
    gate = cell_spec.clock
    return {
        "gate": gate,
        "gate_source": gate.lower(),
        "open": rail(header, cell_spec.open_level),
        "closed": rail(header, 1 - cell_spec.open_level),
    }


def _held(header, pins):
    """Sources that keep other inputs (the reset) still, appended to the last data line."""
    return "".join(f"\nv{pin.lower()} {pin} 0 {rail(header, level)}" for pin, level in pins.items())


def _data_lines(pins, first, second, start, end, header, exact_second=False):
    """One PWL source a data pin, moving from its first to its second level at start.

    With exact_second the second level is written in the deck number format,
    as the reset decks always have.
    """
    lines = []
    for pin in pins:
        before = rail(header, first[pin])
        after = number(header.voltage * second[pin]) if exact_second else rail(header, second[pin])
        lines.append(f"v{pin.lower()} {pin} 0 pwl(0 {before} {number(start)} {before} {number(end)} {after})")
    return "\n".join(lines)


def capture_levels(cell_spec, side):
    """Data pin levels that make the flop take 1 and then 0 with a side held still.

    Exactly one data pin may be left out of the side; it carries the data.
    """
    pins = cell_spec.data_pins
    free = [pin for pin in pins if pin not in (side or {})]
    if len(free) != 1:
        raise ValueError(f"{cell_spec.name}: side {side} leaves {free} free, not one data pin")
    levels = {pin: (side or {}).get(pin, 0) for pin in pins}
    one = logic.setting(cell_spec.data_function, levels, 1, free=free)
    zero = logic.setting(cell_spec.data_function, levels, 0, free=free)
    return one, zero


def flop_clock(slew_ns, load_pf, max_load_pf, output, header, corner, side=None, stretch=1.0, cell_spec=None):
    fast = ramp_time(FAST_SLEW_NS, header, True)
    ramp = ramp_time(slew_ns, header, True)
    settle = settle_time(load_pf, max_load_pf, corner) * stretch
    line = Timeline()
    line.mark("release", fast)
    first = line.mark("rise1", ramp, gap=LEAD_NS * NS)
    line.wait(settle)
    stop1 = line.now
    line.mark("fall1", fast)
    line.mark("data", fast, gap=LEAD_NS * NS)
    second = line.mark("rise2", ramp, gap=LEAD_NS * NS)
    line.wait(settle)
    values = dict(line.values)
    one, zero = capture_levels(cell_spec, side)
    values["data_sources"] = _data_lines(cell_spec.data_pins, one, zero, values.pop("data"), values.pop("data_end"),
                                         header)
    stores_one = _stores_one_first(cell_spec, output)
    events = [
        Event("rise" if stores_one else "fall", "CLK", True, stores_one, first, stop1),
        Event("fall" if stores_one else "rise", "CLK", True, not stores_one, second, line.now),
    ]
    return values, events, line.now


def _reset_line(slew_ns, load_pf, max_load_pf, header, corner, stretch, store):
    """Release the reset, store 1 with a pulse whose edges are named by store,
    set the side state, then assert the reset with the table's slew."""
    fast = ramp_time(FAST_SLEW_NS, header, True)
    ramp = ramp_time(slew_ns, header, False)
    settle = settle_time(load_pf, max_load_pf, corner) * stretch
    line = Timeline()
    line.mark("release", fast)
    line.mark(store[0], fast, gap=LEAD_NS * NS)
    line.wait(settle)
    line.mark(store[1], fast)
    line.mark("data", fast, gap=LEAD_NS * NS)
    start = line.mark("assert", ramp, gap=LEAD_NS * NS)
    line.wait(settle)
    return line, start


def flop_reset(slew_ns, load_pf, max_load_pf, output, header, corner, side, stretch=1.0, cell_spec=None):
    line, start = _reset_line(slew_ns, load_pf, max_load_pf, header, corner, stretch, ("rise1", "fall1"))
    values = dict(line.values)
    pins = cell_spec.data_pins
    missing = [pin for pin in ("CLK", *pins) if pin not in side]
    if missing:
        raise ValueError(f"{cell_spec.name}: reset side {side} gives no level for {', '.join(missing)}")
    values["clock_level"] = header.voltage * side["CLK"]
    # the first clock edge stores 1, then the data pins move to the side state
    first = logic.setting(cell_spec.data_function, {pin: side[pin] for pin in pins}, 1)
    values["data_sources"] = _data_lines(pins, first, side, values.pop("data"), values.pop("data_end"), header,
                                         exact_second=True)
    rises = not _stores_one_first(cell_spec, output)
    events = [Event("rise" if rises else "fall", "RESET_B", False, rises, start, line.now)]
    return values, events, line.now


def latch_gate(slew_ns, load_pf, max_load_pf, output, header, corner, side=None, stretch=1.0, cell_spec=None):
    fast = ramp_time(FAST_SLEW_NS, header, True)
    opens_rising = cell_spec.open_level == 1
    ramp = ramp_time(slew_ns, header, opens_rising)
    settle = settle_time(load_pf, max_load_pf, corner) * stretch
    line = Timeline()
    line.mark("open0", fast)
    line.wait(settle)
    line.mark("close0", fast)
    line.mark("data1", fast, gap=LEAD_NS * NS)
    first = line.mark("open1", ramp, gap=LEAD_NS * NS)
    line.wait(settle)
    stop1 = line.now
    line.mark("close1", fast)
    line.mark("data2", fast, gap=LEAD_NS * NS)
    second = line.mark("open2", ramp, gap=LEAD_NS * NS)
    line.wait(settle)
    values = {**line.values, **_gate(cell_spec, header), "others": _held(header, _released(cell_spec))}
    rises = _stores_one_first(cell_spec, output)
    gate = cell_spec.clock
    events = [
        Event("rise" if rises else "fall", gate, opens_rising, rises, first, stop1),
        Event("fall" if rises else "rise", gate, opens_rising, not rises, second, line.now),
    ]
    return values, events, line.now


def latch_data(slew_ns, load_pf, max_load_pf, output, header, corner, side=None, stretch=1.0, cell_spec=None):
    fast = ramp_time(FAST_SLEW_NS, header, True)
    rise_ramp = ramp_time(slew_ns, header, True)
    fall_ramp = ramp_time(slew_ns, header, False)
    settle = settle_time(load_pf, max_load_pf, corner) * stretch
    line = Timeline()
    line.mark("open0", fast)
    line.wait(settle)
    first = line.mark("rise", rise_ramp)
    line.wait(settle)
    stop1 = line.now
    second = line.mark("fall", fall_ramp)
    line.wait(settle)
    values = {**line.values, **_gate(cell_spec, header), "others": _held(header, _released(cell_spec))}
    rises = _stores_one_first(cell_spec, output)
    events = [
        Event("rise" if rises else "fall", "D", True, rises, first, stop1),
        Event("fall" if rises else "rise", "D", False, not rises, second, line.now),
    ]
    return values, events, line.now


def latch_reset(slew_ns, load_pf, max_load_pf, output, header, corner, side, stretch=1.0, cell_spec=None):
    line, start = _reset_line(slew_ns, load_pf, max_load_pf, header, corner, stretch, ("open1", "close1"))
    values = {**line.values, **_gate(cell_spec, header)}
    values["gate_level"] = rail(header, side[cell_spec.clock])
    values["data_level"] = rail(header, side["D"])
    rises = not _stores_one_first(cell_spec, output)
    events = [Event("rise" if rises else "fall", cell_spec.reset, False, rises, start, line.now)]
    return values, events, line.now


def latch_release(slew_ns, load_pf, max_load_pf, output, header, corner, side, stretch=1.0, cell_spec=None):
    ramp = ramp_time(slew_ns, header, True)
    settle = settle_time(load_pf, max_load_pf, corner) * stretch
    line = Timeline()
    start = line.mark("release", ramp, gap=LEAD_NS * NS)
    line.wait(settle)
    values = {**line.values, "gate": cell_spec.clock, "gate_source": cell_spec.clock.lower()}
    values["gate_level"] = rail(header, side[cell_spec.clock])
    values["data_level"] = rail(header, side["D"])
    rises = _stores_one_first(cell_spec, output)
    events = [Event("rise" if rises else "fall", cell_spec.reset, True, rises, start, line.now)]
    return values, events, line.now


def gate_clock(slew_ns, load_pf, max_load_pf, output, header, corner, side=None, stretch=1.0, cell_spec=None):
    rise_ramp = ramp_time(slew_ns, header, True)
    fall_ramp = ramp_time(slew_ns, header, False)
    settle = settle_time(load_pf, max_load_pf, corner) * stretch
    line = Timeline()
    line.wait(0.3 * NS)
    first = line.mark("rise", rise_ramp)
    line.wait(settle)
    stop1 = line.now
    second = line.mark("fall", fall_ramp)
    line.wait(settle)
    events = [
        Event("rise", "CLK", True, True, first, stop1),
        Event("fall", "CLK", False, False, second, line.now),
    ]
    return dict(line.values), events, line.now


def _released(cell_spec):
    return {cell_spec.reset: 1} if cell_spec.reset else {}


SCHEDULES = {
    "flop_clock": flop_clock,
    "flop_reset": flop_reset,
    "latch_gate": latch_gate,
    "latch_data": latch_data,
    "latch_reset": latch_reset,
    "latch_release": latch_release,
    "gate_clock": gate_clock,
}
