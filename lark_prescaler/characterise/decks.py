"""ngspice decks of the characteriser.

Two kinds, both on the extracted netlist, the cell instantiated by pin name
through the bench wrapper, one supply source VDD, VSS at ground.  A
complement pin is driven by its fixture (lark_prescaler.characterise.complement)
from the source of the pin it complements, on the fixture's own supply.

- a table deck: many points in one ngspice process.  Every input but a
  complement is a PWL source whose start and end levels are parameters,
  and so is the .ic state.  The .control section runs one short transient
  a point, so each point simulates one edge from its .ic state, or from
  full cycles of a running clock before it: alter sets the ramps and the
  load; where the state or the levels change, alterparam and reset re-read
  the circuit (a reset costs about a third of a short transient).
- a probe deck: one transient with explicit input waveforms (pulses, a data
  edge against a clock edge), for the constraint searches.

Measures are echoed as `TAG_x = value` lines, which the bench framework
parses; a failed measure prints an error line and makes the run an error.
"""
import re
from dataclasses import dataclass, field

from ..benches.spice import BenchError, corner_header, instance
from . import complement
from .grid import DELAY_AT, RAMP_FULL, SLEW_HIGH, SLEW_LOW

T0 = 100e-12            # the first switching ramp starts here: the .ic state settles first
QUIET = 40e-12          # leakage window just before the edge
PRE = 5e-12             # energy and charge windows open this long before the edge
TSTEP = 1e-12           # print step
TMAX = 4e-12            # maximum time step of a table deck (delays and slews to 0.3 ps)
TMAX_PROBE = 20e-12     # ... of a probe deck, whose time steps the truncation error sets:
PROBE_TRTOL = 0.15      # with ngspice's default trtol (7), lark_tspc_div23's hold of MC
                        # came out 3 to 4 ps early against 2 ps steps; with 0.15, within 1 ps
INST = "xa"


def ps(t: float) -> str:
    return f"{t * 1e12:.4f}p"


def ic_net(net: str, pins) -> str:
    """The deck's name for a state net: a port's outer net, or the instance's inner net."""
    for p in pins:
        if p.lower() == net.lower():
            return p.lower()
    return f"{INST}.{net.lower()}"


def outer_nets(pins) -> dict:
    return {p: ("vdd" if p == "VDD" else "0" if p == "VSS" else p.lower()) for p in pins}


def _param(name: str) -> str:
    return name.lower().replace(".", "_")


@dataclass(frozen=True)
class Point:
    """One point of a table deck: one edge (or none) from one .ic state.

    levels: input pin -> (start, end), 0 or 1; a pin whose two differ is the
    one that switches, with a straight ramp of 0-100% time tin_ns / 0.6.
    state: net -> 0 or 1 at time 0 (.ic).  final: every output's level at the
    stop time.  out: the output whose edge is measured, with its direction
    ("rise" or "fall"), or None.  cycles: full cycles of period_s, of the
    same ramps, that the switching inputs run before the measured edge, each
    a half period at the end level and a half period back at the start.
    """
    tag: str
    tin_ns: float
    load_pf: float
    levels: dict
    state: dict
    final: dict                             # output -> level expected at the stop time
    out: str | None = None
    out_dir: str | None = None
    tail_s: float = 600e-12                 # simulated time after the ramp ends
    charge_pins: tuple = field(default=())  # inputs whose source charge is measured
    pulse_s: float | None = None            # switching inputs return to their start level
                                            # this long (50% to 50%) after their edge
    cycles: int = 0
    period_s: float | None = None

    def __post_init__(self):
        if self.cycles == 0 and self.period_s is None:
            return
        if not (type(self.cycles) is int and self.cycles > 0
                and isinstance(self.period_s, float) and self.period_s > 0):
            raise BenchError(f"point {self.tag}: {self.cycles!r} cycles of "
                             f"{self.period_s!r} s are not a running clock")
        if self.period_s / 2 < self.tin_ns * 1e-9 * RAMP_FULL:
            raise BenchError(f"point {self.tag}: a half period of {self.period_s:g} s is "
                             f"shorter than the ramp of {self.tin_ns:g} ns")

    @property
    def switching(self) -> tuple:
        return tuple(p for p, (a, b) in self.levels.items() if a != b)

    @property
    def edge_s(self) -> float:
        """Where the measured edge's ramp starts."""
        return T0 + self.cycles * (self.period_s or 0.0)

    @property
    def stop_s(self) -> float:
        return self.edge_s + self.tin_ns * 1e-9 * RAMP_FULL + (self.pulse_s or 0.0) + self.tail_s

    @property
    def turn_s(self) -> float:
        """Where a pulse's return edge starts, or where its two ramps meet."""
        r = self.tin_ns * 1e-9 * RAMP_FULL
        return self.edge_s + max(self.pulse_s, (r + self.pulse_s) / 2)

    @property
    def end_s(self) -> float:
        """Windows end and levels are read here: a step inside the stop time."""
        return self.stop_s - TSTEP


