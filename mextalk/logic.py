"""Liberty function expressions and the input states they imply."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])\b|(?P<op>[!'^&*|+()]))")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Node:
    op: str
    args: tuple = ()
    name: str = ""

    def evaluate(self, values: dict[str, int]) -> int:
        if self.op == "pin":
            if self.name not in values:
                raise FunctionError(f"no value for pin {self.name}")
            return 1 if values[self.name] else 0
        if self.op == "const":
            return int(self.name)
        if self.op == "not":
            return 1 - self.args[0].evaluate(values)
        results = [arg.evaluate(values) for arg in self.args]
        if self.op == "and":
            return int(all(results))
        if self.op == "or":
            return int(any(results))
        if self.op == "xor":
            return sum(results) % 2
        raise FunctionError(f"unknown operator {self.op}")

    def pins(self) -> set[str]:
        if self.op == "pin":
            return {self.name}
        found: set[str] = set()
        for arg in self.args:
            found |= arg.pins()
        return found


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = self._scan(text)
        self.position = 0

    @staticmethod
    def _scan(text: str) -> list[tuple[str, str]]:
        tokens = []
        index = 0
        stripped = text.strip()
        while index < len(stripped):
            match = _TOKEN.match(stripped, index)
            if not match or match.end() == index:
                raise FunctionError(f"cannot read function {text!r} at {stripped[index:]!r}")
            kind = match.lastgroup
            tokens.append((kind, match.group(kind)))
            index = match.end()
        return tokens

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def parse(self) -> Node:
        node = self.parse_or()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()[1]!r} in function {self.text!r}")
        return node

    def parse_or(self) -> Node:
        terms = [self.parse_and()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else Node("or", tuple(terms))

    def parse_and(self) -> Node:
        terms = [self.parse_xor()]
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
                terms.append(self.parse_xor())
            elif token is not None and (token[0] in ("name", "const") or token in (("op", "("), ("op", "!"))):
                # juxtaposition is AND in Liberty
                terms.append(self.parse_xor())
            else:
                break
        return terms[0] if len(terms) == 1 else Node("and", tuple(terms))

    def parse_xor(self) -> Node:
        terms = [self.parse_unary()]
        while self.peek() == ("op", "^"):
            self.take()
            terms.append(self.parse_unary())
        return terms[0] if len(terms) == 1 else Node("xor", tuple(terms))

    def parse_unary(self) -> Node:
        if self.peek() == ("op", "!"):
            self.take()
            return Node("not", (self.parse_unary(),))
        node = self.parse_primary()
        while self.peek() == ("op", "'"):
            self.take()
            node = Node("not", (node,))
        return node

    def parse_primary(self) -> Node:
        kind, value = self.take()
        if kind == "name":
            return Node("pin", name=value)
        if kind == "const":
            return Node("const", name=value)
        if value == "(":
            node = self.parse_or()
            if self.take() != ("op", ")"):
                raise FunctionError(f"unbalanced parentheses in function {self.text!r}")
            return node
        raise FunctionError(f"unexpected {value!r} in function {self.text!r}")


def parse_function(text: str) -> Node:
    return _Parser(text.strip().strip('"')).parse()


def _states(pins: list[str]):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def sensitising_states(function: Node, pin: str, inputs: list[str]) -> list[dict]:
    """Side states in which the output follows `pin`, each with its sense."""
    if pin not in inputs:
        raise FunctionError(f"{pin} is not an input of the cell")
    sides = [name for name in inputs if name != pin]
    found = []
    for side in _states(sides):
        low = function.evaluate({**side, pin: 0})
        high = function.evaluate({**side, pin: 1})
        if low != high:
            sense = "positive_unate" if high else "negative_unate"
            found.append({"side": side, "sense": sense})
    return found


def arc_sense(states: list[dict]) -> str:
    senses = {state["sense"] for state in states}
    if not senses:
        raise FunctionError("the arc has no sensitising state")
    return senses.pop() if len(senses) == 1 else "non_unate"


def holding_states(function: Node, inputs: list[str], level: int) -> list[dict]:
    """Input states that hold the output at `level`."""
    return [state for state in _states(inputs) if function.evaluate(state) == level]


def state_label(state: dict) -> str:
    """A state as a Liberty `when` string, in pin order."""
    if not state:
        return ""
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def state_from_label(label: str) -> dict[str, int]:
    """The state that state_label wrote, such as A&!B, back as pin levels."""
    state = {}
    for term in label.split("&") if label else []:
        name = term[1:] if term.startswith("!") else term
        if not name or not name.replace("_", "").isalnum() or name in state:
            raise ValueError(f"{label!r} is not a state label")
        state[name] = 0 if term.startswith("!") else 1
    return state
