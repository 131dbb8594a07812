"""Verilog specify blocks from the Liberty (the design reference, section 6).

Delays are the tt table values at the datasheet's grid point, the greater
where an arc has several timing groups.  Setup, hold and pulse-width checks
take the largest value of all their tables, so each lies within its tables'
range, as signoff's liberty check asks, and no table asks more than the check.
"""
from . import libread as lr
from .libread import POINT, table_at

EDGE = {"rising_edge": "posedge", "falling_edge": "negedge"}
CONSTRAINT = {"setup_rising": ("posedge", "setup"), "hold_rising": ("posedge", "hold"),
              "setup_falling": ("negedge", "setup"), "hold_falling": ("negedge", "hold")}


def point_for(tab: lr.Group) -> tuple:
    """POINT, or where a cell's own grid ends below POINT's load, POINT's
    transition at that grid's last load (lark_pgen's pulse does not reach
    full swing into 3 fF)."""
    last = lr.index(tab, 2)[-1]
    return POINT if last >= POINT[1] else (POINT[0], last)


def _max(tab: lr.Group) -> float:
    return max(max(r) for r in lr.values(tab))


def _constraints(t: lr.Group) -> list:
    tables = [g for g in t.groups if g.kind in ("rise_constraint", "fall_constraint")]
    if not tables:
        raise lr.LibertyError(f"{t.where()}: no rise_constraint or fall_constraint")
    return tables


def _ns(v: float) -> str:
    return f"{v:.4f}"


def specify_lines(lib: lr.Group, cell_name: str) -> list:
    """The cell's specify block; a cell the library lacks is an error, a
    cell without arcs or checks has none."""
    cell = lib.one("cell", cell_name)
    latch = cell.find("latch")
    data_in = latch[0].attrs.get("data_in") if latch else None
    paths, widths, setups = {}, {}, {}
    for pin in cell.find("pin"):
        out = pin.args[0]
        for t in pin.find("timing"):
            kind, rel = t.attrs.get("timing_type", "combinational"), t.attrs.get("related_pin")
            if kind in ("combinational", "rising_edge", "falling_edge"):
                delays = [table_at(t.one(k), point_for(t.one(k))) for k in ("cell_rise", "cell_fall")]
                key = (kind, rel, out)
                paths[key] = [max(a, b) for a, b in zip(delays, paths.get(key, delays))]
            elif kind in CONSTRAINT:
                edge, what = CONSTRAINT[kind]
                tables = _constraints(t)
                v = max(_max(g) for g in tables)
                key = (edge, rel, out)
                setups.setdefault(key, {})[what] = max(v, setups.get(key, {}).get(what, v))
            elif kind == "min_pulse_width":
                for g in _constraints(t):
                    key = ("posedge" if g.kind == "rise_constraint" else "negedge", out)
                    widths[key] = max(_max(g), widths.get(key, _max(g)))
            else:
                raise lr.LibertyError(f"{t.where()}: timing type {kind} has no specify form here")
    lines = []
    for (kind, rel, out), (r, f) in paths.items():
        if kind == "combinational":
            lines.append(f"({rel} => {out}) = ({_ns(r)}, {_ns(f)});")
        else:
            # A latch's enable path carries its data input; a divider's
            # next state is its own, so the clock stands as the source.
            lines.append(f"({EDGE[kind]} {rel} => ({out} : {data_in or rel})) = ({_ns(r)}, {_ns(f)});")
    checks = [f"$width({edge} {pin}, {_ns(v)});" for (edge, pin), v in widths.items()]
    for (edge, rel, data), v in setups.items():
        if set(v) != {"setup", "hold"}:
            raise lr.LibertyError(f"{cell.where()}: {data} to {rel} has "
                                  f"{' and '.join(sorted(v))} but not both setup and hold")
        checks.append(f"$setuphold({edge} {rel}, {data}, {_ns(v['setup'])}, {_ns(v['hold'])});")
    if not lines and not checks:
        return []
    return ["specify"] + [f"    {l}" for l in lines + checks] + ["endspecify"]
