"""lark_ppcla: D, P, PN -> Q, a latch transparent while P = 1.

PN is P's exact complement in the delay tables, the runs without a Q change
and the setup and hold probes, as signoff's arcs check simulates them.  In
the minimum pulse width's probes it comes from P's source through lark_pgen's
complement inverter (the cell module's COMPLEMENTS,
lark_prescaler.characterise.complement), one inverter a latch, so that it
trails P by one inverter delay as on lark_pgen, and a P that passes the
check is a pulse that lark_pgen's PN lets the latch capture.  P's transition
is the tables' index.  PN has no function of its own; the Liberty gives it a
direction and a capacitance only.

States: closed (P = 0): s = Q held by the feedback (fb = Q, qy = !Q);
transparent (P = 1): s = D, Q = D.  The configuration's start is closed
with Q = 0.

Runs:
1. P -> Q (rising_edge): P rises, D = !Q, both Q edges (transitions x loads).
2. D -> Q (combinational, when P): D switches with P = 1, both Q edges.
3. Without a Q change, over transitions: P rising with D = Q and P falling
   from transparent (P's passive energy, P's and PN's charge), D switching
   with P = 0 (D's passive energy and charge).
4. setup_falling and hold_falling of D against P, both D edges, over the
   constraint transitions of D and P (one search gives both for an edge).
5. Minimum pulse width high on P, PN from the fixture.
Leakage in the six states the runs start from (before their edges).
"""
from functools import partial

from ..cells.lark_ppcla import COMPLEMENTS
from .common import area_um2, check_state, require_start
from .decks import edges_pwl
from .grid import ramp_s
from .measure import mean_of, run_table, table_2d
from .probes import Lockstep, ProbeSpec, member_probe, run_members, setup_hold_tables
from .search import chain
from .tables import (CON_FIRST_PS, CON_MAX_PROBES, CON_RES_PS, CON_SPAN, CON_SPAN_MIN_PS,
                     CON_WHOLE_PS, PULSE_FIRST_PS, PULSE_MAX_PROBES, PULSE_RES_PS,
                     PULSE_SPAN, PULSE_SPAN_MIN_PS, PULSE_WHOLE_PS, READ_BEFORE_S,
                     SETTLE_S, START_S, grid_points, line_points)

CELL = "lark_ppcla"
INPUTS = ("D", "P", "PN")
OUTPUTS = ("Q",)


def state(p: int, q: int) -> dict:
    """Nets of a state: closed (p = 0) holding q, or transparent (p = 1) with Q = D = q."""
    return {"s": q, "qy": 1 - q, "fb": q, "Q": q}


STATE0 = state(0, 0)

LIBERTY = {
    "state": 'latch (IQ, IQN) {\n  enable : "P";\n  data_in : "D";\n}',
    "pins": {"D": {"direction": "input"},
             "P": {"direction": "input", "clock": True},
             "PN": {"direction": "input"},
             "Q": {"direction": "output", "function": "IQ"}},
}


def _lv(d, p):
    """Input levels: D and P as (start, end) pairs; PN the complement of P."""
    return {"D": d, "P": p, "PN": (1 - p[0], 1 - p[1])}


def _complement(wave):
    return [(t, 1 - v) for t, v in wave]


def run(ctx, points, name):
    return run_table(ctx, name, points, fixtures={})


def delay_tables(ctx, axes, name="") -> dict:
    """P -> Q and D -> Q tables over axes = (transitions, loads)."""
    pr, pr_t = grid_points(axes, "pr", _lv((1, 1), (0, 1)), state(0, 0), {"Q": 1}, "Q", "rise", ("P", "PN"))
    pf, pf_t = grid_points(axes, "pf", _lv((0, 0), (0, 1)), state(0, 1), {"Q": 0}, "Q", "fall", ("P", "PN"))
    dr, dr_t = grid_points(axes, "dr", _lv((0, 1), (1, 1)), state(1, 0), {"Q": 1}, "Q", "rise", ("D",))
    df, df_t = grid_points(axes, "df", _lv((1, 0), (1, 1)), state(1, 1), {"Q": 0}, "Q", "fall", ("D",))
    res = ctx.runner.map({
        "pr": lambda: run(ctx, pr, f"p_q_rise{name}"),
        "pf": lambda: run(ctx, pf, f"p_q_fall{name}"),
        "dr": lambda: run(ctx, dr, f"d_q_rise{name}"),
        "df": lambda: run(ctx, df, f"d_q_fall{name}"),
    })

    def arc(r, rt, f, ft):
        return {"cell_rise": table_2d(r, rt, "delay_ns"), "rise_transition": table_2d(r, rt, "slew_ns"),
                "cell_fall": table_2d(f, ft, "delay_ns"), "fall_transition": table_2d(f, ft, "slew_ns"),
                "rise_power": table_2d(r, rt, "energy_pj"), "fall_power": table_2d(f, ft, "energy_pj")}
    return {"P->Q": arc(res["pr"], pr_t, res["pf"], pf_t),
            "D->Q": arc(res["dr"], dr_t, res["df"], df_t), "_figs": res}


