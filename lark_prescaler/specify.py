"""Verilog specify blocks from the Liberty (architecture, section 2: delays
from the Liberty file).  Delays are the tt table values at the datasheet's
grid point; constraints and pulse widths the largest value of their table, so
each lies within its table's range, as signoff's liberty check asks."""
from . import libread as lr
from .libread import POINT, table_at

EDGE = {"rising_edge": "posedge", "falling_edge": "negedge"}
CONSTRAINT = {"setup_rising": ("posedge", "setup"), "hold_rising": ("posedge", "hold"),
              "setup_falling": ("negedge", "setup"), "hold_falling": ("negedge", "hold")}


def point_for(tab: lr.Group, lib: lr.Group) -> tuple:
    """POINT, or where a cell's own grid ends below POINT's load, POINT's
    transition at that grid's last load (lark_pgen's pulse does not reach
    full swing into 3 fF)."""
    tmpl = lib.one("lu_table_template", tab.args[0]) if tab.args else None
    loads = [float(x) for x in (tab.complex.get("index_2") or tmpl.complex["index_2"])[0].split(",")]
    if POINT[1] in loads or loads[-1] > POINT[1]:
        return POINT
    return POINT[0], loads[-1]


def _max(tab: lr.Group) -> float:
    return max(max(r) for r in lr.numbers(tab.complex["values"]))


def _ns(v: float) -> str:
    return f"{v:.4f}"


def specify_lines(lib: lr.Group, cell_name: str) -> list:
    cells = lib.find("cell", cell_name)
    if not cells:
        return []
    cell = cells[0]
    latch = cell.find("latch")
    data_in = latch[0].attrs.get("data_in") if latch else None
    paths, checks, setups = [], [], {}
    for pin in cell.find("pin"):
        out = pin.args[0]
        for t in pin.find("timing"):
            kind, rel = t.attrs.get("timing_type", "combinational"), t.attrs.get("related_pin")
            if kind in ("combinational", "rising_edge", "falling_edge") and t.find("cell_rise") \
                    and t.find("cell_fall"):
                r = table_at(t.one("cell_rise"), lib, point_for(t.one("cell_rise"), lib))
                f = table_at(t.one("cell_fall"), lib, point_for(t.one("cell_fall"), lib))
                if kind == "combinational":
                    line = f"({rel} => {out}) = ({_ns(r)}, {_ns(f)});"
                else:
                    # A latch's enable path carries its data input; a divider's
                    # next state is its own, so the clock stands as the source.
                    src = data_in or rel
                    line = f"({EDGE[kind]} {rel} => ({out} : {src})) = ({_ns(r)}, {_ns(f)});"
                if line not in paths:
                    paths.append(line)
            elif kind in CONSTRAINT:
                edge, what = CONSTRAINT[kind]
                v = max(_max(g) for g in t.groups if g.kind in ("rise_constraint", "fall_constraint"))
                key = (edge, rel, out)
                setups.setdefault(key, {})[what] = max(v, setups.get(key, {}).get(what, v))
            elif kind == "min_pulse_width":
                for g in t.groups:
                    edge = "posedge" if g.kind == "rise_constraint" else "negedge"
                    checks.append(f"$width({edge} {out}, {_ns(_max(g))});")
    for (edge, rel, data), v in setups.items():
        checks.append(f"$setuphold({edge} {rel}, {data}, {_ns(v.get('setup', 0.0))}, {_ns(v.get('hold', 0.0))});")
    if not paths and not checks:
        return []
    return ["specify"] + [f"    {l}" for l in paths + checks] + ["endspecify"]
