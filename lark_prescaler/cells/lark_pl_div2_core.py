"""lark_pl_div2_core: lark_pl_div2 without its pulse generator, one modified
PPCLA latch (lark_ppcla's devices and names) with its inverted output fed
back to D.

P, PN -> Q.  The input transmission gate (MNT, MPT) passes D to the storage
node s while P = 1; the forward inverter (MNF, MPF) gives qy = !s, the output
inverter (MNO, MPO) Q = !qy and the feedback inverter (MNB, MPB) fb = !qy,
which closes the loop through the pass gate (MNG, MPG) while P = 0.  Two
inverters take D from qy: MNE, MPE give db = !qy and MND, MPD D = !db = !s,
so each pulse on P toggles Q.

The race limit w_race is set by the loop s -> qy -> db -> D -> s: a pulse
longer than the loop's delay lets the new D through the open gate and
toggles the latch twice.  D is not taken from fb, whose weak inverter must
flip before the gate closes: the D driver's gates on fb made the least
pulse that captures about twice as long.
"""
from ..circuit import Circuit, from_table

NAME = "lark_pl_div2_core"
PORTS = ("P", "PN", "Q", "VDD", "VSS")
PININFO = {"P": "I", "PN": "I", "Q": "O", "VDD": "B", "VSS": "B"}

# name: (type, drain, gate, source)
DEVICES = {
    "MNT": ("n", "s", "P", "D"),
    "MPT": ("p", "s", "PN", "D"),
    "MNF": ("n", "qy", "s", "VSS"),
    "MPF": ("p", "qy", "s", "VDD"),
    "MNO": ("n", "Q", "qy", "VSS"),
    "MPO": ("p", "Q", "qy", "VDD"),
    "MNB": ("n", "fb", "qy", "VSS"),
    "MPB": ("p", "fb", "qy", "VDD"),
    "MNG": ("n", "s", "PN", "fb"),
    "MPG": ("p", "s", "P", "fb"),
    "MNE": ("n", "db", "qy", "VSS"),
    "MPE": ("p", "db", "qy", "VDD"),
    "MND": ("n", "D", "db", "VSS"),
    "MPD": ("p", "D", "db", "VDD"),
}

# Lower row: lark_ppcla's, then the first inverter to D beside the feedback
# inverter's rail slot.  Upper row: both gates of the loop around s, then the
# D driver after a spacer, since the gates end on D below and fb above.
PLACEMENT = {
    "lower": {
        "columns": [("MNO", "MPO"), ("MNF", "MPF"), (None, None), ("MNB", "MPB"),
                    ("MNE", "MPE")],
        "n": ["Q", "VSS", "qy", "fb", "VSS", "db"],
        "p": ["Q", "VDD", "qy", "fb", "VDD", "db"],
    },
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

WIDTHS = {name: v[0] for name, v in DEVICES.items()}

# each state's levels, with P low and PN high
STATES = ("Q=0", "Q=1")


def levels(state: str, mc=None) -> dict:
    q = {"Q=0": 0, "Q=1": 1}[state]
    return {"s": q, "qy": 1 - q, "Q": q, "fb": q, "db": q, "D": 1 - q}


def circuit(sizing: dict) -> Circuit:
    return Circuit(NAME, PORTS, from_table(DEVICES, sizing), PLACEMENT, PINS)


# Verilog function: Q toggles on each pulse on P; power-up state Q = 0 (s
# low).  PN is P's complement and carries no function of its own.
FUNCTION = """
reg q;
initial q = 1'b0;
always @(posedge P) q <= ~q;
assign Q = q;
"""
