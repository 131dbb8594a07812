"""Complement pins as the library's generator makes them.

A cell description names each complement pin with the pin it complements and
the generator cell, as {"PN": ("P", "lark_pgen")}.  The decks drive the
complemented pin from its source and the complement through a fixture, a copy
of the generator's own complement inverter (MNC and MPC from the generator's
circuit and sizing file) with its gate on that source and its output on the
complement pin.
"""
from dataclasses import dataclass

from .. import cells
from ..benches.spice import ROOT
from ..cdl import MODEL
from .runner import CharError

# the fixtures' own supply, which keeps their energy out of the cell's VDD
SUPPLY = "vfixture"


@dataclass(frozen=True)
class Inverter:
    pin: str            # the complement pin it drives
    of: str             # the pin whose source drives its gate
    generator: str      # the cell whose MNC and MPC these are
    wn: float           # um
    wp: float
    l: float


def described(cell: str, table) -> dict:
    """pin -> (pin, generator) of a cell description; CharError where garbled."""
    if table is None:
        return {}
    if not isinstance(table, dict):
        raise CharError(f"{cell}: complements {table!r} is not a table of pins")
    for pin, v in table.items():
        if not (isinstance(v, tuple) and len(v) == 2 and all(isinstance(x, str) for x in v)):
            raise CharError(f"{cell}: complement {pin} = {v!r} is not a (pin, generator cell) pair")
        if v[0] in table:
            raise CharError(f"{cell}: complement {pin} is made from {v[0]}, itself a complement")
    return dict(table)


def inverter(pin: str, of: str, generator: str, root=ROOT) -> Inverter:
    """The generator's complement inverter, sized by its sizing file; CharError
    where the file is missing or garbled or the generator has no such inverter."""
    try:
        _, _, circuit = cells.load(generator, root)
    except (KeyError, OSError, ValueError) as exc:
        raise CharError(f"{pin} from {generator}'s complement inverter: {exc}") from exc
    n, p = circuit.devices.get("MNC"), circuit.devices.get("MPC")
    if n is None or p is None or (n.kind, n.s, p.kind, p.s) != ("n", "VSS", "p", "VDD") \
            or (n.d, n.g) != (p.d, p.g):
        raise CharError(f"{generator} has no complement inverter MNC, MPC (one gate, one drain, "
                        "NMOS to VSS, PMOS to VDD)")
    if n.l != p.l:
        raise CharError(f"{generator}: MNC and MPC lengths differ ({n.l} and {p.l} um)")
    return Inverter(pin, of, generator, n.w, p.w, n.l)


def inverters(cell: str, table, inputs, root=ROOT) -> dict:
    """pin -> Inverter of each complement in a cell description."""
    out = {}
    for pin, (of, generator) in described(cell, table).items():
        if pin not in inputs or of not in inputs:
            raise CharError(f"{cell}: complement {pin} of {of}: not both inputs {list(inputs)}")
        out[pin] = inverter(pin, of, generator, root)
    return out


def lines(inv: Inverter, source: str, out: str, tag: str) -> list:
    """The fixture's deck lines.  Its gate follows the net `source` through a
    VCVS, so that the source's current is the cell's pin alone.  Its output
    drives the net `out` through a 0 V source V<pin><tag>, whose current is
    the complement pin's, with a driving source's sign."""
    pin = inv.pin.lower()
    gate, drain = f"{pin}{tag}_gate", f"{pin}{tag}_drive"
    size = f"l={inv.l:.3f}u ng=1 m=1"
    return [f"* {inv.pin} from {inv.of} through {inv.generator}'s complement inverter",
            f"E{pin}{tag} {gate} 0 {source} 0 1",
            f"XMNC{pin}{tag} {drain} {gate} 0 0 {MODEL['n']} w={inv.wn:.3f}u {size}",
            f"XMPC{pin}{tag} {drain} {gate} {SUPPLY} {SUPPLY} {MODEL['p']} w={inv.wp:.3f}u {size}",
            f"V{pin}{tag} {out} {drain} 0"]


def supply_line() -> str:
    return f"{SUPPLY.upper()} {SUPPLY} 0 {{vdd}}"
