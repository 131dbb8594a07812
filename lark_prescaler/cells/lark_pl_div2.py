"""lark_pl_div2: pulsed-latch divide-by-2, a clock buffer and a local pulse
generator with lark_pl_div2_core placed beside them as a sub-cell.

Two inverters buffer CK into the generator's clock CKI, so that the NAND and
the delay stack see one sharp edge.  The NAND turns on at a lower level than
the stack turns over, and on CK itself the pulse would widen with a slow
edge.  The generator is lark_pgen's circuit, drawn from this cell's own
sizing file in lark_pgen's format, so that its delay length, stack depth and
widths can change here without changing lark_pgen.  Its P and PN drive the
core's, which toggles Q on each pulse.
"""
from dataclasses import replace

from . import lark_pgen, lark_pl_div2_core as core
from ..circuit import Device

NAME = "lark_pl_div2"
PORTS = ("CK", "Q", "VDD", "VSS")
PININFO = {"CK": "I", "Q": "O", "VDD": "B", "VSS": "B"}

WIDTHS = {**lark_pgen.WIDTHS, "MNI1": "n", "MPI1": "p", "MNI2": "n", "MPI2": "p"}
check_params = lark_pgen.check_params

CORE = "xcore"
PINS = {"CK": ("track", "clock"), "Q": ("sub", CORE, "Q")}

# divider bench: the core's state, with the generator at rest (CK low)
STATES = core.STATES


def levels(state: str, mc=None) -> dict:
    """Levels of `state`, the core's nets named as the extracted netlist
    names them (instance_net)."""
    at_rest = {"CKB": 1, "CKI": 0, "CKD": 1, "nand": 1, "P": 0, "PN": 1}
    inner = {f"{CORE}_{net}": v for net, v in core.levels(state).items() if net != "Q"}
    return {**at_rest, **inner, "Q": core.levels(state)["Q"]}


def circuit(sizing: dict):
    w, l = sizing["w"], sizing["l"]
    k, m = sizing["delay"]["depth"], sizing["drive"]
    generator = lark_pgen.circuit(sizing, clock="CKI")
    buffer = {"MNI1": Device("n", "CKB", "CK", "VSS", w["MNI1"], l),
              "MPI1": Device("p", "CKB", "CK", "VDD", w["MPI1"], l),
              "MNI2": Device("n", "CKI", "CKB", "VSS", w["MNI2"], l),
              "MPI2": Device("p", "CKI", "CKB", "VDD", w["MPI2"], l)}
    conns = {"P": "P", "PN": "PN", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
    # P and PN end their rows at the core's side, the output inverter's last
    # finger above the complement inverter, so that both nets stay short,
    # since their wire capacitance lowers f_max.  The buffer leads the upper
    # row under the clock track, and the lower row is pushed right by spacer
    # columns.
    fingers = ["VSS" if i % 2 == 0 else "P" for i in range(m + 1)]
    upper = {
        "columns": [("MNI1", "MPI1"), ("MNI2", "MPI2"), (None, None), ("MNA", "MPA"), ("MNB", "MPB")]
                   + [(f"MNO{i + 1}", f"MPO{i + 1}") for i in range(m)],
        "n": ["CKB", "VSS", "CKI", "nand", "na"] + fingers,
        "p": ["CKB", "VDD", "CKI", "VDD", "nand"] + [("VDD" if n == "VSS" else n) for n in fingers],
    }
    pad = len(upper["columns"]) - (k + 1)
    lower = {
        "columns": [(None, None)] * pad + [(f"MND{i}", f"MPD{i}") for i in range(1, k + 1)] + [("MNC", "MPC")],
        "n": [None] * pad + ["CKD"] + [f"nd{i}" for i in range(1, k)] + ["VSS", "PN"],
        "p": [None] * pad + ["CKD"] + [f"pd{i}" for i in range(1, k)] + ["VDD", "PN"],
    }
    return replace(generator, name=NAME, ports=PORTS, devices={**buffer, **generator.devices},
                   pins=PINS, placement={"lower": lower, "upper": upper},
                   subcells={CORE: (core.NAME, conns)})


# Verilog function: Q toggles on every rising CK; power-up state Q = 0 (the
# `start` nets of signoff/lark.toml: the core's s low).
FUNCTION = """
reg q;
initial q = 1'b0;
always @(posedge CK) q <= ~q;
assign Q = q;
"""


# The datasheet's and the reference report's words beside f_max.
FMAX_NOTE = """
f_max is measured at tt and ss only. ss (1.08 V, 125 C) is not lark_pl_div2's
slow end: at -40 C its core needs a longer pulse than at 125 C (w_min at
ss_cold and ss, reports/studies/pulse_window.md) and its generator gives a
shorter one. No f_max is measured at 1.08 V and -40 C yet, where the window
configuration holds the cell to dividing at 1 GHz.
"""


# Characterisation (lark_prescaler.characterise.toggle): Q toggles on each
# rising CK.  The buffer, the generator and the core take 548 ps from CK to Q
# at ss into the least load (lib/lark_ss.lib), more than the characteriser's
# 300 ps base window, so each table point's window and each normal clock
# phase of its probes are 300 ps longer.
TOGGLE = {"clock": "CK", "out": "Q", "tail_ps": 300}


def state(ck: int, q: int) -> dict:
    """The nets of (CK, Q): the bench's levels, and with CK high after the
    pulse CKB and CKD low and CKI high."""
    return {**levels(f"Q={q}"), **({"CKB": 0, "CKI": 1, "CKD": 0} if ck else {})}
