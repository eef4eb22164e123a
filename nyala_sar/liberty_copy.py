# liberty_copy.py --------------------------------------------------------
# Liberty copy without the registers' default internal power
# ------------------------------------------------------------------------
"""Copy of a Liberty view in which the sequential cells' input pins lose
their unconditioned internal_power group wherever conditioned groups
cover every reachable state.

Liberty applies such a default group only in states that no `when`
covers, but OpenSTA weighs it at a duty of 1 on top of the conditioned
groups, so a register's clock energy is counted about twice. A state is
unreachable when the cell's clear or preset holds and an output that
follows the state variable contradicts it (Q high under clear), or
when Q and QN agree. A pin
whose conditions leave a reachable state uncovered keeps its default.

    python3 -m nyala_sar.liberty_copy SOURCE COPY
"""

import itertools
import re
import sys


class LibertyError(ValueError):
    pass


# ------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------

GROUP_HEAD = re.compile(r"(\w+)\s*\(([^()]*)\)\s*\{")
ATTRIBUTE = re.compile(r'^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;', re.M)


class Group:
    """One Liberty group: kind, name, span of its text and its children."""

    def __init__(self, kind, name, start, body, end):
        self.kind = kind
        self.name = name.strip().strip('"')
        self.start = start
        self.body = body
        self.end = end
        self.children = []

    def attributes(self, text):
        """Simple attributes of the group itself, children left out."""
        own = text[self.body:self.end]
        for child in reversed(self.children):
            own = own[:child.start - self.body] + own[child.end - self.body:]
        return dict(ATTRIBUTE.findall(own))

    def find(self, kind):
        return [child for child in self.children if child.kind == kind]


SIGNIFICANT = re.compile(r'/\*|"|\{|\}')


def parse_groups(text):
    """Return the top-level group (the library) with its tree of groups."""
    stack = []
    root = None
    index = 0
    while True:
        match = SIGNIFICANT.search(text, index)
        if not match:
            break
        index = match.start()
        token = match.group()
        if token == "/*":
            end = text.find("*/", index + 2)
            if end < 0:
                raise LibertyError("unterminated comment")
            index = end + 2
            continue
        if token == '"':
            end = text.find('"', index + 1)
            if end < 0:
                raise LibertyError("unterminated string")
            index = end + 1
            continue
        if token == "{":
            line_start = text.rfind("\n", 0, index) + 1
            head = GROUP_HEAD.search(text, line_start, index + 1)
            if not head or head.end() != index + 1:
                raise LibertyError(f"group without a head at character {index}")
            group = Group(head.group(1), head.group(2), head.start(), index + 1, None)
            if stack:
                stack[-1].children.append(group)
            elif root is None:
                root = group
            else:
                raise LibertyError("more than one top-level group")
            stack.append(group)
        else:
            if not stack:
                raise LibertyError(f"unbalanced brace at character {index}")
            stack.pop().end = index + 1
        index += 1
    if stack or root is None:
        raise LibertyError("unbalanced braces or no library group")
    return root


# ------------------------------------------------------------------------
# Boolean functions
# ------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def parse_function(expression):
    """Return (evaluate, names) for a Liberty boolean function.

    Operators are ! and ' (not), * & and juxtaposition (and), + | (or)
    and ^ (xor).
    """
    tokens = []
    for name, symbol in TOKEN.findall(expression):
        if name:
            tokens.append(("name", name))
        elif symbol.strip():
            if symbol not in "!'*&+|^()":
                raise LibertyError(f"unknown operator {symbol!r} in {expression!r}")
            tokens.append(("op", symbol))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{expression!r} ends too early")
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if value == "!":
            take()
            inner = primary()
            node = lambda state: not inner(state)
        elif value == "(":
            take()
            node = either()
            if take()[1] != ")":
                raise LibertyError(f"unbalanced parenthesis in {expression!r}")
        elif kind == "name":
            take()
            if value in ("0", "1"):
                node = lambda state, constant=value == "1": constant
            else:
                node = lambda state, variable=value: state[variable]
        else:
            raise LibertyError(f"cannot read {expression!r}")
        while peek()[1] == "'":
            take()
            node = lambda state, inner=node: not inner(state)
        return node

    def both():
        node = primary()
        while True:
            kind, value = peek()
            if value in ("*", "&"):
                take()
            elif not (kind == "name" or value in ("!", "(")):
                return node
            right = primary()
            node = lambda state, left=node, right=right: left(state) and right(state)

    def exclusive():
        node = both()
        while peek()[1] == "^":
            take()
            right = both()
            node = lambda state, left=node, right=right: left(state) != right(state)
        return node

    def either():
        node = exclusive()
        while peek()[1] in ("+", "|"):
            take()
            right = exclusive()
            node = lambda state, left=node, right=right: left(state) or right(state)
        return node

    evaluate = either()
    if position != len(tokens):
        raise LibertyError(f"trailing text in {expression!r}")
    names = sorted({value for kind, value in tokens if kind == "name" and value not in ("0", "1")})
    return evaluate, names


