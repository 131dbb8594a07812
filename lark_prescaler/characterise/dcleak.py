"""Static leakage: each state's DC operating point, one ngspice run a cell.

A stopped clock is a real state of a TSPC cell, and in it the dynamic nodes
settle where DC puts them, not where the last edge left them.  So the
Liberty leakage_power of a TSPC cell is taken here, not from the quiet time
before a transient edge.  It is also the cell's supply current with the
clock stopped: a transient from the state an edge leaves ends at this
operating point, after about 100 us at ss and 2 ms at tt (the stopped-clock
test of lark_tspc_div2), where a transient would have to run that long in
every state.

1. One copy of the cell a state, each with its own VDD source and its own
   input sources held at the state's levels.
2. The state's nets as .nodeset (not .ic): a guess that picks the state's
   DC solution, which the operating point then settles from.
3. `op` at ngspice's default gmin, then `op` again at gmin 1e-15; the
   figure is vdd times the supply current of the second.
4. A state is an error, never a figure, if its power hangs on gmin (a node
   left floating, with gmin's current deciding it), if the current is not
   positive, or if a value is missing or garbled.
5. A state whose outputs leave their rail at DC (a dynamic output that
   decays with the clock stopped) keeps the figure of where it settles and
   is marked not held.
"""
from ..benches.spice import BenchError, corner_header
from .decks import outer_nets
from .measure import SETTLED, mean_of
from .runner import CharError

GMIN_LOW = 1e-15                # the second operating point's gmin
# Hangs on gmin: the two operating points differ by more than this share of
# the smaller, plus an absolute 1 nW.
GMIN_SHARE = 0.5
GMIN_ABS_W = 1e-9
OPTIONS = ".option klu abstol=1e-9 vntol=1e-5 itl1=1000"


def _node(net: str, copy: str, pins) -> str:
    """The deck's name for a state net of one copy."""
    for p in pins:
        if p.lower() == net.lower():
            return f"{p.lower()}_{copy}"
    return f"x{copy}.{net.lower()}"


def names(tag: str, outputs) -> list:
    """The values a state echoes: supply current at each gmin, each output's level."""
    return [f"{tag}_i0", f"{tag}_i1"] + [f"{tag}_v_{o.lower()}" for o in outputs]


def deck(title: str, cell: str, header, netlist, pins, inputs, outputs,
         vdd: float, states: dict) -> str:
    """states: tag -> (input levels: pin -> 0 or 1, nets: net -> 0 or 1)."""
    if not states:
        raise CharError("a DC leakage deck needs at least one state")
    L = [f"* {title}", *header, OPTIONS, f".include {netlist}"]
    first, low = [], []
    for tag, (levels, nets) in states.items():
        if not tag.isalnum() or tag != tag.lower():
            raise CharError(f"state tag {tag!r} is not lower-case letters and digits")
        if set(levels) != set(inputs):
            raise CharError(f"state {tag}: levels for {sorted(levels)}, inputs are {sorted(inputs)}")
        driven = sorted(n for n in nets if n.lower() in {p.lower() for p in inputs})
        if driven:
            raise CharError(f"state {tag}: .nodeset on the driven input(s) {', '.join(driven)}")
        bad = [v for v in (*levels.values(), *nets.values()) if v not in (0, 1)]
        if bad:
            raise CharError(f"state {tag}: levels {bad} are not 0 or 1")
        conn = outer_nets(pins)
        conn.update({p: f"{p.lower()}_{tag}" for p in (*inputs, *outputs)})
        conn["VDD"] = f"vdd_{tag}"
        L.append(f"VDD_{tag} vdd_{tag} 0 {vdd:.6g}")
        for p in inputs:
            L.append(f"V{p.lower()}_{tag} {p.lower()}_{tag} 0 {levels[p] * vdd:.6g}")
        L.append(f"x{tag} " + " ".join(conn[p] for p in pins) + f" {cell}")
        L.append(".nodeset " + " ".join(f"v({_node(n, tag, pins)})={v * vdd:.6g}"
                                        for n, v in sorted(nets.items())))
        first += [f"let {tag}_i0 = -i(vdd_{tag})", f'echo "{tag}_i0 = $&{tag}_i0"']
        low += [f"let {tag}_i1 = -i(vdd_{tag})", f'echo "{tag}_i1 = $&{tag}_i1"']
        for o in outputs:
            n = f"{tag}_v_{o.lower()}"
            low += [f"let {n} = v({o.lower()}_{tag})", f'echo "{n} = $&{n}"']
    # each operating point's values echoed in its own plot; an op that fails
    # leaves its lines missing, and a missing line is an error
    body = [".control", "op", *first, f"option gmin={GMIN_LOW:g}", "op", *low, ".endc", ".end"]
    return "\n".join(L + body) + "\n"


