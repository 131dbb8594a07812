"""Write a cell's CDL schematic from its circuit module and sizing file.

The schematic comes from the circuit description (ports, devices,
sub-cells) and the sizes; it never reads a layout (the design reference,
section 6).  A sub-cell's subcircuit comes first, from its own module and
sizing file.
"""
from pathlib import Path

from .cells import get

MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BULK = {"n": "VSS", "p": "VDD"}


def _um(v: float) -> str:
    return f"{v:.3f}u"


def _subckt(cell, circuit) -> list:
    lines = [f".SUBCKT {cell.NAME} {' '.join(cell.PORTS)}",
             "*.PININFO " + " ".join(f"{p}:{cell.PININFO[p]}" for p in cell.PORTS)]
    for name, dv in circuit.devices.items():
        lines.append(f"{name} {dv.d} {dv.g} {dv.s} {BULK[dv.kind]} {MODEL[dv.kind]} "
                     f"m=1 w={_um(dv.w)} l={_um(dv.l)} ng=1")
    for inst, (sub, conns) in circuit.subcells.items():
        lines.append(f"{inst} {' '.join(conns[p] for p in get(sub).PORTS)} {sub}")
    return lines + [".ENDS"]


def _blocks(cell, circuit, done: set) -> list:
    lines = []
    for sub, sub_circuit in circuit.children.items():
        if sub not in done:
            lines += _blocks(get(sub), sub_circuit, done)
    done.add(cell.NAME)
    return lines + _subckt(cell, circuit)


def cdl_text(cell, circuit) -> str:
    lines = [
        f"* {cell.NAME}: schematic written by lark_prescaler.cdl from",
        f"* lark_prescaler/cells/{cell.NAME}.py and cells/{cell.NAME}/sizing.toml"
        + (f", with those of {', '.join(circuit.children)}." if circuit.children else "."),
        "* Generated file: edit the sources, then `make cell-" + cell.NAME + "`.",
    ]
    return "\n".join(lines + _blocks(cell, circuit, set()) + [""])


def write(cell, circuit, path) -> None:
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(cdl_text(cell, circuit))
