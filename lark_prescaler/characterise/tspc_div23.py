"""lark_tspc_div23: CK, MC -> Q, divide by 2 (MC = 0) or 3 (MC = 1), no reset.

Two state bits: Q1 <= Q2, Q2 <= !(Q2 | MC & Q1), Q = Q2 (a statetable in
Liberty).  A state here is (Q1, Q2) with MC and CK's level:

- CK low: qb1 = !Q1, qb2 = !Q2, Q and FF1's input d1 = Q2, x1 = !Q2 (stage
  1 of FF1), y1 and y2 precharged, x2 = Q2 | MC & Q1 (the merged mode gate).
- CK high after the edge that made (Q1, Q2): y1 = Q1 and y2 = Q2
  (evaluated), x1 and x2 held, or pulled down by their unclocked stacks:
  x1 = !Q1 & !Q2, x2 = !Q2 & MC & Q1.

Runs:
1. CK -> Q, Q rising from each (Q1, Q2, MC) that gives it (00 with MC = 0
   and 1, 10 with MC = 0), Q falling from each (01 and 11, MC = 0 and 1);
   the table entry is the slowest state's (its delay, slew and energy).
2. Without a Q change, over transitions: CK rising in state 10 with MC = 1
   (CK's rising passive energy), CK falling from each CK-high state, MC
   switching with CK low (MC's passive energy and charge).
3. setup_rising and hold_rising of MC against CK in state 10, the one state
   in which MC decides the next Q; both MC edges.  Q is read shortly after
   the last input edge and again after a long CK high phase.
4. Minimum pulse width of CK, high and low, on four states (01 and 10 with
   MC = 0 and 1): a clock with one narrow phase and two rising edges, Q read
   before the second and at the end; the narrow phase meets every transition
   of both counting modes.
Every constraint probe tests each state in the two histories of
toggle.HISTORIES and takes the worse.  Measured at tt, MC 10 ps, CK
10 ps: the setup of MC rising grows with the CK low phase before MC's edge,
128 ps at 0.1 ns, 132 ps at 1 ns, 138 ps at 30 ns, 144 ps at 300 ns and
156 ps from the .ic state; qb2 sits at 1.34 V after y2 precharges.
5. Leakage in the states that normal counting reaches (not 11), by CK, MC,
   Q, from each state's DC operating point (dcleak): a stopped clock lets
   the dynamic nodes settle, and their crowbar current is the static
   leakage.
"""
from functools import partial

from . import dcleak
from .common import area_um2, check_state, require_start
from .decks import edges_pwl
from .grid import ramp_s
from .measure import mean_of, run_table, table_2d
from .probes import Lockstep, ProbeSpec, member_probe, run_members, setup_hold_tables
from .runner import CharError
from .search import chain
from .tables import (CON_FIRST_PS, CON_MAX_PROBES, CON_RES_PS, CON_SPAN, CON_SPAN_MIN_PS,
                     CON_WHOLE_PS, NORMAL_S, PREAMBLE_TIN_NS, PULSE_FIRST_PS,
                     PULSE_MAX_PROBES, PULSE_RES_PS, PULSE_SPAN, PULSE_SPAN_MIN_PS,
                     PULSE_WHOLE_PS, READ_BEFORE_S, SETTLE_S, START_S, clock_train,
                     grid_points, line_points, normal_phase_s, read_time)

CELL = "lark_tspc_div23"
INPUTS = ("CK", "MC")
OUTPUTS = ("Q",)

LATE_S = 5e-9               # Q read again this long after the first read, CK still high:
                            # near the hold of MC rising, a partly risen x2 discharges y2
                            # slowly and Q flips after the first read (tt, MC 100 ps, CK
                            # 10 ps: hold -182 ps from the first read, -161 ps with both)
APART_S = 1e-9              # MC's edge at least this long after CK's falling edge before:
                            # with a 0.5 ns CK, 0.3 ns made the setup of MC rising 407 ps
                            # against 249 ps at 1 and 3 ns (CK's low phase itself too short)

STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
REACHED = ((0, 0), (0, 1), (1, 0))          # normal counting never holds 11


