"""From a table deck's measures to figures in Liberty units.

Per point: delay and slew (ns), internal energy (pJ), each measured input's
charge over swing (pF), and the leakage before the edge (nW).

- Delay: input at 50% of vdd to output at 50%; slew: the output's 20-80% time.
- Energy: charge from the VDD source from just before the edge to the end of
  the window, times vdd, less the leakage over the window, less C_load vdd^2
  where the output rises (the load's charge comes from VDD then).
- Capacitance: the charge the input's source gives (rising) or takes back
  (falling) over the window, over vdd; for a complement pin, the charge its
  fixture's output gives the pin.
- Leakage: vdd times the mean supply current over the quiet time before the
  edge, from the point's .ic state (lark_ppcla's Liberty figure; the TSPC
  cells' Liberty leakage comes from dcleak, and this one is taken out of
  the energy only).

A point whose outputs do not end within SETTLED of their expected rail, a
charge of the wrong sign or a leakage that is not positive is a CharError:
the window was too short, or the state was not the one the point claims.
"""
from statistics import mean

from . import decks
from .decks import Point
from .runner import CharError

SETTLED = 0.02          # outputs end within this share of vdd of their rail


def run_table(ctx, name: str, points, fixtures=None) -> dict:
    """tag -> figures of every point; one ngspice run.  fixtures: the
    complement pins made by fixtures, the cell's own where None; a complement
    without one is driven from its levels."""
    deck = decks.table_deck(f"{ctx.cell} {name}, corner {ctx.corner.name}", ctx.cell,
                            ctx.corner, ctx.netlist, ctx.pins, ctx.inputs, ctx.outputs,
                            points, ctx.fixtures if fixtures is None else fixtures)
    values = ctx.runner.values(deck, name, decks.table_measures(points, ctx.outputs))
    return {pt.tag: figures(pt, values, ctx.corner.vdd, ctx.outputs) for pt in points}


def figures(pt: Point, values: dict, vdd: float, outputs) -> dict:
    t = pt.tag
    where = f"point {t} (tin {pt.tin_ns:g} ns, load {pt.load_pf:g} pF)"
    for o in outputs:
        v = values[f"{t}_v_{o.lower()}"]
        want = pt.final[o]
        if abs(v - want * vdd) > SETTLED * vdd:
            raise CharError(f"{where}: {o} ends at {v:.4g} V, not within {SETTLED:.0%} of "
                            f"{want * vdd:g} V: window too short or wrong state")
    i_leak = -values[f"{t}_l"]
    if not i_leak > 0:
        raise CharError(f"{where}: supply current before the edge is {-i_leak:.3g} A, "
                        "not a positive leakage")
    window = pt.end_s - (pt.edge_s - decks.PRE)
    e = vdd * -values[f"{t}_q"] - vdd * i_leak * window
    rising = [o for o in outputs if pt.final[o] == 1 and pt.state.get(o, pt.final[o]) == 0]
    if pt.out is not None and pt.out_dir == "rise" and pt.out not in rising:
        rising.append(pt.out)
    e -= len(rising) * pt.load_pf * 1e-12 * vdd ** 2
    out = {"energy_pj": e * 1e12, "leakage_nw": vdd * i_leak * 1e9}
    for p in pt.charge_pins:
        a, b = pt.levels[p]
        if a == b:
            raise CharError(f"{where}: charge of {p}, which does not switch")
        q = -values[f"{t}_c_{p.lower()}"] if b > a else values[f"{t}_c_{p.lower()}"]
        if not q > 0:
            raise CharError(f"{where}: {p}'s source gave {q:.3g} C over its edge: "
                            "not a capacitance")
        out[f"cap_{p}_pf"] = q / vdd * 1e12
        if pt.pulse_s is not None:
            # the return edge moves the pin the other way
            back = values[f"{t}_r_{p.lower()}"] if b > a else -values[f"{t}_r_{p.lower()}"]
            if not back > 0:
                raise CharError(f"{where}: {p}'s source gave {back:.3g} C over its return "
                                "edge: not a capacitance")
            out[f"cap_{p}_return_pf"] = back / vdd * 1e12
    if pt.out is not None:
        d, s = values[f"{t}_d"], values[f"{t}_s"]
        if not s > 0:
            raise CharError(f"{where}: slew {s:.3g} s is not positive")
        out["delay_ns"] = d * 1e9
        out["slew_ns"] = s * 1e9
    return out


def table_2d(figs: dict, tags, key: str) -> list:
    """Rows over index_1, columns over index_2, from tags[i][j]."""
    return [[figs[tag][key] for tag in row] for row in tags]


def mean_of(values) -> float:
    values = list(values)
    if not values:
        raise CharError("no value to average")
    return mean(values)
