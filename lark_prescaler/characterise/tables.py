"""What every cell builds the same way: the points of delay, slew and energy
tables, the clock trains of its probes, and the settings of its constraint
searches (times in ps where the name says so)."""
from .decks import Point, edges_pwl
from .grid import ramp_s

TAIL_BASE_S = 300e-12       # window after the input ramp: enough for the output
TAIL_PER_PF_S = 20e-9       # ... plus 20 ps a fF of load (checked: outputs must settle)
NORMAL_S = 300e-12          # a full-width clock phase: this flat time plus the ramp
READ_BEFORE_S = 10e-12      # a level is read this long before the next ramp starts
PREAMBLE_TIN_NS = 0.01      # edges that clock a TSPC probe into its state: sharp
PULSE_RES_PS = 1.0          # pulse-width search resolution
PULSE_WHOLE_PS = (2.0, 3000.0)   # no bracket leaves this
PULSE_FIRST_PS = (5.0, 300.0)    # first bracket, at the sharpest transition
PULSE_SPAN = 0.3            # bracket from a neighbour: its figure +- this share,
PULSE_SPAN_MIN_PS = 10.0    # ... and at least this
PULSE_MAX_PROBES = 24
CON_RES_PS = 1.0            # setup and hold: the same, over a wider range
CON_WHOLE_PS = (-1500.0, 1500.0)
CON_FIRST_PS = (-150.0, 250.0)
CON_SPAN, CON_SPAN_MIN_PS = 0.3, 10.0
CON_MAX_PROBES = 24
START_S = 100e-12           # a probe's first input ramp starts here: the .ic state settles first
SETTLE_S = 300e-12          # a probe reads Q this long after its last input ramp


def tail_for(load_pf: float) -> float:
    return TAIL_BASE_S + TAIL_PER_PF_S * load_pf


def grid_points(axes, prefix: str, levels, state, final, out, out_dir, charge_pins=()):
    """Points over axes = (transitions, loads); tags PREFIXi_j; rows of tags."""
    points, tags = [], []
    for i, t in enumerate(axes[0]):
        row = []
        for j, c in enumerate(axes[1]):
            tag = f"{prefix}{i}_{j}"
            points.append(Point(tag, t, c, dict(levels), dict(state), dict(final), out, out_dir,
                                tail_for(c), tuple(charge_pins)))
            row.append(tag)
        tags.append(row)
    return points, tags


def line_points(grid, prefix: str, levels, state, final, charge_pins=(), load_pf=None,
                tail_s=None):
    """Points over transitions only, at the least load; tags PREFIXi."""
    c = grid.loads[0] if load_pf is None else load_pf
    tail = tail_for(c) if tail_s is None else tail_s
    points = [Point(f"{prefix}{i}", t, c, dict(levels), dict(state), dict(final), None, None,
                    tail, tuple(charge_pins))
              for i, t in enumerate(grid.transitions)]
    return points, [p.tag for p in points]


def normal_phase_s(tin_ns: float) -> float:
    return NORMAL_S + ramp_s(tin_ns)


def clock_train(tin_ns: float, phases, start: int = 0, t0: float = 100e-12,
                preamble: int = 0):
    """A clock of straight ramps: `preamble` normal cycles (sharp edges of
    PREAMBLE_TIN_NS, phases of NORMAL_S plus that ramp), then edges of
    tin_ns whose 50%-to-50% times are `phases`.  Returns (PWL corners, edge
    times, index of the first edge after the preamble, PWL corners of the
    same clock without the preamble: low until the first of those edges)."""
    rp, r = ramp_s(PREAMBLE_TIN_NS), ramp_s(tin_ns)
    edges, ramps = [], []
    t = t0 + rp / 2
    for _ in range(preamble):
        edges += [t, t + NORMAL_S + rp]
        ramps += [rp, rp]
        t += 2 * (NORMAL_S + rp)
    first = len(edges)
    # the first edge of tin_ns starts NORMAL_S after the preamble's last ramp
    t = edges[-1] + rp / 2 + NORMAL_S + r / 2 if preamble else t0 + r / 2
    edges.append(t)
    ramps.append(r)
    for w in phases:
        edges.append(edges[-1] + w)
        ramps.append(r)
    return (edges_pwl(start, edges, ramps), edges, first,
            edges_pwl(start, edges[first:], ramps[first:]))


def read_time(edge_s: float, tin_ns: float) -> float:
    """Just before the ramp of the edge at edge_s starts."""
    return edge_s - ramp_s(tin_ns) / 2 - READ_BEFORE_S
