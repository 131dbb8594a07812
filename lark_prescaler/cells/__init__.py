"""One module a cell: its circuit (ports, devices), its device placement and
its Verilog function.  `load` reads the cell's sizing file and makes the one
Circuit that the CDL writer and the layout generator share."""
from importlib import import_module
from pathlib import Path

CELLS = ("lark_tspc_div2", "lark_tspc_div23", "lark_pgen", "lark_ppcla")


def get(name: str):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name!r}; cells: {', '.join(CELLS)}")
    return import_module(f".{name}", __name__)


def load(name: str, root=Path(".")):
    """(cell module, sizing, Circuit) of `name`, sized by cells/NAME/sizing.toml."""
    from .. import sizingfile
    cell = get(name)
    sizing = sizingfile.load(Path(root) / "cells" / name / "sizing.toml", cell)
    return cell, sizing, cell.circuit(sizing)
