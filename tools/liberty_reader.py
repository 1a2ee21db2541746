# =============================================================================
# liberty_reader.py : Liberty groups and tables for Python readers
# =============================================================================
import re
from pathlib import Path

# Grid points are matched, never interpolated, within this relative distance.
GRID_TOLERANCE = 1e-6

NAME = r"[A-Za-z_][\w.]*"
TOKEN = re.compile(rf"""
    (?P<open>{NAME})\s*\((?P<open_args>[^(){{}};]*)\)\s*\{{
  | (?P<close>\}})
  | (?P<simple>{NAME})\s*:\s*(?P<value>"[^"]*"|[^;{{}}"\n]+?)\s*(?:;|(?=\n))
  | (?P<complex>{NAME})\s*\((?P<complex_args>(?:"[^"]*"|[^()"{{}};])*)\)\s*;
""", re.VERBOSE)
SPACE = re.compile(r"(?:\s+|/\*.*?\*/|//[^\n]*)+", re.DOTALL)
QUOTED = re.compile(r'"([^"]*)"')


class LibertyError(Exception):
    pass


# ---- groups -------------------------------------------------------------------
class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attributes = {}
        self.complex = {}
        self.children = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def groups(self, kind, name=None):
        return [child for child in self.children
                if child.kind == kind and (name is None or child.name == name)]

    def only(self, kind, name=None):
        found = self.groups(kind, name)
        if len(found) != 1:
            label = kind if name is None else f"{kind} ({name})"
            raise LibertyError(f"{self.kind} ({self.name}) at line {self.line}: "
                               f"{len(found)} groups {label}, expected exactly one")
        return found[0]

    def related_pins(self):
        return self.attributes.get("related_pin", "").split()


def split_args(text):
    return [part.strip().strip('"') for part in text.split(",") if part.strip()]


def parse(text, source="<text>"):
    # line continuations dropped, newlines kept for the line numbers
    text = text.replace("\r\n", "\n").replace("\\\n", "\n")
    root = Group("<file>", [], 0)
    stack = [root]
    position = 0

    def skip(at):
        gap = SPACE.match(text, at)
        return gap.end() if gap else at

    position = skip(position)
    line, counted = 1, 0
    while position < len(text):
        token = TOKEN.match(text, position)
        line += text.count("\n", counted, position)
        counted = position
        if token is None:
            snippet = text[position:position + 40].splitlines()[0]
            raise LibertyError(f"{source}:{line}: cannot read '{snippet}'")
        if token["open"]:
            group = Group(token["open"], split_args(token["open_args"]), line)
            stack[-1].children.append(group)
            stack.append(group)
        elif token["close"]:
            if len(stack) == 1:
                raise LibertyError(f"{source}:{line}: '}}' closes no group")
            stack.pop()
        elif token["simple"]:
            stack[-1].attributes[token["simple"]] = token["value"].strip().strip('"')
        else:
            stack[-1].complex[token["complex"]] = token["complex_args"]
        position = skip(token.end())

    if len(stack) != 1:
        raise LibertyError(f"{source}: {stack[-1].kind} ({stack[-1].name}) "
                           f"from line {stack[-1].line} is never closed")
    return root.only("library")


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text(), str(path))


# ---- tables -------------------------------------------------------------------
def numbers(text, what):
    try:
        return [float(value) for value in text.replace('"', " ").replace(",", " ").split()]
    except ValueError as error:
        raise LibertyError(f"{what}: {error}") from None


class Table:
    def __init__(self, group, what):
        self.what = what
        for key in ("index_1", "index_2", "values"):
            if key not in group.complex:
                raise LibertyError(f"{what}: no {key}")
        self.index_1 = numbers(group.complex["index_1"], what)
        self.index_2 = numbers(group.complex["index_2"], what)
        rows = QUOTED.findall(group.complex["values"])
        self.values = [numbers(row, what) for row in rows]
        if len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
            shape = [len(row) for row in self.values]
            raise LibertyError(f"{what}: rows {shape} do not fit a "
                               f"{len(self.index_1)} x {len(self.index_2)} grid")

    @staticmethod
    def position(index, value, what):
        for place, point in enumerate(index):
            if abs(point - value) <= GRID_TOLERANCE * max(abs(point), abs(value)):
                return place
        raise LibertyError(f"{what}: {value} is not on the grid {index}")

    def at(self, transition, load):
        row = self.position(self.index_1, transition, f"{self.what} index_1")
        column = self.position(self.index_2, load, f"{self.what} index_2")
        return self.values[row][column]


# ---- lookups ------------------------------------------------------------------
def cell(library, name):
    return library.only("cell", name)


def timing_table(library, cell_name, pin, related, kind):
    owner = cell(library, cell_name).only("pin", pin)
    arcs = [group for group in owner.groups("timing") if related in group.related_pins()]
    if len(arcs) != 1:
        raise LibertyError(f"{cell_name}/{pin}: {len(arcs)} timing groups related to {related}")
    return Table(arcs[0].only(kind), f"{cell_name}/{pin} {related} {kind}")


def power_tables(library, cell_name, pin, related, kind):
    # Every internal_power table of one edge, an empty list when the pin books none.
    owner = cell(library, cell_name).only("pin", pin)
    groups = [group for group in owner.groups("internal_power") if related in group.related_pins()]
    return [Table(group.only(kind), f"{cell_name}/{pin} {related} {kind}") for group in groups]
