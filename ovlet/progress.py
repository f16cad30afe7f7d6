import operator
import time
from contextlib import contextmanager

PLURALS = {"point": "points", "search": "searches"}


def _count(value, name):
    try:
        count = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be a whole number, not {value!r}") from None
    if count < 0:
        raise ValueError(f"{name} must not be negative, not {count}")
    return count


class Table:
    """Counts of one table: points done and planned, or searches and their probes."""

    def __init__(self, label, unit, started):
        self.label = label
        self.unit = unit
        self.started = started
        self.done = 0
        self.planned = 0
        self.probes = 0
        self.bar = None

    def line(self, now):
        text = f"{self.label}: {self.done} of {self.planned} {PLURALS[self.unit]}"
        if self.unit == "search":
            text += f", {self.probes} probes"
        return f"{text}, {now - self.started:.0f} s"


class Progress:
    """Shows how far the tables of a run have come.

    With a stream that is a terminal each table gets a tqdm bar. With any
    other stream exactly one line is written when a table ends, and without a
    stream nothing is written. The counts are checked in every case, so a
    call that counts past the plan raises even when nothing is shown.
    """

    def __init__(self, stream=None, bar=False, clock=time.monotonic):
        self.stream = stream
        self.bar = bar and stream is not None
        self.clock = clock
        # points run outside every table are counted here and never shown
        self.current = Table("", "point", 0.0)
        self.search_tables = {}

    @classmethod
    def to(cls, stream, quiet=False):
        """A bar on a terminal, lines elsewhere, nothing when quiet."""
        if quiet:
            return cls()
        return cls(stream, bar=stream.isatty())

    def _open(self, label, unit):
        table = Table(label, unit, self.clock())
        if self.bar:
            from tqdm import tqdm

            table.bar = tqdm(total=0, desc=label, unit=unit, file=self.stream, leave=True, dynamic_ncols=True)
        return table

    def _close(self, table, shown=True):
        if table.bar is not None:
            table.bar.close()
        elif shown and self.stream is not None:
            self.stream.write(table.line(self.clock()) + "\n")
            self.stream.flush()

    @contextmanager
    def table(self, label):
        """Count the points run inside the block as the table label."""
        if self.current.label:
            raise RuntimeError(f"table {label} opened while {self.current.label} is still open")
        outside = self.current
        self.current = self._open(label, "point")
        try:
            yield self.current
        except BaseException:
            self._close(self.current, shown=False)
            raise
        else:
            self._close(self.current)
        finally:
            self.current = outside

    def plan(self, count):
        """Points about to be sent to the runner."""
        count = _count(count, "points planned")
        table = self.current
        table.planned += count
        if table.bar is not None:
            table.bar.total = table.planned
            table.bar.refresh()

    def advance(self, count=1):
        """Points finished, simulated or taken from the cache."""
        count = _count(count, "points done")
        table = self.current
        if table.done + count > table.planned:
            raise ValueError(f"{table.label or 'run'}: {table.done + count} points done of "
                             f"{table.planned} planned")
        table.done += count
        if table.bar is not None:
            table.bar.update(count)

    def searches(self, label, finished, planned, probes):
        """Searches finished of those planned, and the probes run so far, for a table of constraints.

        Call it once a round. The table opens on the first call with a label
        and ends, with its line, on the call where finished reaches planned.
        """
        finished = _count(finished, "searches finished")
        planned = _count(planned, "searches planned")
        probes = _count(probes, "probes")
        if finished > planned:
            raise ValueError(f"{label}: {finished} searches finished of {planned} planned")
        table = self.search_tables.get(label)
        if table is None:
            table = self.search_tables[label] = self._open(label, "search")
        elif finished < table.done or probes < table.probes:
            raise ValueError(f"{label}: the counts went back from {table.done} searches and {table.probes} "
                             f"probes to {finished} and {probes}")
        if table.bar is not None:
            table.bar.total = planned
            table.bar.n = finished
            table.bar.set_postfix_str(f"{probes} probes", refresh=True)
        table.done, table.planned, table.probes = finished, planned, probes
        if finished == planned:
            del self.search_tables[label]
            self._close(table)
