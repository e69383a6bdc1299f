import math
import re

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))')
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
PUNCTUATION = set("(){}:;,")
CAPACITANCE_UNITS = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, arguments, line):
        self.kind = kind
        self.arguments = arguments
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    def label(self):
        return f"{self.kind} ({', '.join(self.arguments)})"


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: '{text}' is not a finite number")
    return value


def numbers(text, where):
    return [number(item.strip(), where) for item in text.split(",")]


def unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == '"' and text[-1] == '"' else text


class Reader:
    def __init__(self, path, text):
        self.path = path
        self.tokens = []
        # comments and line continuations go first, keeping the line count
        text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
        text = re.sub(r"\\[ \t]*\n", " \n", text)
        if "/*" in text:
            raise LibertyError(f"{path}: unterminated comment")
        position, line = 0, 1
        while True:
            match = TOKEN.match(text, position)
            if not match or match.lastindex is None:
                if text[position:].strip():
                    raise LibertyError(f"{path}:{line}: cannot read '{text[position:position + 20].strip()}'")
                break
            line += text.count("\n", position, match.end())
            self.tokens.append((match.group(match.lastindex), line))
            position = match.end()
        self.next = 0

    def peek(self):
        return self.tokens[self.next][0] if self.next < len(self.tokens) else None

    def take(self, expected=None):
        if self.next >= len(self.tokens):
            raise LibertyError(f"{self.path}: the file ends early")
        token, line = self.tokens[self.next]
        if expected is not None and token != expected:
            raise LibertyError(f"{self.path}:{line}: expected '{expected}', found '{token}'")
        self.next += 1
        return token, line

    def word(self):
        token, line = self.take()
        if token in PUNCTUATION:
            raise LibertyError(f"{self.path}:{line}: expected a name, found '{token}'")
        return token, line

    def statement(self, parent):
        name, line = self.word()
        token, _ = self.take()
        if token == ":":
            value, _ = self.word()
            self.take(";")
            if name in parent.simple:
                raise LibertyError(f"{self.path}:{line}: {name} appears twice in {parent.label()}")
            parent.simple[name] = unquote(value)
            return
        if token != "(":
            raise LibertyError(f"{self.path}:{line}: expected ':' or '(' after {name}")
        arguments = []
        while self.peek() != ")":
            value, _ = self.word()
            arguments.append(unquote(value))
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        if self.peek() == "{":
            self.take("{")
            group = Group(name, arguments, line)
            while self.peek() != "}":
                if self.peek() is None:
                    raise LibertyError(f"{self.path}: {group.label()} from line {line} is not closed")
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
            return
        if self.peek() == ";":
            self.take(";")
        parent.complex.setdefault(name, []).append(arguments)

    def library(self):
        root = Group("", [], 0)
        self.statement(root)
        if self.peek() is not None:
            raise LibertyError(f"{self.path}:{self.tokens[self.next][1]}: text after the library group")
        if len(root.groups) != 1 or root.groups[0].kind != "library":
            raise LibertyError(f"{self.path}: the file holds no library group")
        return root.groups[0]


def only(group, kind, name, path):
    found = [g for g in group.groups if g.kind == kind and g.arguments == [name]]
    if not found:
        raise LibertyError(f"{path}: {group.label()} has no {kind} ({name})")
    if len(found) > 1:
        raise LibertyError(f"{path}: {group.label()} has {kind} ({name}) {len(found)} times")
    return found[0]


class Table:
    def __init__(self, index_1, index_2, values, where):
        self.index_1 = index_1
        self.index_2 = index_2
        self.values = values
        self.where = where

    def at(self, value_1, value_2):
        def position(index, value, name):
            for k, item in enumerate(index):
                if math.isclose(item, value, rel_tol=1e-9):
                    return k
            raise LibertyError(f"{self.where}: {value} is not in {name} {index}")
        return self.values[position(self.index_1, value_1, "index_1")][position(self.index_2, value_2, "index_2")]

    def interpolated(self, value_1, value_2):
        # bilinear between the neighbouring indices; no extrapolation
        def bracket(index, value, name):
            for k in range(len(index) - 1):
                low, high = index[k], index[k + 1]
                if low <= value <= high or math.isclose(value, low, rel_tol=1e-9) or math.isclose(value, high, rel_tol=1e-9):
                    return k, min(max((value - low) / (high - low), 0.0), 1.0)
            if len(index) == 1 and math.isclose(index[0], value, rel_tol=1e-9):
                return 0, 0.0
            raise LibertyError(f"{self.where}: {value} lies outside {name} {index}")
        i, u = bracket(self.index_1, value_1, "index_1")
        j, v = bracket(self.index_2, value_2, "index_2")
        i_next = min(i + 1, len(self.index_1) - 1)
        j_next = min(j + 1, len(self.index_2) - 1)
        return ((1 - u) * (1 - v) * self.values[i][j] + u * (1 - v) * self.values[i_next][j] +
                (1 - u) * v * self.values[i][j_next] + u * v * self.values[i_next][j_next])


