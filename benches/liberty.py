import re

import numpy

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_power", "fall_power", "rise_constraint", "fall_constraint")


class LibertyError(Exception):
    pass


class Table:
    def __init__(self, kind, template, index_1, index_2, values):
        self.kind = kind
        self.template = template
        self.index_1 = index_1
        self.index_2 = index_2
        self.values = values

    def position(self, axis, value):
        index = self.index_1 if axis == 1 else self.index_2
        for number, entry in enumerate(index):
            if abs(entry - value) <= 1e-9 * max(abs(value), 1.0):
                return number
        listed = ", ".join(f"{entry:g}" for entry in index)
        raise LibertyError(f"{self.kind}: {value:g} is not an entry of index_{axis} ({listed})")

    def at(self, index_1, index_2=None):
        """The table's own value at a grid point; points between entries are refused."""
        if (index_2 is None) != (self.values.ndim == 1):
            raise LibertyError(f"{self.kind} has {self.values.ndim} indices")
        if index_2 is None:
            return float(self.values[self.position(1, index_1)])
        return float(self.values[self.position(1, index_1), self.position(2, index_2)])


class Group:
    def __init__(self, kind, names, line):
        self.kind = kind
        self.names = names
        self.line = line
        self.attributes = {}
        self.complex = []
        self.groups = []
        self.parent = None

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def where(self):
        label = f"{self.kind} ({self.name})" if self.name else self.kind
        return f"{label} at line {self.line}"

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.where()} has no attribute {name}")
        return self.attributes[name]

    def number(self, name):
        text = self.attribute(name)
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{self.where()}: {name} is {text!r}, not a number")

    def complex_values(self, name):
        found = [values for key, values in self.complex if key == name]
        if not found:
            raise LibertyError(f"{self.where()} has no {name}")
        if len(found) > 1:
            raise LibertyError(f"{self.where()} holds {name} {len(found)} times")
        return found[0]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        found = [group for group in self.children(kind) if name is None or group.name == name]
        label = f"{kind} ({name})" if name is not None else kind
        if not found:
            raise LibertyError(f"{self.where()} has no {label}")
        if len(found) > 1:
            raise LibertyError(f"{self.where()} holds {label} {len(found)} times")
        return found[0]

    def cell(self, name):
        return self.child("cell", name)

    def pin(self, name):
        return self.child("pin", name)

    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def template(self, name):
        found = [group for group in self.groups if group.kind.endswith("_template") and group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.where()} holds {len(found)} templates named {name}")
        return found[0]

    def timing(self, related_pin, when=None):
        """The timing group of this pin for one related pin and side state.

        when=None asks for the group without a when attribute.
        """
        found = []
        for group in self.children("timing"):
            related = group.attributes.get("related_pin", "").split()
            if related_pin in related and group.attributes.get("when") == when:
                found.append(group)
        label = f"timing to {related_pin}" + (f" when {when}" if when is not None else "")
        if not found:
            raise LibertyError(f"{self.where()} has no {label}")
        if len(found) > 1:
            raise LibertyError(f"{self.where()} holds {len(found)} groups of {label}")
        return found[0]

    def table(self, kind):
        group = self.child(kind)
        template = group.name
        axes = []
        for axis in ("index_1", "index_2"):
            own = [values for key, values in group.complex if key == axis]
            if own:
                axes.append(group.index(axis))
            elif template and template != "scalar":
                axes.append(self.library().template(template).index(axis, True))
            else:
                axes.append(None)

        rows = [split_numbers(text, group, "values") for text in group.complex_values("values")]
        index_1, index_2 = axes
        if index_1 is None and index_2 is None:
            if template and template != "scalar":
                raise LibertyError(f"{group.where()} has no index_1, nor has its template")
            shape = (1, 1)
        elif index_2 is None:
            shape = (1, len(index_1))
        elif index_1 is None:
            raise LibertyError(f"{group.where()} has index_2 without index_1")
        else:
            shape = (len(index_1), len(index_2))
        # a whole table in one string is split into rows
        if len(rows) == 1 and shape[0] > 1 and len(rows[0]) == shape[0] * shape[1]:
            rows = [rows[0][start:start + shape[1]] for start in range(0, len(rows[0]), shape[1])]
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            counts = ", ".join(str(len(row)) for row in rows)
            raise LibertyError(f"{group.where()}: values hold rows of {counts}, "
                               f"the indices ask for {shape[0]} rows of {shape[1]}")
        values = numpy.array(rows, dtype=float)
        if index_2 is None:
            values = values[0] if index_1 is not None else values[0, 0]
        return Table(kind, template, index_1 or [], index_2 or [], values)

    def index(self, axis, optional=False):
        found = [values for key, values in self.complex if key == axis]
        if not found:
            if optional:
                return None
            raise LibertyError(f"{self.where()} has no {axis}")
        if len(found) > 1 or len(found[0]) != 1:
            raise LibertyError(f"{self.where()}: {axis} must be one quoted list")
        numbers = split_numbers(found[0][0], self, axis)
        if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
            raise LibertyError(f"{self.where()}: {axis} does not increase")
        return numbers


