"""Mid-point check: linear interpolation of the delay and slew tables against
ngspice between grid points.

Each cell's delay tables are simulated again at the mid-point of every grid
cell (arithmetic mid-points of neighbouring transitions and loads) by the
same code that made them; the library's tables are interpolated there.  The
bound is the arcs check's: 5% or 2 ps, whichever is larger.
"""
from .grid import interpolate
from .liberty import DELAY_KEYS

REL, ABS_NS = 0.05, 0.002


def midpoints(axis) -> tuple:
    return tuple((a + b) / 2 for a, b in zip(axis, axis[1:]))


def compare(lib_arcs: dict, mid_arcs: dict, grid) -> list:
    """Rows (arc, table, transition, load, ngspice, interpolated, error share of bound)."""
    mt, ml = midpoints(grid.transitions), midpoints(grid.loads)
    rows = []
    for arc, tables in mid_arcs.items():
        for key in DELAY_KEYS:
            for i, t in enumerate(mt):
                for j, c in enumerate(ml):
                    sim = tables[key][i][j]
                    ip = interpolate(lib_arcs[arc][key], grid.transitions, grid.loads, t, c)
                    bound = max(REL * abs(sim), ABS_NS)
                    rows.append((arc, key, t, c, sim, ip, abs(ip - sim) / bound))
    return rows


def check(ctx, module, lib_arcs: dict, result: dict) -> list:
    """Run the mid-point tables of one cell; the comparison rows.  A module
    whose tables take more than the axes (a pulse-clocked cell's pulse
    widths) draws them from its characterisation's result."""
    g = ctx.grid
    extra = module.table_args(result) if hasattr(module, "table_args") else {}
    mid = module.delay_tables(ctx, (midpoints(g.transitions), midpoints(g.loads)), "_mid", **extra)
    mid = {k: v for k, v in mid.items() if not k.startswith("_")}
    return compare(lib_arcs, mid, g)
