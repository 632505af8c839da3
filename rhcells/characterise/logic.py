"""Liberty boolean functions: parse, evaluate and turn into Verilog."""

import re

from . import CharacteriseError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for name, constant, symbol in _TOKEN.findall(text.strip()):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol in "!&|^()*+":
            tokens.append((symbol, symbol))
        elif symbol.strip():
            raise CharacteriseError(f"function '{text}': cannot read '{symbol}'")
    return tokens


class Function:
    """A parsed Liberty function, as a tree of tuples."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._at = 0
        if not self._tokens:
            raise CharacteriseError("empty function")
        self.tree = self._or()
        if self._at != len(self._tokens):
            raise CharacteriseError(f"function '{text}': unexpected '{self._tokens[self._at][1]}'")

    def _peek(self):
        return self._tokens[self._at][0] if self._at < len(self._tokens) else None

    def _take(self):
        token = self._tokens[self._at]
        self._at += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("|", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() in ("&", "*"):
            self._take()
            node = ("&", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("!", self._not())
        return self._atom()

    def _atom(self):
        kind = self._peek()
        if kind is None:
            raise CharacteriseError(f"function '{self.text}': ends early")
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if kind == "(":
            node = self._or()
            if self._peek() != ")":
                raise CharacteriseError(f"function '{self.text}': missing ')'")
            self._take()
            return node
        raise CharacteriseError(f"function '{self.text}': unexpected '{value}'")

    @property
    def inputs(self):
        found = []

        def walk(node):
            if node[0] == "name":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return found

    def value(self, state):
        def walk(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in state:
                    raise CharacteriseError(f"function '{self.text}': no value for {node[1]}")
                return int(bool(state[node[1]]))
            if kind == "const":
                return node[1]
            if kind == "!":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[kind]
        return walk(self.tree)

    def verilog(self):
        def walk(node):
            kind = node[0]
            if kind == "name":
                return node[1]
            if kind == "const":
                return f"1'b{node[1]}"
            if kind == "!":
                return f"~{walk(node[1])}"
            return f"({walk(node[1])} {kind} {walk(node[2])})"
        text = walk(self.tree)
        return text[1:-1] if text.startswith("(") and text.endswith(")") else text


def states(pins):
    """Every assignment of the pins, counting up with the first pin as the low bit."""
    for number in range(2 ** len(pins)):
        yield {pin: (number >> index) & 1 for index, pin in enumerate(pins)}


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())