def measure_names(pt: Point, outputs) -> list:
    names = [f"{pt.tag}_q", f"{pt.tag}_l"]
    names += [f"{pt.tag}_c_{p.lower()}" for p in pt.charge_pins]
    if pt.pulse_s is not None:
        names += [f"{pt.tag}_r_{p.lower()}" for p in pt.charge_pins]
    names += [f"{pt.tag}_v_{o.lower()}" for o in outputs]
    if pt.out is not None:
        names += [f"{pt.tag}_d", f"{pt.tag}_s"]
    return names


def _edge_word(d: str) -> str:
    if d not in ("rise", "fall"):
        raise BenchError(f"edge direction {d!r} is not rise or fall")
    return d


def _pwl_numbers(a: int, b: int, tin_ns: float, vdd: float, pulse_s=None,
                 cycles: int = 0, period_s=None) -> str:
    t1 = T0 + tin_ns * 1e-9 * RAMP_FULL
    if a == b or (pulse_s is None and cycles == 0):
        return f"[ 0 {a * vdd:.6g} {T0:.6e} {a * vdd:.6g} {t1:.6e} {b * vdd:.6g} ]"
    r = t1 - T0
    edges = []
    for k in range(cycles):
        edges += [T0 + r / 2 + k * period_s, T0 + r / 2 + (k + 0.5) * period_s]
    edge = T0 + r / 2 + cycles * (period_s or 0.0)
    edges.append(edge)
    if pulse_s is not None:
        edges.append(edge + pulse_s)
    corners = edges_pwl(a, edges, r)
    return "[ " + " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in corners) + " ]"