class Library:
    def __init__(self, path):
        self.path = path
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise LibertyError(f"{path}: cannot read: {error.strerror}")
        self.root = Reader(path, text).library()
        self.time_unit = self.read_time_unit()
        self.capacitance_unit = self.read_capacitance_unit()

    def read_time_unit(self):
        text = self.root.simple.get("time_unit")
        match = re.fullmatch(r"(1|10|100)([a-z]+)", text or "")
        if not match or match.group(2) not in TIME_UNITS:
            raise LibertyError(f"{self.path}: no readable time_unit (found {text!r})")
        return int(match.group(1)) * TIME_UNITS[match.group(2)]

    def read_capacitance_unit(self):
        entries = self.root.complex.get("capacitive_load_unit", [])
        if len(entries) != 1 or len(entries[0]) != 2 or entries[0][1].lower() not in CAPACITANCE_UNITS:
            raise LibertyError(f"{self.path}: no readable capacitive_load_unit (found {entries})")
        scale = number(entries[0][0], f"{self.path}: capacitive_load_unit")
        return scale * CAPACITANCE_UNITS[entries[0][1].lower()]

    def pin(self, cell, pin):
        return only(only(self.root, "cell", cell, self.path), "pin", pin, self.path)

    def pin_number(self, cell, pin, attribute):
        group = self.pin(cell, pin)
        where = f"{self.path}:{group.line}: cell {cell} pin {pin}"
        if attribute not in group.simple:
            raise LibertyError(f"{where} has no {attribute}")
        return number(group.simple[attribute], f"{where} {attribute}")

    def table(self, cell, pin, related_pin, name, timing_type=None):
        group = self.pin(cell, pin)
        timings = [g for g in group.groups if g.kind == "timing" and g.simple.get("related_pin") == related_pin
                   and (timing_type is None or g.simple.get("timing_type") == timing_type)]
        where = f"{self.path}:{group.line}: cell {cell} pin {pin}"
        related = f"{timing_type} timing groups" if timing_type else "timing groups"
        if len(timings) != 1:
            raise LibertyError(f"{where} has {len(timings)} {related} related to {related_pin}, not one")
        tables = [g for g in timings[0].groups if g.kind == name]
        if len(tables) != 1:
            raise LibertyError(f"{where} has {len(tables)} {name} tables related to {related_pin}, not one")
        table = tables[0]
        where = f"{self.path}:{table.line}: {cell} {pin} {name} from {related_pin}"
        if len(table.arguments) != 1:
            raise LibertyError(f"{where}: the table names no template")
        templates = [g for g in self.root.groups
                     if g.kind in ("lu_table_template", "power_lut_template") and g.arguments == table.arguments]
        if len(templates) != 1:
            raise LibertyError(f"{where}: {len(templates)} templates named {table.arguments[0]}, not one")
        indices = []
        for index in ("index_1", "index_2"):
            entries = table.complex.get(index) or templates[0].complex.get(index)
            if not entries or len(entries) != 1 or len(entries[0]) != 1:
                raise LibertyError(f"{where}: no single {index}")
            indices.append(numbers(entries[0][0], f"{where} {index}"))
        rows = table.complex.get("values")
        if not rows or len(rows) != 1:
            raise LibertyError(f"{where}: no single values attribute")
        values = [numbers(row, f"{where} values") for row in rows[0]]
        if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
            raise LibertyError(f"{where}: the values are not {len(indices[0])} by {len(indices[1])}")
        return Table(indices[0], indices[1], values, where)
