"""Write a cell's Verilog model from its circuit module's FUNCTION.

Function only: delays come from the Liberty files in a later step (the plan,
section 5), so no specify block is written yet.
"""
from pathlib import Path


def verilog_text(cell) -> str:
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
    lines += ["endmodule", ""]
    return "\n".join(lines)


def write(cell, path) -> None:
    Path(path).write_text(verilog_text(cell))
