import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

from ovlet.dcalc import DelayError
from ovlet.dcalc.calculator import summarise
from ovlet.dcalc.neighbour import ramp_span
from ovlet.models.ecsm import GridError, bilinear, monotonic

START = 0.02
END = 0.98
# samples of the integrated waveform a ps, for its crossings
SAMPLES_PER_PS = 20
RTOL = 1e-8
ATOL = 1e-10
# largest ramp strength at which the waveform mode answers; on the tt tables
# of reltol=1e-5 the weakest miss of the comparison lies at 0.370 and the
# strongest case met below it at 0.354
STRENGTH_LIMIT = 0.36


class Trajectories:
    """Every load of a table at one input slew, as crossing time against the share of the swing.

    Along the trajectory of load C the cell delivers C du/dt. Between two
    loads of the index the crossing times are linear in the load, as in the
    table's own bilinear interpolation, so the load whose trajectory passes
    through (t, u) and the current there follow from the two either side.
    """

    def __init__(self, table, slew):
        self.fractions = np.asarray(table.fractions, dtype=float)
        self.loads = np.asarray(table.index_2, dtype=float)
        try:
            rows = [monotonic(bilinear(table.index_1, table.index_2, table.times, slew, load)) for load in self.loads]
        except GridError as error:
            raise DelayError(f"input slew {slew:g} ns is off the table ({error})") from None
        self.times = np.array(rows)
        if np.any(np.diff(self.times, axis=1) <= 0):
            raise DelayError(f"the table's crossing times at input slew {slew:g} ns do not rise with every "
                             f"fraction, so the current between two fractions is unbounded")
        if self.fractions[0] != START or self.fractions[-1] != END:
            raise DelayError(f"the table's fractions must run from {START:g} to {END:g}")
        curve = PchipInterpolator(self.fractions, self.times, axis=1)
        self.curve = curve
        self.slope = curve.derivative()
        self.ordered_from = self._ordered_from()
        self.floor = float(self.fractions[self.ordered_from])

    def _ordered_from(self):
        """First fraction from which every heavier load crosses every level later.

        At light loads the output stage's own kick can delay the first
        crossings (Q of sg13g2_dfrbp_2 rising at 1 fF crosses 2 % after it does
        at 23.9 fF), so below this fraction the current is no function of time
        and level and the victim is not integrated there.
        """
        for k, fraction in enumerate(self.fractions[:-1]):
            levels = np.linspace(fraction, self.fractions[-1], 400)
            if np.all(np.diff(self.curve(levels), axis=0) > 0):
                return k
        raise DelayError("the table's trajectories cross at every level, so no current can be read from it")

    def quiet(self, load, levels):
        """Times at which the trajectory of a load crosses the given levels."""
        curves = self.curve(np.asarray(levels, dtype=float))
        return np.array([np.interp(load, self.loads, curves[:, i]) for i in range(curves.shape[1])])

    def load_range(self):
        return float(self.loads[0]), float(self.loads[-1])

    def crossings(self, load):
        """Each fraction's crossing at a load, as the table's bilinear interpolation gives it."""
        return np.array([np.interp(load, self.loads, self.times[:, k]) for k in range(len(self.fractions))])

    def equivalent(self, t, u):
        """Load whose trajectory passes through (t, u), the segment it lies in and its share there.

        None when the point lies outside the table's load range at that level.
        """
        times = self.curve(u)
        inside = np.nonzero((times[:-1] <= t) & (t <= times[1:]))[0]
        if len(inside) == 0:
            return None
        j = int(inside[0])
        share = (t - times[j]) / (times[j + 1] - times[j])
        return self.loads[j] + share * (self.loads[j + 1] - self.loads[j]), j, share

    def current(self, t, u):
        """Current in pF of swing share a ns at (t, u), with the load it was read at.

        Below the lowest ordered fraction its current is taken, because the
        driver is still in saturation there. Above END the current falls in
        proportion to what is left of the swing. None outside the table's load
        range.
        """
        level = min(max(u, self.floor), END)
        found = self.equivalent(t, level)
        if found is None:
            return None, None
        load, j, share = found
        slopes = self.slope(level)
        slope = (1 - share) * slopes[j] + share * slopes[j + 1]
        current = load / slope
        if u > END:
            current *= (1.0 - u) / (1.0 - END)
        return current, load

    def outside(self, t, u):
        """Which side of the load range (t, u) lies on."""
        level = min(max(u, self.floor), END)
        times = self.curve(level)
        return "below" if t < times.min() else "above"


