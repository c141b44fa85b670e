"""Pins and logic function of a slice, from its source and its extracted netlist."""

import re
import tomllib
from dataclasses import dataclass, field
from itertools import product


class CellError(Exception):
    pass


SUPPLIES = ("VDD", "VSS")


# Expression of the slice source, e.g. Y=~(A&B&C&D);
@dataclass(frozen=True)
class Node:
    kind: str
    name: str = ""
    args: tuple = ()

    def value(self, state):
        if self.kind == "pin":
            return state[self.name]
        if self.kind == "not":
            return 1 - self.args[0].value(state)
        values = [arg.value(state) for arg in self.args]
        return int(all(values)) if self.kind == "and" else int(any(values))

    def liberty(self, top=True):
        if self.kind == "pin":
            return self.name
        if self.kind == "not":
            inner = self.args[0]
            text = inner.liberty(top=False)
            return "!" + (text if inner.kind in ("pin", "not") else f"({text})")
        joint = "&" if self.kind == "and" else "|"
        parts = []
        for arg in self.args:
            text = arg.liberty(top=False)
            if arg.kind == "or" and self.kind == "and":
                text = f"({text})"
            parts.append(text)
        return joint.join(parts)

    def pins(self):
        if self.kind == "pin":
            return [self.name]
        found = []
        for arg in self.args:
            for pin in arg.pins():
                if pin not in found:
                    found.append(pin)
        return found


class Parser:
    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[~&|()=;]|\S", text)
        self.position = 0

    def fail(self, message):
        raise CellError(f"{self.where}: {message} in expression {self.text!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            self.fail(f"expected {expected or 'more'} at token {self.position + 1}")
        self.position += 1
        return token

    def assignment(self):
        output = self.take()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", output):
            self.fail("no output name")
        self.take("=")
        tree = self.disjunction()
        self.take(";")
        if self.peek() is not None:
            self.fail("text after ';'")
        return output, tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek() == "|":
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else Node("or", args=tuple(terms))

    def conjunction(self):
        factors = [self.factor()]
        while self.peek() == "&":
            self.take()
            factors.append(self.factor())
        return factors[0] if len(factors) == 1 else Node("and", args=tuple(factors))

    def factor(self):
        token = self.take()
        if token == "~":
            return Node("not", args=(self.factor(),))
        if token == "(":
            inner = self.disjunction()
            self.take(")")
            return inner
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return Node("pin", name=token)
        self.fail(f"unexpected {token!r}")


def parse_expression(text, where="expression"):
    return Parser(text, where).assignment()


@dataclass(frozen=True)
class Latch:
    """A latch slice: the enable opens it, and the output then follows the function of the data."""
    data: str
    enable: str
    complement: str
    inverting: bool
    stored: str


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    ports: list = field(default_factory=list)
    area: float = 0.0
    latch: Latch = None

    def states(self):
        for values in product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def evaluate(self, output, state):
        return self.outputs[output].value(state)

    def function(self, output):
        if self.latch:
            return "IQN" if self.latch.inverting else "IQ"
        return self.outputs[output].liberty()


def read_source(path):
    try:
        with open(path, "rb") as handle:
            source = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from error
    name = source.get("name")
    # a slice drawn from its schematic states its logic as function
    drawn = "schematic" in source and "expression" not in source
    expression = source.get("function" if drawn else "expression")
    if not isinstance(name, str) or not isinstance(expression, str):
        needs = "drawn from a schematic needs a name and a function" if drawn else "needs a name and an expression"
        raise CellError(f"{path}: a slice source {needs}")
    output, tree = parse_expression(expression, path)
    inputs = tree.pins()
    if output in inputs:
        raise CellError(f"{path}: output {output} is also an input")
    for pin in inputs + [output]:
        if pin.upper() in SUPPLIES:
            raise CellError(f"{path}: pin {pin} is a supply name")
    latch = read_latch(source.get("latch"), path, inputs, output, tree)
    if latch:
        inputs = inputs + [pin for pin in (latch.enable, latch.complement) if pin]
    return Cell(name=name, inputs=inputs, outputs={output: tree}, latch=latch)


def read_latch(table, path, inputs, output, tree):
    """The latch key of a source: its enable, the enable's complement and the stored node of the schematic.
    The function gives the output while the latch is open, and must be the data or its inverse."""
    if table is None:
        return None
    if not isinstance(table, dict) or not isinstance(table.get("enable"), str) or \
            not isinstance(table.get("stored"), str) or not isinstance(table.get("complement", ""), str) or \
            set(table) - {"enable", "complement", "stored"}:
        raise CellError(f"{path}: latch must be a table of the enable, its complement and the stored node")
    if len(inputs) != 1:
        raise CellError(f"{path}: a latch's function must read exactly one data pin, not {len(inputs)}")
    data = inputs[0]
    states = [tree.value({data: value}) for value in (0, 1)]
    if states[0] == states[1]:
        raise CellError(f"{path}: a latch's output must follow its data pin {data}")
    enable, complement = table["enable"], table.get("complement", "")
    names = [data, output, enable] + ([complement] if complement else [])
    for pin in (enable, complement):
        if pin and pin.upper() in SUPPLIES:
            raise CellError(f"{path}: pin {pin} is a supply name")
    if len(set(names)) != len(names):
        raise CellError(f"{path}: latch pins {' '.join(names)} must all differ")
    return Latch(data, enable, complement, inverting=states[1] == 0, stored=table["stored"])


def netlist_ports(path, name):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise CellError(f"{path}: {error}") from error
    lines = re.sub(r"\n\+", " ", text).splitlines()
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    matching = [head for head in heads if len(head) > 1 and head[1] == name]
    if len(matching) != 1:
        raise CellError(f"{path}: {len(matching)} subcircuits named {name}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise CellError(f"{path}: subcircuit {name} has no .ends")
    return matching[0][2:]


def lef_size(path, name):
    """Width and height of a macro in um, from its SIZE."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise CellError(f"{path}: {error}") from error
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\b(.*?)^\s*END\s+{re.escape(name)}\b", text, re.S | re.M)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise CellError(f"{path}: no SIZE of MACRO {name}")
    return float(size.group(1)), float(size.group(2))


def lef_area(path, name):
    width, height = lef_size(path, name)
    return round(width * height, 6)


def load_cell(source, netlist, lef):
    cell = read_source(source)
    cell.ports = netlist_ports(netlist, cell.name)
    wanted = set(cell.inputs) | set(cell.outputs) | set(SUPPLIES)
    if set(cell.ports) != wanted:
        raise CellError(f"{netlist}: ports {' '.join(cell.ports)} are not the pins of {source} "
                        f"({' '.join(sorted(wanted))})")
    cell.area = lef_area(lef, cell.name)
    return cell
