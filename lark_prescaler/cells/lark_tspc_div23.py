"""lark_tspc_div23: divide by 2 (MC = 0) or by 3 (MC = 1) from two TSPC
flip-flops, with the mode gate merged into the first stage of the second.

With MC = 1 the states (Q1, Q2) run 00 -> 01 -> 10 -> 00, so Q is high for
exactly one input cycle per output period in both modes (the state signal
that case 3 of the second review asks of both 2/3 dividers).  From the unused
state 11 the next state is 10 (MC = 1) or 01 (MC = 0), so there is no lock-up.

FF1 samples its own small inverter of qb2 (MPD, MND) rather than Q, so that
it neither loads Q nor waits for it.  The output inverter has two fingers
because Q drives the next stage's CK.  FF2's stage 1 computes
x2 = Q2 | MC & Q1 = !(qb2 & (MCB | qb1)) in one complex gate clocked on its
pull-up (MP21).
"""
from ..circuit import Circuit, from_table

NAME = "lark_tspc_div23"
PORTS = ("CK", "MC", "Q", "VDD", "VSS")
PININFO = {"CK": "I", "MC": "I", "Q": "O", "VDD": "B", "VSS": "B"}

# name: (type, drain, gate, source)
DEVICES = {
    # FF1, D1 = d1
    "MP11": ("p", "a1", "d1", "VDD"),
    "MP12": ("p", "x1", "CK", "a1"),
    "MN11": ("n", "x1", "d1", "VSS"),
    "MP13": ("p", "y1", "CK", "VDD"),
    "MN12": ("n", "y1", "x1", "b1"),
    "MN13": ("n", "b1", "CK", "VSS"),
    "MP14": ("p", "qb1", "y1", "VDD"),
    "MN14": ("n", "qb1", "CK", "c1"),
    "MN15": ("n", "c1", "y1", "VSS"),
    # FF2 stage 1: x2 = !(qb2 & (MCB | qb1)), pull-up clocked by CK
    "MP21": ("p", "x2", "CK", "e2"),
    "MP22": ("p", "e2", "qb2", "VDD"),
    "MP23": ("p", "f2", "MCB", "VDD"),
    "MP24": ("p", "e2", "qb1", "f2"),
    "MN21": ("n", "x2", "qb2", "d2"),
    "MN22": ("n", "d2", "MCB", "VSS"),
    "MN23": ("n", "d2", "qb1", "VSS"),
    # FF2 stages 2 and 3
    "MP25": ("p", "y2", "CK", "VDD"),
    "MN24": ("n", "y2", "x2", "g2"),
    "MN25": ("n", "g2", "CK", "VSS"),
    "MP26": ("p", "qb2", "y2", "VDD"),
    "MN26": ("n", "qb2", "CK", "h2"),
    "MN27": ("n", "h2", "y2", "VSS"),
    # FF1's input inverter d1 = !qb2
    "MPD": ("p", "d1", "qb2", "VDD"),
    "MND": ("n", "d1", "qb2", "VSS"),
    # output inverter Q = !qb2, two fingers
    "MPO1": ("p", "Q", "qb2", "VDD"),
    "MNO1": ("n", "Q", "qb2", "VSS"),
    "MPO2": ("p", "Q", "qb2", "VDD"),
    "MNO2": ("n", "Q", "qb2", "VSS"),
    # mode inverter MCB = !MC
    "MPM": ("p", "MCB", "MC", "VDD"),
    "MNM": ("n", "MCB", "MC", "VSS"),
}

# Lower row: FF1 stage 3, stages 1 and 2, a spacer, then FF1's input inverter
# and the two output fingers, three columns on qb2.  Upper row: FF2 stage 2, stage 3
# (sharing the rails' slot), the complex stage 1, a spacer and the mode
# inverter beside the gate it drives.  Islands meet where one has no
# diffusion of a type.
PLACEMENT = {
    "lower": {
        "columns": [("MN15", "MP14"), ("MN14", None), (None, "MP12"), ("MN11", "MP11"),
                    ("MN13", "MP13"), ("MN12", None), (None, None), ("MND", "MPD"),
                    ("MNO1", "MPO1"), ("MNO2", "MPO2")],
        "n": ["VSS", "c1", "qb1", "x1", "VSS", "b1", "y1", "d1", "VSS", "Q", "VSS"],
        "p": ["VDD", "qb1", "x1", "a1", "VDD", "y1", None, "d1", "VDD", "Q", "VDD"],
    },
    "upper": {
        "columns": [("MN24", None), ("MN25", "MP25"), ("MN27", "MP26"), ("MN26", None),
                    (None, "MP21"), ("MN21", "MP22"), ("MN22", "MP23"), ("MN23", "MP24"),
                    (None, None), ("MNM", "MPM")],
        "n": ["y2", "g2", "VSS", "h2", "qb2", "x2", "d2", "VSS", "d2", "MCB", "VSS"],
        "p": [None, "y2", "VDD", "qb2", "x2", "e2", "VDD", "f2", "e2", "MCB", "VDD"],
    },
}

PINS = {"CK": ("track", "clock"), "MC": ("gate", "upper", 9), "Q": ("slot", "lower", "n", 9)}

WIDTHS = {name: v[0] for name, v in DEVICES.items()}

# divider bench: each state (Q1, Q2), with CK low and MC at level mc
STATES = ("00", "01", "10", "11")


def levels(state: str, mc) -> dict:
    # Q1 <= Q2; Q2 <= !(Q2 | (MC & Q1)).  FF1's input d1 is Q2 from its own
    # inverter.  Stage 1 of each flip-flop makes x = !D while CK = 0:
    # x1 = !Q2, x2 = Q2 | (MC & Q1); y1, y2 precharged.
    q1, q2 = int(state[0]), int(state[1])
    return {"qb1": 1 - q1, "qb2": 1 - q2, "Q": q2, "d1": q2, "x1": 1 - q2, "y1": 1,
            "x2": q2 | ((mc or 0) & q1), "y2": 1}


def circuit(sizing: dict) -> Circuit:
    return Circuit(NAME, PORTS, from_table(DEVICES, sizing), PLACEMENT, PINS)


# Verilog function; power-up state Q1 = Q2 = 0 (the `start` nets of
# signoff/lark.toml: qb1 and qb2 high).
FUNCTION = """
reg q1, q2;
initial begin q1 = 1'b0; q2 = 1'b0; end
always @(posedge CK) begin q1 <= q2; q2 <= ~(q2 | (MC & q1)); end
assign Q = q2;
"""
