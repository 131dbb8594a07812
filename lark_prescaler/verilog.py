"""Write a cell's Verilog model: its circuit module's FUNCTION and a specify
block generated from the committed Liberty at tt (lark_prescaler.specify).
"""
from pathlib import Path

from . import libread, specify

LIB_TT = Path(__file__).resolve().parents[1] / "lib" / "lark_tt.lib"


def verilog_text(cell, lib=None) -> str:
    signals = [p for p in cell.PORTS if p not in ("VDD", "VSS")]
    lines = [
        f"// {cell.NAME}: function model written by lark_prescaler.verilog from",
        f"// lark_prescaler/cells/{cell.NAME}.py.  Generated file.",
        "`timescale 1ns/1ps",
        f"module {cell.NAME} ({', '.join(signals)});",
    ]
    for p in signals:
        lines.append(f"    {'input ' if cell.PININFO[p] == 'I' else 'output'} {p};")
    lines += [f"    {line}" for line in cell.FUNCTION.strip().splitlines()]
    spec = specify.specify_lines(lib, cell.NAME) if lib is not None else []
    if spec:
        lines.insert(2, "// Delays (ns): lib/lark_tt.lib, through lark_prescaler.specify.")
        lines += [f"    {line}" for line in spec]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def write(cell, path, lib_path=LIB_TT) -> None:
    """The model with the delays of the cell's arcs in lib/lark_tt.lib; a
    missing or unreadable library, or a cell it lacks, is an error.  A cell
    that the characteriser does not take has no Liberty, and its model no
    specify block."""
    from .characterise.__main__ import CELLS as CHARACTERISED
    lib = libread.read(lib_path) if cell.NAME in CHARACTERISED else None
    Path(path).write_text(verilog_text(cell, lib))
