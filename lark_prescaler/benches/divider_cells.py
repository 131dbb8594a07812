"""The dividers that the divider bench measures: pins, states and models.

One entry a cell.  A state is a set of levels (1 = vdd, 0 = ground) on the
cell's own nets, as named in its extracted netlist; ports among them are
reached through the nets they are wired to.  A lark cell's states and their
levels are in its cell module (STATES, levels).  `start` is the power-up state of
a cell without reset (the `start` nets of the cells configuration); a cell
with a reset starts from a reset pulse instead, and its states are used only
by the power-up runs.
"""
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import get
from .spice import KIT, ROOT, BenchError, pdk_root

KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
DRIVER = "sg13g2_inv_2"                 # input driver: two in series, pins A Y VDD VSS


@dataclass(frozen=True)
class Model:
    """The function model run under Icarus, and how to set its state."""
    path: str                   # relative to the project root
    module: str
    clock: str
    out: str
    mode: str | None = None
    # state -> Verilog statements that put instance `dut` in it after time 0
    init: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Divider:
    cell: str
    clock: str
    out: str
    mode: str | None            # MC pin: divide by ratios[0] while 0, ratios[1] while 1
    reset: str | None           # active-low reset pin, pulsed at the start
    ties: dict                  # other pins -> a net of the instance (D and Q_N -> qn)
    ratios: dict                # MC level (None: no MC) -> N
    start: str | None           # state at power-up for a cell without reset
    states: tuple               # every state, for the power-up runs
    model: Model
    kit: bool = False           # a kit cell: schematic from the kit's CDL
    watch: tuple = ()           # inner nets that must divide like the output: a
                                # state bit the output does not show in every mode
    supplies: tuple = ("VDD", "VSS")
    dynamic: tuple = ()         # nets that float in one clock phase (TSPC stages)

    def levels(self, state: str, mc: int | None) -> dict:
        """{net: 0 or 1} of `state`; mc is the MC level at the start."""
        if state not in self.states:
            raise BenchError(f"{self.cell} has no state {state!r}; known: {', '.join(self.states)}")
        return _levels(self.cell)(state, mc)

    def schematic(self) -> Path:
        if self.kit:
            path = pdk_root() / KIT / KIT_CDL
            if not path.is_file():
                raise BenchError(f"$PDK_ROOT/{KIT}/{KIT_CDL} is missing")
            return path
        path = ROOT / "cells" / self.cell / f"{self.cell}.cdl"
        if not path.is_file():
            raise BenchError(f"schematic cells/{self.cell}/{self.cell}.cdl is missing")
        return path

    def ratio(self, mc: int | None) -> int:
        return self.ratios[mc if self.mode else None]


def _dfrbp(state, mc):
    # Slave net5 = Q (Q = !net1, net1 = !net5), net2 = !net5 its feedback;
    # with D = Q_N the master, transparent while CLK = 0, holds db = !D = Q,
    # net6 = db, net4 = !net6.
    q = {"Q=0": 0, "Q=1": 1}[state]
    return {"net5": q, "net1": 1 - q, "Q": q, "Q_N": 1 - q, "net2": 1 - q,
            "db": q, "net6": q, "net4": 1 - q}


def _levels(cell: str):
    """A lark cell's levels come from its cell module, the reference's from here."""
    return _dfrbp if cell == "sg13g2_dfrbp_1" else get(cell).levels

CELLS = {
    "lark_tspc_div2": Divider(
        cell="lark_tspc_div2", clock="CK", out="Q", mode=None, reset=None, ties={},
        ratios={None: 2}, start="qb=1", states=get("lark_tspc_div2").STATES, dynamic=("x", "y", "qb"),
        model=Model("cells/lark_tspc_div2/lark_tspc_div2.v", "lark_tspc_div2", "CK", "Q",
                    init={"qb=1": "", "qb=0": "dut.q = 1'b1;"})),
    "lark_tspc_div23": Divider(
        cell="lark_tspc_div23", clock="CK", out="Q", mode="MC", reset=None, ties={},
        ratios={0: 2, 1: 3}, start="00", states=get("lark_tspc_div23").STATES,
        # Q1 (qb1 = !Q1) follows Q2 in both modes; with MC = 0 the output
        # does not show it, yet a switch to MC = 1 needs it.
        watch=("qb1",),
        dynamic=("x1", "y1", "qb1", "x2", "y2", "qb2"),
        model=Model("cells/lark_tspc_div23/lark_tspc_div23.v", "lark_tspc_div23", "CK", "Q", "MC",
                    init={s: f"dut.q1 = 1'b{s[0]}; dut.q2 = 1'b{s[1]};" for s in ("00", "01", "10", "11")})),
    "lark_pl_div2": Divider(
        cell="lark_pl_div2", clock="CK", out="Q", mode=None, reset=None, ties={},
        ratios={None: 2}, start="Q=0", states=get("lark_pl_div2").STATES,
        model=Model("cells/lark_pl_div2/lark_pl_div2.v", "lark_pl_div2", "CK", "Q",
                    init={"Q=0": "", "Q=1": "dut.q = 1'b1;"})),
    # Reference divider: the kit's flip-flop with Q_N fed to D, reset at the start.
    "sg13g2_dfrbp_1": Divider(
        cell="sg13g2_dfrbp_1", clock="CLK", out="Q", mode=None, reset="RESET_B",
        ties={"D": "qn", "Q_N": "qn"}, ratios={None: 2}, start=None, states=("Q=0", "Q=1"),
        model=Model("benches/dfrbp_div2.v", "dfrbp_div2", "CLK", "Q",
                    init={"Q=0": "", "Q=1": "dut.q = 1'b1;"}),
        kit=True),
}


def divider(cell: str) -> Divider:
    if cell not in CELLS:
        raise BenchError(f"the divider bench knows no cell {cell!r}; known: {', '.join(CELLS)}")
    return CELLS[cell]
