"""lark_tspc_div2: divide-by-2 from one TSPC flip-flop with its output fed back.

CK -> Q.  Stage 1 (MP1, MP2, MN1) makes X = !D while CK = 0; stage 2 (MP3,
MN2, MN3) precharges Y while CK = 0 and evaluates Y = !X on the rising edge;
stage 3 (MP4, MN4, MN5) drives qb = !Y while CK = 1.  D is qb, so qb toggles
on every rising CK edge.  The output inverter (MPI, MNI) gives Q = !qb and
isolates the dynamic node qb from the load.
"""
from ..circuit import Circuit, from_table

NAME = "lark_tspc_div2"
PORTS = ("CK", "Q", "VDD", "VSS")
PININFO = {"CK": "I", "Q": "O", "VDD": "B", "VSS": "B"}

# name: (type, drain, gate, source); bulk is VSS for n, VDD for p.
DEVICES = {
    "MP1": ("p", "n1", "qb", "VDD"),
    "MP2": ("p", "X", "CK", "n1"),
    "MN1": ("n", "X", "qb", "VSS"),
    "MP3": ("p", "Y", "CK", "VDD"),
    "MN2": ("n", "Y", "X", "n2"),
    "MN3": ("n", "n2", "CK", "VSS"),
    "MP4": ("p", "qb", "Y", "VDD"),
    "MN4": ("n", "qb", "CK", "n3"),
    "MN5": ("n", "n3", "Y", "VSS"),
    "MPI": ("p", "Q", "qb", "VDD"),
    "MNI": ("n", "Q", "qb", "VSS"),
}

# Device columns in the template.  Each row: columns of (NMOS, PMOS) sharing a
# gate poly; slot nets left and right of each column (None: no diffusion).  The
# generator checks these nets against DEVICES; it never writes the schematic.
PLACEMENT = {
    "lower": {
        "columns": [(None, "MP2"), ("MN1", "MP1"), ("MN3", "MP3"), ("MN2", None)],
        "n": [None, "X", "VSS", "n2", "Y"],
        "p": ["X", "n1", "VDD", "Y", None],
    },
    "upper": {
        "columns": [("MNI", "MPI"), ("MN5", "MP4"), ("MN4", None)],
        "n": ["Q", "VSS", "n3", "qb"],
        "p": ["Q", "VDD", "qb", None],
    },
}

# Pins: CK on Metal3 track 0 (the template's clock track); Q on the Metal1 of
# its output slot.
PINS = {"CK": ("track", "clock"), "Q": ("slot", "upper", "n", 0)}

# Sized devices: one width each in the sizing file's [w] table.
WIDTHS = {name: v[0] for name, v in DEVICES.items()}

# divider bench: each state's levels, with CK low
STATES = ("qb=1", "qb=0")


def levels(state: str, mc=None) -> dict:
    # Stage 1 makes x = !qb while CK = 0; y is precharged while CK = 0.
    qb = {"qb=1": 1, "qb=0": 0}[state]
    return {"qb": qb, "Q": 1 - qb, "x": 1 - qb, "y": 1}


def circuit(sizing: dict) -> Circuit:
    return Circuit(NAME, PORTS, from_table(DEVICES, sizing), PLACEMENT, PINS)


# Verilog function: Q toggles on every rising CK; power-up state Q = 0 (the
# `start` nets of signoff/lark.toml: qb high).
FUNCTION = """
reg q;
initial q = 1'b0;
always @(posedge CK) q <= ~q;
assign Q = q;
"""


# Characterisation (lark_prescaler.characterise.toggle): Q toggles on each
# rising CK.  CK's max_transition is 0.4 ns: with slower edges the clocked
# PMOS and NMOS conduct together long enough at ff_hot for the state to race
# through (0.45 ns gave an output period of 0.55 input periods, edges bench).
TOGGLE = {"clock": "CK", "out": "Q", "clock_max_transition_ns": 0.4}


def state(ck: int, q: int) -> dict:
    """The nets of (CK, Q) as .ic levels.  With CK low, X = !qb and Y
    precharged; with CK high after the edge that made Q, Y = !qb evaluated
    and X low, either held or pulled down by stage 1 (gate qb), whose
    pull-down is not clocked."""
    qb = 1 - q
    if ck == 0:
        return {"qb": qb, "Q": q, "X": 1 - qb, "Y": 1}
    return {"qb": qb, "Q": q, "X": 0, "Y": q}
