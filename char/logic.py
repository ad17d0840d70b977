"""Cell logic for characterisation"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


class ExpressionError(ValueError):
    pass


def tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            break
        name, constant, symbol = match.groups()
        found.append(("name", name) if name else ("const", int(constant)) if constant else ("sym", symbol))
        position = match.end()
    return found


class Expression:
    """A Liberty function or a legal expression, with ! ' & * | + ^ and parentheses."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        if not self.items:
            raise ExpressionError(f"empty expression {text!r}")
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.items):
            raise ExpressionError(f"cannot read {text!r} after token {self.position}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def either(self):
        node = self.exclusive()
        while self.peek() in (("sym", "|"), ("sym", "+")):
            self.take()
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == ("sym", "^"):
            self.take()
            node = ("xor", node, self.both())
        return node

    def both(self):
        node = self.unary()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("sym", "&"), ("sym", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("sym", "!"), ("sym", "("))):
                return node
            node = ("and", node, self.unary())

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("sym", "!"):
            node = ("not", self.unary())
        elif kind == "name":
            node = ("pin", value)
        elif kind == "const":
            node = ("const", value)
        elif (kind, value) == ("sym", "("):
            node = self.either()
            if self.take() != ("sym", ")"):
                raise ExpressionError(f"unclosed parenthesis in {self.text!r}")
        else:
            raise ExpressionError(f"unexpected {value!r} in {self.text!r}")
        while self.peek() == ("sym", "'"):
            self.take()
            node = ("not", node)
        return node

    def pins(self, node=None):
        node = node or self.tree
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.pins(child) for child in node[1:]))

    def __call__(self, values, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "pin":
            if node[1] not in values:
                raise ExpressionError(f"{self.text!r} names {node[1]}, which has no value")
            return int(values[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self(values, node[1])
        left, right = self(values, node[1]), self(values, node[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def groups(inputs):
    """Input pins as switching groups: a pin with its _N complement is a pair, any other pin stands alone."""
    found = []
    for pin in inputs:
        if pin.endswith("_N") and pin[:-2] in inputs:
            continue
        found.append((pin, pin + "_N") if pin + "_N" in inputs else (pin,))
    return found


def legal_vectors(inputs, legal=None):
    """Every assignment of the inputs that the legal expression allows, in a fixed order."""
    rule = Expression(legal) if legal else None
    if rule and not rule.pins() <= set(inputs):
        raise ExpressionError(f"legal expression {legal!r} names pins that are not inputs")
    vectors = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, bits))
        if rule is None or rule(vector):
            vectors.append(vector)
    if not vectors:
        raise ExpressionError(f"no input vector is legal under {legal!r}")
    return vectors


def conditions(inputs, functions, legal=None):
    """Arc conditions: for each switching group, side state and edge of its true pin, the outputs that change.

    Returns a list of dicts with group, state (the side vector), edge (1 for a rising true pin) and
    changes, a mapping of output to its final value for every output that switches.
    """
    vectors = legal_vectors(inputs, legal)
    found = []
    for group in groups(inputs):
        sides = []
        for vector in vectors:
            side = {pin: value for pin, value in vector.items() if pin not in group}
            if side not in sides:
                sides.append(side)
        for side in sides:
            low = dict(side, **{pin: int(pin != group[0]) for pin in group})
            high = dict(side, **{pin: int(pin == group[0]) for pin in group})
            if low not in vectors or high not in vectors:
                continue
            for edge, before, after in ((1, low, high), (0, high, low)):
                changes = {out: function(after) for out, function in functions.items()
                           if function(after) != function(before)}
                found.append({"group": group, "side": side, "edge": edge, "before": before,
                              "after": after, "changes": changes})
    return found


def sense(pin, group, output, found):
    """Liberty timing sense of the arc from pin to output over the given conditions."""
    senses = set()
    for condition in found:
        if condition["group"] != group or output not in condition["changes"]:
            continue
        rising = condition["edge"] if pin == group[0] else 1 - condition["edge"]
        senses.add(rising == condition["changes"][output])
    if not senses:
        return None
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"