def hold_conductance(table, slew):
    """Conductance that holds an output at the rail an edge of this table ends on, in pF/ns.

    Taken from the heaviest load's last interval, whose driver has long
    finished switching: the current across it over the mean distance to the rail.
    """
    trajectories = Trajectories(table, slew)
    load = trajectories.loads[-1]
    late, last = trajectories.fractions[-2], trajectories.fractions[-1]
    span = trajectories.times[-1, -1] - trajectories.times[-1, -2]
    return float(load * (last - late) / span / (1.0 - (late + last) / 2))


def ramp_motion(neighbour, victim_edge, thresholds):
    """Start, end and swing share a ns of a ramp neighbour, in the victim's sense."""
    span = ramp_span(neighbour.slew, thresholds[neighbour.edge].lower, thresholds[neighbour.edge].upper,
                     thresholds[neighbour.edge].derate)
    start = neighbour.arrival - span / 2
    sense = 1.0 if neighbour.edge == victim_edge else -1.0
    return start, start + span, sense / span


class Victim:
    """The victim net's equation, C_tot du/dt = I(t, u) + sum of c_i du_i/dt."""

    def __init__(self, trajectories, net, neighbours, edge, thresholds):
        self.trajectories = trajectories
        self.net = net
        self.edge = edge
        self.ramps = []
        capacitance = net.total
        for neighbour in neighbours:
            if neighbour.name not in net.couplings:
                raise DelayError(f"the net has no neighbour {neighbour.name}")
            coupling = net.couplings[neighbour.name]
            if neighbour.is_ramp:
                start, end, rate = ramp_motion(neighbour, edge, thresholds)
                self.ramps.append((neighbour, coupling, start, end, rate))
            elif neighbour.activity == "same":
                capacitance -= coupling
            elif neighbour.activity == "opposite":
                capacitance += coupling
        self.capacitance = capacitance
        self.refusal = None

    def push(self, t):
        """Coupled current of the ramp neighbours at t."""
        total = 0.0
        for _, coupling, start, end, rate in self.ramps:
            if start <= t < end:
                total += coupling * rate
        return total

    def moving(self, t):
        return [item[0] for item in self.ramps if item[2] <= t < item[3]]

    def rate(self, t, state):
        u = float(state[0])
        current, _ = self.trajectories.current(t, u)
        if current is None:
            self.refusal = (t, u)
            raise _Outside()
        return [(current + self.push(t)) / self.capacitance]

    def refusal_text(self):
        t, u = self.refusal
        low, high = self.trajectories.load_range()
        side = self.trajectories.outside(t, u)
        limit = f"lighter than the table's lightest load ({low * 1e3:g} fF)" if side == "below" else \
            f"heavier than the table's heaviest load ({high * 1e3:g} fF)"
        moving = self.moving(t)
        if moving:
            who = "while neighbour " + " and ".join(f"{n.name} ({n.label()})" for n in moving) + " moves"
        else:
            moved = [n for n, _, _, end, _ in self.ramps if end <= t]
            who = ("after neighbour " + " and ".join(f"{n.name} ({n.label()})" for n in moved) + " moved") \
                if moved else "with no neighbour moving"
        return (f"waveform mode refused: at {t:.4f} ns the victim, at {100 * u:.1f} % of its swing, is "
                f"{limit} {who}; the trajectory left the table's load range")

    def opposite_after(self, t):
        """Whether a ramp pushing against the victim is still to come or under way at t."""
        return any(rate < 0 and end > t for _, _, _, end, rate in self.ramps)