# constraint probes

def _p_wave(tin_ns, edges, start):
    return edges_pwl(start, edges, ramp_s(tin_ns))


def _setup_hold_spec(kind: str, d_rise: bool, t_d: float, t_p: float, x_ps: float) -> ProbeSpec:
    """setup: D moves x before P falls and must be caught; hold: D moves x
    after P falls and the old D must be kept.  One copy, from transparent."""
    x = x_ps * 1e-12
    old = 0 if d_rise else 1
    rel = -x if kind == "setup" else x              # D's edge after P's
    tp = START_S + max(ramp_s(t_p) / 2, ramp_s(t_d) / 2 - rel)
    td = tp + rel
    p = _p_wave(t_p, [tp], 1)
    d = edges_pwl(old, [td], ramp_s(t_d))          # BenchError: D's edge before time 0
    read = max(tp + ramp_s(t_p) / 2, td + ramp_s(t_d) / 2) + SETTLE_S
    return ProbeSpec({"a": (state(1, old), {"D": d, "P": p, "PN": _complement(p)})},
                     (("q", "a", "Q", read),), {"q": 1 - old if kind == "setup" else old},
                     read + READ_BEFORE_S)


def _mpw_spec(t_p: float, w_ps: float) -> ProbeSpec:
    """A P pulse of width w: copy a catches a 1, copy b a 0 (both from closed).
    PN is left to the fixture."""
    w = w_ps * 1e-12
    tp = START_S + ramp_s(t_p) / 2
    p = _p_wave(t_p, [tp, tp + w], 0)
    read = tp + w + ramp_s(t_p) / 2 + SETTLE_S
    return ProbeSpec({"a": (state(0, 0), {"D": [(0.0, 1)], "P": p}),
                      "b": (state(0, 1), {"D": [(0.0, 0)], "P": p})},
                     (("qa", "a", "Q", read), ("qb", "b", "Q", read)), {"qa": 1, "qb": 0},
                     read + READ_BEFORE_S)


def constraints(ctx) -> dict:
    """Setup and hold of D (each edge: one search gives both) and P's minimum
    pulse width (ns): three searches in lockstep."""
    g = ctx.grid
    batch = Lockstep(ctx, "constraints", ("rise", "fall", "mpw"))

    def setup_hold(edge):
        def spec_for(kind, t_d, t_p, x_ps):
            return _setup_hold_spec(kind, edge == "rise", t_d, t_p, x_ps)
        return setup_hold_tables(batch, edge, spec_for, (g.constraint, g.constraint),
                                 ctx.corner.vdd, resolution=CON_RES_PS,
                                 max_probes=CON_MAX_PROBES, whole=CON_WHOLE_PS,
                                 first=CON_FIRST_PS, span_share=CON_SPAN,
                                 span_min=CON_SPAN_MIN_PS)

    def mpw():
        def probe_for(t_p):
            return member_probe(batch, "mpw", partial(_mpw_spec, t_p))
        ps_ = chain((g.constraint,), probe_for, PULSE_RES_PS, PULSE_MAX_PROBES,
                    PULSE_WHOLE_PS, PULSE_FIRST_PS, PULSE_SPAN, PULSE_SPAN_MIN_PS)
        return [v * 1e-3 for v in ps_]

    out = run_members(batch, {"rise": partial(setup_hold, "rise"),
                              "fall": partial(setup_hold, "fall"), "mpw": mpw})
    return {"setup_rise": out["rise"][0], "hold_rise": out["rise"][1],
            "setup_fall": out["fall"][0], "hold_fall": out["fall"][1], "mpw": out["mpw"]}


def plan(grid) -> dict:
    """The most ngspice runs at one corner (lark_prescaler.budget): four delay
    tables and the quiet one; the setup and hold searches of D (a setup and a
    hold search a point) and P's pulse-width search, in one batch."""
    n = len(grid.constraint)
    edge = 2 * n * n * CON_MAX_PROBES
    return {"tables": 5, "batches": {"constraints": {"rise": edge, "fall": edge,
                                                     "mpw": n * PULSE_MAX_PROBES}}}


