import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(Exception):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        elif symbol in "!&*|+^()":
            tokens.append(("symbol", symbol))
        elif not symbol.isspace():
            raise LogicError(f"{text!r}: unexpected {symbol!r}")
        position = match.end()
    if not tokens:
        raise LogicError("empty expression")
    return tokens


class _Parser:
    """Recursive descent over Liberty's operators: ! before & or *, before ^, before | or +."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.position != len(self.tokens):
            raise LogicError(f"{self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("symbol", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() in (("symbol", "&"), ("symbol", "*")):
            self.take()
            tree = ("and", tree, self.unary())
        return tree

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("symbol", "!"):
            return ("not", self.unary())
        if (kind, value) == ("symbol", "("):
            tree = self.either()
            if self.take() != ("symbol", ")"):
                raise LogicError(f"{self.text!r}: unbalanced parentheses")
            return tree
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value)
        raise LogicError(f"{self.text!r}: expected a pin, a constant or '('")


def parse(text):
    return _Parser(text).parse()


def names(text):
    """Pins an expression reads, in order of first use."""
    found = []

    def walk(tree):
        if tree[0] == "pin":
            if tree[1] not in found:
                found.append(tree[1])
        elif tree[0] != "constant":
            for branch in tree[1:]:
                walk(branch)

    walk(parse(text))
    return found


def _value(tree, levels):
    kind = tree[0]
    if kind == "constant":
        return tree[1]
    if kind == "pin":
        if tree[1] not in levels:
            raise LogicError(f"no level for {tree[1]}")
        level = levels[tree[1]]
        if not isinstance(level, int) or level not in (0, 1):
            raise LogicError(f"{tree[1]} is at {level!r}, not 0 or 1")
        return level
    if kind == "not":
        return 1 - _value(tree[1], levels)
    left, right = _value(tree[1], levels), _value(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def evaluate(text, levels):
    """Value (0 or 1) of a Liberty expression with every pin it reads at the given level."""
    return _value(parse(text), levels)


def setting(text, levels, value, free=None):
    """Levels that give the expression the wanted value, changing as few pins as possible.

    levels holds the pins' wanted levels; only pins named in free (default:
    every pin the expression reads) may change. Among settings that change
    equally many pins the one changing the earliest pins in the expression
    wins. No setting at all raises.
    """
    pins = names(text)
    movable = [pin for pin in pins if free is None or pin in free]
    for count in range(len(movable) + 1):
        for chosen in itertools.combinations(movable, count):
            trial = dict(levels)
            for pin in chosen:
                trial[pin] = 1 - trial[pin]
            if evaluate(text, trial) == value:
                return trial
    raise LogicError(f"{text!r} cannot be {value} by moving {', '.join(movable) or 'no pin'}")
