"""A small Liberty reader for the datasheets and the Verilog specify blocks.

It reads groups, simple and complex attributes of the project's own
lib/lark_*.lib, and checks every table against its index when the file is
read.  Any fault is a LibertyError that names the file, cell, pin and table.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)
TEMPLATES = ("lu_table_template", "power_lut_template")


class LibertyError(ValueError):
    pass


@dataclass(eq=False)
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple: name -> value
    complex: dict = field(default_factory=dict)    # complex: name -> [args]
    groups: list = field(default_factory=list)
    parent: "Group | None" = field(default=None, repr=False)
    source: str = ""

    def label(self) -> str:
        if self.kind == "timing":
            return " ".join(["timing"] + [self.attrs[k] for k in ("related_pin", "timing_type")
                                          if k in self.attrs])
        return " ".join([self.kind] + self.args)

    def where(self) -> str:
        """The file and the groups down to this one, for messages."""
        parts, g = [], self
        while g.parent is not None:
            parts.append(g.label())
            g = g.parent
        parts.append(g.source or g.label())
        return ", ".join(reversed(parts))

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        what = f"{kind} {name}" if name else kind
        if not found:
            raise LibertyError(f"{self.where()}: no {what}")
        if len(found) > 1:
            raise LibertyError(f"{self.where()}: {len(found)} groups {what}, expected one")
        return found[0]

    def top(self) -> "Group":
        g = self
        while g.parent is not None:
            g = g.parent
        return g


def _tokens(text):
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        tok = m.group(0)
        if not (tok.isspace() or tok.startswith(("/*", "//")) or tok == "\\\n"):
            yield tok, line
        line += tok.count("\n")
        pos = m.end()


def _unquote(t):
    return t[1:-1] if t.startswith('"') else t


def parse(text: str, source: str = "") -> Group:
    """The library group of `text`, its tables checked; `source` names it in messages."""
    toks, i = [], 0

    def expect(t):
        nonlocal i
        if i >= len(toks) or toks[i][0] != t:
            at = toks[i][1] if i < len(toks) else "end"
            raise LibertyError(f"line {at}: expected {t!r}")
        i += 1

    def args():
        nonlocal i
        expect("(")
        out = []
        while i < len(toks) and toks[i][0] != ")":
            if toks[i][0] != ",":
                out.append(_unquote(toks[i][0]))
            i += 1
        if i >= len(toks):
            raise LibertyError("unclosed (")
        i += 1
        return out

    def body(g):
        nonlocal i
        expect("{")
        while i < len(toks) and toks[i][0] != "}":
            name, line = toks[i]
            i += 1
            if i >= len(toks):
                raise LibertyError(f"line {line}: file ends in {name}")
            if toks[i][0] == ":":
                i += 1
                value = []
                while i < len(toks) and toks[i][0] not in (";", "}", "{"):
                    value.append(_unquote(toks[i][0]))
                    i += 1
                if i >= len(toks) or toks[i][0] != ";":
                    raise LibertyError(f"line {line}: attribute {name} has no closing ';'")
                i += 1
                g.attrs[name] = " ".join(value)
            elif toks[i][0] == "(":
                a = args()
                if i < len(toks) and toks[i][0] == "{":
                    sub = Group(name, a, parent=g)
                    body(sub)
                    g.groups.append(sub)
                else:
                    if i < len(toks) and toks[i][0] == ";":
                        i += 1
                    g.complex[name] = a
            else:
                raise LibertyError(f"line {line}: {name} is followed by {toks[i][0]!r}")
        expect("}")

    try:
        toks = list(_tokens(text))
        if not toks:
            raise LibertyError("empty file")
        kind = toks[0][0]
        i = 1
        top = Group(kind, args(), source=source)
        body(top)
        if i != len(toks):
            raise LibertyError(f"line {toks[i][1]}: text after the library group")
    except LibertyError as exc:
        raise LibertyError(f"{source}: {exc}" if source else str(exc)) from None
    _check_tables(top)
    return top


def read(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return parse(path.read_text(), str(path))


def _float(text: str, where: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise LibertyError(f"{where}: {text.strip()!r} is not a number") from None
    if not math.isfinite(v):
        raise LibertyError(f"{where}: {text.strip()!r} is not a finite number")
    return v


def _list(text: str, where: str) -> list:
    return [_float(x, where) for x in text.split(",")]


def number(g: Group, name: str) -> float:
    """A simple attribute as a number: a missing or garbled one is an error."""
    if name not in g.attrs:
        raise LibertyError(f"{g.where()}: no {name}")
    return _float(g.attrs[name], f"{g.where()}, {name}")


def template(tab: Group) -> Group | None:
    if not tab.args or tab.args[0] == "scalar":
        return None
    found = [t for k in TEMPLATES for t in tab.top().find(k, tab.args[0])]
    if not found:
        raise LibertyError(f"{tab.where()}: no template {tab.args[0]}")
    if len(found) > 1:
        raise LibertyError(f"{tab.where()}: {len(found)} templates {tab.args[0]}, expected one")
    return found[0]


def index(tab: Group, n: int) -> list:
    """index_n of a table, its own or its template's, strictly increasing."""
    tmpl = template(tab)
    key = f"index_{n}"
    raw = tab.complex.get(key) or (tmpl.complex.get(key) if tmpl else None)
    where = f"{tab.where()}, {key}"
    if not raw or len(raw) != 1:
        raise LibertyError(f"{where}: missing or not one quoted list")
    points = _list(raw[0], where)
    if any(b <= a for a, b in zip(points, points[1:])):
        raise LibertyError(f"{where}: {raw[0]!r} is not increasing")
    return points


