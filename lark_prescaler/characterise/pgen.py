"""lark_pgen: CK -> P, PN, a rising-edge pulse generator.

A bench cell: its pulse-width rows stand in for logic and arcs, so its
Liberty holds what a bench cell can: area, pins and CK's capacitance.  No
function, no timing, no energy, no leakage.

Runs: CK rising (P pulses and returns to 0) and CK falling (no output
change), both outputs loaded by the least grid load, over the transitions:
CK's charge over swing.
"""
from .common import area_um2
from .measure import mean_of, run_table
from .tables import line_points

CELL = "lark_pgen"
INPUTS = ("CK",)
OUTPUTS = ("P", "PN")
IDLE = {"P": 0, "PN": 1}        # with CK steady, the pulse is over
TAIL_S = 1e-9                   # the pulse (165 ps at ss) and its delay end in this
LIBERTY = {
    "state": None,
    "pins": {"CK": {"direction": "input", "clock": True},
             "P": {"direction": "output"},
             "PN": {"direction": "output"}},
}


def plan(grid) -> dict:
    """The most ngspice runs at one corner (lark_prescaler.budget): one table."""
    return {"tables": 1, "batches": {}}


def characterise(ctx) -> dict:
    g = ctx.grid
    up, up_t = line_points(g, "u", {"CK": (0, 1)}, {}, IDLE, ("CK",), tail_s=TAIL_S)
    down, down_t = line_points(g, "d", {"CK": (1, 0)}, {}, IDLE, ("CK",), tail_s=TAIL_S)
    figs = run_table(ctx, "ck_edges", up + down)
    return {
        "cell": CELL,
        "area": area_um2(CELL),
        "pins": {"CK": {"rise_capacitance": mean_of(figs[t]["cap_CK_pf"] for t in up_t),
                        "fall_capacitance": mean_of(figs[t]["cap_CK_pf"] for t in down_t)}},
        "arcs": [],
        "constraints": [],
    }
