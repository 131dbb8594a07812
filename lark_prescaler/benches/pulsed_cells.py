"""The pulsed-latch dividers that the margin bench measures."""
from dataclasses import dataclass, field

from ..cells import get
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


def _states(core: str) -> dict:
    """The core's states and their nets' levels, from its cell module."""
    module = get(core)
    return {state: module.levels(state) for state in module.STATES}


CELLS = {
    "lark_pl_div2": Pulsed(cell="lark_pl_div2", core="lark_pl_div2_core", p="p", pn="pn", step="s",
                           levels=_states("lark_pl_div2_core")),
}


def pulsed(cell: str) -> Pulsed:
    if cell not in CELLS:
        raise BenchError(f"the margin bench knows no cell {cell!r}; known: {', '.join(CELLS)}")
    return CELLS[cell]
