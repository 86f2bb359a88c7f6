"""Boolean functions in Liberty syntax"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(ValueError):
    pass


def _tokens(text):
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if name or constant or symbol.strip():
            tokens.append(name or constant or symbol)
    return tokens


def parse(text):
    """A function as nested tuples; ! binds tightest, then ^, then &, then |."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise LogicError(f"{text!r}: expected {expected or 'more'} at token {position}")
        position += 1
        return token

    def atom():
        token = take()
        if token == "!":
            return ("not", atom())
        if token == "(":
            inner = either()
            take(")")
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise LogicError(f"{text!r}: unexpected {token!r}")

    def xor():
        node = atom()
        while peek() == "^":
            take()
            node = ("xor", node, atom())
        return node

    def both():
        node = xor()
        while peek() in ("&", "*"):
            take()
            node = ("and", node, xor())
        return node

    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, both())
        return node

    tree = either()
    if peek() is not None:
        raise LogicError(f"{text!r}: unexpected {peek()!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise LogicError(f"pin {tree[1]} has no value")
        return int(bool(values[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(child) for child in tree[1:]))


def vectors(inputs):
    """Every assignment of the inputs, in counting order."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def when(state):
    """A Liberty condition for a side state."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items()) or "1"


def verilog(text):
    """The same function as a Verilog expression."""
    def emit(tree):
        kind = tree[0]
        if kind == "pin":
            return tree[1]
        if kind == "const":
            return f"1'b{tree[1]}"
        if kind == "not":
            return f"~{emit(tree[1])}"
        operator = {"and": "&", "or": "|", "xor": "^"}[kind]
        return f"({emit(tree[1])} {operator} {emit(tree[2])})"
    return emit(parse(text))
