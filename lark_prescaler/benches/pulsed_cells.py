"""The pulsed-latch dividers that the margin bench measures: the divider, its
core, where P and PN run inside the divider, and the core's states."""
from dataclasses import dataclass, field

from .spice import BenchError


@dataclass(frozen=True)
class Pulsed:
    cell: str                   # the divider, CK -> Q
    core: str                   # its core, P, PN -> Q
    p: str                      # P and PN among the divider's nets
    pn: str
    step: str                   # the core's net that changes on every step of the state
    # state -> {core net: 0 or 1}; the core's port Q among them
    levels: dict = field(default_factory=dict)
    clock: str = "CK"
    out: str = "Q"

    @property
    def states(self) -> tuple:
        return tuple(self.levels)


CELLS = {
    "lark_pl_div2": Pulsed(
        cell="lark_pl_div2", core="lark_pl_div2_core", p="p", pn="pn", step="s",
        levels={"Q=0": {"s": 0, "qy": 1, "fb": 0, "Q": 0},
                "Q=1": {"s": 1, "qy": 0, "fb": 1, "Q": 1}}),
}


def pulsed(cell: str) -> Pulsed:
    if cell not in CELLS:
        raise BenchError(f"the margin bench knows no cell {cell!r}; known: {', '.join(CELLS)}")
    return CELLS[cell]
