from dataclasses import dataclass, field

PROBES = 8
BRACKET_SHARE = 0.3
# half-width of the first bracket where the neighbour's value is near zero
BRACKET_FLOOR_NS = 0.01
TOLERANCE_NS = 0.001


class BracketError(Exception):
    """A search that found no pass and fail on either side of its limit."""


@dataclass
class Outcome:
    """Judgement of one probe. margin grows with the value and is zero at the limit;
    None where the outcome is only pass or fail."""

    passed: bool
    margin: float | None = None
    note: str = ""


@dataclass
class Search:
    """Smallest passing value of a probe whose outcome passes above some limit.

    The first two probes lie at the guess plus and minus 30 % (at least
    BRACKET_FLOOR_NS). Where both pass or both fail, the bracket is extended on
    the side of the limit by twice its width, and it may be extended until the
    probe count runs out. Once a fail lies below a pass, regula falsi on the
    margins (Illinois form) narrows it, with bisection where a margin is
    missing. The result is the passing end of the last bracket.
    """

    guess: float
    least: float | None = None
    probes: int = PROBES
    tolerance: float = TOLERANCE_NS
    clipped: float = float("inf")
    slope: float | None = None
    history: list = field(default_factory=list)

    def __post_init__(self):
        half = max(BRACKET_SHARE * abs(self.guess), BRACKET_FLOOR_NS)
        self.low = self.guess - half
        self.high = self.guess + half
        if self.least is not None:
            self.low = max(self.low, self.least)
            self.high = max(self.high, self.low + BRACKET_FLOOR_NS)
        self.span = self.high - self.low
        self.failing = None
        self.passing = None
        self._last = None
        self._queue = [self.high, self.low]

    @property
    def bracketed(self):
        return self.failing is not None and self.passing is not None

    @property
    def done(self):
        if not self.bracketed:
            return False
        return self.passing[0] - self.failing[0] <= self.tolerance or len(self.history) >= self.probes

    def next(self):
        """Value of the next probe, or None when the search has finished."""
        if self.done:
            return None
        if len(self.history) >= self.probes:
            raise BracketError(self._story("no pass and fail bracket the limit"))
        if self._queue:
            return self._queue[-1]
        if not self.bracketed:
            return self._extend()
        return self._narrow()

    def record(self, value, outcome):
        if self._queue and value == self._queue[-1]:
            self._queue.pop()
        self.history.append((value, outcome))
        if outcome.passed:
            if self.failing is not None and value <= self.failing[0]:
                raise BracketError(self._story(f"passes at {value:.6g} below a fail at {self.failing[0]:.6g}"))
            if self.passing is None or value < self.passing[0]:
                # Illinois: the end that stayed twice keeps half its margin
                if self._last == "pass" and self.failing is not None and self.failing[1] is not None:
                    self.failing = (self.failing[0], 0.5 * self.failing[1])
                self.passing = (value, outcome.margin)
                self._last = "pass"
        else:
            if self.passing is not None and value >= self.passing[0]:
                raise BracketError(self._story(f"fails at {value:.6g} above a pass at {self.passing[0]:.6g}"))
            if self.failing is None or value > self.failing[0]:
                if self._last == "fail" and self.passing is not None and self.passing[1] is not None:
                    self.passing = (self.passing[0], 0.5 * self.passing[1])
                self.failing = (value, outcome.margin)
                self._last = "fail"

    def _extend(self):
        """Next probe beyond the bracket, on the side where the limit lies.

        The step reaches 10 % past the root of the secant through the two
        probes nearest the limit, where both margins are known and point that
        way, and of the slope that the neighbouring search ended with; the
        shorter of the two is taken, because far from the limit the margin
        flattens and the secant overshoots. The step is never shorter than the
        first bracket nor longer than twice the last one.
        """
        width = self.high - self.low
        upward = self.passing is None
        if not upward and self.least is not None and self.low <= self.least:
            raise BracketError(self._story(f"passes at the least value {self.least:.6g}"))
        step = 2 * width
        near = sorted(self.history, key=lambda item: item[0], reverse=upward)[:2]
        usable = [o.margin is not None and abs(o.margin) < self.clipped for _, o in near]
        distances = []
        if len(near) == 2 and all(usable) and near[0][1].margin != near[1][1].margin:
            (x0, o0), (x1, o1) = near
            root = x0 - o0.margin * (x1 - x0) / (o1.margin - o0.margin)
            distances.append((root - x0) if upward else (x0 - root))
        if usable and usable[0] and self.slope:
            distances.append(abs(near[0][1].margin) / self.slope)
        distances = [d for d in distances if d > 0]
        if distances:
            step = min(max(1.1 * min(distances), self.span), 2 * width)
        if upward:
            value = self.high + step
            self.low, self.high = self.high, value
            return value
        value = self.low - step
        if self.least is not None:
            value = max(value, self.least)
        self.high, self.low = self.low, value
        return value

    def _narrow(self):
        low, low_margin = self.failing
        high, high_margin = self.passing
        width = high - low
        if low_margin is None or high_margin is None or high_margin <= low_margin:
            return 0.5 * (low + high)
        value = high - high_margin * width / (high_margin - low_margin)
        # stay clear of the ends so the bracket always shrinks
        edge = 0.05 * width
        return min(max(value, low + edge), high - edge)

    def final_slope(self):
        """Margin gained per unit of value across the last bracket, where both ends have one."""
        if not self.bracketed or self.failing[1] is None or self.passing[1] is None:
            return None
        width = self.passing[0] - self.failing[0]
        gained = self.passing[1] - self.failing[1]
        return gained / width if width > 0 and gained > 0 else None

    def result(self):
        if not self.bracketed:
            raise BracketError(self._story("no pass and fail bracket the limit"))
        return self.passing[0]

    def _story(self, what):
        probes = ", ".join(f"{v:.6g} {'pass' if o.passed else 'fail'}" for v, o in self.history)
        return f"{what} (guess {self.guess:.6g} ns; probes {probes or 'none'})"