class _Outside(Exception):
    pass


def integrate(victim, start, stop, level):
    """Integrate from the given share at start; returns the sampled times and shares.

    The run ends once the victim has passed END with nothing left that can
    push it back, or at stop.
    """
    breaks = sorted({start, stop, *[t for item in victim.ramps for t in item[2:4] if start < t < stop]})
    times = [np.array([start])]
    shares = [np.array([level])]
    state = [level]
    for left, right in zip(breaks, breaks[1:]):
        if state[0] >= END and not victim.opposite_after(left):
            break

        def finished(t, y):
            return y[0] - (END + 0.5 * (1 - END))

        finished.terminal = not victim.opposite_after(left)
        finished.direction = 1
        try:
            solution = solve_ivp(victim.rate, (left, right), state, method="RK45", rtol=RTOL, atol=ATOL,
                                 dense_output=True, events=finished, max_step=0.002)
        except _Outside:
            raise DelayError(victim.refusal_text()) from None
        if solution.status < 0:
            raise DelayError(f"waveform mode: the integration failed at {left:.4f} ns ({solution.message})")
        end = solution.t[-1]
        count = max(2, int(np.ceil((end - left) * 1e3 * SAMPLES_PER_PS)) + 1)
        grid = np.linspace(left, end, count)
        times.append(grid[1:])
        shares.append(solution.sol(grid)[0][1:])
        state = [float(solution.y[0, -1])]
        if solution.status == 1:
            break
    else:
        if state[0] < END or victim.opposite_after(stop):
            raise DelayError(f"waveform mode: the victim is at {100 * state[0]:.1f} % of its swing at "
                             f"{stop:.4f} ns, the end of the table's slowest trajectory")
    return np.concatenate(times), np.concatenate(shares)


def last_crossings(times, shares, fractions):
    """Last upward crossing of each fraction by the sampled waveform; the start counts for START."""
    found = []
    for fraction in fractions:
        above = shares >= fraction
        rises = np.nonzero(~above[:-1] & above[1:])[0]
        if len(rises) == 0:
            if fraction <= shares[0]:
                found.append(float(times[0]))
                continue
            raise DelayError(f"the integrated waveform never reaches {fraction:g} of its swing")
        k = rises[-1]
        share = (fraction - shares[k]) / (shares[k + 1] - shares[k])
        found.append(float(times[k] + share * (times[k + 1] - times[k])))
    return np.array(found)


def miller_factors(victim, times, shares, t_start, t_middle):
    """Effective Miller factor of each neighbour between the start and the 50 % crossing.

    k = 1 - (neighbour's move) / (victim's move), both in the victim's sense
    and counted from the start, so a quiet neighbour gives 1, an equal one 0
    and a mirror 2.
    """
    moved = float(np.interp(t_middle, times, shares) - np.interp(t_start, times, shares))
    factors = {}
    for name in victim.net.couplings:
        factors[name] = 1.0
    for neighbour, _, start, end, rate in victim.ramps:
        span = max(0.0, min(end, t_middle) - max(start, t_start))
        factors[neighbour.name] = 1.0 - rate * span / moved
    return factors


def held_offsets(victim, hold, times):
    """Share of the swing by which ramps push the victim off its quiet waveform before the start.

    C_tot du/dt = -G u + push from the first ramp's start, G being the
    conductance that holds the output, so the offset decays with C_tot / G
    once a ramp has stopped. times must rise.
    """
    times = np.asarray(times, dtype=float)
    first = min([item[2] for item in victim.ramps], default=times[-1])
    marks = sorted({t for item in victim.ramps for t in item[2:4] if t > first}) + [np.inf]
    tau = victim.capacitance / hold
    found = np.zeros(len(times))
    offset, now = 0.0, first
    for index, t in enumerate(times):
        while now < t:
            step = min(t, marks[0])
            target = victim.push(now) / hold
            offset = target + (offset - target) * np.exp(-(step - now) / tau)
            now = step
            if step == marks[0]:
                marks.pop(0)
        found[index] = offset
    return found


