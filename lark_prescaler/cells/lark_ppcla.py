"""lark_ppcla: the modified PPCLA pulsed latch ("Saving power and area with
multi-bit pulsed latches", section 4.2, Figure 4.22), re-sized for sg13_lv.

D, P, PN -> Q; transparent while P = 1 (PN = 0).  An input transmission gate
(MNT, MPT) passes D to the storage node s; the forward inverter (MNF, MPF)
gives qy = !s; the output inverter (MNO, MPO) gives Q = !qy.  The feedback is
split into an inverter (MNB, MPB: fb = !qy) and a pass gate (MNG, MPG) that
closes the loop from fb to s while P = 0.  Ten devices: the thesis's count
of twelve includes a local clock inverter, which here is the generator's (PN
comes from lark_pgen).
"""
from ..circuit import Circuit, from_table

NAME = "lark_ppcla"
PORTS = ("D", "P", "PN", "Q", "VDD", "VSS")
PININFO = {"D": "I", "P": "I", "PN": "I", "Q": "O", "VDD": "B", "VSS": "B"}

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
}

# Lower row: output and forward inverters share the rails' slot; the feedback
# inverter stands apart after a spacer column.  Upper row: both gates of the
# loop, paired by gate net (MNT with MPG on P, MNG with MPT on PN) around s.
PLACEMENT = {
    "lower": {
        "columns": [("MNO", "MPO"), ("MNF", "MPF"), (None, None), ("MNB", "MPB")],
        "n": ["Q", "VSS", "qy", "fb", "VSS"],
        "p": ["Q", "VDD", "qy", "fb", "VDD"],
    },
    "upper": {
        "columns": [("MNT", "MPG"), ("MNG", "MPT")],
        "n": ["D", "s", "fb"],
        "p": ["fb", "s", "D"],
    },
}

PINS = {
    "D": ("slot", "upper", "n", 0),
    "P": ("gate", "upper", 0),
    "PN": ("gate", "upper", 1),
    "Q": ("slot", "lower", "n", 0),
}

WIDTHS = {name: v[0] for name, v in DEVICES.items()}


def circuit(sizing: dict) -> Circuit:
    return Circuit(NAME, PORTS, from_table(DEVICES, sizing), PLACEMENT, PINS)


# Characterisation: PN as the library's generator makes it, from P through
# lark_pgen's complement inverter (lark_prescaler.characterise.complement).
COMPLEMENTS = {"PN": ("P", "lark_pgen")}


# Verilog function: a latch, transparent while P = 1.  Power-up state Q = 0
# (the `start` nets of signoff/lark.toml: s low).  PN is P's complement and
# carries no function of its own.
FUNCTION = """
reg q;
initial q = 1'b0;
always @(*) if (P) q = D;
assign Q = q;
"""


# The datasheet's words under the figures.
DATASHEET_NOTE = """
P -> Q, setup and hold are taken with PN as P's exact complement. With
lark_pgen's PN, which trails P by one inverter delay, P -> Q rising is later:
117.8 against 99.3 ps at tt and 191.7 against 159.8 ps at ss, at a 0.01 ns
edge into 3 fF (characteriser on df7abe4).
"""
