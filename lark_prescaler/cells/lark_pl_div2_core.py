"""lark_pl_div2_core: lark_pl_div2 without its pulse generator, one modified
PPCLA latch (lark_ppcla's devices and names) with its inverted output fed
back to D.

P, PN -> Q.  The input transmission gate (MNT, MPT) passes D to the storage
node s while P = 1; the forward inverter (MNF, MPF) gives qy = !s, the output
inverter (MNO, MPO) Q = !qy and the feedback inverter (MNB, MPB) fb = !qy,
which closes the loop through the pass gate (MNG, MPG) while P = 0.  Two
inverters take D from qy: a stack (MNE1.., MPE1..; depth and length from
the sizing file's [delay] table, as in lark_pgen's generator) gives db = !qy
and MND, MPD D = !db = !s, so each pulse on P toggles Q.

The race limit w_race is set by the loop s -> qy -> db -> D -> s: a pulse
longer than the loop's delay lets the new D through the open gate and
toggles the latch twice.  D is taken from qy rather than fb, so that the
weak feedback inverter, which must flip before the gate closes, keeps
lark_ppcla's load.
"""
from .. import sizingfile
from ..circuit import Circuit, Device, from_table
from . import lark_ppcla

NAME = "lark_pl_div2_core"
PORTS = ("P", "PN", "Q", "VDD", "VSS")
PININFO = {"P": "I", "PN": "I", "Q": "O", "VDD": "B", "VSS": "B"}

# name: (type, drain, gate, source): lark_ppcla's latch, and the driver of D
DEVICES = {
    **lark_ppcla.DEVICES,
    "MND": ("n", "D", "db", "VSS"),
    "MPD": ("p", "D", "db", "VDD"),
}

# Lower row: lark_ppcla's, then the stack to db beside the feedback
# inverter's rail slot.  Upper row: both gates of the loop around s, then the
# D driver after a spacer, since the gates end on D below and fb above.
LOWER = {
    "columns": [("MNO", "MPO"), ("MNF", "MPF"), (None, None), ("MNB", "MPB")],
    "n": ["Q", "VSS", "qy", "fb", "VSS"],
    "p": ["Q", "VDD", "qy", "fb", "VDD"],
}
PLACEMENT = {
    "upper": {
        "columns": [("MNT", "MPG"), ("MNG", "MPT"), (None, None), ("MND", "MPD")],
        "n": ["D", "s", "fb", "D", "VSS"],
        "p": ["fb", "s", "D", "D", "VDD"],
    },
}

PINS = {
    "P": ("gate", "upper", 0),
    "PN": ("gate", "upper", 1),
    "Q": ("slot", "lower", "n", 0),
}

WIDTHS = {**{name: v[0] for name, v in DEVICES.items()}, "MNE": "n", "MPE": "p"}

DELAY_L_MAX = 2.0
DEPTH_MAX = 4


def check_params(s: dict) -> None:
    sizingfile.check_delay(s, DELAY_L_MAX, DEPTH_MAX)

# each state's levels, with P low and PN high
STATES = ("Q=0", "Q=1")


def levels(state: str, mc=None) -> dict:
    q = {"Q=0": 0, "Q=1": 1}[state]
    return {"s": q, "qy": 1 - q, "Q": q, "fb": q, "db": q, "D": 1 - q}


def circuit(sizing: dict) -> Circuit:
    dev = from_table(DEVICES, sizing)
    k, ld, w = sizing["delay"]["depth"], sizing["delay"]["l"], sizing["w"]
    # the stack qy -> db: db .. ne1 .. VSS and db .. pe1 .. VDD
    for kind, rail, pre in (("n", "VSS", "ne"), ("p", "VDD", "pe")):
        nets = ["db"] + [f"{pre}{i}" for i in range(1, k)] + [rail]
        for i in range(k):
            dev[f"M{kind.upper()}E{i + 1}"] = Device(kind, nets[i], "qy", nets[i + 1],
                                                     w[f"M{kind.upper()}E"], ld)
    lower = {
        "columns": LOWER["columns"] + [(f"MNE{i}", f"MPE{i}") for i in range(k, 0, -1)],
        "n": LOWER["n"] + [f"ne{i}" for i in range(k - 1, 0, -1)] + ["db"],
        "p": LOWER["p"] + [f"pe{i}" for i in range(k - 1, 0, -1)] + ["db"],
    }
    return Circuit(NAME, PORTS, dev, {"lower": lower, **PLACEMENT}, PINS)


# Verilog function: Q toggles on each pulse on P; power-up state Q = 0 (s
# low).  PN is P's complement and carries no function of its own.
FUNCTION = """
reg q;
initial q = 1'b0;
always @(posedge P) q <= ~q;
assign Q = q;
"""


# Characterisation (lark_prescaler.characterise.toggle): Q toggles on each P
# pulse, PN made from P by the complement inverter of lark_pl_div2's
# generator, which drives the core; its power-up state is the one of
# lark_pl_div2's instance xcore in the cells configuration.
TOGGLE = {"clock": "P", "out": "Q", "complements": {"PN": ("P", "lark_pl_div2")}, "pulse": True,
          "start": ("lark_pl_div2", "xcore")}


def state(p: int, q: int) -> dict:
    """The nets of Q's state with P low, the bench's levels."""
    return levels(f"Q={q}")
