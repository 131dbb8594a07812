"""lark_tspc_div2: CK -> Q, divide-by-2 with no reset.

States (CK low): state 0 is the configuration's power-up state (qb high,
Q = 0, X = !qb, Y precharged); state 1 is its complement with Y still
precharged.  With CK high after an edge: Y evaluated, X pulled down only
where qb is high (stage 1's pull-down is not clocked).

Runs:
1. Q rising: CK 0 -> 1 from state 0, transitions x loads (delay, slew,
   energy, CK's rising charge).
2. Q falling: the same from state 1.
3. CK falling with Q held, from both CK-high states, over transitions
   (CK's falling charge and passive energy).
4. Minimum pulse width, high and low, over the constraint transitions:
   copies in both states, in both histories of HISTORIES.
5. Leakage of each `when` state (CK, Q) from its DC operating point
   (dcleak): a stopped clock lets the dynamic nodes settle, and their
   crowbar current is the static leakage.
"""
from functools import partial

from . import dcleak
from .common import area_um2, check_state, require_start
from .measure import mean_of, run_table, table_2d
from .probes import Lockstep, ProbeSpec, member_probe, run_members
from .search import chain
from .tables import (PULSE_FIRST_PS, PULSE_MAX_PROBES, PULSE_RES_PS, PULSE_SPAN,
                     PULSE_SPAN_MIN_PS, PULSE_WHOLE_PS, READ_BEFORE_S, clock_train,
                     grid_points, line_points, normal_phase_s, read_time)

CELL = "lark_tspc_div2"
INPUTS = ("CK",)
OUTPUTS = ("Q",)


HISTORIES = """A TSPC cell's floating nodes hold what the last edges left: a node
above the rail after a precharge couples into it, stack nodes partly
discharged.  So each constraint probe tests each state in two histories and
takes the worse: reached through one normal clock cycle (as in operation at
speed), and from the .ic state, where the floating stack nodes sit at their
DC balance (as after a long idle clock phase: the limit as the phase grows)."""


def state(ck: int, q: int) -> dict:
    """The nets of (CK, Q) as .ic levels."""
    qb = 1 - q
    if ck == 0:
        return {"qb": qb, "Q": q, "X": 1 - qb, "Y": 1}
    # CK high after the edge that made Q: Y = !qb evaluated (qb = !Y), X low:
    # either it held 0 or stage 1's pull-down (gate qb) discharged it.
    return {"qb": qb, "Q": q, "X": 0, "Y": q}


STATE0 = state(0, 0)

# Static leakage (dcleak): one DC state a `when`, the .ic nets as .nodeset.
DC_STATES = {f"{'' if ck else '!'}CK&{'' if q else '!'}Q": {f"c{ck}q{q}": ({"CK": ck}, state(ck, q))}
             for ck in (0, 1) for q in (0, 1)}

LIBERTY = {
    "state": 'ff (IQ, IQN) {\n  clocked_on : "CK";\n  next_state : "IQN";\n}',
    "pins": {"CK": {"direction": "input", "clock": True},
             "Q": {"direction": "output", "function": "IQ"}},
}


def _mpw_spec(high: bool, tin_ns: float, w_ps: float) -> ProbeSpec:
    """Copies in both states toggle at each edge of a clock with one narrow
    phase of width w: high (the first pulse) or low (between the first and
    second rising edges).  Each state in two histories, both of which must
    work (see HISTORIES): a and b come to it through one normal clock cycle,
    c and d start in it from the .ic state."""
    w = w_ps * 1e-12
    n = normal_phase_s(tin_ns)
    wave, edges, k, idle = clock_train(tin_ns, [w, n, n] if high else [n, w, n], preamble=1)
    stop = edges[-1] + n
    first = read_time(edges[k + 2] if high else edges[k + 1], tin_ns)
    end = stop - READ_BEFORE_S
    # the preamble's edge toggles a and b: a ends it in state 0, b in state 1
    copies = {"a": (state(0, 1), {"CK": wave}), "b": (state(0, 0), {"CK": wave}),
              "c": (state(0, 0), {"CK": idle}), "d": (state(0, 1), {"CK": idle})}
    reads, want = [], {}
    for c, q in (("a", 0), ("b", 1), ("c", 0), ("d", 1)):       # Q in the state tested
        reads += [(f"q{c}1", c, "Q", first), (f"q{c}2", c, "Q", end)]
        want.update({f"q{c}1": 1 - q, f"q{c}2": q})
    return ProbeSpec(copies, tuple(reads), want, stop)