def step(q1: int, q2: int, mc: int) -> tuple:
    """The next state on a rising CK."""
    return q2, int(not (q2 or (mc and q1)))


def state(ck: int, q1: int, q2: int, mc: int) -> dict:
    n = lambda v: 1 - v
    if ck == 0:
        return {"qb1": n(q1), "qb2": n(q2), "Q": q2, "d1": q2, "x1": n(q2), "y1": 1,
                "x2": int(q2 or (mc and q1)), "y2": 1}
    return {"qb1": n(q1), "qb2": n(q2), "Q": q2, "d1": q2, "x1": int(not q1 and not q2), "y1": q1,
            "x2": int(not q2 and mc and q1), "y2": q2}


STATE0 = state(0, 0, 0, 0)


def _dc_group(ck: int, mc: int, pairs) -> dict:
    return {f"c{ck}s{q1}{q2}m{mc}": ({"CK": ck, "MC": mc}, state(ck, q1, q2, mc))
            for q1, q2 in pairs}


# Static leakage (dcleak), by CK, MC, Q: the states that normal counting
# reaches (not 11), the .ic nets as .nodeset.
DC_STATES = {f"{'' if ck else '!'}CK&{'' if mc else '!'}MC&{'' if q else '!'}Q":
             _dc_group(ck, mc, [p for p in REACHED if p[1] == q])
             for ck in (0, 1) for q in (0, 1) for mc in (0, 1)}
RISE = ((0, 0, 0), (0, 0, 1), (1, 0, 0))                    # (Q1, Q2, MC) giving Q rising
FALL = ((0, 1, 0), (0, 1, 1), (1, 1, 0), (1, 1, 1))        # ... Q falling

STATETABLE = (
    'statetable ("CK MC", "IQ1 IQ2") {\n'
    '  table : "~R - : - - : N N, R L : L L : L H, R L : L H : H L, R L : H L : L H, '
    'R L : H H : H L, R H : L L : L H, R H : L H : H L, R H : H L : L L, R H : H H : H L";\n'
    '}')

LIBERTY = {
    "state": STATETABLE,
    "pins": {"CK": {"direction": "input", "clock": True},
             "MC": {"direction": "input"},
             "Q": {"direction": "output", "state_function": "IQ2"},
             "IQ1": {"direction": "internal", "internal_node": "IQ1"},
             "IQ2": {"direction": "internal", "internal_node": "IQ2"}},
}


def check_statetable() -> None:
    """The statetable's rows are `step`: R rows give the next state, ~R holds."""
    for mc in (0, 1):
        for q1, q2 in STATES:
            row = f"R {'LH'[mc]} : {'LH'[q1]} {'LH'[q2]} : "
            n1, n2 = step(q1, q2, mc)
            if row + f"{'LH'[n1]} {'LH'[n2]}" not in STATETABLE:
                raise CharError(f"statetable row for MC={mc}, state {q1}{q2} is not {n1}{n2}")


def worst_state(tables: dict) -> dict:
    """Entry by entry, the state with the greatest delay; its delay, slew and
    energy.  tables: state -> {"delay": 2-D, "slew": 2-D, "energy": 2-D}."""
    if not tables:
        raise CharError("no state to take the slowest of")
    names = list(tables)
    d0 = tables[names[0]]["delay"]
    rows, cols = len(d0), len(d0[0])
    out = {k: [[None] * cols for _ in range(rows)] for k in ("delay", "slew", "energy", "state")}
    for i in range(rows):
        for j in range(cols):
            best = max(names, key=lambda s: tables[s]["delay"][i][j])
            for k in ("delay", "slew", "energy"):
                out[k][i][j] = tables[best][k][i][j]
            out["state"][i][j] = best
    return out


