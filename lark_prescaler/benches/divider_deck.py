"""ngspice decks of the divider bench (the design reference, section 5).

The input is an ideal PWL clock at rate f through two sg13g2_inv_2 (extracted)
into the DUT's CK.  The DUT's output is loaded by the clock input of a second
instance of the same cell plus 1 fF.  Driver, DUT and load each have their own
supply source (VDRV, VDUT, VLOAD, all at vdd); ground is shared.  The run
writes time, v(q), v(ck), i(vdut) and i(vdrv) with `wrdata`; the bench reads
that file.  The driver run is the same clock and driver with nothing on CK:
its VDRV charge is the driver's own.  An undriven run puts the ideal source
on CK itself and writes no i(vdrv).
"""
import math
from dataclasses import dataclass
from pathlib import Path

from .divider_cells import DRIVER, Divider
from .spice import BenchError, instance

LEAD_S = 0.4e-9         # clock low before its first edge: reset and .ic settle
RESET_S = (0.15e-9, 0.17e-9)   # a reset cell's RESET_B rises here
RAMP_MAX_S = 20e-12     # input ramp, 0 to 100%: 10% of T, at most this
STEPS = 40              # maximum time step T/STEPS
POINT_FACTOR = 4        # a run may take this many times its stop / maximum step in points
EDGE_POINTS = 500       # and this many more for each input cycle, for the fine steps at its edges
C_FIX_F = 1e-15         # the fixed part of the load
WAVE = "wave.txt"
VECTORS = ("v(q)", "v(ck)", "i(vdut)", "i(vdrv)")
DRIVER_VECTORS = ("v(ck)", "i(vdrv)")
RESET_PULSE = ((0.0, 0), (RESET_S[0], 0), (RESET_S[1], 1))


def vectors(div, driven: bool = True) -> tuple:
    """What a run writes: VECTORS (without i(vdrv) when undriven) and the DUT's watched inner nets."""
    own = VECTORS if driven else tuple(v for v in VECTORS if v != "i(vdrv)")
    return own + tuple(f"v(xdut.{n})" for n in div.watch)


def chain_vectors(stages: int) -> tuple:
    return ("v(ck)",) + tuple(f"v(q{k})" for k in range(1, stages + 1))


@dataclass(frozen=True)
class Clock:
    """The input source: `cycles` rising edges at rate f, then low for a period."""
    f: float                    # Hz
    cycles: int
    high: float = 0.5           # share of the period that CK is high
    step: float | None = None   # a maximum time step below T/STEPS
    ramp_time: float | None = None  # the source's ramp, 0 to 100 %; None: 10 % of T, at most RAMP_MAX_S

    def __post_init__(self):
        if not (isinstance(self.f, (int, float)) and math.isfinite(self.f) and self.f > 0):
            raise BenchError(f"input rate {self.f!r} is not a positive number")
        if not (isinstance(self.cycles, int) and self.cycles > 0):
            raise BenchError(f"cycle count {self.cycles!r} is not a positive whole number")
        if not (isinstance(self.high, (int, float)) and 0 < self.high < 1):
            raise BenchError(f"high share {self.high!r} of the period is not between 0 and 1")
        if self.ramp_time is not None and not (isinstance(self.ramp_time, (int, float))
                                               and math.isfinite(self.ramp_time) and self.ramp_time > 0):
            raise BenchError(f"ramp time {self.ramp_time!r} is not a positive number")
        if min(self.high, 1 - self.high) * self.T < self.ramp:
            raise BenchError(f"a phase of {min(self.high, 1 - self.high) * self.T:.3e} s is shorter than the ramp")
        if self.step is not None and not (isinstance(self.step, (int, float)) and math.isfinite(self.step)
                                          and self.step > 0):
            raise BenchError(f"maximum time step {self.step!r} is not a positive number")

    @property
    def T(self) -> float:
        return 1.0 / self.f

    @property
    def ramp(self) -> float:
        return self.ramp_time if self.ramp_time is not None else min(0.1 * self.T, RAMP_MAX_S)

    def rise(self, k: float) -> float:
        """Time at which the source crosses vdd/2 rising in cycle k."""
        return LEAD_S + k * self.T + 0.5 * self.ramp

    @property
    def stop(self) -> float:
        return LEAD_S + (self.cycles + 1) * self.T

    @property
    def tmax(self) -> float:
        return self.T / STEPS if self.step is None else min(self.T / STEPS, self.step)

    @property
    def count(self) -> int:
        """Time points a run of this clock may take before it is an error."""
        return int(POINT_FACTOR * self.stop / self.tmax) + EDGE_POINTS * self.cycles

    def points(self) -> list:
        """(time, level 0/1) corners of the PWL source."""
        pts = [(0.0, 0)]
        for k in range(self.cycles):
            t = LEAD_S + k * self.T
            fall = t + self.high * self.T
            pts += [(t, 0), (t + self.ramp, 1), (fall, 1), (fall + self.ramp, 0)]
        return pts

    def mc_points(self, mc: tuple) -> list:
        """MC for edge k changes at the clock's fall before edge k: far from both edges."""
        pts = [(0.0, mc[0])]
        for k in range(1, self.cycles):
            if mc[k] != mc[k - 1]:
                t = LEAD_S + (k - 1) * self.T + self.high * self.T
                pts += [(t, mc[k - 1]), (t + self.ramp, mc[k])]
        return pts


