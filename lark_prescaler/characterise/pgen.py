"""lark_pgen: CK -> P, PN, a rising-edge pulse generator.

With CK steady the pulse is over: P = 0 and PN = 1.  A rising CK makes both
edges of P, so P has one rising_edge arc from CK whose two tables are its
two edges: cell_rise is CK to P rising, cell_fall CK to P falling again at
the pulse's end.  The pulse width at P is the cell_fall table less the
cell_rise table at the same point.  A falling CK changes no output.

PN has no arc.  It is P through one more inverter, full swing, and only P
is timed (signoff/pending, brief:liberty:lark_pgen_pn).

The tables are on the cell's own grid (PGEN_GRID): past it the pulse at P
does not reach 80% of vdd.  Each point is an edge of a running clock,
after one full cycle of PERIOD_S: the delay stack's floating inner nodes
keep the charge of the pulse before, which the first edge after power-up
lacks.

Runs:
1. One table deck: CK rising with each edge of P measured, transitions x
   loads, both outputs loaded alike (delays, slews, CK's rising charge); CK
   falling over the transitions at the least load (CK's falling charge).
"""
from dataclasses import replace

from .common import area_um2
from .grid import PGEN_GRID
from .measure import mean_of, run_table, table_2d
from .tables import grid_points, line_points

CELL = "lark_pgen"
INPUTS = ("CK",)
OUTPUTS = ("P", "PN")
IDLE = {"P": 0, "PN": 1}        # with CK steady, the pulse is over
TAIL_S = 1e-9                   # P's return (cell_fall) ends in this
PERIOD_S = 4e-9                 # the running clock of every point
CYCLES = 1                      # ... and its full cycles before the measured edge
RISE = {"CK": (0, 1)}
# the measured output edge of each group of points, all from a rising CK
EDGES = {"pr": ("P", "rise"), "pf": ("P", "fall")}
LIBERTY = {
    "grid": PGEN_GRID,
    "state": None,
    "pins": {"CK": {"direction": "input", "clock": True},
             "P": {"direction": "output"},
             "PN": {"direction": "output"}},
}


def plan(grid) -> dict:
    """The most ngspice runs at one corner (lark_prescaler.budget): one table
    deck holds the arcs' points and CK's falling edges."""
    return {"tables": 1, "batches": {}}


def running(points) -> list:
    """The points on the running clock, each window long enough for P's return."""
    return [replace(p, tail_s=max(p.tail_s, TAIL_S), cycles=CYCLES, period_s=PERIOD_S)
            for p in points]


def _arc_points(axes):
    points, tags = [], {}
    for key, (out, d) in EDGES.items():
        pts, tg = grid_points(axes, key, RISE, {}, IDLE, out, d, ("CK",))
        points += running(pts)
        tags[key] = tg
    return points, tags


def _arcs(figs, tags) -> dict:
    def tab(key, name):
        return table_2d(figs, tags[key], name)
    return {
        "CK->P": {"cell_rise": tab("pr", "delay_ns"), "rise_transition": tab("pr", "slew_ns"),
                  "cell_fall": tab("pf", "delay_ns"), "fall_transition": tab("pf", "slew_ns")},
    }


def delay_tables(ctx, axes, name="") -> dict:
    """CK -> P tables over axes = (transitions, loads); also used
    at mid-points by the interpolation check."""
    points, tags = _arc_points(axes)
    figs = run_table(ctx, f"ck_rise{name}", points)
    return {**_arcs(figs, tags), "_figs": figs, "_tags": tags}


def characterise(ctx) -> dict:
    g = ctx.grid
    points, tags = _arc_points((g.transitions, g.loads))
    down, down_t = line_points(g, "d", {"CK": (1, 0)}, {}, IDLE, ("CK",), tail_s=TAIL_S)
    figs = run_table(ctx, "ck_edges", points + running(down))
    arcs = _arcs(figs, tags)
    up = [f["cap_CK_pf"] for k in tags for row in tags[k] for f in (figs[t] for t in row)]
    return {
        "cell": CELL,
        "area": area_um2(CELL),
        "pins": {"CK": {"rise_capacitance": mean_of(up),
                        "fall_capacitance": mean_of(figs[t]["cap_CK_pf"] for t in down_t)},
                 "P": {"max_capacitance": g.loads[-1]},
                 "PN": {"max_capacitance": g.loads[-1]}},
        "arcs": [dict(pin="P", related_pin="CK", timing_type="rising_edge",
                      timing_sense="non_unate", **arcs["CK->P"])],
        "constraints": [],
    }