def characterise(ctx) -> dict:
    require_start(CELL, STATE0)
    for p in (0, 1):
        for q in (0, 1):
            check_state(ctx, state(p, q))
    g = ctx.grid
    quiet, tags = [], {}
    for q in (0, 1):
        for key, lv, st in ((f"pu{q}", _lv((q, q), (0, 1)), state(0, q)),
                            (f"pd{q}", _lv((q, q), (1, 0)), state(1, q)),
                            (f"dr{q}", _lv((0, 1), (0, 0)), state(0, q)),
                            (f"df{q}", _lv((1, 0), (0, 0)), state(0, q))):
            pins = ("D",) if key.startswith("d") else ("P", "PN")
            pts, tg = line_points(g, f"{key}_", lv, st, {"Q": q}, pins)
            quiet += pts
            tags[key] = tg
    res = ctx.runner.map({
        "delay": lambda: delay_tables(ctx, (g.transitions, g.loads)),
        "quiet": lambda: run(ctx, quiet, "no_q_change"),
        "con": lambda: constraints(ctx),
    })
    f, qf = res["delay"]["_figs"], res["quiet"]

    def each(key, name):
        return [qf[t][name] for t in tags[key]]

    def line_mean(keys, name):
        return [mean_of(vals) for vals in zip(*(each(k, name) for k in keys))]

    leak = {
        "!D&!P&!Q": mean_of(each("pu0", "leakage_nw")),
        "D&!P&Q": mean_of(each("pu1", "leakage_nw")),
        "D&!P&!Q": mean_of(v["leakage_nw"] for v in f["pr"].values()),
        "!D&!P&Q": mean_of(v["leakage_nw"] for v in f["pf"].values()),
        "!D&P&!Q": mean_of(v["leakage_nw"] for v in f["dr"].values()),
        "D&P&Q": mean_of(v["leakage_nw"] for v in f["df"].values()),
    }
    p_up = [v for k in ("pr", "pf") for v in f[k].values()]
    cap = {
        "P": (mean_of([v["cap_P_pf"] for v in p_up] + each("pu0", "cap_P_pf") + each("pu1", "cap_P_pf")),
              mean_of(each("pd0", "cap_P_pf") + each("pd1", "cap_P_pf"))),
        "PN": (mean_of(each("pd0", "cap_PN_pf") + each("pd1", "cap_PN_pf")),
               mean_of([v["cap_PN_pf"] for v in p_up] + each("pu0", "cap_PN_pf") + each("pu1", "cap_PN_pf"))),
        "D": (mean_of([v["cap_D_pf"] for v in f["dr"].values()] + each("dr0", "cap_D_pf") + each("dr1", "cap_D_pf")),
              mean_of([v["cap_D_pf"] for v in f["df"].values()] + each("df0", "cap_D_pf") + each("df1", "cap_D_pf"))),
    }
    d = res["delay"]
    pins = {p: {"rise_capacitance": c[0], "fall_capacitance": c[1]} for p, c in cap.items()}
    pins["P"]["passive_power"] = [{"rise_power": line_mean(("pu0", "pu1"), "energy_pj"),
                                   "fall_power": line_mean(("pd0", "pd1"), "energy_pj")}]
    pins["D"]["passive_power"] = [{"when": "!P",
                                   "rise_power": line_mean(("dr0", "dr1"), "energy_pj"),
                                   "fall_power": line_mean(("df0", "df1"), "energy_pj")}]
    pins["Q"] = {"max_capacitance": g.loads[-1]}
    return {
        "cell": CELL,
        "area": area_um2(CELL),
        "leakage": leak,
        "pins": pins,
        "arcs": [dict(pin="Q", related_pin="P", timing_type="rising_edge",
                      timing_sense="non_unate", **d["P->Q"]),
                 dict(pin="Q", related_pin="D", timing_type="combinational",
                      timing_sense="positive_unate", when="P", sdf_cond="P == 1'b1", **d["D->Q"])],
        "constraints": [
            {"pin": "D", "related_pin": "P", "timing_type": "setup_falling",
             "rise_constraint": res["con"]["setup_rise"], "fall_constraint": res["con"]["setup_fall"]},
            {"pin": "D", "related_pin": "P", "timing_type": "hold_falling",
             "rise_constraint": res["con"]["hold_rise"], "fall_constraint": res["con"]["hold_fall"]},
            {"pin": "P", "related_pin": "P", "timing_type": "min_pulse_width",
             "rise_constraint": res["con"]["mpw"]},
        ],
    }