@dataclass(frozen=True)
class Setup:
    """Everything a deck needs besides the rate: cell, files, corner."""
    div: Divider
    header: tuple               # model, temperature and vdd lines
    vdd: float
    netlist: Path               # the DUT's extracted netlist
    pins: tuple                 # its pin order
    nets: frozenset             # its nets, lower case
    driver: Path                # sg13g2_inv_2 extracted netlist
    driver_pins: tuple


def _pwl(name, node, pts) -> list:
    body = [f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in pts]
    lines = [f"{name} {node} 0 PWL("]
    for i in range(0, len(body), 8):
        lines.append("+ " + " ".join(body[i:i + 8]))
    lines.append("+ )")
    return lines


def _nets(div: Divider, prefix: str, ck: str, out: str, vdd: str, reset: str) -> dict:
    pins = {div.clock: ck, div.out: out, div.supplies[0]: vdd, div.supplies[1]: "0"}
    pins.update({p: prefix + n for p, n in div.ties.items()})
    if div.mode:
        pins[div.mode] = "mc"
    if div.reset:
        pins[div.reset] = reset
    return pins


def ic_line(s: Setup, inst: str, nets: dict, levels: dict) -> str:
    """.ic of `levels` on instance `inst`: ports by their wired nets, the rest inside it."""
    by_lower = {p.lower(): p for p in s.pins}
    parts = []
    for net, level in levels.items():
        pin = by_lower.get(net.lower())
        if pin is not None:
            node = nets[pin]
        elif net.lower() in s.nets:
            node = f"{inst}.{net.lower()}"
        else:
            raise BenchError(f"{s.div.cell}: net {net} of the .ic state is not in {s.netlist.name}")
        parts.append(f"v({node})={'{vdd}' if level else '0'}")
    return ".ic " + " ".join(parts)


def _driver(s: Setup) -> list:
    """The bench's drive: VIN's ideal clock on `in` through two inverters to `ck`."""
    return [instance("xdrv1", DRIVER, s.driver_pins, {"A": "in", "Y": "ckm", "VDD": "vdrv", "VSS": "0"}),
            instance("xdrv2", DRIVER, s.driver_pins, {"A": "ckm", "Y": "ck", "VDD": "vdrv", "VSS": "0"})]


def divider_deck(s: Setup, clock: Clock, mc: tuple | None, state: str | None, title: str,
                 inner: tuple = (), driven: bool = True) -> str:
    """A run of `clock.cycles` input cycles.

    mc: MC level for each edge (cells with MC); state: a power-up state set by
    .ic (None: the cell's start, or its reset pulse for a cell with reset);
    inner: more DUT nets that the run writes after the usual vectors;
    driven: False puts the ideal source on CK, without the two inverters.
    """
    div = s.div
    if div.mode and (mc is None or len(mc) != clock.cycles or set(mc) - {0, 1}):
        raise BenchError(f"{div.cell}: MC needs one level 0 or 1 for each of {clock.cycles} edges")
    if not div.mode and mc is not None:
        raise BenchError(f"{div.cell} has no MC pin")
    dut = _nets(div, "", "ck", "q", "vdut", "rbd")
    load = _nets(div, "l", "q", "ql", "vload", "rbl")
    mc0 = mc[0] if mc else None
    lines = [f"* {title}", *s.header]
    if driven:
        lines += [f".include {s.driver}", f".include {s.netlist}", "VDRV vdrv 0 {vdd}"]
    else:
        lines.append(f".include {s.netlist}")
    lines += ["VDUT vdut 0 {vdd}", "VLOAD vload 0 {vdd}"]
    lines += _pwl("VIN", "in" if driven else "ck", clock.points())
    lines += _driver(s) if driven else []
    lines += [instance("xdut", div.cell, s.pins, dut),
              instance("xload", div.cell, s.pins, load),
              f"CFIX q 0 {C_FIX_F:g}"]
    if div.mode:
        if len(set(mc)) == 1:
            lines.append(f"VMC mc 0 {'{vdd}' if mc0 else '0'}")
        else:
            lines += _pwl("VMC", "mc", clock.mc_points(mc))
    if div.reset:
        # The load always starts from reset; the DUT too, unless a power-up state is set.
        lines += _pwl("VRBL", "rbl", RESET_PULSE)
        lines += _pwl("VRBD", "rbd", RESET_PULSE) if state is None else ["VRBD rbd 0 {vdd}"]
    else:
        lines.append(ic_line(s, "xload", load, div.levels(div.start, mc0)))
    if state is not None or not div.reset:
        lines.append(ic_line(s, "xdut", dut, div.levels(state or div.start, mc0)))
    lines += _tran(clock, vectors(div, driven) + tuple(f"v(xdut.{n})" for n in inner))
    return "\n".join(lines) + "\n"


