"""Liberty reader with table lookup."""

import bisect
import re


class LibertyError(Exception):
    pass


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
  | (?P<punctuation>[{}():;,])
  | (?P<word>(?:\[[^\]\n]*\]|[^\s{}():;,"\\/\[]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)
STRING_CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "ms": 1e6, "s": 1e9}
LOAD_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}

# A group of one of these kinds holds numbers, never another group
LEAF_KINDS = {
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint", "rise_power", "fall_power", "power",
    "lu_table_template", "power_lut_template", "operating_conditions",
}

# Where the common groups may open, so that a stray } is caught near it
PARENTS = {
    "cell": {"library"},
    "pin": {"cell", "bus", "bundle", "test_cell"},
    "bus": {"cell"},
    "bundle": {"cell"},
    "timing": {"pin", "bus", "bundle"},
    "internal_power": {"pin", "bus", "bundle"},
    "leakage_power": {"cell"},
}


def fail(path, line, message):
    raise LibertyError(f"{path}:{line}: {message}")


def number(text, path, line, what):
    if not NUMBER.fullmatch(text.strip()):
        fail(path, line, f"{what} {text.strip()!r} is not a number")
    return float(text)


# Tokens and groups

def tokens(text, path):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                fail(path, line, "comment is not closed")
            if text[position] == '"':
                fail(path, line, "string is not closed on its line")
            fail(path, line, f"unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind == "string":
            inner = STRING_CONTINUATION.sub("", match.group()[1:-1]).replace('\\"', '"')
            found.append(("string", inner, line))
        elif kind == "punctuation":
            found.append((match.group(), match.group(), line))
        elif kind == "word":
            found.append(("word", match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found, line


class Group:
    def __init__(self, kind, args, line, path, parent):
        self.kind = kind
        self.args = args
        self.line = line
        self.path = path
        self.parent = parent
        self.attributes = {}
        self.attribute_lines = {}
        self.complex = []
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def title(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def get(self, key):
        return self.attributes.get(key)

    def number(self, key):
        if key not in self.attributes:
            return None
        return number(self.attributes[key], self.path, self.attribute_lines[key], key)

    def complex_attribute(self, key):
        """Every complex attribute named key, as (key, values, value lines, line)."""
        return [entry for entry in self.complex if entry[0] == key]

    def subgroups(self, kind):
        return [group for group in self.groups if group.kind == kind]


def expect(found, position, kinds, path, last_line, what):
    if position >= len(found):
        fail(path, last_line, f"file ends where {what} was expected")
    kind, text, line = found[position]
    if kind not in kinds:
        shown = f'"{text}"' if kind == "string" else text
        fail(path, line, f"expected {what}, found {shown}")
    return text, line


def parse_groups(text, path):
    found, last_line = tokens(text, path)
    root = Group("", [], 0, path, None)
    stack = [root]
    closed_library = None
    position = 0
    while position < len(found):
        kind, key, line = found[position]
        if kind == "}":
            if len(stack) == 1:
                fail(path, line, "} closes no group")
            if len(stack) == 2:
                closed_library = line
            stack.pop()
            position += 1
            continue

        key, line = expect(found, position, {"word"}, path, last_line, "an attribute or group name")
        if len(stack) == 1 and root.groups:
            fail(path, line, f"{key} lies outside the library, which the }} on line {closed_library} closed")
        if len(stack) == 1 and key != "library":
            fail(path, line, f"expected a library group, found {key}")
        separator, _ = expect(found, position + 1, {":", "("}, path, last_line, f": or ( after {key}")

        # simple attribute
        if separator == ":":
            value, value_line = expect(found, position + 2, {"word", "string"}, path, last_line, f"a value of {key}")
            position += 3

            # Some kit libraries end a simple attribute at the line end, as other readers allow
            if position < len(found) and found[position][0] == ";":
                position += 1
            elif position < len(found) and found[position][2] == value_line:
                expect(found, position, {";"}, path, last_line, f"; after the value of {key}")
            group = stack[-1]
            if key in group.attributes:
                fail(path, line, f"{key} is given twice in {group.title()}, first on line {group.attribute_lines[key]}")
            group.attributes[key] = value
            group.attribute_lines[key] = line
            continue

        # arguments of a group or complex attribute
        position += 2
        values, value_lines = [], []
        if position < len(found) and found[position][0] == ")":
            position += 1
        else:
            while True:
                value, value_line = expect(found, position, {"word", "string"}, path, last_line, f"a value in ({key} ...)")
                values.append(value)
                value_lines.append(value_line)
                separator, _ = expect(found, position + 1, {",", ")"}, path, last_line, f", or ) in {key} (...)")
                position += 2
                if separator == ")":
                    break
        ending, _ = expect(found, position, {"{", ";"}, path, last_line, f"{{ or ; after {key} (...)")
        position += 1
        if ending == ";":
            stack[-1].complex.append((key, values, value_lines, line))
            continue

        # group
        parent = stack[-1]
        if parent.kind in LEAF_KINDS:
            fail(path, line, f"{key} opens inside {parent.title()} of line {parent.line}, which is not closed")
        for enclosing in stack[1:]:
            if enclosing.kind == key:
                fail(path, line, f"{key} opens inside {enclosing.title()} of line {enclosing.line}, which is not closed")
        if key in PARENTS and parent.kind not in PARENTS[key]:
            fail(path, line, f"{key} opens inside {parent.title()} of line {parent.line}, where it does not belong")
        group = Group(key, values, line, path, parent)
        parent.groups.append(group)
        stack.append(group)

    if len(stack) > 1:
        fail(path, stack[-1].line, f"{stack[-1].title()} is not closed at the end of the file")
    if not root.groups:
        fail(path, last_line, "no library group")
    return root.groups[0]


# Tables

def numbers(text, path, line, what):
    items = text.split(",")
    return [number(item, path, line, what) for item in items]


def index(group, key, label):
    entries = group.complex_attribute(key)
    if not entries:
        return None
    if len(entries) > 1:
        fail(group.path, entries[1][3], f"{label}: {key} is given twice")
    _, values, value_lines, line = entries[0]
    points = [point for value, value_line in zip(values, value_lines)
              for point in numbers(value, group.path, value_line, f"{label}: {key} entry")]
    for before, after in zip(points, points[1:]):
        if not after > before:
            fail(group.path, line, f"{label}: {key} does not increase ({before:g} then {after:g})")
    return points


class Table:
    def __init__(self, group, templates, label):
        self.kind = group.kind
        self.template = group.name
        self.label = label
        self.path = group.path
        self.line = group.line
        template = None
        if self.template and self.template != "scalar":
            template = templates.get(self.template)
            if template is None:
                fail(group.path, group.line, f"{label}: template {self.template} is not defined")
        if group.complex_attribute("index_3") or (template and template.complex_attribute("index_3")):
            fail(group.path, group.line, f"{label}: tables of three indexes are not read")
        self.variables = tuple(template.get(f"variable_{n}") for n in (1, 2) if template and template.get(f"variable_{n}"))
        self.index_1 = index(group, "index_1", label)
        self.index_2 = index(group, "index_2", label)
        if template:
            if self.index_1 is None:
                self.index_1 = index(template, "index_1", f"template {self.template}")
            if self.index_2 is None:
                self.index_2 = index(template, "index_2", f"template {self.template}")
        self.index_1 = self.index_1 or []
        self.index_2 = self.index_2 or []
        if self.index_2 and not self.index_1:
            fail(group.path, group.line, f"{label}: index_2 without index_1")

        # values, one row per index_1 point
        entries = group.complex_attribute("values")
        if len(entries) != 1:
            fail(group.path, group.line, f"{label}: expected one values attribute, found {len(entries)}")
        _, rows, row_lines, values_line = entries[0]
        self.values = [numbers(row, group.path, row_line, f"{label}: value") for row, row_line in zip(rows, row_lines)]
        if self.index_2:
            rows_wanted, columns = len(self.index_1), len(self.index_2)
        else:
            rows_wanted, columns = 1, max(len(self.index_1), 1)
        if len(self.values) != rows_wanted:
            fail(group.path, values_line, f"{label}: {len(self.values)} rows of values, the index asks for {rows_wanted}")
        for position, (row, row_line) in enumerate(zip(self.values, row_lines), 1):
            if len(row) != columns:
                fail(group.path, row_line, f"{label}: values row {position} holds {len(row)} numbers, the index asks for {columns}")

    @property
    def where(self):
        return f"{self.label} ({self.path}:{self.line})"

    def entry(self, i, j=None):
        """Grid entry at 1-based positions into index_1 and index_2."""
        if self.index_2:
            if j is None or not (1 <= i <= len(self.index_1) and 1 <= j <= len(self.index_2)):
                raise LibertyError(f"{self.where}: entry ({i},{j}) lies outside its "
                                   f"{len(self.index_1)}x{len(self.index_2)} grid")
            return self.values[i - 1][j - 1]
        if j is not None or not 1 <= i <= max(len(self.index_1), 1):
            raise LibertyError(f"{self.where}: entry ({i}{'' if j is None else f',{j}'}) lies outside its "
                               f"{len(self.index_1) or 1} points")
        return self.values[0][i - 1]

    def lookup(self, slew, load=None):
        """Bilinear value inside the index range; points outside it raise LibertyError."""
        if not self.index_1:
            raise LibertyError(f"{self.where}: a scalar table has no index to look up")
        if (load is None) != (not self.index_2):
            raise LibertyError(f"{self.where}: {2 if self.index_2 else 1} index values are needed")
        if self.variables and "capacitance" in self.variables[0]:
            raise LibertyError(f"{self.where}: index_1 is {self.variables[0]}, not a transition")
        row, across = self.locate(self.index_1, slew, "slew", "index_1")
        if load is None:
            values = self.values[0]
            return values[row] + across * (values[row + 1] - values[row]) if across else values[row]
        column, down = self.locate(self.index_2, load, "load", "index_2")
        if not (across or down):
            return self.values[row][column]
        near, far = self.values[row], self.values[row + 1] if across else self.values[row]
        right = column + 1 if down else column
        return ((1 - across) * ((1 - down) * near[column] + down * near[right])
                + across * ((1 - down) * far[column] + down * far[right]))

    def locate(self, points, value, what, key):
        """Segment start and fraction along it; the index ends are inside."""
        if not points[0] <= value <= points[-1]:
            raise LibertyError(f"{self.where}: {what} {value!r} lies outside {key}, "
                               f"{points[0]:g} to {points[-1]:g}")
        if len(points) == 1:
            return 0, 0.0
        start = min(bisect.bisect_right(points, value) - 1, len(points) - 2)
        return start, (value - points[start]) / (points[start + 1] - points[start])


# Cells and pins

def tables_of(group, templates, label):
    return {table.kind: Table(table, templates, f"{table.kind} of {label}") for table in group.groups}


class Timing:
    def __init__(self, group, templates, owner):
        self.group = group
        self.related_pin = group.get("related_pin")
        self.related_pins = (self.related_pin or "").split()
        self.timing_sense = group.get("timing_sense")
        self.timing_type = group.get("timing_type")
        self.when = group.get("when")
        label = f"{owner} from {self.related_pin}" + (f" when {self.when}" if self.when else "")
        self.tables = tables_of(group, templates, label)

    @property
    def cell_rise(self):
        return self.tables.get("cell_rise")

    @property
    def cell_fall(self):
        return self.tables.get("cell_fall")

    @property
    def rise_transition(self):
        return self.tables.get("rise_transition")

    @property
    def fall_transition(self):
        return self.tables.get("fall_transition")


class InternalPower:
    def __init__(self, group, templates, owner):
        self.group = group
        self.related_pin = group.get("related_pin")
        self.when = group.get("when")
        label = f"{owner} power from {self.related_pin}" + (f" when {self.when}" if self.when else "")
        self.tables = tables_of(group, templates, label)

    @property
    def rise_power(self):
        return self.tables.get("rise_power")

    @property
    def fall_power(self):
        return self.tables.get("fall_power")


class LeakagePower:
    def __init__(self, group):
        self.group = group
        self.when = group.get("when")
        self.value = group.number("value")
        if self.value is None:
            fail(group.path, group.line, "leakage_power has no value")


class Pin:
    def __init__(self, name, group, templates, cell_name):
        self.name = name
        self.group = group
        self.direction = group.get("direction")
        self.function = group.get("function")
        self.capacitance = group.number("capacitance")
        self.rise_capacitance = group.number("rise_capacitance")
        self.fall_capacitance = group.number("fall_capacitance")
        owner = f"{cell_name}/{name}"
        self.timing = [Timing(timing, templates, owner) for timing in group.subgroups("timing")]
        self.internal_power = [InternalPower(power, templates, owner) for power in group.subgroups("internal_power")]


class Cell:
    def __init__(self, group, templates):
        self.name = group.name
        self.group = group
        self.attributes = group.attributes
        self.area = group.number("area")
        self.leakage_power = [LeakagePower(leakage) for leakage in group.subgroups("leakage_power")]
        self.pins = {}
        for pin_group in group.subgroups("pin"):
            if not pin_group.args:
                fail(group.path, pin_group.line, f"pin of cell {self.name} has no name")
            for name in pin_group.args:
                if name in self.pins:
                    fail(group.path, pin_group.line, f"pin {name} of cell {self.name} is given twice")
                self.pins[name] = Pin(name, pin_group, templates, self.name)

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.group.path}:{self.group.line}: cell {self.name} has no pin {name}")
        return self.pins[name]


class Library:
    def __init__(self, group):
        self.group = group
        self.name = group.name
        self.path = group.path
        self.attributes = group.attributes
        self.templates = {}
        for template in group.groups:
            if template.kind.endswith("_template"):
                if not template.args:
                    fail(group.path, template.line, f"{template.kind} has no name")
                for key in ("index_1", "index_2"):
                    index(template, key, f"template {template.name}")
                self.templates[template.name] = template
        self.cells = {}
        for cell_group in group.subgroups("cell"):
            if cell_group.name in self.cells:
                fail(group.path, cell_group.line, f"cell {cell_group.name} is given twice")
            self.cells[cell_group.name] = Cell(cell_group, self.templates)

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name} in library {self.name}")
        return self.cells[name]

    def time_unit_ns(self):
        """Nanoseconds per time unit of the library."""
        text = self.attributes.get("time_unit")
        line = self.group.attribute_lines.get("time_unit", self.group.line)
        match = re.fullmatch(r"\s*(\S+?)\s*([a-z]+)\s*", (text or "").lower())
        if not match or match.group(2) not in TIME_UNITS:
            fail(self.path, line, f"time_unit {text!r} is not a time such as 1ns")
        return number(match.group(1), self.path, line, "time_unit") * TIME_UNITS[match.group(2)]

    def load_unit_pf(self):
        """Picofarads per capacitive load unit of the library."""
        entries = self.group.complex_attribute("capacitive_load_unit")
        if len(entries) != 1 or len(entries[0][1]) != 2 or entries[0][1][1].lower() not in LOAD_UNITS:
            line = entries[0][3] if entries else self.group.line
            fail(self.path, line, "expected one capacitive_load_unit such as (1,pf)")
        _, (count, unit), _, line = entries[0]
        return number(count, self.path, line, "capacitive_load_unit") * LOAD_UNITS[unit.lower()]


def parse(text, path="<text>"):
    return Library(parse_groups(text, path))


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from error
    return parse(text, str(path))