def constraints(ctx) -> dict:
    """Minimum pulse width high and low (ns), the two searches in lockstep."""
    batch = Lockstep(ctx, "mpw", ("high", "low"))

    def table(kind):
        def probe_for(t):
            return member_probe(batch, kind, partial(_mpw_spec, kind == "high", t))
        ps_ = chain((ctx.grid.constraint,), probe_for, PULSE_RES_PS, PULSE_MAX_PROBES,
                    PULSE_WHOLE_PS, PULSE_FIRST_PS, PULSE_SPAN, PULSE_SPAN_MIN_PS)
        return [v * 1e-3 for v in ps_]
    return run_members(batch, {k: partial(table, k) for k in ("high", "low")})


def delay_tables(ctx, axes, name="") -> dict:
    """CK -> Q tables over axes = (transitions, loads): arc key -> figures by
    table name.  Also used at mid-points by the interpolation check."""
    rise_pts, rise_tags = grid_points(axes, "r", {"CK": (0, 1)}, state(0, 0), {"Q": 1}, "Q", "rise", ("CK",))
    fall_pts, fall_tags = grid_points(axes, "f", {"CK": (0, 1)}, state(0, 1), {"Q": 0}, "Q", "fall", ("CK",))
    res = ctx.runner.map({
        "rise": lambda: run_table(ctx, f"q_rise{name}", rise_pts),
        "fall": lambda: run_table(ctx, f"q_fall{name}", fall_pts),
    })
    rise, fall = res["rise"], res["fall"]
    return {"CK->Q": {
        "cell_rise": table_2d(rise, rise_tags, "delay_ns"),
        "rise_transition": table_2d(rise, rise_tags, "slew_ns"),
        "cell_fall": table_2d(fall, fall_tags, "delay_ns"),
        "fall_transition": table_2d(fall, fall_tags, "slew_ns"),
        "rise_power": table_2d(rise, rise_tags, "energy_pj"),
        "fall_power": table_2d(fall, fall_tags, "energy_pj"),
    }, "_figs": {"rise": rise, "fall": fall}}


def plan(grid) -> dict:
    """The most ngspice runs at one corner (lark_prescaler.budget): the rise,
    fall, CK-fall and leakage tables; each pulse-width search's probes."""
    pulse = len(grid.constraint) * PULSE_MAX_PROBES
    return {"tables": 4, "batches": {"mpw": {"high": pulse, "low": pulse}}}


def characterise(ctx) -> dict:
    require_start(CELL, STATE0)
    for ck in (0, 1):
        for q in (0, 1):
            check_state(ctx, state(ck, q))
    g = ctx.grid
    ckf = {}
    for q in (0, 1):
        ckf[q] = line_points(g, f"k{q}_", {"CK": (1, 0)}, state(1, q), {"Q": q}, ("CK",))
    tasks = {
        "delay": lambda: delay_tables(ctx, (g.transitions, g.loads)),
        "ck_fall": lambda: run_table(ctx, "ck_fall", ckf[0][0] + ckf[1][0]),
        "mpw": lambda: constraints(ctx),
        "leak": lambda: dcleak.by_when(ctx, DC_STATES, OUTPUTS),
    }
    res = ctx.runner.map(tasks)
    rise, fall = res["delay"]["_figs"]["rise"], res["delay"]["_figs"]["fall"]
    kf = res["ck_fall"]
    leak, lost = res["leak"]
    cap_rise = mean_of(f["cap_CK_pf"] for f in list(rise.values()) + list(fall.values()))
    cap_fall = mean_of(f["cap_CK_pf"] for f in kf.values())
    passive_fall = [mean_of(kf[ckf[q][1][i]]["energy_pj"] for q in (0, 1))
                    for i in range(len(g.transitions))]
    return {
        "cell": CELL,
        "area": area_um2(CELL),
        "leakage": leak,
        "leakage_method": "DC operating point of each state (dcleak)",
        "leakage_lost_at_dc": lost,
        "pins": {
            "CK": {"rise_capacitance": cap_rise, "fall_capacitance": cap_fall,
                   # CK rising always toggles Q: its energy is in the CK -> Q arcs.
                   "passive_power": [{"rise_power": [0.0] * len(g.transitions),
                                      "fall_power": passive_fall}]},
            "Q": {"max_capacitance": g.loads[-1]},
        },
        "arcs": [dict(pin="Q", related_pin="CK", timing_type="rising_edge",
                      timing_sense="non_unate", **res["delay"]["CK->Q"])],
        "constraints": [{"pin": "CK", "related_pin": "CK", "timing_type": "min_pulse_width",
                         "rise_constraint": res["mpw"]["high"], "fall_constraint": res["mpw"]["low"]}],
    }