def _point_block(pt: Point, prev, vdd: float, inputs, outputs, state_nets, driven=None) -> list:
    """A point's control lines.  The .ic state and the input levels are
    parameters: where they differ from the point before, alterparam and
    reset re-read the circuit.  The ramp and the load change with alter,
    which needs no reset; each tran starts again from the .ic state.
    driven: the inputs with a source of their own (all by default)."""
    driven = tuple(inputs) if driven is None else tuple(driven)
    if set(pt.levels) != set(inputs):
        raise BenchError(f"point {pt.tag}: levels for {sorted(pt.levels)}, inputs are {sorted(inputs)}")
    if set(pt.state) != set(state_nets):
        raise BenchError(f"point {pt.tag}: state nets {sorted(pt.state)}, the deck's are {sorted(state_nets)}")
    sw = pt.switching
    if pt.out is not None and not sw:
        raise BenchError(f"point {pt.tag}: an output edge is measured but no input switches")
    L = [f"* point {pt.tag}: tin {pt.tin_ns:g} ns, load {pt.load_pf:g} pF, "
         f"switching {', '.join(sw) or 'none'}"
         + (f", {pt.out} {pt.out_dir}" if pt.out else "")]
    if prev.levels != pt.levels or prev.state != pt.state:
        for p in driven:
            a, b = pt.levels[p]
            L.append(f"alterparam a_{_param(p)}={a}")
            L.append(f"alterparam b_{_param(p)}={b}")
        for n in state_nets:
            L.append(f"alterparam ic_{_param(n)}={pt.state[n]}")
        L.append("reset")
    for p in driven:
        a, b = pt.levels[p]
        L.append(f"alter @v{p.lower()}[pwl] = "
                 f"{_pwl_numbers(a, b, pt.tin_ns, vdd, pt.pulse_s, pt.cycles, pt.period_s)}")
    for o in outputs:
        L.append(f"alter cl{o.lower()} {pt.load_pf * 1e-12:.6e}")
    L.append(f"tran {ps(TSTEP)} {ps(pt.stop_s)} 0 {ps(TMAX)}")
    stop = pt.end_s
    edge = pt.edge_s
    t = pt.tag
    L.append(f"meas tran {t}_q integ i(vdd) from={ps(edge - PRE)} to={ps(stop)}")
    L.append(f"meas tran {t}_l avg i(vdd) from={ps(edge - QUIET)} to={ps(edge - PRE)}")
    # a pulse's two edges: charge to where the return edge starts, and from there
    first = stop if pt.pulse_s is None else pt.turn_s
    for p in pt.charge_pins:
        L.append(f"meas tran {t}_c_{p.lower()} integ i(v{p.lower()}) from={ps(edge - PRE)} to={ps(first)}")
        if pt.pulse_s is not None:
            L.append(f"meas tran {t}_r_{p.lower()} integ i(v{p.lower()}) from={ps(first)} to={ps(stop)}")
    for o in outputs:
        L.append(f"meas tran {t}_v_{o.lower()} find v({o.lower()}) at={ps(stop)}")
    if pt.out is not None:
        trig = next((p for p in sw if p in driven), None)
        if trig is None:
            raise BenchError(f"point {pt.tag}: only complement pins switch")
        a, b = pt.levels[trig]
        in_dir = "rise" if b > a else "fall"
        od = _edge_word(pt.out_dir)
        o = pt.out.lower()
        mid = DELAY_AT * vdd
        lo, hi = SLEW_LOW * vdd, SLEW_HIGH * vdd
        # on a running clock, the first crossings after the measured edge starts
        td = f" td={ps(edge - PRE)}" if pt.cycles else ""
        L.append(f"meas tran {t}_d trig v({trig.lower()}) val={mid:.6g}{td} {in_dir}=1 "
                 f"targ v({o}) val={mid:.6g}{td} {od}=1")
        first, second = (lo, hi) if od == "rise" else (hi, lo)
        L.append(f"meas tran {t}_s trig v({o}) val={first:.6g}{td} {od}=1 "
                 f"targ v({o}) val={second:.6g}{td} {od}=1")
    for name in measure_names(pt, outputs):
        L.append(f'echo "{name} = $&{name}"')
    return L


def _driven(inputs, fixtures: dict) -> tuple:
    """The inputs with a source of their own; BenchError where a fixture's
    pins are not inputs or its gate is on another fixture."""
    for pin, fx in fixtures.items():
        if pin not in inputs or fx.of not in inputs or fx.of in fixtures:
            raise BenchError(f"fixture {pin} from {fx.of}: not a complement of a driven input "
                             f"among {list(inputs)}")
    return tuple(p for p in inputs if p not in fixtures)