def dimensions(tab: Group) -> int:
    tmpl = template(tab)
    if tmpl is None:
        return sum(1 for n in (1, 2, 3) if f"index_{n}" in tab.complex)
    return sum(1 for n in (1, 2, 3) if f"variable_{n}" in tmpl.attrs)


def values(tab: Group) -> list:
    """A table's values as rows of floats, checked against its index: one
    row of index_1's length for a one-dimensional table, one row per point
    of index_1 of index_2's length for a two-dimensional one."""
    where = f"{tab.where()}, values"
    raw = tab.complex.get("values")
    if raw is None:
        raise LibertyError(f"{tab.where()}: no values")
    rows = [_list(r, where) for r in raw]
    dims = dimensions(tab)
    if dims == 0:
        shape = (1, 1)
    elif dims == 1:
        shape = (1, len(index(tab, 1)))
    elif dims == 2:
        shape = (len(index(tab, 1)), len(index(tab, 2)))
    else:
        raise LibertyError(f"{tab.where()}: a table of {dims} dimensions is not read here")
    if len(rows) != shape[0] or any(len(r) != shape[1] for r in rows):
        got = ", ".join(str(len(r)) for r in rows)
        raise LibertyError(f"{where}: {len(rows)} rows of {got} values where its index "
                           f"asks {shape[0]} rows of {shape[1]}")
    return rows


def _check_tables(g: Group) -> None:
    if "values" in g.complex:
        values(g)
    for sub in g.groups:
        _check_tables(sub)


# The delay table point that the datasheets and the Verilog specify blocks
# quote: an input edge of 0.04 ns (20-80%) into 0.003 pF, both grid points of
# the library's delay template.
POINT = (0.04, 0.003)


def table_at(tab: Group, point) -> float:
    """The two-dimensional table's value at the grid point `point` (index_1, index_2)."""
    if dimensions(tab) != 2:
        raise LibertyError(f"{tab.where()}: not a two-dimensional table")
    try:
        i, j = index(tab, 1).index(point[0]), index(tab, 2).index(point[1])
    except ValueError:
        raise LibertyError(f"{tab.where()}: no grid point {point}") from None
    return values(tab)[i][j]

