"""lark_pl_div2: pulsed-latch divide-by-2, a local pulse generator and
lark_pl_div2_core placed beside it as a sub-cell.

CK -> Q.  The generator is lark_pgen's circuit, drawn from this cell's own
sizing file in lark_pgen's format, so that its delay length, stack depth and
widths can change here without changing lark_pgen.  Its P and PN drive the
core's, which toggles Q on each pulse.
"""
from dataclasses import replace

from . import lark_pgen, lark_pl_div2_core as core

NAME = "lark_pl_div2"
PORTS = ("CK", "Q", "VDD", "VSS")
PININFO = {"CK": "I", "Q": "O", "VDD": "B", "VSS": "B"}

WIDTHS = lark_pgen.WIDTHS
check_params = lark_pgen.check_params

CORE = "xcore"
PINS = {"CK": ("track", "clock"), "Q": ("sub", CORE, "Q")}

# divider bench: the core's state, with the generator at rest (CK low)
STATES = core.STATES


def levels(state: str, mc=None) -> dict:
    """Levels of `state`, the core's nets named as the extracted netlist
    names them (instance_net)."""
    at_rest = {"CKD": 1, "nand": 1, "P": 0, "PN": 1}
    inner = {f"{CORE}_{net}": v for net, v in core.levels(state).items() if net != "Q"}
    return {**at_rest, **inner, "Q": core.levels(state)["Q"]}


def circuit(sizing: dict):
    generator = lark_pgen.circuit(sizing)
    conns = {"P": "P", "PN": "PN", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
    # The generator's rows are swapped, which puts P and PN in the upper row
    # beside the core's gates on P and PN.
    rows = {"lower": generator.placement["upper"], "upper": generator.placement["lower"]}
    return replace(generator, name=NAME, ports=PORTS, pins=PINS, placement=rows,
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
# rising CK.  The generator and the core take 310 ps at ss into the least
# load, more than the characteriser's 300 ps base window, so each table
# point's window and each normal clock phase of its probes are 300 ps
# longer.
TOGGLE = {"clock": "CK", "out": "Q", "tail_ps": 300}


def state(ck: int, q: int) -> dict:
    """The nets of (CK, Q): the bench's levels, and with CK high after the
    pulse CKD low."""
    return {**levels(f"Q={q}"), **({"CKD": 0} if ck else {})}
