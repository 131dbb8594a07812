"""Divide-by-2 cells from their description: Q toggles on each rising edge
of a clock (lark_tspc_div2, lark_pl_div2) or on each pulse of it
(lark_pl_div2_core, whose PN its generator's complement inverter makes from
P: the description names the generator, and every transient drives PN
through that inverter, lark_prescaler.characterise.complement).  The DC
leakage runs hold PN at its level, where the inverter stands at DC.

The description is the cell module's TOGGLE and state(clock, q) (the design
reference, section 6); the Liberty is an ff clocked on the clock with
next_state IQN.  An edge-clocked cell's constraint probes test each state in
both histories of HISTORIES.

A pulse-clocked cell has no state with its clock high: a pulse held high
lets the feedback race.  Its minimum pulse width is the least width at which
Q reaches its new rail from either state, since a pulse past the race
toggles Q twice and fails any level read at the end; the race itself is for
the window configuration's benches.  Each point of its delay tables is one
pulse of PULSE_SHARE x that width, and its pins' charge comes from the
sharpest row, whose pulses reach both rails.
"""
from dataclasses import dataclass, replace
from functools import partial

from .. import cells
from . import complement, dcleak
from .common import CONFIG, area_um2, check_state, require_start, same_state, start_state
from .decks import edges_pwl
from .grid import PULSE_GRID, interpolate_1d, ramp_s
from .measure import mean_of, run_table, table_2d
from .probes import Lockstep, ProbeSpec, member_probe, run_members
from .runner import CharError
from .search import chain
from .tables import (PULSE_FIRST_PS, PULSE_MAX_PROBES, PULSE_RES_PS, PULSE_SPAN,
                     PULSE_SPAN_MIN_PS, PULSE_WHOLE_PS, READ_BEFORE_S, SETTLE_S, START_S,
                     clock_train, grid_points, line_points, normal_phase_s, read_time)

HISTORIES = """A TSPC cell's floating nodes hold what the last edges left: a node
above the rail after a precharge couples into it, stack nodes partly
discharged.  So each constraint probe tests each state in two histories and
takes the worse: reached through one normal clock cycle (as in operation at
speed), and from the .ic state, where the floating stack nodes sit at their
DC balance (as after a long idle clock phase: the limit as the phase grows)."""

PULSE_SHARE = 1.25      # the specification's margin above the minimum pulse width
KEYS = {"clock", "out", "complements", "pulse", "start", "tail_ps", "clock_max_transition_ns"}


def describe(cell: str) -> "Toggle":
    """The cell's Toggle from its cell module; CharError for a cell with no
    description or a garbled one."""
    try:
        m = cells.get(cell)
    except KeyError as exc:
        raise CharError(str(exc)) from exc
    d = getattr(m, "TOGGLE", None)
    if not isinstance(d, dict) or not callable(getattr(m, "state", None)):
        raise CharError(f"{cell}: its cell module gives no TOGGLE description and state(clock, q)")
    if set(d) - KEYS or not {"clock", "out"} <= set(d):
        raise CharError(f"{cell}: TOGGLE keys {sorted(d)}; it takes {sorted(KEYS)}, "
                        "clock and out at least")
    comp = complement.described(cell, d.get("complements"))
    pins = {p for p, kind in m.PININFO.items() if kind in ("I", "O")}
    named = {d["clock"], d["out"], *comp}
    if named != pins or any(of != d["clock"] for of, _ in comp.values()):
        raise CharError(f"{cell}: TOGGLE names {sorted(map(str, named))}, the cell's signal pins are "
                        f"{sorted(pins)}; complements must be of the clock")
    start = d.get("start")
    if start is not None and not (isinstance(start, tuple) and len(start) == 2):
        raise CharError(f"{cell}: TOGGLE start {start!r} is not a (cell, instance) pair")
    tail = d.get("tail_ps", 0)
    if not isinstance(tail, (int, float)) or isinstance(tail, bool) or not 0 <= tail <= 2000:
        raise CharError(f"{cell}: TOGGLE tail_ps {tail!r} is not a time from 0 to 2000 ps")
    limit = d.get("clock_max_transition_ns")
    if limit is not None and (not isinstance(limit, (int, float)) or isinstance(limit, bool)
                              or not 0 < limit <= 2):
        raise CharError(f"{cell}: TOGGLE clock_max_transition_ns {limit!r} is not a time above 0 "
                        "and at most 2 ns")
    return Toggle(cell, d["clock"], d["out"], comp, bool(d.get("pulse", False)), m.state, start,
                  tail * 1e-12, limit)


