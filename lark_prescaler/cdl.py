"""Write a cell's CDL schematic from its circuit module and sizing file.

The schematic comes from the circuit description (ports, devices) and the
sizes; it never reads a layout (the design reference, section 6).
"""
from pathlib import Path

MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BULK = {"n": "VSS", "p": "VDD"}


def _um(v: float) -> str:
    return f"{v:.3f}u"


def cdl_text(cell, circuit) -> str:
    lines = [
        f"* {cell.NAME}: schematic written by lark_prescaler.cdl from",
        f"* lark_prescaler/cells/{cell.NAME}.py and cells/{cell.NAME}/sizing.toml.",
        "* Generated file: edit the sources, then `make cell-" + cell.NAME + "`.",
        f".SUBCKT {cell.NAME} {' '.join(cell.PORTS)}",
        "*.PININFO " + " ".join(f"{p}:{cell.PININFO[p]}" for p in cell.PORTS),
    ]
    for name, dv in circuit.devices.items():
        lines.append(f"{name} {dv.d} {dv.g} {dv.s} {BULK[dv.kind]} {MODEL[dv.kind]} "
                     f"m=1 w={_um(dv.w)} l={_um(dv.l)} ng=1")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def write(cell, circuit, path) -> None:
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(cdl_text(cell, circuit))