def delay_tables(ctx, axes, name="") -> dict:
    """CK -> Q over axes = (transitions, loads), the slowest state an entry."""
    jobs, tags = {}, {}
    for edge, states in (("rise", RISE), ("fall", FALL)):
        for q1, q2, mc in states:
            key = f"{edge}_{q1}{q2}_mc{mc}"
            pts, tg = grid_points(axes, "p", {"CK": (0, 1), "MC": (mc, mc)},
                                  state(0, q1, q2, mc), {"Q": 1 - q2}, "Q", edge, ("CK",))
            tags[key] = tg
            jobs[key] = partial(run_table, ctx, f"q_{key}{name}", pts)
    res = ctx.runner.map(jobs)
    by_edge = {}
    for edge in ("rise", "fall"):
        by_edge[edge] = worst_state({
            k: {"delay": table_2d(res[k], tags[k], "delay_ns"),
                "slew": table_2d(res[k], tags[k], "slew_ns"),
                "energy": table_2d(res[k], tags[k], "energy_pj")}
            for k in res if k.startswith(edge)})
    r, f = by_edge["rise"], by_edge["fall"]
    return {"CK->Q": {"cell_rise": r["delay"], "rise_transition": r["slew"],
                      "cell_fall": f["delay"], "fall_transition": f["slew"],
                      "rise_power": r["energy"], "fall_power": f["energy"]},
            "_figs": res, "_slowest": {"rise": r["state"], "fall": f["state"]}}


# constraint probes

def _setup_hold_spec(kind: str, mc_rise: bool, t_mc: float, t_ck: float, x_ps: float) -> ProbeSpec:
    """State 10, in which MC decides Q2, in the two histories of
    toggle.HISTORIES: copy a reaches it from 01 through one normal clock
    cycle with the old MC, copy i starts in it from the .ic state.  setup:
    MC moves to its new level x before CK rises and must decide; hold: MC
    leaves its old level x after CK rises and the old level must decide.
    The same waveforms for setup at x and hold at -x.  MC's edge comes at
    least APART_S after CK's falling edge before it."""
    x = x_ps * 1e-12
    old = 0 if mc_rise else 1
    rel = -x if kind == "setup" else x              # MC's edge after CK's
    rp, rc, rm = ramp_s(PREAMBLE_TIN_NS), ramp_s(t_ck), ramp_s(t_mc)
    t_up = START_S + rp / 2
    t_down = t_up + NORMAL_S + rp
    free = t_down + rp / 2 + APART_S
    tc = max(free + rc / 2, free + rm / 2 - rel)
    tm = tc + rel
    ck = edges_pwl(0, [t_up, t_down, tc], [rp, rp, rc])
    mc = edges_pwl(old, [tm], rm)
    read = max(tc + rc / 2, tm + rm / 2) + SETTLE_S
    late = read + LATE_S
    want = step(1, 0, 1 - old if kind == "setup" else old)[1]
    reads = tuple((f"q{c}{when}", c, "Q", t) for c in ("a", "i")
                  for when, t in (("", read), ("late", late)))
    return ProbeSpec({"a": (state(0, 0, 1, old), {"CK": ck, "MC": mc}),
                      "i": (state(0, 1, 0, old), {"CK": edges_pwl(0, [tc], rc), "MC": mc})},
                     reads, {r[0]: want for r in reads}, late + READ_BEFORE_S)


# Target states of the pulse-width copies: with two rising edges each, the
# narrow high phase meets 01 -> 10, 10 -> 01 and 10 -> 00, and the narrow low
# phase precedes 10 -> 01, 01 -> 10 and 10 -> 00: every stage-2 discharge,
# stage-3 discharge, clocked stage-1 pull-up (x2 through MP22 and through the
# MP24-MP23 stack) and precharge of both flip-flops.  00 adds no transition.
# Each state twice: one state earlier, brought there by a normal clock cycle,
# and in it from the .ic state.
MPW_COPIES = {"s01m0": (0, 1, 0), "s10m0": (1, 0, 0), "s10m1": (1, 0, 1), "s01m1": (0, 1, 1)}
BEFORE = {(0, 1): (0, 0), (1, 0): (0, 1)}        # step(BEFORE[s], any MC) == s