def figures(values: dict, vdd: float, states: dict, outputs, finals: dict) -> dict:
    """tag -> {"leakage_nw": at gmin 1e-15, "held": outputs on their state's rail}.
    finals: tag -> output -> level.  A state whose output leaves its rail keeps
    its figure (the static power with the inputs stopped at the state's
    levels) and is marked not held: DC has no operating point in that state."""
    out = {}
    for tag in states:
        try:
            i0, i1 = values[f"{tag}_i0"], values[f"{tag}_i1"]
            vs = {o: values[f"{tag}_v_{o.lower()}"] for o in outputs}
        except KeyError as exc:
            raise CharError(f"DC state {tag}: no value {exc.args[0]}") from exc
        held = all(abs(v - finals[tag][o] * vdd) <= SETTLED * vdd for o, v in vs.items())
        if not (i0 > 0 and i1 > 0):
            raise CharError(f"DC state {tag}: supply current {i0:.3g} A, {i1:.3g} A at gmin "
                            f"{GMIN_LOW:g}: not a positive leakage")
        w0, w1 = vdd * i0, vdd * i1
        if abs(w0 - w1) >= GMIN_ABS_W + GMIN_SHARE * min(w0, w1):
            raise CharError(f"DC state {tag}: {w0 * 1e9:.4g} nW at the default gmin, "
                            f"{w1 * 1e9:.4g} nW at {GMIN_LOW:g}: a node hangs on gmin")
        out[tag] = {"leakage_nw": w1 * 1e9, "held": held}
    return out


def run(ctx, states: dict, finals: dict) -> dict:
    """tag -> figures of each state (see `figures`); one ngspice run."""
    try:
        header = corner_header(ctx.corner)
    except BenchError as exc:
        raise CharError(str(exc)) from exc
    text = deck(f"{ctx.cell} DC leakage, corner {ctx.corner.name}", ctx.cell, header,
                ctx.netlist, ctx.pins, ctx.inputs, ctx.outputs, ctx.corner.vdd, states)
    measures = [n for tag in states for n in names(tag, ctx.outputs)]
    values = ctx.runner.values(text, "dc_leakage", measures)
    return figures(values, ctx.corner.vdd, states, ctx.outputs, finals)


def by_when(ctx, groups: dict, outputs) -> tuple:
    """groups: `when` -> {tag: (input levels, state nets)}, the nets holding
    each output's level.  Returns (`when` -> mean leakage (nW) of its states,
    the tags of states whose outputs DC does not hold)."""
    states = {t: s for g in groups.values() for t, s in g.items()}
    if len(states) != sum(len(g) for g in groups.values()):
        raise CharError("a DC state tag is in two `when` groups")
    finals = {t: {o: nets[o] for o in outputs} for t, (_, nets) in states.items()}
    figs = run(ctx, states, finals)
    leak = {w: mean_of(figs[t]["leakage_nw"] for t in g) for w, g in groups.items()}
    return leak, sorted(t for t, f in figs.items() if not f["held"])
