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
    at_rest = {"CKD": 1, "PN": 1, "P": 0}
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
