"""What every cell's characterisation shares: its context (netlist, pin order,
corner, grid, runner), its power-up state from the cells configuration, its
area from the committed LEF."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import tomlfile
from ..benches.spice import (ROOT, BenchError, corner, corner_header, extracted_netlist,
                             read_subckt, schematic, wrapper_pins)
from . import complement
from .grid import GRID, Grid
from .runner import CharError, Runner

CONFIG = ROOT / "signoff" / "lark.toml"
LEVEL = {"vdd": 1, "0": 0}


@dataclass(frozen=True)
class Ctx:
    cell: str
    corner: object              # benches.spice.Corner
    netlist: Path
    pins: tuple                 # the netlist's pin order
    nets: frozenset             # the netlist's nets, lower case
    inputs: tuple
    outputs: tuple
    grid: Grid
    runner: Runner
    fixtures: dict = field(default_factory=dict)    # complement pin -> complement.Inverter


def context(cell: str, corner_name: str, inputs, outputs, runner: Runner,
            grid: Grid = GRID, root=ROOT, complements=None) -> Ctx:
    """The cell's context; CharError if the corner, netlist or schematic is
    unusable, or a complement's generator gives no inverter."""
    try:
        c = corner(corner_name)
        corner_header(c)
        netlist = extracted_netlist(cell, root)
        pins = wrapper_pins(netlist, schematic(cell, root), cell)
        nets = frozenset(n.lower() for n in read_subckt(netlist, cell).nets)
    except BenchError as exc:
        raise CharError(str(exc)) from exc
    signal = {p for p in pins if p not in ("VDD", "VSS")}
    if signal != set(inputs) | set(outputs):
        raise CharError(f"{cell}: the netlist's signal pins {sorted(signal)} are not the "
                        f"characteriser's inputs {list(inputs)} and outputs {list(outputs)}")
    fixtures = complement.inverters(cell, complements, inputs, root)
    return Ctx(cell, c, netlist, pins, nets, tuple(inputs), tuple(outputs), grid, runner, fixtures)


def check_state(ctx: Ctx, state: dict) -> None:
    """Every .ic net exists in the extracted netlist: ngspice would only warn."""
    missing = sorted(n for n in state if n.lower() not in ctx.nets)
    if missing:
        raise CharError(f"build/extracted/{ctx.cell}.spice has no net(s) {', '.join(missing)} "
                        "for the .ic state")


def start_state(cell: str, path=CONFIG) -> dict:
    """The cell's `start` nets in the cells configuration, as levels 0 or 1."""
    path = Path(path)
    data = tomlfile.load(path, "cells configuration", CharError)
    rows = [r for r in data.get("cell", []) if isinstance(r, dict) and r.get("name") == cell]
    if len(rows) != 1 or not isinstance(rows[0].get("start"), dict):
        raise CharError(f"cells configuration {path.name} gives no start for {cell}")
    out = {}
    for net, v in rows[0]["start"].items():
        if v not in LEVEL:
            raise CharError(f"{cell}: start level {net} = {v!r} is not \"vdd\" or \"0\"")
        out[net] = LEVEL[v]
    return out


def same_state(a: dict, b: dict) -> bool:
    """Equal net levels, net names compared without case (ngspice's rule)."""
    return {k.lower(): v for k, v in a.items()} == {k.lower(): v for k, v in b.items()}


def require_start(cell: str, state0: dict, path=CONFIG) -> None:
    """The characteriser's state 0 is the configuration's power-up state."""
    start = start_state(cell, path)
    if not same_state(start, state0):
        raise CharError(f"{cell}: the characteriser's state 0 {state0} is not the cells "
                        f"configuration's start {start}")


def area_um2(cell: str, root=ROOT) -> float:
    """Width x height of the committed LEF's SIZE."""
    path = Path(root) / "cells" / cell / f"{cell}.lef"
    if not path.is_file():
        raise CharError(f"LEF cells/{cell}/{cell}.lef is missing: its SIZE gives the area")
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not m:
        raise CharError(f"cells/{cell}/{cell}.lef has no SIZE line")
    return round(float(m.group(1)) * float(m.group(2)), 6)
