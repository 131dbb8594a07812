"""Index grids, table templates and table look-up.

Index 1 is the input transition (20-80% time of a straight ramp, the
library's slew thresholds), index 2 the output load.  Liberty units: ns and
pF; the decks work in seconds and farads.

A look-up outside a table's index range is refused (GridError), never
clipped or extrapolated: a figure outside the grid was not characterised.
"""
from bisect import bisect_right
from dataclasses import dataclass

SLEW_LOW, SLEW_HIGH = 0.2, 0.8          # slew thresholds, share of vdd
DELAY_AT = 0.5                          # delay threshold, share of vdd
RAMP_FULL = 1.0 / (SLEW_HIGH - SLEW_LOW)   # 0-100% time of a ramp per unit 20-80% time


class GridError(ValueError):
    """An index or a look-up outside the characterised range."""


def _axis(name: str, values) -> tuple:
    vals = tuple(float(v) for v in values)
    if len(vals) < 2:
        raise GridError(f"{name}: a table axis needs at least two points")
    if any(v <= 0 for v in vals):
        raise GridError(f"{name}: every point must be positive: {vals}")
    if any(b <= a for a, b in zip(vals, vals[1:])):
        raise GridError(f"{name}: points must rise strictly: {vals}")
    return vals


@dataclass(frozen=True)
class Grid:
    """Delay, slew and energy tables: transitions (ns) x loads (pF);
    constraint tables: `constraint` transitions (ns) on both axes.  `name`
    starts the names of the grid's templates."""
    transitions: tuple
    loads: tuple
    constraint: tuple
    name: str = "lark"

    def __post_init__(self):
        object.__setattr__(self, "transitions", _axis("transitions", self.transitions))
        object.__setattr__(self, "loads", _axis("loads", self.loads))
        object.__setattr__(self, "constraint", _axis("constraint transitions", self.constraint))
        if not (isinstance(self.name, str) and self.name.isidentifier()):
            raise GridError(f"grid name {self.name!r} is not a plain name")

    @property
    def shape(self) -> tuple:
        return len(self.transitions), len(self.loads)


# The library's grid.  Chosen by the mid-point check (`--check-interp`): linear
# interpolation between neighbouring points lies within 5% or 2 ps of
# ngspice.  Transitions from a sharp buffered clock to a slow data edge;
# loads from one divider input to about ten.
GRID = Grid(
    transitions=(0.01, 0.04, 0.2, 0.5),
    loads=(0.0005, 0.003, 0.012, 0.04),
    constraint=(0.01, 0.1, 0.5),
)

# lark_pgen's own grid.  Into more than about 1.5 fF, or from a CK edge slower
# than about 0.2 ns, its pulse at P no longer reaches 80% of vdd, so no 20-80%
# slew exists there: the grid ends inside that range.  The range comes from a
# sweep of the extracted cell at tt and ss (loads 0.5 to 3 fF, edges 10 to
# 500 ps) run while the grid was chosen and not kept; the mid-point check
# (`--check-interp`) passes on it.
PGEN_GRID = Grid(
    transitions=(0.01, 0.04, 0.1, 0.2),
    loads=(0.0005, 0.001, 0.0015),
    constraint=(0.01, 0.1, 0.5),
    name="lark_pgen",
)

# The pulse-clocked cores' grid.  Their P comes from their divider's own
# generator, whose P edges take 20 to 63 ps (lark_pgen's Liberty at tt and
# ss), so the transitions end at 0.07 ns; 0.04 ns is the specify block's and
# the datasheet's edge.  The minimum pulse width is taken at the same
# transitions: it sets the pulse of each table point.
PULSE_GRID = Grid(
    transitions=(0.01, 0.04, 0.07),
    loads=GRID.loads,
    constraint=(0.01, 0.04, 0.07),
    name="lark_pulse",
)


def templates(grid: Grid = GRID) -> dict:
    """Template name -> (group, variables, indices) for the library header."""
    nt, nl = grid.shape
    nc = len(grid.constraint)
    n = grid.name
    return {
        f"{n}_delay_{nt}x{nl}": ("lu_table_template",
                                ("input_net_transition", "total_output_net_capacitance"),
                                (grid.transitions, grid.loads)),
        f"{n}_energy_{nt}x{nl}": ("power_lut_template",
                                 ("input_transition_time", "total_output_net_capacitance"),
                                 (grid.transitions, grid.loads)),
        f"{n}_passive_{nt}": ("power_lut_template", ("input_transition_time",),
                             (grid.transitions,)),
        f"{n}_constraint_{nc}x{nc}": ("lu_table_template",
                                     ("constrained_pin_transition", "related_pin_transition"),
                                     (grid.constraint, grid.constraint)),
        f"{n}_mpw_{nc}": ("lu_table_template", ("constrained_pin_transition",),
                         (grid.constraint,)),
    }


def template_name(kind: str, grid: Grid = GRID) -> str:
    """delay, energy, passive, constraint or mpw."""
    for name in templates(grid):
        if name.startswith(f"{grid.name}_{kind}_"):
            return name
    raise KeyError(f"no template of kind {kind!r}")


def _bracket(axis: tuple, x: float, what: str) -> tuple:
    """(i, share) with axis[i] <= x <= axis[i + 1]; outside the axis: GridError."""
    if not (axis[0] <= x <= axis[-1]):
        raise GridError(f"{what} {x:g} is outside the table's range "
                        f"{axis[0]:g} to {axis[-1]:g}: refused, not extrapolated")
    i = min(bisect_right(axis, x) - 1, len(axis) - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def interpolate(values, index_1: tuple, index_2: tuple, x1: float, x2: float) -> float:
    """Bilinear look-up in a 2-D table, as OpenSTA does inside the grid."""
    if len(values) != len(index_1) or any(len(r) != len(index_2) for r in values):
        raise GridError(f"table of {len(values)} rows does not fit its indices "
                        f"({len(index_1)} x {len(index_2)})")
    i, a = _bracket(index_1, x1, "index_1 value")
    j, b = _bracket(index_2, x2, "index_2 value")
    v00, v01 = values[i][j], values[i][j + 1]
    v10, v11 = values[i + 1][j], values[i + 1][j + 1]
    return (1 - a) * ((1 - b) * v00 + b * v01) + a * ((1 - b) * v10 + b * v11)


def interpolate_1d(values, index_1: tuple, x: float) -> float:
    if len(values) != len(index_1):
        raise GridError(f"table of {len(values)} points does not fit its index ({len(index_1)})")
    i, a = _bracket(index_1, x, "index_1 value")
    return (1 - a) * values[i] + a * values[i + 1]


def ramp_s(transition_ns: float) -> float:
    """0-100% time (s) of the straight ramp whose 20-80% time is transition_ns."""
    if not transition_ns > 0:
        raise GridError(f"transition {transition_ns!r} ns is not positive")
    return transition_ns * 1e-9 * RAMP_FULL
