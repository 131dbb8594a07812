"""A cell's circuit as the generators see it: devices with their nets and
sizes, their placement in device columns, and the sub-cells placed beside
them.  Both the CDL writer and the layout generator read this one object,
made from the cell module and its sizing file."""
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    kind: str       # "n" (sg13_lv_nmos) or "p" (sg13_lv_pmos)
    d: str
    g: str
    s: str
    w: float        # um
    l: float        # um


@dataclass
class Circuit:
    name: str
    ports: tuple
    devices: dict                    # name -> Device, in schematic order
    placement: dict                  # row -> {"columns": [(n, p)], "n": [...], "p": [...]}
    pins: dict = field(default_factory=dict)
    # instance -> (cell, {sub-cell port: net}), placed left to right after
    # the devices; `cells.load` fills children with each one's Circuit
    subcells: dict = field(default_factory=dict)
    children: dict = field(default_factory=dict)    # cell -> Circuit


def from_table(table: dict, sizing: dict) -> dict:
    """Devices from a {name: (kind, d, g, s)} table, sized by the [w] table
    and the common length `l` of the sizing file."""
    return {name: Device(kind, d, g, s, sizing["w"][name], sizing["l"])
            for name, (kind, d, g, s) in table.items()}