def strength(trajectories, net, neighbours, thresholds, edge):
    """Coupled current of the ramp neighbours against the victim's own, as a number.

    Each ramp counts its share of the net's quiet total times the victim's
    quiet slew over the ramp's slew.
    """
    crossings = trajectories.crossings(net.total)
    fractions = list(trajectories.fractions)
    own = (crossings[fractions.index(thresholds[edge].upper)] - crossings[fractions.index(thresholds[edge].lower)]) \
        * thresholds[edge].derate
    return sum(net.couplings[n.name] / net.total * own / n.slew for n in neighbours if n.is_ramp)


def waveform(table, slew, net, neighbours, thresholds, hold, limit=None):
    """Delay into a coupled net whose neighbours move as ramps, from the table's current.

    thresholds maps each edge to its Thresholds, since a neighbour's ramp
    takes the slew thresholds of its own edge, and hold is the conductance
    that holds the victim at its starting rail (hold_conductance of the
    other edge's table). A quiet, same or opposite neighbour counts as still,
    equal to the victim or its mirror. Ramps stronger than the limit are
    refused, because the comparison with direct runs missed its bound there.
    """
    limit = STRENGTH_LIMIT if limit is None else limit
    edge = table.output_edge
    trajectories = Trajectories(table, slew)
    low, high = trajectories.load_range()
    if not low <= net.total <= high:
        raise DelayError(f"waveform mode: the net's total {net.total * 1e3:.3f} fF lies outside the table's "
                         f"loads, {low * 1e3:g} to {high * 1e3:g} fF")
    for neighbour in neighbours:
        if neighbour.name not in net.couplings:
            raise DelayError(f"the net has no neighbour {neighbour.name}")
    found = strength(trajectories, net, neighbours, thresholds, edge)
    if found > limit:
        ramps = ", ".join(n.label() for n in neighbours if n.is_ramp)
        raise DelayError(f"waveform mode refused: the ramps ({ramps}) have strength {found:.3f}, above "
                         f"{limit:g}, the largest at which the comparison with direct runs met 5 % or 2 ps")
    victim = Victim(trajectories, net, neighbours, edge, thresholds)
    if victim.capacitance <= 0:
        raise DelayError("waveform mode: equal neighbours leave the victim no capacitance of its own")
    # held phase: the quiet waveform plus the offset the ramps push through the holding conductance
    level = trajectories.fractions[trajectories.ordered_from]
    levels = np.linspace(START, level, 200)
    before = trajectories.quiet(net.total, levels)
    offsets = held_offsets(victim, hold, before)
    t_start = float(before[-1])

    stop = float(trajectories.times[-1, -1]) + max([item[3] for item in victim.ramps], default=0.0)
    times, shares = integrate(victim, t_start, stop, level + offsets[-1])
    times = np.concatenate([before[:-1], times])
    shares = np.concatenate([levels[:-1] + offsets[:-1], shares])
    crossings = last_crossings(times, shares, trajectories.fractions)
    t_middle = crossings[list(trajectories.fractions).index(thresholds[edge].middle)]
    factors = miller_factors(victim, times, shares, float(before[0]), t_middle)
    for neighbour in neighbours:
        if not neighbour.is_ramp:
            factors[neighbour.name] = {"quiet": 1.0, "same": 0.0, "opposite": 2.0}[neighbour.activity]
    result = summarise("waveform", edge, table.fractions, crossings, thresholds[edge], factors, net.total, net)
    result.notes.append(f"strength {found:.3f}, start {t_start:.4f} ns at {100 * (level + offsets[-1]):.2f} % "
                        f"of the swing")
    return result
