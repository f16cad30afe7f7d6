import re
from importlib import resources
from string import Template

# a tenth of sign-off's reltol: at 1e-4 the 2 % and 98 % crossings of slow
# edges moved by up to 0.3 ps between step limits of 20, 10 and 5 ps, at 1e-5
# by 0.06 ps at most, for about half as much time again a run
SPICE_OPTIONS = "reltol=1e-5 chgtol=1e-16"

# ngspice 45 mangles alter of a long PWL vector (a 96-point ramp played back
# as zero, and a 60-point stage recording lost its edge), so longer sources
# stay in the fixed text and reload the deck
ALTER_PWL_VALUES = 64

_PWL = re.compile(r"^(v\S+)\s+(\S+)\s+(\S+)\s+pwl\((.*)\)\s*$", re.I)
_CAP = re.compile(r"^(c\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


class DeckError(Exception):
    pass


def template_text(name):
    return resources.files("ovlet.decks").joinpath(f"{name}.sp").read_text()


def number(value):
    return f"{value:.7e}"


def render(name, values):
    """Fill a deck template. A missing or unused value is an error."""
    template = Template(template_text(name))
    wanted = set(template.get_identifiers())
    given = set(values)
    if wanted - given:
        raise DeckError(f"deck {name} needs {sorted(wanted - given)}")
    if given - wanted:
        raise DeckError(f"deck {name} has no place for {sorted(given - wanted)}")
    text = {}
    for key, value in values.items():
        text[key] = number(value) if isinstance(value, float) else str(value)
    return template.substitute(text)


def alterable(deck):
    """Split a deck into its fixed text and the values that alter can change.

    Sources given as PWL and plain capacitors are alterable. The fixed text keeps
    their names and nodes, so two decks with equal fixed text differ only in
    values that alter can set.
    """
    fixed = []
    values = {}
    for line in deck.splitlines():
        pwl = _PWL.match(line)
        cap = _CAP.match(line)
        if pwl:
            points = [float(x) for x in pwl.group(4).split()]
            if len(points) % 2:
                raise DeckError(f"odd PWL list in {line!r}")
            times = points[0::2]
            if any(b <= a for a, b in zip(times, times[1:])):
                raise DeckError(f"PWL times do not increase in {line!r}")
            if len(points) > ALTER_PWL_VALUES:
                fixed.append(line)
                continue
            fixed.append(f"{pwl.group(1)} {pwl.group(2)} {pwl.group(3)} pwl[{len(points)}]")
            values[pwl.group(1).lower()] = ("pwl", points)
        elif cap and not line.startswith("*"):
            fixed.append(f"{cap.group(1)} {cap.group(2)} {cap.group(3)}")
            values[cap.group(1).lower()] = ("value", float(cap.group(4)))
        else:
            fixed.append(line)
    return "\n".join(fixed), values


def alter_commands(values):
    commands = []
    for name, (kind, data) in sorted(values.items()):
        if kind == "pwl":
            vector = " ".join(number(x) for x in data)
            commands.append(f"alter @{name}[pwl] = [ {vector} ]")
        else:
            commands.append(f"alter {name} = {number(data)}")
    return commands
