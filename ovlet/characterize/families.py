from dataclasses import dataclass

NS = 1e-9
PF = 1e-12

# edges that the tables do not index, and the settling allowance after an edge;
# at tt the last crossing (98 %) came at most 0.3 ns + 2.7 ns x load / max load
# after the input's 50 % crossing
FAST_SLEW_NS = 0.02
SETTLE_NS = 0.5
SETTLE_NS_AT_MAX_LOAD = 4.0
SETTLE_SCALE = {"tt": 1.0, "ss": 1.8, "ff": 0.8, "sf": 1.3, "fs": 1.3}

TMAX_S = 20e-12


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


def flop_clock(slew_ns, load_pf, max_load_pf, output, header, corner, side=None, stretch=1.0):
    fast = ramp_time(FAST_SLEW_NS, header, True)
    ramp = ramp_time(slew_ns, header, True)
    settle = settle_time(load_pf, max_load_pf, corner) * stretch
    line = Timeline()
    line.mark("release", fast)
    first = line.mark("rise1", ramp, gap=0.3 * NS)
    line.wait(settle)
    stop1 = line.now
    line.mark("fall1", fast)
    line.mark("data", fast, gap=0.3 * NS)
    second = line.mark("rise2", ramp, gap=0.3 * NS)
    line.wait(settle)
    stores_one = output == "Q"
    events = [
        Event("rise" if stores_one else "fall", "CLK", True, stores_one, first, stop1),
        Event("fall" if stores_one else "rise", "CLK", True, not stores_one, second, line.now),
    ]
    return line.values, events, line.now


def flop_reset(slew_ns, load_pf, max_load_pf, output, header, corner, side, stretch=1.0):
    fast = ramp_time(FAST_SLEW_NS, header, True)
    ramp = ramp_time(slew_ns, header, False)
    settle = settle_time(load_pf, max_load_pf, corner) * stretch
    line = Timeline()
    line.mark("release", fast)
    line.mark("rise1", fast, gap=0.3 * NS)
    line.wait(settle)
    line.mark("fall1", fast)
    line.mark("data", fast, gap=0.3 * NS)
    start = line.mark("assert", ramp, gap=0.3 * NS)
    line.wait(settle)
    values = dict(line.values)
    values["clock_level"] = header.voltage * side["CLK"]
    values["data_level"] = header.voltage * side["D"]
    rises = output != "Q"
    events = [Event("rise" if rises else "fall", "RESET_B", False, rises, start, line.now)]
    return values, events, line.now


def latch_gate(slew_ns, load_pf, max_load_pf, output, header, corner, side=None, stretch=1.0):
    fast = ramp_time(FAST_SLEW_NS, header, True)
    ramp = ramp_time(slew_ns, header, True)
    settle = settle_time(load_pf, max_load_pf, corner) * stretch
    line = Timeline()
    line.mark("open0", fast)
    line.wait(settle)
    line.mark("close0", fast)
    line.mark("data1", fast, gap=0.3 * NS)
    first = line.mark("open1", ramp, gap=0.3 * NS)
    line.wait(settle)
    stop1 = line.now
    line.mark("close1", fast)
    line.mark("data2", fast, gap=0.3 * NS)
    second = line.mark("open2", ramp, gap=0.3 * NS)
    line.wait(settle)
    events = [
        Event("rise", "GATE", True, True, first, stop1),
        Event("fall", "GATE", True, False, second, line.now),
    ]
    return line.values, events, line.now


def latch_data(slew_ns, load_pf, max_load_pf, output, header, corner, side=None, stretch=1.0):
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
    events = [
        Event("rise", "D", True, True, first, stop1),
        Event("fall", "D", False, False, second, line.now),
    ]
    return line.values, events, line.now


SCHEDULES = {
    "flop_clock": flop_clock,
    "flop_reset": flop_reset,
    "latch_gate": latch_gate,
    "latch_data": latch_data,
}