def split_numbers(text, group, what):
    parts = [part.strip() for part in text.split(",")]
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise LibertyError(f"{group.where()}: {what} holds {text!r}, not a list of numbers")
    if not all(numpy.isfinite(numbers)):
        raise LibertyError(f"{group.where()}: {what} holds a value that is not finite")
    return numbers


TOKEN = re.compile(r'''
    (?P<space>[ \t\r\f]+|\\[ \t]*\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<open>/\*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\\[]|\[[^\]\n]*\])+)
''', re.VERBOSE | re.DOTALL)


def tokens(text, source):
    line = 1
    position = 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            snippet = text[position:position + 20].split("\n")[0]
            raise LibertyError(f"{source}:{line}: cannot read {snippet!r}")
        kind = found.lastgroup
        value = found.group()
        if kind == "open":
            raise LibertyError(f"{source}:{line}: comment not closed")
        if kind in ("string", "punct", "word"):
            yield kind, value, line
        line += value.count("\n")
        position = found.end()
    yield "end", "", line


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.stream = tokens(text, source)
        self.current = next(self.stream)

    def fail(self, message):
        raise LibertyError(f"{self.source}:{self.current[2]}: {message}")

    def advance(self):
        token = self.current
        self.current = next(self.stream)
        return token

    def expect(self, value):
        kind, text, _ = self.current
        if kind != "punct" or text != value:
            shown = "the end of the file" if kind == "end" else repr(text)
            self.fail(f"{value!r} expected, found {shown}")
        self.advance()

    def value(self):
        kind, text, _ = self.current
        if kind == "string":
            self.advance()
            return text[1:-1]
        if kind == "word":
            self.advance()
            return text
        self.fail(f"a value expected, found {'the end of the file' if kind == 'end' else repr(text)}")

    def arguments(self):
        self.expect("(")
        values = []
        if self.current[:2] == ("punct", ")"):
            self.advance()
            return values
        while True:
            values.append(self.value())
            if self.current[:2] == ("punct", ","):
                self.advance()
                continue
            self.expect(")")
            return values

    def statement(self, group):
        kind, name, line = self.current
        if kind != "word":
            self.fail(f"a name expected, found {'the end of the file' if kind == 'end' else repr(name)}")
        self.advance()

        if self.current[:2] == ("punct", ":"):
            self.advance()
            parts = [self.value()]
            while self.current[0] in ("word", "string"):
                parts.append(self.value())
            self.expect(";")
            if name in group.attributes:
                raise LibertyError(f"{self.source}:{line}: {name} given twice in {group.where()}")
            group.attributes[name] = " ".join(parts)
            return

        values = self.arguments()
        if self.current[:2] == ("punct", "{"):
            self.advance()
            child = Group(name, values, line)
            child.parent = group
            self.body(child)
            group.groups.append(child)
            return
        self.expect(";")
        group.complex.append((name, values))

    def body(self, group):
        while self.current[:2] != ("punct", "}"):
            if self.current[0] == "end":
                self.fail(f"{group.where()} is not closed")
            self.statement(group)
        self.advance()

    def library(self):
        root = Group("file", [], 1)
        self.statement(root)
        if self.current[0] != "end":
            self.fail(f"{self.current[1]!r} after the end of the library")
        if len(root.groups) != 1 or root.attributes or root.complex or root.groups[0].kind != "library":
            raise LibertyError(f"{self.source}: the file must hold one library group")
        library = root.groups[0]
        library.parent = None
        return library


def parse(text, source="<text>"):
    return Parser(text, source).library()


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read Liberty file {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise LibertyError(f"{path} is not a text file")
    return parse(text, path)


def check_picofarads(library, path):
    unit = [text.strip().lower() for text in library.complex_values("capacitive_load_unit")]
    if unit != ["1", "pf"]:
        raise LibertyError(f"{path} gives capacitance in {' '.join(unit)}, 1 pF is expected")


def load_limits(library, path, cell, receivers):
    """max_capacitance of each output and the capacitance of the input pin that receives it, in fF.

    receivers maps each output of cell to the pin of a receiving copy of the cell.
    """
    check_picofarads(library, path)
    found = library.cell(cell)
    limits = {}
    for output, pin in receivers.items():
        limit = found.pin(output).number("max_capacitance") * 1e3
        receiver = found.pin(pin).number("capacitance") * 1e3
        if not (limit > 0 and receiver > 0):
            raise LibertyError(f"{path}: {cell}'s {output} has max_capacitance {limit:g} fF "
                               f"and {pin} capacitance {receiver:g} fF")
        limits[output] = (limit, receiver)
    return limits