def chain_deck(s: Setup, clock: Clock, stages: int, title: str) -> str:
    """`stages` instances in a row on the bench's drive, each CK the previous Q,
    all from the start state; the last Q is loaded as in divider_deck."""
    div = s.div
    if div.mode:
        raise BenchError(f"{div.cell} has MC: a chain of it is not built here")
    if not (isinstance(stages, int) and stages >= 1):
        raise BenchError(f"stage count {stages!r} is not a positive whole number")
    lines = [f"* {title}", *s.header, f".include {s.driver}", f".include {s.netlist}",
             "VDRV vdrv 0 {vdd}", "VDUT vdut 0 {vdd}", "VLOAD vload 0 {vdd}"]
    lines += _pwl("VIN", "in", clock.points())
    lines += _driver(s)
    starts, ck = [], "ck"
    for k in range(1, stages + 1):
        nets = _nets(div, f"s{k}", ck, f"q{k}", "vdut", "rb")
        lines.append(instance(f"xs{k}", div.cell, s.pins, nets))
        starts.append((f"xs{k}", nets))
        ck = f"q{k}"
    load = _nets(div, "l", ck, "ql", "vload", "rb")
    lines += [instance("xload", div.cell, s.pins, load), f"CFIX {ck} 0 {C_FIX_F:g}"]
    if div.reset:
        lines += _pwl("VRB", "rb", RESET_PULSE)
    else:
        lines += [ic_line(s, inst, nets, div.levels(div.start, None)) for inst, nets in starts + [("xload", load)]]
    lines += _tran(clock, chain_vectors(stages))
    return "\n".join(lines) + "\n"


def _tran(clock: Clock, vecs) -> list:
    return [f".tran {clock.tmax:.6e} {clock.stop:.6e} 0 {clock.tmax:.6e}",
            ".control", "set numdgt=10", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {WAVE} {' '.join(vecs)}", ".endc", ".end"]


def driver_deck(s: Setup, clock: Clock, title: str) -> str:
    """The divider run's clock and driver with nothing on CK: the driver's own charge."""
    lines = [f"* {title}", *s.header, f".include {s.driver}", "VDRV vdrv 0 {vdd}"]
    lines += _pwl("VIN", "in", clock.points())
    lines += _driver(s)
    lines += _tran(clock, DRIVER_VECTORS)
    return "\n".join(lines) + "\n"


CIN_RISE_S, CIN_RAMP_S, CIN_HOLD_S = 100e-12, 20e-12, 500e-12


def cin_deck(s: Setup, title: str) -> str:
    """One instance from its start state, CK from an ideal source: one rise, one fall.

    The charge that the source gives over the rise and the 500 ps after it is
    what a DUT's output gives its load's CK on a rising edge.
    """
    div = s.div
    nets = _nets(div, "", "ck", "ql", "vsup", "rb")
    state = div.start or div.states[0]
    t1 = CIN_RISE_S + CIN_RAMP_S + CIN_HOLD_S
    lines = [f"* {title}", *s.header, f".include {s.netlist}", "VSUP vsup 0 {vdd}"]
    lines += _pwl("VCK", "ck", [(0.0, 0), (CIN_RISE_S, 0), (CIN_RISE_S + CIN_RAMP_S, 1),
                                (t1, 1), (t1 + CIN_RAMP_S, 0)])
    if div.mode:
        lines.append("VMC mc 0 0")
    if div.reset:
        lines.append("VRB rb 0 {vdd}")
    lines += [instance("xl", div.cell, s.pins, nets),
              ic_line(s, "xl", nets, div.levels(state, 0 if div.mode else None)),
              f".tran 1e-12 {t1 + CIN_RAMP_S + CIN_HOLD_S:.6e} 0 2e-12",
              f".meas tran int_rise integ i(vck) from={CIN_RISE_S:.6e} to={t1:.6e}",
              f".meas tran int_fall integ i(vck) from={t1:.6e} to={t1 + CIN_RAMP_S + CIN_HOLD_S:.6e}",
              # param measures print `name = value` alone, as spice.run reads them
              ".meas tran q_rise param='int_rise'",
              ".meas tran q_fall param='int_fall'",
              ".end"]
    return "\n".join(lines) + "\n"