def _mpw_spec(high: bool, t_ck: float, w_ps: float) -> ProbeSpec:
    """Copies count through two rising edges of a clock with one narrow
    phase (the first high one, or the low one between the edges); Q is read
    before the second edge and at the end.  Each state in the two histories
    of toggle.HISTORIES: after one normal clock cycle (p), from the .ic
    state (i)."""
    w = w_ps * 1e-12
    n = normal_phase_s(t_ck)
    wave, edges, k, idle = clock_train(t_ck, [w, n, n] if high else [n, w, n], preamble=1)
    stop = edges[-1] + n
    times = [read_time(edges[k + 2] if high else edges[k + 1], t_ck), stop - READ_BEFORE_S]
    copies, reads, want = {}, [], {}
    for name, (q1, q2, mc) in MPW_COPIES.items():
        for hist, st, ck in (("p", state(0, *BEFORE[(q1, q2)], mc), wave),
                             ("i", state(0, q1, q2, mc), idle)):
            c = f"{name}{hist}"
            copies[c] = (st, {"CK": ck, "MC": [(0.0, mc)]})
            s = (q1, q2)
            for i, t in enumerate(times):
                s = step(*s, mc)
                reads.append((f"{c}q{i}", c, "Q", t))
                want[f"{c}q{i}"] = s[1]
    return ProbeSpec(copies, tuple(reads), want, stop)


def constraints(ctx) -> dict:
    """Setup and hold of MC (each edge: one search gives both) in lockstep,
    and CK's minimum pulse width, high and low, each on its own (ns).  A
    round's copies share its time steps, so the pulse probes, whose clocks
    differ, do not join the setup and hold ones."""
    g = ctx.grid
    batch = Lockstep(ctx, "setup_hold", ("rise", "fall"))

    def setup_hold(edge):
        def spec_for(kind, t_mc, t_ck, x_ps):
            return _setup_hold_spec(kind, edge == "rise", t_mc, t_ck, x_ps)
        return setup_hold_tables(batch, edge, spec_for, (g.constraint, g.constraint),
                                 ctx.corner.vdd, resolution=CON_RES_PS,
                                 max_probes=CON_MAX_PROBES, whole=CON_WHOLE_PS,
                                 first=CON_FIRST_PS, span_share=CON_SPAN,
                                 span_min=CON_SPAN_MIN_PS)

    def mpw(m):
        alone = Lockstep(ctx, m, (m,))

        def probe_for(t):
            return member_probe(alone, m, partial(_mpw_spec, m == "mpw_high", t))

        def table():
            ps_ = chain((g.constraint,), probe_for, PULSE_RES_PS, PULSE_MAX_PROBES,
                        PULSE_WHOLE_PS, PULSE_FIRST_PS, PULSE_SPAN, PULSE_SPAN_MIN_PS)
            return [v * 1e-3 for v in ps_]
        return run_members(alone, {m: table})[m]

    out = ctx.runner.map({
        "setup_hold": lambda: run_members(batch, {e: partial(setup_hold, e) for e in ("rise", "fall")}),
        "mpw_high": partial(mpw, "mpw_high"),
        "mpw_low": partial(mpw, "mpw_low"),
    })
    sh = out["setup_hold"]
    return {"setup_rise": sh["rise"][0], "hold_rise": sh["rise"][1],
            "setup_fall": sh["fall"][0], "hold_fall": sh["fall"][1],
            "mpw_high": out["mpw_high"], "mpw_low": out["mpw_low"]}


def plan(grid) -> dict:
    """The most ngspice runs at one corner (lark_prescaler.budget): a delay
    table a RISE and FALL state, the quiet and leakage tables; the setup and
    hold searches (a setup and a hold search a point) and each pulse-width
    search's probes."""
    n = len(grid.constraint)
    edge, pulse = 2 * n * n * CON_MAX_PROBES, n * PULSE_MAX_PROBES
    return {"tables": len(RISE) + len(FALL) + 2,
            "batches": {"setup_hold": {"rise": edge, "fall": edge},
                        "mpw_high": {"mpw_high": pulse}, "mpw_low": {"mpw_low": pulse}}}


