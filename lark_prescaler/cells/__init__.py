"""One module a cell: its circuit (ports, devices), its device placement and
its Verilog function.  `load` reads the cell's sizing file and makes the one
Circuit that the CDL writer and the layout generator share."""
from importlib import import_module
from pathlib import Path

CELLS = ("lark_tspc_div2", "lark_tspc_div23", "lark_pgen", "lark_ppcla",
         "lark_pl_div2_core", "lark_pl_div2")


def get(name: str):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name!r}; cells: {', '.join(CELLS)}")
    return import_module(f".{name}", __name__)


def load(name: str, root=Path(".")):
    """(cell module, sizing, Circuit) of `name`, sized by cells/NAME/sizing.toml;
    each sub-cell is loaded from its own sizing file."""
    from .. import sizingfile
    cell = get(name)
    sizing = sizingfile.load(Path(root) / "cells" / name / "sizing.toml", cell)
    return cell, sizing, with_children(name, cell.circuit(sizing), root)


def with_children(name: str, circuit, root=Path(".")):
    """circuit with each sub-cell's Circuit in its children, each sized by its own sizing file."""
    for inst, (sub, conns) in circuit.subcells.items():
        sub_cell, _, sub_circuit = load(sub, root)
        ports = set(sub_cell.PORTS)
        if set(conns) != ports:
            raise ValueError(f"{name}: instance {inst} of {sub} connects {sorted(conns)}, "
                             f"its ports are {sorted(ports)}")
        circuit.children[sub] = sub_circuit
    return circuit
