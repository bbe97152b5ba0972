"""A cell's function as written in its generator source, and the arcs that it implies.

Expressions use &, |, ^, ~ or !, parentheses and pin names, as in FUNCTION = {"Y": "A ^ B"}.
"""

import dataclasses
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|^~!()]))")
BINARY = {"|": 1, "^": 2, "&": 3}


class LogicError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Expression:
    operator: str  # "pin", "~", "&", "|", "^"
    operands: tuple = ()
    name: str = ""

    def value(self, state):
        if self.operator == "pin":
            if self.name not in state:
                raise LogicError(f"no value for pin {self.name}")
            return bool(state[self.name])
        values = [operand.value(state) for operand in self.operands]
        if self.operator == "~":
            return not values[0]
        if self.operator == "&":
            return values[0] and values[1]
        if self.operator == "|":
            return values[0] or values[1]
        return values[0] != values[1]

    def pins(self):
        if self.operator == "pin":
            return {self.name}
        return set().union(*(operand.pins() for operand in self.operands))

    def liberty(self):
        """Liberty's notation: ! for not, * for and, + for or, ^ for xor, fully bracketed."""
        if self.operator == "pin":
            return self.name
        if self.operator == "~":
            return f"!{self.operands[0].liberty()}"
        symbol = {"&": "*", "|": "+", "^": "^"}[self.operator]
        return f"({self.operands[0].liberty()}{symbol}{self.operands[1].liberty()})"

    def verilog(self):
        if self.operator == "pin":
            return self.name
        if self.operator == "~":
            return f"~{self.operands[0].verilog()}"
        return f"({self.operands[0].verilog()} {self.operator} {self.operands[1].verilog()})"


def parse(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"can't read {text!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    if not tokens:
        raise LogicError("empty function")
    expression, rest = binary(tokens, 0)
    if rest:
        raise LogicError(f"{text!r}: unexpected {' '.join(rest)!r}")
    return expression


def binary(tokens, least):
    left, tokens = unary(tokens)
    while tokens and tokens[0] in BINARY and BINARY[tokens[0]] >= least:
        operator = tokens[0]
        right, tokens = binary(tokens[1:], BINARY[operator] + 1)
        left = Expression(operator, (left, right))
    return left, tokens


def unary(tokens):
    if not tokens:
        raise LogicError("the function ends early")
    head, rest = tokens[0], tokens[1:]
    if head in ("~", "!"):
        operand, rest = unary(rest)
        return Expression("~", (operand,)), rest
    if head == "(":
        inner, rest = binary(rest, 0)
        if not rest or rest[0] != ")":
            raise LogicError("a bracket is not closed")
        return inner, rest[1:]
    if head in BINARY or head == ")":
        raise LogicError(f"unexpected {head!r}")
    return Expression("pin", name=head), rest


@dataclasses.dataclass(frozen=True)
class Arc:
    """One input pin switching one output with the other inputs held at state."""
    pin: str
    output: str
    state: tuple  # ((pin, value), ...) of the other inputs, in the cell's input order
    positive: bool

    @property
    def when(self):
        return condition(self.state)


def condition(state):
    """Liberty's when: A&!B; the empty state is no condition."""
    return "&".join(name if value else f"!{name}" for name, value in state)


class Function:
    def __init__(self, functions, inputs):
        self.inputs = list(inputs)
        self.outputs = {}
        for output, text in functions.items():
            expression = parse(text)
            unknown = expression.pins() - set(self.inputs)
            if unknown:
                raise LogicError(f"{output} = {text}: {', '.join(sorted(unknown))} is not an input")
            self.outputs[output] = expression

    def states(self, pins=None):
        """Every state of the pins (all inputs by default), as tuples of (pin, value)."""
        pins = self.inputs if pins is None else pins
        for values in itertools.product((0, 1), repeat=len(pins)):
            yield tuple(zip(pins, values))

    def arcs(self):
        """Every sensitised arc, by output, then pin, then side state."""
        found = []
        for output, expression in self.outputs.items():
            for pin in self.inputs:
                others = [name for name in self.inputs if name != pin]
                for state in self.states(others):
                    low = expression.value({**dict(state), pin: 0})
                    high = expression.value({**dict(state), pin: 1})
                    if low != high:
                        found.append(Arc(pin, output, state, positive=high))
        return found

    def senses(self, output, pin):
        """positive_unate, negative_unate or non_unate over every side state."""
        kinds = {arc.positive for arc in self.arcs() if arc.output == output and arc.pin == pin}
        if not kinds:
            return None
        if len(kinds) == 2:
            return "non_unate"
        return "positive_unate" if kinds.pop() else "negative_unate"
