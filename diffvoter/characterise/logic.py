"""Boolean functions and timing arcs"""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


class FunctionError(ValueError):
    """A Liberty function that cannot be read"""


def parse(function: str, pins: tuple[str, ...]):
    """A Liberty function as a nested tuple: ("not", x), ("and", x, y), ("xor", ...), ("or", ...),
    a pin name or a constant. Precedence from high to low: ! and ', then & * and space, ^, | +"""
    words = []
    for match in TOKEN.finditer(function):
        name, constant, symbol = match.groups()
        if name and name not in pins:
            raise FunctionError(f"function {function!r} names {name}, which is no input")
        words.append(name or (int(constant) if constant else symbol))
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def primary():
        word = peek()
        if word == "!":
            take()
            return ("not", primary())
        if word == "(":
            take()
            node = either()
            if peek() != ")":
                raise FunctionError(f"function {function!r}: unbalanced parentheses")
            take()
        elif word in (0, 1) or (isinstance(word, str) and word in pins):
            node = take()
        else:
            raise FunctionError(f"function {function!r}: unexpected {word if word is not None else 'end'}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def both():
        node = primary()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")", "'")):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, primary())
        return node

    def exclusive():
        node = both()
        while peek() == "^":
            take()
            node = ("xor", node, both())
        return node

    def either():
        node = exclusive()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, exclusive())
        return node

    if not words:
        raise FunctionError("empty function")
    tree = either()
    if position != len(words):
        raise FunctionError(f"function {function!r}: unexpected {words[position]!r}")
    return tree


def evaluate(tree, state: dict[str, int]) -> int:
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        return int(bool(state[tree]))
    operator, *operands = tree
    values = [evaluate(operand, state) for operand in operands]
    if operator == "not":
        return 1 - values[0]
    if operator == "and":
        return values[0] & values[1]
    if operator == "xor":
        return values[0] ^ values[1]
    return values[0] | values[1]


def evaluator(function: str, pins: tuple[str, ...]):
    tree = parse(function, pins)
    return lambda state: evaluate(tree, state)


def states(pins: tuple[str, ...]):
    """Every input vector, A as the most significant bit"""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def when(state: dict[str, int]) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


@dataclass(frozen=True)
class Arc:
    """Input pin to output pin, with the side states that let it through"""
    related: str
    output: str
    sense: str
    sides: tuple[tuple[tuple[str, int], ...], ...]

    def side_states(self) -> list[dict[str, int]]:
        return [dict(side) for side in self.sides]


def arcs(inputs: tuple[str, ...], outputs: dict[str, str]) -> list[Arc]:
    """Combinational arcs of a cell, from each output's Liberty function"""
    found = []
    for output, function in outputs.items():
        value = evaluator(function, inputs)
        for related in inputs:
            others = tuple(pin for pin in inputs if pin != related)
            sides, senses = [], set()
            for side in states(others):
                low = value({**side, related: 0})
                high = value({**side, related: 1})
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.add("positive_unate" if high else "negative_unate")
            if not sides:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append(Arc(related, output, sense, tuple(sides)))
    return found


def slowest(delays: dict[int, float]) -> int:
    """Index of the side state with the longest delay; the first on a tie"""
    if not delays:
        raise ValueError("no side state was measured")
    return max(delays, key=lambda index: (delays[index], -index))
