"""One module a cell: its circuit (ports, devices) and its device placement."""
from importlib import import_module

CELLS = ("lark_tspc_div2",)


def get(name: str):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name!r}; cells: {', '.join(CELLS)}")
    return import_module(f".{name}", __name__)