def table_deck(title: str, cell: str, corner, netlist, pins, inputs, outputs,
               points, fixtures=None) -> str:
    """One deck, one transient a point.  fixtures: complement pin ->
    complement.Inverter; its levels must be those of the pin it complements,
    inverted."""
    if not points:
        raise BenchError("a table deck needs at least one point")
    tags = [p.tag for p in points]
    if len(set(tags)) != len(tags):
        raise BenchError("point tags repeat in one deck")
    fixtures = fixtures or {}
    driven = _driven(inputs, fixtures)
    for pn, fx in fixtures.items():
        for pt in points:
            a, b = pt.levels[fx.of]
            if pt.levels[pn] != (1 - a, 1 - b):
                raise BenchError(f"point {pt.tag}: {pn} is not the complement of {fx.of}")
    state_nets = sorted(points[0].state)
    vdd = corner.vdd
    first = points[0]
    head = [f"* {title}", *corner_header(corner)]
    for p in driven:
        a, b = first.levels[p]
        head.append(f".param a_{_param(p)}={a} b_{_param(p)}={b}")
    for n in state_nets:
        head.append(f".param ic_{_param(n)}={first.state[n]}")
    head += [f".include {netlist}", "VDD vdd 0 {vdd}"]
    # levels from parameters (reset re-reads them); every point sets the ramp
    # and the load with alter
    for p in driven:
        q = _param(p)
        head.append(f"V{p.lower()} {p.lower()} 0 PWL(0 {{a_{q}*vdd}} {T0:.6e} {{a_{q}*vdd}} "
                    f"{T0 + 1e-12:.6e} {{b_{q}*vdd}})")
    if fixtures:
        head.append(complement.supply_line())
    for pn, fx in fixtures.items():
        head += complement.lines(fx, fx.of.lower(), pn.lower(), "")
    head.append(instance(INST, cell, pins, outer_nets(pins)))
    for o in outputs:
        head.append(f"CL{o.lower()} {o.lower()} 0 {first.load_pf * 1e-12:.6e}")
    if state_nets:
        head.append(".ic " + " ".join(f"v({ic_net(n, pins)})={{ic_{_param(n)}*vdd}}" for n in state_nets))
    body = [".control"]
    prev = first
    for pt in points:
        body += _point_block(pt, prev, vdd, inputs, outputs, state_nets, driven)
        prev = pt
    body += [".endc", ".end"]
    return "\n".join(head + body) + "\n"


def table_measures(points, outputs) -> list:
    return [n for pt in points for n in measure_names(pt, outputs)]


# probe decks: one transient with explicit waveforms

def pwl(corners, vdd: float) -> str:
    """PWL text from (time s, level 0..1) corners; times must not fall."""
    ts = [t for t, _ in corners]
    if any(b < a for a, b in zip(ts, ts[1:])):
        raise BenchError(f"PWL times fall: {ts}")
    return "PWL(" + " ".join(f"{ps(t)} {lv * vdd:.6g}" for t, lv in corners) + ")"


