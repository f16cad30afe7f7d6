import math
from dataclasses import dataclass, field

# probe limit of one search, set from the most that any search of the six cells
# at tt took (reports/characterization.md) with a margin
PROBES = 20
TOLERANCE_NS = 0.001

# first step away from the guess: a share of the change that the table's
# slope predicts, at least the floor
STEP_SHARE = 0.25
STEP_FLOOR_NS = 0.005
# first step of a table's first point, which starts from a fixed guess
FIRST_STEP_NS = 0.05
# farthest a probe may lie from the guess; a limit beyond it is no limit of a working cell
REACH_NS = 5.0

# interpolate, truncate and project: the truncation is ITP_SHARE of the bracket
# squared over the first bracket, and ITP_SLACK probes more than bisection's
# count are allowed before the step must be a bisection
ITP_SHARE = 0.2
ITP_SLACK = 1


class BracketError(Exception):
    """A search that found no pass and fail on either side of its limit, or ran out of probes."""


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

    The first probe lies at the guess and the second one step away from it,
    towards the limit as the first outcome says. While every probe passes (or
    every one fails) the step doubles. Once a fail lies below a pass, the
    bracket is narrowed by the ITP method (Oliveira and Takahashi, 2020):
    regula falsi on the margins, truncated towards the middle and projected
    into the interval that keeps the count within ITP_SLACK of bisection's.
    A missing or clipped margin makes the step a bisection. The result is
    the passing end of a bracket no wider than the tolerance, and a search
    that reaches its probe limit before that raises.
    """

    guess: float
    step: float = FIRST_STEP_NS
    least: float | None = None
    probes: int = PROBES
    tolerance: float = TOLERANCE_NS
    clipped: float = float("inf")
    history: list = field(default_factory=list)

    def __post_init__(self):
        if not self.step > 0 or not self.tolerance > 0 or self.probes < 2:
            raise BracketError(f"a search needs a positive step and tolerance and two probes "
                               f"(step {self.step}, tolerance {self.tolerance}, probes {self.probes})")
        if self.least is not None:
            self.guess = max(self.guess, self.least)
        self.failing = None
        self.passing = None
        self._reach = self.step
        self._first_width = None
        self._narrowed = 0

    @property
    def bracketed(self):
        return self.failing is not None and self.passing is not None

    @property
    def width(self):
        return self.passing[0] - self.failing[0] if self.bracketed else float("inf")

    @property
    def done(self):
        # the slack absorbs rounding of values that are tolerance apart
        return self.width <= self.tolerance * (1 + 1e-9)

    def next(self):
        """Value of the next probe, or None when the search has finished."""
        if self.done:
            return None
        if len(self.history) >= self.probes:
            what = "no pass and fail bracket the limit" if not self.bracketed else \
                f"the bracket is still {1e3 * self.width:.3g} ps wide"
            raise BracketError(self._story(f"{what} after the limit of {self.probes} probes"))
        if not self.history:
            return self.guess
        if not self.bracketed:
            return self._extend()
        return self._narrow()

    def record(self, value, outcome):
        self.history.append((value, outcome))
        if self.bracketed:
            self._narrowed += 1
        if outcome.passed:
            if self.failing is not None and value <= self.failing[0]:
                raise BracketError(self._story(f"passes at {value:.6g} below a fail at {self.failing[0]:.6g}"))
            if self.passing is None or value < self.passing[0]:
                self.passing = (value, outcome.margin)
        else:
            if self.passing is not None and value >= self.passing[0]:
                raise BracketError(self._story(f"fails at {value:.6g} above a pass at {self.passing[0]:.6g}"))
            if self.failing is None or value > self.failing[0]:
                self.failing = (value, outcome.margin)
        if self.bracketed and self._first_width is None:
            self._first_width = self.width

    def _extend(self):
        """Next probe beyond every probe so far, on the side where the limit lies."""
        upward = self.passing is None
        if upward:
            value = self.failing[0] + self._reach
        else:
            if self.least is not None and self.passing[0] <= self.least:
                raise BracketError(self._story(f"passes at the least value {self.least:.6g}"))
            value = self.passing[0] - self._reach
            if self.least is not None:
                value = max(value, self.least)
        if abs(value - self.guess) > REACH_NS:
            raise BracketError(self._story(f"no pass and fail bracket the limit within {REACH_NS:g} ns "
                                           "of the guess"))
        self._reach *= 2
        return value

    def _narrow(self):
        low, low_margin = self.failing
        high, high_margin = self.passing
        width = high - low
        middle = 0.5 * (low + high)
        informative = all(m is not None and abs(m) < self.clipped for m in (low_margin, high_margin))
        if not informative or high_margin <= low_margin:
            return middle

        # interpolate
        falsi = high - high_margin * width / (high_margin - low_margin)

        # truncate
        sense = 1.0 if middle >= falsi else -1.0
        shift = ITP_SHARE / self._first_width * width ** 2
        trial = falsi + sense * shift if shift <= abs(middle - falsi) else middle

        # project
        most = math.ceil(math.log2(self._first_width / self.tolerance)) + ITP_SLACK
        radius = 0.5 * self.tolerance * 2.0 ** (most - self._narrowed) - 0.5 * width
        if abs(trial - middle) <= radius:
            return trial
        return middle - sense * max(radius, 0.0)

    def result(self):
        if not self.done:
            raise BracketError(self._story("the search has not met its tolerance"))
        return self.passing[0]

    def _story(self, what):
        probes = ", ".join(f"{v:.6g} {'pass' if o.passed else 'fail'}" for v, o in self.history)
        return f"{what} (guess {self.guess:.6g} ns; probes {probes or 'none'})"