# ------------------------------------------------------------------------
# Sequential cells
# ------------------------------------------------------------------------

def _storage(text, cell):
    groups = cell.find("ff") + cell.find("latch")
    return groups[0] if groups else None


def _unreachable(text, cell):
    """Return a test of states that the cell's clear or preset forbids."""
    storage = _storage(text, cell)
    attributes = storage.attributes(text)
    variables = [name.strip() for name in storage.name.split(",")]
    followers = {}
    for pin in cell.find("pin"):
        function = pin.attributes(text).get("function", "").strip()
        if function in variables:
            followers[pin.name] = variables.index(function) == 0
    forcing = []
    for key, forced_high in (("clear", False), ("preset", True)):
        if key in attributes:
            forcing.append((parse_function(attributes[key])[0], forced_high))

    def test(state):
        known = [state[pin] == direct for pin, direct in followers.items() if pin in state]
        if len(set(known)) > 1:
            return True
        for holds, forced_high in forcing:
            if not holds(state):
                continue
            for pin, direct in followers.items():
                if pin in state and state[pin] != (forced_high if direct else not forced_high):
                    return True
        return False

    return test


def _covered(conditions, unreachable):
    functions = [parse_function(condition) for condition in conditions]
    names = sorted({name for _, found in functions for name in found})
    for values in itertools.product((False, True), repeat=len(names)):
        state = dict(zip(names, values))
        if not any(function(state) for function, _ in functions):
            try:
                if not unreachable(state):
                    return False
            except KeyError:
                return False
    return True


def default_groups(text, root):
    """Return [(cell, pin, group)] of the default groups to drop."""
    found = []
    for cell in root.find("cell"):
        if _storage(text, cell) is None:
            continue
        unreachable = _unreachable(text, cell)
        for pin in cell.find("pin"):
            if pin.attributes(text).get("direction") != "input":
                continue
            powers = pin.find("internal_power")
            conditions = [power.attributes(text).get("when") for power in powers]
            defaults = [power for power, when in zip(powers, conditions) if when is None]
            conditions = [when for when in conditions if when is not None]
            if defaults and conditions and _covered(conditions, unreachable):
                found.extend((cell.name, pin.name, power) for power in defaults)
    return found


def flip_flops(text):
    """Return the names of the cells that hold an ff group."""
    root = parse_groups(text)
    return sorted(cell.name for cell in root.find("cell") if cell.find("ff"))


def corrected_copy(text):
    """Return (copy text, [(cell, pin)]) with the default groups dropped."""
    root = parse_groups(text)
    dropped = default_groups(text, root)
    if not dropped:
        raise LibertyError("no register holds a default internal_power group that its conditions cover")
    pieces = []
    position = 0
    for _, _, group in sorted(dropped, key=lambda item: item[2].start):
        line_start = text.rfind("\n", 0, group.start) + 1
        pieces.append(text[position:line_start])
        position = group.end
        if text.startswith("\n", position):
            position += 1
    pieces.append(text[position:])
    note = ("/* Copy without the unconditioned internal_power groups of the\n"
            "   sequential cells' input pins whose conditions cover every state. */\n")
    return note + "".join(pieces), [(cell, pin) for cell, pin, _ in dropped]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m nyala_sar.liberty_copy SOURCE COPY", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            copy, dropped = corrected_copy(source.read())
        with open(argv[2], "w") as output:
            output.write(copy)
    except (OSError, LibertyError) as error:
        print(f"liberty_copy: {error}", file=sys.stderr)
        return 1
    cells = sorted({cell for cell, _ in dropped})
    print(f"liberty_copy: {len(dropped)} default groups dropped in {len(cells)} cells")
    for cell in cells:
        pins = ", ".join(pin for name, pin in dropped if name == cell)
        print(f"liberty_copy: {cell}: {pins}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
