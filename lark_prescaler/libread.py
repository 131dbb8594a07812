"""A small Liberty reader: groups, simple and complex attributes.

Enough for the datasheets and the Verilog specify blocks, which read areas,
pin capacitances and timing tables of the project's own lib/lark_*.lib.  A
file it cannot parse is an error with the line, never a partial result.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple: name -> value
    complex: dict = field(default_factory=dict)    # complex: name -> [args]
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind}({', '.join(self.args)}) has {len(found)} {kind}"
                               f"{'(' + name + ')' if name else ''} groups, expected one")
        return found[0]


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


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    i = 0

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
                    sub = Group(name, a)
                    body(sub)
                    g.groups.append(sub)
                else:
                    if i < len(toks) and toks[i][0] == ";":
                        i += 1
                    g.complex[name] = a
            else:
                raise LibertyError(f"line {line}: {name} is followed by {toks[i][0]!r}")
        expect("}")

    if not toks:
        raise LibertyError("empty file")
    kind = toks[0][0]
    i = 1
    top = Group(kind, args())
    body(top)
    if i != len(toks):
        raise LibertyError(f"line {toks[i][1]}: text after the library group")
    return top


def read(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    try:
        return parse(path.read_text())
    except LibertyError as exc:
        raise LibertyError(f"{path}: {exc}") from None


# The delay table point that the datasheets and the Verilog specify blocks
# quote: an input edge of 0.04 ns (20-80%) into 0.003 pF, both grid points of
# the library's delay template.
POINT = (0.04, 0.003)


def table_at(tab: Group, lib: Group, point) -> float:
    """The table's value at the grid point `point` (index_1, index_2)."""
    tmpl = lib.one("lu_table_template", tab.args[0]) if tab.args else None
    idx = {k: [float(x) for x in (tab.complex.get(k) or tmpl.complex[k])[0].split(",")]
           for k in ("index_1", "index_2")}
    try:
        i, j = idx["index_1"].index(point[0]), idx["index_2"].index(point[1])
    except ValueError:
        raise LibertyError(f"{tab.kind} has no grid point {point}") from None
    return numbers(tab.complex["values"])[i][j]


def numbers(values: list) -> list:
    """A table's values(...) as rows of floats."""
    return [[float(x) for x in row.replace(" ", "").split(",") if x] for row in values]
