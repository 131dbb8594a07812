"""lark_pgen's CK -> P tables against a fresh ngspice run.

signoff's logic and arcs checks read a cell's outputs once they have
settled, and lark_pgen's P is back at 0 by then, so they judge none of its
arcs (signoff/pending, the 'tool:' rows of lark_pgen).  This check stands in
for the arcs check: at two grid points and one point between grid points,
P's rise and its return on the characteriser's running clock are
simulated on signoff's extracted netlist (straight CK ramps, both outputs
loaded alike) and the Liberty of the corner is looked up there.  Each
delay and slew must lie within 5% or 2 ps of ngspice, the arcs check's
bound.

    python -m lark_prescaler.characterise.pgen_check           (as a signoff bench)
    python -m lark_prescaler.characterise.pgen_check --corner tt

Prints every figure as `name = value` and `arc_error`, the worst error as a
share of its bound; exits non-zero when a run, a table or an input fails.
"""
import argparse
import os
import sys
from pathlib import Path

from .. import libread
from ..benches.spice import (ROOT, BenchError, corner, extracted_netlist, read_subckt,
                             schematic, wrapper_pins)
from .common import Ctx
from .grid import PGEN_GRID, GridError, interpolate
from .interp import ABS_NS, REL
from .measure import run_table
from .pgen import CELL, IDLE, INPUTS, OUTPUTS, RISE, running
from .runner import CharError, Runner
from .tables import grid_points

# (transition ns, load pF): grid points, and a point between grid points
POINTS = ((0.04, 0.001), (0.1, 0.0015), (0.15, 0.00125))
RUNS = 1                # ngspice runs a corner (lark_prescaler.budget)
TABLES = {"cell_rise": ("rise", "delay_ns"), "rise_transition": ("rise", "slew_ns"),
          "cell_fall": ("fall", "delay_ns"), "fall_transition": ("fall", "slew_ns")}


class CheckError(RuntimeError):
    pass


def liberty_tables(path: Path) -> dict:
    """Table name -> (values, index_1, index_2) of lark_pgen's CK -> P arc."""
    try:
        lib = libread.read(path)
        cell = lib.one("cell", CELL)
        arcs = [t for t in cell.one("pin", "P").find("timing")
                if t.attrs.get("related_pin", "").strip('"') == "CK"]
        if len(arcs) != 1:
            raise CheckError(f"{path.name}: {CELL} pin P has {len(arcs)} timing groups from CK, not one")
        out = {}
        for name in TABLES:
            tab = arcs[0].one(name)
            out[name] = (libread.values(tab), tuple(libread.index(tab, 1)),
                         tuple(libread.index(tab, 2)))
    except (libread.LibertyError, KeyError, ValueError, TypeError) as exc:
        raise CheckError(f"{path.name}: {CELL} CK -> P: {exc}") from None
    return out


def compare(tables: dict, sims: dict) -> list:
    """Rows (table, transition, load, ngspice ns, Liberty ns, error share of
    the bound) for every point of sims: (transition, load) -> table -> ns."""
    rows = []
    for (t, c), values in sims.items():
        for name in TABLES:
            if name not in tables or name not in values:
                raise CheckError(f"no {name} at {t:g} ns, {c:g} pF")
            sim = values[name]
            try:
                lib = interpolate(*tables[name], t, c)
            except GridError as exc:
                raise CheckError(f"{name}: {exc}") from None
            bound = max(REL * abs(sim), ABS_NS)
            rows.append((name, t, c, sim, lib, abs(lib - sim) / bound))
    return rows


def worst(rows) -> tuple:
    if not rows:
        raise CheckError("no table was compared")
    return max(rows, key=lambda r: r[-1])


def simulate(ctx: Ctx) -> dict:
    """(transition, load) -> table name -> ngspice value (ns); one ngspice run."""
    points, tags = [], {}
    for k, (t, c) in enumerate(POINTS):
        for d in ("rise", "fall"):
            pts, tg = grid_points(((t,), (c,)), f"{d[0]}{k}_", RISE, {}, IDLE, "P", d, ("CK",))
            points += running(pts)
            tags[(t, c, d)] = tg[0][0]
    figs = run_table(ctx, "pgen_check", points)
    return {(t, c): {name: figs[tags[(t, c, d)]][key] for name, (d, key) in TABLES.items()}
            for t, c in POINTS}


def context(corner_name: str, netlist: Path, folder: Path) -> Ctx:
    try:
        c = corner(corner_name)
        pins = wrapper_pins(netlist, schematic(CELL), CELL)
        nets = frozenset(n.lower() for n in read_subckt(netlist, CELL).nets)
    except BenchError as exc:
        raise CheckError(str(exc)) from None
    return Ctx(CELL, c, netlist, pins, nets, INPUTS, OUTPUTS, PGEN_GRID, Runner(folder, 1))


def main(argv=None, env=None) -> int:
    env = os.environ if env is None else env
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.characterise.pgen_check")
    ap.add_argument("--corner", help="run here at this corner (default: signoff's corner)")
    a = ap.parse_args(argv)
    try:
        if a.corner:
            name, netlist = a.corner, extracted_netlist(CELL)
            folder = ROOT / "build" / "pgen_check" / name
            Runner(folder, 1).clear()
        else:
            missing = [k for k in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
            if missing:
                raise CheckError(f"not run by signoff, or signoff set no {', '.join(missing)}: "
                                 "use --corner")
            name, netlist = env["SIGNOFF_CORNER"], Path(env["SIGNOFF_NETLIST"])
            folder = Path(env["SIGNOFF_DIR"]) / "pgen_check"
        ctx = context(name, netlist, folder)
        tables = liberty_tables(ROOT / "lib" / f"lark_{name}.lib")
        rows = compare(tables, simulate(ctx))
        w = worst(rows)
    except (CheckError, CharError, BenchError) as exc:
        print(f"pgen_check: error: {exc}", file=sys.stderr)
        return 1
    for table, t, c, sim, lib, share in rows:
        tag = f"{table}_{t * 1000:g}ps_{c * 1000:g}ff".replace(".", "p")
        print(f"{tag}_ngspice_ps = {sim * 1000:.4g}")
        print(f"{tag}_liberty_ps = {lib * 1000:.4g}")
    print(f"# worst: {w[0]} at {w[1]:g} ns, {w[2]:g} pF")
    print(f"arc_error = {w[-1]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
