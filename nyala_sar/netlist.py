# netlist.py -------------------------------------------------------------
# SPICE netlists read into subcircuits, and their values
# ------------------------------------------------------------------------
"""Reader of the SPICE netlists that the model and the flow's loads take in.

Every subcircuit becomes its ports, its default parameters and its X and M
instances, with continuation lines joined and the text in lower case, and
separately its capacitors, such as the wiring capacitance of an extracted
cell. Values are SPICE numbers such as 0.5u or parameter expressions such
as '0.5u*scale'.
"""

import ast
import operator
import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*")
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?[a-z]*)"
                   r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<symbol>[-+*/()]))")
PARAMETER = re.compile(r"^([a-z_][a-z0-9_]*)=(.+)$")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub,
             ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------

def spice_number(text):
    """Return the value of a SPICE number such as 0.5u, 12f or 2e-6."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    mantissa, exponent, suffix = match.groups()
    return float(mantissa + (exponent or "")) * SUFFIX.get(suffix, 1.0)


def evaluate(text, scope):
    """Return the value of a parameter expression such as '0.5u*scale'."""
    text = text.strip().strip("'{}").lower()
    python = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise NetlistError(f"cannot read expression {text!r}")
        position = match.end()
        if match.group("number"):
            python.append(repr(spice_number(match.group("number"))))
        elif match.group("name"):
            name = match.group("name")
            if name not in scope:
                raise NetlistError(f"unknown parameter {name!r} in {text!r}")
            python.append(repr(scope[name]))
        else:
            python.append(match.group("symbol"))
    try:
        tree = ast.parse(" ".join(python), mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read expression {text!r}") from None
    return _arithmetic(tree.body, text)


def _arithmetic(node, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_arithmetic(node.left, text), _arithmetic(node.right, text))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_arithmetic(node.operand, text))
    raise NetlistError(f"cannot read expression {text!r}")


# ------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------

def _lines(path):
    """Yield (number, text) of the logical lines, continuations joined."""
    pending = None
    with open(path) as netlist:
        for number, raw in enumerate(netlist, 1):
            text = raw.split("$ ")[0].split(";")[0].strip().lower()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if pending is None:
                    raise NetlistError(f"{path}:{number}: continuation with no line before it")
                pending = (pending[0], pending[1] + " " + text[1:])
                continue
            if pending:
                yield pending
            pending = (number, text)
    if pending:
        yield pending


def _split(text):
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"\S+?='[^']*'|\S+?=\{[^}]*\}|\S+", text)


def read_subcircuits(paths):
    """Return {name: (ports, defaults, instances)} from SPICE netlists.

    An instance is (name, nodes, cell, parameters) for every X or M line.
    A subcircuit defined twice must be the same both times.
    """
    return read_netlist(paths)[0]


def read_netlist(paths):
    """Return the subcircuits, as read_subcircuits, and their capacitors.

    The capacitors are {name: [(element, node, node, farads), ...]}, one
    entry for every C line of a subcircuit. A C line must be two nodes and
    a plain value, as an extraction writes it.
    """
    cells = {}
    capacitors = {}
    for path in paths:
        current = None
        for number, text in _lines(path):
            words = _split(text)
            keyword = words[0]
            if keyword == ".subckt":
                if current:
                    raise NetlistError(f"{path}:{number}: .subckt inside {current[0]}")
                if len(words) < 2:
                    raise NetlistError(f"{path}:{number}: .subckt with no name")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                defaults = _parameters(words[2:], path, number)
                current = (words[1], ports, defaults, [], [])
            elif keyword == ".ends":
                if not current:
                    raise NetlistError(f"{path}:{number}: .ends with no .subckt")
                name, ports, defaults, instances, elements = current
                if name in cells and (cells[name] != (ports, defaults, instances)
                                      or capacitors[name] != elements):
                    raise NetlistError(f"{path}:{number}: {name} is defined twice, differently")
                cells[name] = (ports, defaults, instances)
                capacitors[name] = elements
                current = None
            elif current and keyword[0] in "xm":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise NetlistError(f"{path}:{number}: instance {keyword} has no cell")
                parameters = _parameters(words[1:], path, number)
                current[3].append((keyword, nodes[:-1], nodes[-1], parameters))
            elif current and keyword[0] == "c":
                current[4].append(_capacitor(words, path, number))
        if current:
            raise NetlistError(f"{path}: {current[0]} has no .ends")
    return cells, capacitors


def _capacitor(words, path, number):
    if len(words) != 4 or "=" in "".join(words):
        raise NetlistError(f"{path}:{number}: cannot read capacitor {' '.join(words)!r}")
    try:
        value = spice_number(words[3])
    except NetlistError:
        raise NetlistError(f"{path}:{number}: cannot read the value of capacitor {words[0]}") from None
    return (words[0], words[1], words[2], value)


def _parameters(words, path, number):
    parameters = {}
    for word in words:
        if "=" in word:
            match = PARAMETER.match(word)
            if not match:
                raise NetlistError(f"{path}:{number}: cannot read parameter {word!r}")
            parameters[match.group(1)] = match.group(2)
    return parameters