@dataclass(frozen=True)
class Toggle:
    cell: str
    clock: str
    out: str
    complements: dict           # pin -> (the clock, the generator whose inverter makes it)
    pulse: bool                 # a pulse toggles Q (an edge otherwise)
    state: object               # state(clock level, q) -> .ic nets
    start: tuple | None = None  # (cell, instance) whose power-up state is this cell's
    tail_s: float = 0.0         # added to each table point's window and each normal
                                # clock phase of a probe, for a slow output
    clock_max_transition: float | None = None   # ns, below the grid's largest

    @property
    def CELL(self):
        return self.cell

    @property
    def INPUTS(self):
        return (self.clock, *self.complements)

    @property
    def OUTPUTS(self):
        return (self.out,)

    @property
    def COMPLEMENTS(self):
        return self.complements

    @property
    def STATE0(self):
        return self.state(0, 0)

    @property
    def clock_levels(self) -> tuple:
        """The clock levels of a state: a pulse held high is none."""
        return (0,) if self.pulse else (0, 1)

    @property
    def LIBERTY(self) -> dict:
        pins = {self.clock: {"direction": "input", "clock": True}}
        if self.clock_max_transition is not None:
            pins[self.clock]["max_transition"] = self.clock_max_transition
        pins.update({p: {"direction": "input"} for p in self.complements})
        pins[self.out] = {"direction": "output", "function": "IQ"}
        out = {"state": f'ff (IQ, IQN) {{\n  clocked_on : "{self.clock}";\n  next_state : "IQN";\n}}',
               "pins": pins}
        if self.pulse:
            out["grid"] = PULSE_GRID
        return out

    def levels(self, a: int, b: int) -> dict:
        """Input levels: the clock from a to b, each complement the inverse."""
        out = {self.clock: (a, b)}
        out.update({p: (1 - a, 1 - b) for p in self.complements})
        return out

    def when(self, ck: int, q: int) -> str:
        return f"{'' if ck else '!'}{self.clock}&{'' if q else '!'}{self.out}"

    def dc_states(self) -> dict:
        """dcleak's groups: one DC state a `when`, the .ic nets as .nodeset."""
        return {self.when(ck, q): {f"c{ck}q{q}": ({p: v[0] for p, v in self.levels(ck, ck).items()},
                                                   self.state(ck, q))}
                for ck in self.clock_levels for q in (0, 1)}

    # runs

    def run(self, ctx, name, points) -> dict:
        return run_table(ctx, name, points)

    def delay_tables(self, ctx, axes, name="", widths=None) -> dict:
        """Clock -> Q tables over axes = (transitions, loads): arc key ->
        figures by table name.  widths: where a pulse toggles, the pulse (s)
        at each transition.  Also used at mid-points by the interpolation
        check."""
        if self.pulse and widths is None:
            raise CharError(f"{self.cell}: a pulse-clocked cell's tables need the pulse widths")
        q, ck = self.out, self.clock
        pins = self.INPUTS
        lv = self.levels(0, 1)
        rise_pts, rise_tags = grid_points(axes, "r", lv, self.state(0, 0), {q: 1}, q, "rise", pins)
        fall_pts, fall_tags = grid_points(axes, "f", lv, self.state(0, 1), {q: 0}, q, "fall", pins)
        if self.pulse:
            rise_pts = [replace(p, pulse_s=widths(p.tin_ns)) for p in rise_pts]
            fall_pts = [replace(p, pulse_s=widths(p.tin_ns)) for p in fall_pts]
        if self.tail_s:
            rise_pts = [replace(p, tail_s=p.tail_s + self.tail_s) for p in rise_pts]
            fall_pts = [replace(p, tail_s=p.tail_s + self.tail_s) for p in fall_pts]
        res = ctx.runner.map({
            "rise": lambda: self.run(ctx, f"q_rise{name}", rise_pts),
            "fall": lambda: self.run(ctx, f"q_fall{name}", fall_pts),
        })
        rise, fall = res["rise"], res["fall"]
        return {f"{ck}->{q}": {
            "cell_rise": table_2d(rise, rise_tags, "delay_ns"),
            "rise_transition": table_2d(rise, rise_tags, "slew_ns"),
            "cell_fall": table_2d(fall, fall_tags, "delay_ns"),
            "fall_transition": table_2d(fall, fall_tags, "slew_ns"),
            "rise_power": table_2d(rise, rise_tags, "energy_pj"),
            "fall_power": table_2d(fall, fall_tags, "energy_pj"),
        }, "_figs": {"rise": rise, "fall": fall, "rise_tags": rise_tags, "fall_tags": fall_tags}}

    def table_args(self, result: dict) -> dict:
        """delay_tables' arguments beyond the axes, from a characterisation's
        result: the pulse widths of its minimum pulse width table."""
        if not self.pulse:
            return {}
        return {"widths": _widths(result["pulse_grid"], result["min_pulse_ns"])}

    def plan(self, grid) -> dict:
        """The most ngspice runs at one corner (lark_prescaler.budget): the
        rise and fall tables, the clock-fall table where an edge toggles and
        the leakage run; each pulse-width search's probes."""
        pulse = len(grid.constraint) * PULSE_MAX_PROBES
        if self.pulse:
            return {"tables": 3, "batches": {"mpw": {"high": pulse}}}
        return {"tables": 4, "batches": {"mpw": {"high": pulse, "low": pulse}}}

    # minimum pulse width

    def _edge_mpw_spec(self, high: bool, tin_ns: float, w_ps: float) -> ProbeSpec:
        """Copies in both states toggle at each edge of a clock with one narrow
        phase of width w: high (the first pulse) or low (between the first and
        second rising edges).  Each state in two histories, both of which must
        work (see HISTORIES): a and b come to it through one normal clock cycle,
        c and d start in it from the .ic state."""
        w = w_ps * 1e-12
        n = normal_phase_s(tin_ns) + self.tail_s
        wave, edges, k, idle = clock_train(tin_ns, [w, n, n] if high else [n, w, n], preamble=1)
        stop = edges[-1] + n
        first = read_time(edges[k + 2] if high else edges[k + 1], tin_ns)
        end = stop - READ_BEFORE_S
        # the preamble's edge toggles a and b: a ends it in state 0, b in state 1
        st = self.state
        copies = {"a": (st(0, 1), self._waves(wave)), "b": (st(0, 0), self._waves(wave)),
                  "c": (st(0, 0), self._waves(idle)), "d": (st(0, 1), self._waves(idle))}
        reads, want = [], {}
        for c, q in (("a", 0), ("b", 1), ("c", 0), ("d", 1)):       # Q in the state tested
            reads += [(f"q{c}1", c, self.out, first), (f"q{c}2", c, self.out, end)]
            want.update({f"q{c}1": 1 - q, f"q{c}2": q})
        return ProbeSpec(copies, tuple(reads), want, stop)

    def _pulse_mpw_spec(self, tin_ns: float, w_ps: float) -> ProbeSpec:
        """One pulse of width w: copy a from Q = 0 must reach 1, copy b from
        Q = 1 must reach 0, at any time after the pulse starts."""
        w, r = w_ps * 1e-12, ramp_s(tin_ns)
        tp = START_S + r / 2
        wave = edges_pwl(0, [tp, tp + w], r)
        stop = tp + w + r / 2 + SETTLE_S
        reads = (("qa", "a", self.out, ("max", START_S, stop - READ_BEFORE_S)),
                 ("qb", "b", self.out, ("min", START_S, stop - READ_BEFORE_S)))
        return ProbeSpec({"a": (self.state(0, 0), self._waves(wave)),
                          "b": (self.state(0, 1), self._waves(wave))},
                         reads, {"qa": 1, "qb": 0}, stop)

    def _waves(self, clock_wave) -> dict:
        """The driven inputs' waves: the clock alone, the fixtures make its complements."""
        return {self.clock: clock_wave}

    def constraints(self, ctx) -> dict:
        """Minimum pulse width (ns): high, and low where an edge toggles; the
        searches in lockstep."""
        kinds = ("high",) if self.pulse else ("high", "low")
        batch = Lockstep(ctx, "mpw", kinds)

        def spec(kind, t, w):
            if self.pulse:
                return self._pulse_mpw_spec(t, w)
            return self._edge_mpw_spec(kind == "high", t, w)

        def table(kind):
            def probe_for(t):
                return member_probe(batch, kind, partial(spec, kind, t))
            ps_ = chain((ctx.grid.constraint,), probe_for, PULSE_RES_PS, PULSE_MAX_PROBES,
                        PULSE_WHOLE_PS, PULSE_FIRST_PS, PULSE_SPAN, PULSE_SPAN_MIN_PS)
            return [v * 1e-3 for v in ps_]
        return run_members(batch, {k: partial(table, k) for k in kinds})

    # the whole cell

    def require_start(self, path=CONFIG) -> None:
        """State 0 is the power-up state: the cell's own in the cells
        configuration, or its holder's through the instance."""
        if self.start is None:
            require_start(self.cell, self.STATE0, path)
            return
        holder, inst = self.start
        try:
            conns = cells.load(holder, path.parents[1])[2].subcells[inst][1]
        except (KeyError, OSError, ValueError) as exc:
            raise CharError(f"{self.cell}: no instance {inst} in {holder} ({exc})") from exc
        ports = {outer.lower(): port for port, outer in conns.items() if port in self.OUTPUTS}
        mine = {}
        for net, v in start_state(holder, path).items():
            if net.lower().startswith(f"{inst.lower()}_"):
                mine[net[len(inst) + 1:]] = v
            elif net.lower() in ports:
                mine[ports[net.lower()]] = v
        if not same_state(mine, self.STATE0):
            raise CharError(f"{self.cell}: the characteriser's state 0 {self.STATE0} is not "
                            f"{holder}'s start through {inst} {mine}")

    def characterise(self, ctx) -> dict:
        self.require_start()
        for ck in self.clock_levels:
            for q in (0, 1):
                check_state(ctx, self.state(ck, q))
        if self.pulse:
            return self._pulsed(ctx)
        g = ctx.grid
        ckf = {}
        for q in (0, 1):
            pts, tags = line_points(g, f"k{q}_", self.levels(1, 0), self.state(1, q), {self.out: q},
                                    self.INPUTS)
            ckf[q] = ([replace(p, tail_s=p.tail_s + self.tail_s) for p in pts], tags)
        tasks = {
            "delay": lambda: self.delay_tables(ctx, (g.transitions, g.loads)),
            "ck_fall": lambda: self.run(ctx, "ck_fall", ckf[0][0] + ckf[1][0]),
            "mpw": lambda: self.constraints(ctx),
            "leak": lambda: dcleak.by_when(ctx, self.dc_states(), self.OUTPUTS),
        }
        res = ctx.runner.map(tasks)
        figs = res["delay"]["_figs"]
        kf = res["ck_fall"]
        both = list(figs["rise"].values()) + list(figs["fall"].values())
        ck = self.clock
        pins = {}
        for p in self.INPUTS:
            # a complement falls where the clock rises
            up = mean_of(f[f"cap_{p}_pf"] for f in both)
            down = mean_of(f[f"cap_{p}_pf"] for f in kf.values())
            pins[p] = {"rise_capacitance": up if p == ck else down,
                       "fall_capacitance": down if p == ck else up}
        passive_fall = [mean_of(kf[ckf[q][1][i]]["energy_pj"] for q in (0, 1))
                        for i in range(len(g.transitions))]
        # the clock rising always toggles Q: its energy is in the arcs
        pins[ck]["passive_power"] = [{"rise_power": [0.0] * len(g.transitions),
                                      "fall_power": passive_fall}]
        return self._result(ctx, res["delay"], res["leak"], pins,
                            [{"pin": ck, "related_pin": ck, "timing_type": "min_pulse_width",
                              "rise_constraint": res["mpw"]["high"],
                              "fall_constraint": res["mpw"]["low"]}])

    def _pulsed(self, ctx) -> dict:
        g = ctx.grid
        res = ctx.runner.map({
            "mpw": lambda: self.constraints(ctx),
            "leak": lambda: dcleak.by_when(ctx, self.dc_states(), self.OUTPUTS),
        })
        mpw = res["mpw"]["high"]
        widths = _widths(g.constraint, mpw)
        delay = self.delay_tables(ctx, (g.transitions, g.loads), widths=widths)
        figs = delay["_figs"]
        # the pins' charge from the sharpest row, whose pulses reach both rails
        sharp = [figs[k][t] for k in ("rise", "fall") for t in figs[f"{k}_tags"][0]]
        ck = self.clock
        pins = {}
        for p in self.INPUTS:
            first = mean_of(f[f"cap_{p}_pf"] for f in sharp)
            back = mean_of(f[f"cap_{p}_return_pf"] for f in sharp)
            pins[p] = {"rise_capacitance": first if p == ck else back,
                       "fall_capacitance": back if p == ck else first}
        out = self._result(ctx, delay, res["leak"], pins,
                           [{"pin": ck, "related_pin": ck, "timing_type": "min_pulse_width",
                             "rise_constraint": mpw}])
        out["pulse_grid"] = list(g.constraint)
        out["min_pulse_ns"] = mpw
        out["arc_pulse_ns"] = [widths(t) * 1e9 for t in g.transitions]
        return out

    def _result(self, ctx, delay, leak, pins, constraints) -> dict:
        leakage, lost = leak
        pins[self.out] = {"max_capacitance": ctx.grid.loads[-1]}
        ck = self.clock
        return {
            "cell": self.cell,
            "area": area_um2(self.cell),
            "leakage": leakage,
            "leakage_method": "DC operating point of each state (dcleak)",
            "leakage_lost_at_dc": lost,
            "pins": pins,
            "arcs": [dict(pin=self.out, related_pin=ck, timing_type="rising_edge",
                          timing_sense="non_unate", **delay[f"{ck}->{self.out}"])],
            "constraints": constraints,
        }


def _widths(axis, mpw_ns):
    """The arc points' pulse (s) at a transition (ns): PULSE_SHARE x the
    minimum pulse width, interpolated over the constraint transitions."""
    def at(t):
        return PULSE_SHARE * interpolate_1d(mpw_ns, tuple(axis), t) * 1e-9
    return at
