import os
import re
import shutil
import subprocess

from conftest import CASES, require

# first bracket either side of the table, its widest reach, and the bisection's end
REACH_NS = 0.020
WIDEST_NS = 0.640
RESOLUTION_NS = 0.00025
AGREEMENT_NS = 0.002


def batch(deck, values, kit, folder):
    """Measurements of a deck from tests/cases filled with values, from plain batch ngspice."""
    require("ngspice")
    text = (CASES / deck).read_text().format(**values)
    shutil.copyfile(kit.path("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / deck).write_text(text)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.root.parent), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}


def limit_near(value, judge, least=None):
    """The second run's own limit near a table value, as (failing, passing, trail, widened).

    A fail and a pass are found REACH_NS either side of value, doubled
    outward while the outcome is wrong, and the bracket is then halved to
    RESOLUTION_NS. judge(x) tells whether x passes. A value at or below
    least can't be probed, and the search asserts when it would go there.
    """
    trail = []

    def probe(x):
        passed = judge(x)
        trail.append(f"{1e3 * x:.3f} {'pass' if passed else 'fail'}")
        return passed

    below = above = REACH_NS
    passing = None
    while probe(value - below):
        passing = value - below
        below *= 2
        assert below <= WIDEST_NS, f"{1e3 * WIDEST_NS:.0f} ps below the table still passes"
        assert least is None or value - below > least, f"{1e3 * passing:.3f} ps still passes"
    failing = value - below
    if passing is None:
        while not probe(value + above):
            failing = value + above
            above *= 2
            assert above <= WIDEST_NS, f"{1e3 * WIDEST_NS:.0f} ps above the table still fails"
        passing = value + above

    while passing - failing > RESOLUTION_NS:
        middle = (passing + failing) / 2
        if probe(middle):
            passing = middle
        else:
            failing = middle

    widened = ""
    if below > REACH_NS:
        widened = f", the failing end was widened to {1e3 * below:.0f} ps below the committed value"
    if above > REACH_NS:
        widened = f", the passing end was widened to {1e3 * above:.0f} ps above the committed value"
    if widened:
        widened += f" because the limit lies more than {1e3 * REACH_NS:.0f} ps from it"
    return failing, passing, trail, widened


def agreement(value, failing, passing, trail, widened):
    """Message of the agreement assertion."""
    return (f"committed {1e3 * value:.2f} ps, second run's limit {1e3 * passing:.2f} ps "
            f"(fails at {1e3 * failing:.2f} ps){widened}; runs in ps: {', '.join(trail)}")