def characterise(ctx) -> dict:
    check_statetable()
    require_start(CELL, STATE0)
    for ck in (0, 1):
        for q1, q2 in STATES:
            for mc in (0, 1):
                check_state(ctx, state(ck, q1, q2, mc))
    g = ctx.grid
    quiet, tags = [], {}

    def add(key, levels, st, q):
        pts, tg = line_points(g, f"{key}_", levels, st, {"Q": q}, tuple(
            p for p, (a, b) in levels.items() if a != b))
        quiet.extend(pts)
        tags[key] = tg

    add("ckr10m1", {"CK": (0, 1), "MC": (1, 1)}, state(0, 1, 0, 1), 0)   # 10 -> 00: Q stays 0
    for q1, q2 in REACHED:
        for mc in (0, 1):
            add(f"ckf{q1}{q2}m{mc}", {"CK": (1, 0), "MC": (mc, mc)}, state(1, q1, q2, mc), q2)
        add(f"mcr{q1}{q2}", {"CK": (0, 0), "MC": (0, 1)}, state(0, q1, q2, 0), q2)
        add(f"mcf{q1}{q2}", {"CK": (0, 0), "MC": (1, 0)}, state(0, q1, q2, 1), q2)
    res = ctx.runner.map({
        "delay": lambda: delay_tables(ctx, (g.transitions, g.loads)),
        "quiet": lambda: run_table(ctx, "no_q_change", quiet),
        "con": lambda: constraints(ctx),
        "leak": lambda: dcleak.by_when(ctx, DC_STATES, OUTPUTS),
    })
    figs, qf, d = res["delay"]["_figs"], res["quiet"], res["delay"]

    def each(key, name):
        return [qf[t][name] for t in tags[key]]

    leak, lost = res["leak"]
    ck_fall = [f"ckf{q1}{q2}m{mc}" for q1, q2 in REACHED for mc in (0, 1)]
    mc_rise = [f"mcr{q1}{q2}" for q1, q2 in REACHED]
    mc_fall = [f"mcf{q1}{q2}" for q1, q2 in REACHED]
    ck_rise_caps = [v["cap_CK_pf"] for k in figs for v in figs[k].values()] + each("ckr10m1", "cap_CK_pf")

    def line_mean(keys, name):
        return [mean_of(vals) for vals in zip(*(each(k, name) for k in keys))]

    pins = {
        "CK": {"rise_capacitance": mean_of(ck_rise_caps),
               "fall_capacitance": mean_of(v for k in ck_fall for v in each(k, "cap_CK_pf")),
               # CK rising with Q held (10 -> 00, MC = 1); a Q edge's energy is in CK -> Q.
               "passive_power": [{"rise_power": each("ckr10m1", "energy_pj"),
                                  "fall_power": line_mean(ck_fall, "energy_pj")}]},
        "MC": {"rise_capacitance": mean_of(v for k in mc_rise for v in each(k, "cap_MC_pf")),
               "fall_capacitance": mean_of(v for k in mc_fall for v in each(k, "cap_MC_pf")),
               "passive_power": [{"rise_power": line_mean(mc_rise, "energy_pj"),
                                  "fall_power": line_mean(mc_fall, "energy_pj")}]},
        "Q": {"max_capacitance": g.loads[-1]},
    }
    con = res["con"]
    return {
        "cell": CELL,
        "area": area_um2(CELL),
        "leakage": leak,
        "leakage_method": "DC operating point of each state (dcleak)",
        "leakage_lost_at_dc": lost,
        "pins": pins,
        "arcs": [dict(pin="Q", related_pin="CK", timing_type="rising_edge",
                      timing_sense="non_unate", **d["CK->Q"])],
        "constraints": [
            {"pin": "MC", "related_pin": "CK", "timing_type": "setup_rising",
             "rise_constraint": con["setup_rise"], "fall_constraint": con["setup_fall"]},
            {"pin": "MC", "related_pin": "CK", "timing_type": "hold_rising",
             "rise_constraint": con["hold_rise"], "fall_constraint": con["hold_fall"]},
            {"pin": "CK", "related_pin": "CK", "timing_type": "min_pulse_width",
             "rise_constraint": con["mpw_high"], "fall_constraint": con["mpw_low"]},
        ],
        "slowest_state": d["_slowest"],
    }