def probe_deck(title: str, cell: str, corner, netlist, pins, inputs, outputs,
               load_pf: float, copies: dict, reads, stop_s: float, fixtures=None) -> str:
    """One transient of several copies of the cell, each with its own sources.

    copies: copy name -> (.ic state: net -> 0 or 1, waves: driven input ->
    PWL corners (time s, level 0..1)).  Copy K is instance xK; its input and
    output nets are PIN_K, each output loaded by load_pf, each complement pin
    driven by its own fixture (fixtures: pin -> complement.Inverter), or by
    a source where the copy's waves give that pin.
    reads: (measure name, copy, output, time) levels read, the time in s, or
    ("max" or "min", from s, to s) for the output's greatest or least level
    between.
    """
    vdd = corner.vdd
    if set(inputs) | set(outputs) != {p for p in pins if p not in ("VDD", "VSS")}:
        raise BenchError(f"inputs {list(inputs)} and outputs {list(outputs)} are not "
                         f"the signal pins of {list(pins)}")
    fixtures = fixtures or {}
    driven = _driven(inputs, fixtures)
    L = [f"* {title}", *corner_header(corner), f".include {netlist}", "VDD vdd 0 {vdd}"]
    if fixtures:
        L.append(complement.supply_line())
    ics = []
    for k, (state, waves) in copies.items():
        if not re.fullmatch(r"[a-z0-9]+", k):
            raise BenchError(f"copy name {k!r} is not lower-case letters and digits")
        if not set(driven) <= set(waves) <= set(inputs):
            raise BenchError(f"copy {k}: waves for {sorted(waves)}, driven inputs are {sorted(driven)}")
        nets = outer_nets(pins)
        nets.update({p: f"{p.lower()}_{k}" for p in (*inputs, *outputs)})
        for p in inputs:
            if p in waves:
                L.append(f"V{p.lower()}_{k} {p.lower()}_{k} 0 {pwl(waves[p], vdd)}")
        for pn, fx in fixtures.items():
            if pn not in waves:
                L += complement.lines(fx, nets[fx.of], nets[pn], f"_{k}")
        L.append(instance(f"x{k}", cell, pins, nets))
        for o in outputs:
            L.append(f"CL{o.lower()}_{k} {o.lower()}_{k} 0 {load_pf * 1e-12:.6e}")
        for n, v in sorted(state.items()):
            if any(p.lower() == n.lower() for p in inputs):
                raise BenchError(f"copy {k}: .ic on the driven input {n}")
            port = next((o for o in outputs if o.lower() == n.lower()), None)
            node = f"{port.lower()}_{k}" if port else f"x{k}.{n.lower()}"
            ics.append(f"v({node})={v * vdd:.6g}")
    if ics:
        L.append(".ic " + " ".join(ics))
    L += [f".option trtol={PROBE_TRTOL:g}",
          ".control", f"tran {ps(TSTEP)} {ps(stop_s)} 0 {ps(TMAX_PROBE)}"]
    for name, k, o, t in reads:
        if k not in copies or o not in outputs:
            raise BenchError(f"read {name}: no copy {k!r} or output {o!r}")
        if isinstance(t, tuple):
            kind, t1, t2 = t
            if kind not in ("max", "min") or not t1 < t2:
                raise BenchError(f"read {name}: {t!r} is not a max or min over a window")
            if t2 > stop_s:
                raise BenchError(f"read {name} to {ps(t2)} is after the stop time {ps(stop_s)}")
            L.append(f"meas tran {name} {kind} v({o.lower()}_{k}) from={ps(t1)} to={ps(t2)}")
            continue
        if t > stop_s:
            raise BenchError(f"read {name} at {ps(t)} is after the stop time {ps(stop_s)}")
        L.append(f"meas tran {name} find v({o.lower()}_{k}) at={ps(t)}")
    for name, _, _, _ in reads:
        L.append(f'echo "{name} = $&{name}"')
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def edges_pwl(start: int, edges, ramp_s) -> list:
    """PWL corners of a waveform that starts at `start` (0 or 1) and switches at
    each 50% time in `edges` (rising and falling in turn), by straight ramps of
    0-100% time ramp_s (one for all edges, or one an edge).  Two edges of
    equal ramps closer than the ramp meet at the two ramps' crossing: the
    pulse keeps its 50% width and falls short of the rail."""
    if start not in (0, 1):
        raise BenchError(f"start level {start!r} is not 0 or 1")
    es = list(edges)
    rs = list(ramp_s) if isinstance(ramp_s, (list, tuple)) else [ramp_s] * len(es)
    if len(rs) != len(es):
        raise BenchError(f"{len(rs)} ramps for {len(es)} edges")
    if not all(isinstance(r, (int, float)) and r > 0 for r in rs):
        raise BenchError(f"ramps {rs} are not all positive")
    if any(b <= a for a, b in zip(es, es[1:])):
        raise BenchError(f"edge times do not rise: {es}")
    if es and es[0] - rs[0] / 2 < 0:
        raise BenchError("the first edge starts before time 0")
    for k in range(len(es) - 1):
        gap = es[k + 1] - es[k]
        if gap < (rs[k] + rs[k + 1]) / 2 and rs[k] != rs[k + 1]:
            raise BenchError("two edges of unequal ramps overlap")
        if k + 2 < len(es) and es[k + 2] - es[k] < rs[k]:
            raise BenchError("three edges within one ramp: no waveform of straight ramps")
    level = start
    corners = [(0.0, start)]
    for k, e in enumerate(es):
        new, r = 1 - level, rs[k]
        prev_gap = e - es[k - 1] if k > 0 else None
        next_gap = es[k + 1] - e if k + 1 < len(es) else None
        # the ramp starts at e - r/2 wherever it does not overlap the one before
        if prev_gap is None or prev_gap >= (rs[k - 1] + r) / 2:
            corners.append((e - r / 2, level))
        if next_gap is not None and next_gap < r:
            # this ramp meets the next one halfway between the two edges
            share = 0.5 + next_gap / (2 * r)
            peak = share if new == 1 else 1 - share
            corners.append((e + next_gap / 2, peak))
        else:
            corners.append((e + r / 2, new))
        level = new
    return corners
