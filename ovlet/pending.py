import re
from dataclasses import dataclass
from pathlib import Path

# accuracy gates can never be pending: the kit median, delay and slew against
# ngspice, unseen points, the coupled-net comparisons and the timed paths
ACCURACY_KEYS = (
    (re.compile(r"^[^:]+:reference(:|$)"), "the kit median (sign-off reference)"),
    (re.compile(r"^[^:]+:arcs:.*/(delay|slew|transition)(/|$)"), "a delay or slew against ngspice"),
    (re.compile(r"unseen"), "the unseen-point gate"),
    (re.compile(r"median"), "the kit median"),
    (re.compile(r"^delay:(direct|opensta|playback|realistic|comparison)"), "a coupled-net comparison"),
    (re.compile(r"^paths:timed"), "the timed-path gate"),
)

_KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*!&/>=+-]+)+$")


class PendingError(Exception):
    pass


@dataclass
class Row:
    line: int
    key: str
    reason: str


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row has no reason: {text!r}")
        if not _KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: unreadable key {parts[0]!r}")
        rows.append(Row(number, parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows):
    found = []
    for row in rows:
        for pattern, what in ACCURACY_KEYS:
            if pattern.search(row.key):
                found.append((row, what))
                break
    return found


def check(path):
    """Problems with the pending list; an empty list means it may stand."""
    rows = read(path)
    problems = [f"line {row.line}: {row.key} names {what}, which can never be pending"
                for row, what in accuracy_rows(rows)]
    keys = [row.key for row in rows]
    for key in sorted({k for k in keys if keys.count(k) > 1}):
        problems.append(f"{key} stands twice")
    return rows, problems
