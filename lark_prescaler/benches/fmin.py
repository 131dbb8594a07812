"""The lowest input rate of a TSPC divider, from one stretched clock phase at
a time (the design reference, sections 3 and 5).

    python -m lark_prescaler.benches.fmin CELL [--mode 0|1] [--corner NAME]
"""
import argparse
import json
import math
import os
import shutil
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import tomlfile
from .divider import Where, make_setup, where_signoff
from .divider_cells import Divider, divider
from .divider_deck import LEAD_S, WAVE, Clock, Setup, divider_deck, vectors
from .divider_wave import at, crossings, read
from .readers import Stages, stages
from .spice import (PASS, ROOT, BenchError, corner, corner_header, extracted_netlist, run,
                    shown)

CELLS_CONF = ROOT / "signoff" / "lark.toml"
WINDOW_LIMITS = ROOT / "signoff" / "lark_window.limits.toml"
RUNS = ROOT / "build" / "benches" / "fmin"

F_WARM = 1e9            # rate of the cycles before the stretch
WARM = 4                # rising edges before the first stretched position
STRETCH_S = 2e-6        # a node that holds this long sets no limit
MAX_STEP_S = 0.5e-9
# ngspice's default reltol of 1e-3 moved a 47 ns hold by 10% between maximum
# steps of 0.5 and 0.05 ns; at 1e-4 it moves by 0.1% between 0.5 and 0.2 ns.
# rshunt=1e15 and xmu=0.4: without them, runs with phases of hundreds of ns
# stopped with "Timestep too small" at the driver's inner node.  rshunt leaks
# under 1.5 fA a net, against the nA that discharge a dynamic net at ff_hot;
# xmu damps the trapezoidal rule a little, and moved no hold by 0.5%.
OPTIONS = ".options reltol=1e-4 rshunt=1e15 xmu=0.4"
SETTLE_S = 0.3e-9       # a node's level is read this long after the edge
UNDECIDED = 0.1         # a node within this share of vdd of vdd/2 at the read is undecided
PHASES = ("high", "low")
SLOW_CYCLES = 2         # cycles of the mode at the period under test before the stretch
RESOLUTION = 0.01       # relative, on the period of each run's search
MAX_SEARCH = 24         # runs of a bench's searches, beside its 2 N runs at F_WARM
# a search run's stretch over its run's hold at F_WARM, which is the longer
# phase of the longest period the search probes
STRETCH_OVER = 1.25


def log(msg: str) -> None:
    print(f"fmin: {msg}", file=sys.stderr, flush=True)


def precharge(cell: str, conf=CELLS_CONF) -> str:
    """The cell's `precharge` entry of the cells configuration; a cell without one is no dynamic cell."""
    data = tomlfile.load(Path(conf), "cells configuration", BenchError)
    for entry in data.get("cell", []):
        if isinstance(entry, dict) and entry.get("name") == cell:
            value = entry.get("precharge")
            if isinstance(value, str) and value.strip():
                return value.strip()
            break
    raise BenchError(f"{cell} has no precharge entry in {Path(conf).name}: f_min is a TSPC figure")


def share(n: int) -> float:
    """The longer clock phase as a share of the period: 1:2 duty in divide-by-3, else 1:1."""
    return 2 / 3 if n == 3 else 1 / 2


@dataclass(frozen=True)
class StretchClock(Clock):
    """`cycles` rising edges at rate f, of which the last `slow` periods
    before the stretched phase have period `period` (None: 1/f, at 1:1),
    the stretched phase taking the share `long` of it.  The last edge's high
    phase, or the low phase after it, lasts `stretch` seconds."""
    phase: str = "high"
    stretch: float = STRETCH_S
    slow: int = 0
    period: float | None = None
    long: float = 0.5

    def __post_init__(self):
        super().__post_init__()
        if self.phase not in PHASES:
            raise BenchError(f"phase {self.phase!r} is not high or low")
        if not (isinstance(self.stretch, (int, float)) and self.stretch > self.T):
            raise BenchError(f"stretch {self.stretch!r} s is not longer than a period")
        if not (isinstance(self.slow, int) and 0 <= self.slow < self.cycles):
            raise BenchError(f"{self.slow!r} slow periods do not fit before edge {self.cycles}")
        if self.period is not None and not (isinstance(self.period, (int, float)) and math.isfinite(self.period)
                                            and min(self.long, 1 - self.long) * self.period > 2 * self.ramp):
            raise BenchError(f"a slow period of {self.period!r} s at a share of {self.long:g} has a phase "
                             f"shorter than two ramps")

    def phases(self) -> list:
        """(level, seconds) of the source from time 0, the stretched phase last but one."""
        T, n = self.T, self.cycles - 1 - self.slow
        P, d = (T, 0.5) if self.period is None else (self.period, self.long)
        out = [(0, LEAD_S)]
        if self.phase == "high":
            out += [(1, T / 2), (0, T / 2)] * n + [(1, d * P), (0, (1 - d) * P)] * self.slow
            return out + [(1, self.stretch), (0, T / 2)]
        out += [(1, T / 2), (0, T / 2)] * n + [(1, T / 2)] + [(0, d * P), (1, (1 - d) * P)] * self.slow
        return out + [(0, self.stretch)]

    def points(self) -> list:
        pts, t = [(0.0, 0)], 0.0
        phases = self.phases()
        for (was, length), (level, _) in zip(phases, phases[1:]):
            t += length
            pts += [(t, was), (t + self.ramp, level)]
        return pts

    @property
    def edge(self) -> float:
        """Where the source crosses vdd/2 at the start of the stretched phase."""
        before = self.phases()[:-2] if self.phase == "high" else self.phases()[:-1]
        return sum(length for _, length in before) + self.ramp / 2

    @property
    def stop(self) -> float:
        return self.edge + self.stretch + (0 if self.phase == "low" else self.T / 2)

    @property
    def tmax(self) -> float:
        return MAX_STEP_S

    @property
    def count(self) -> int:
        # the breakpoints at every edge add fine steps beside the stretch's
        return int(4 * self.stop / self.tmax) + 400 * self.cycles


@dataclass(frozen=True)
class Hold:
    """One stretched run: each dynamic net's time from the edge to its crossing of vdd/2."""
    position: int
    phase: str
    edge: int                   # the rising edge of the stretched high phase, or of the one before the low
    state: str | None           # in the stretched phase (low) or before its edge (high)
    times: dict                 # net -> seconds, or None where it held over the stretch
    unread: dict = field(default_factory=dict)  # net -> outputs whose levels leave it unread
    undecided: tuple = ()       # read nets undecided at the read: a hold of 0
    period: float | None = None

    def shortest(self) -> tuple:
        """(seconds, net) of the first crossing, or (None, None)."""
        crossed = [(t, net) for net, t in self.times.items() if t is not None]
        return min(crossed) if crossed else (None, None)


def cell_stages(s: Setup, mode) -> Stages:
    """The cell's stages, with MC held at the mode's level."""
    held = {s.div.mode: mode} if s.div.mode else None
    return stages(s.netlist, s.div.cell, s.pins, s.div.supplies, s.div.clock, held)


def wave_key(s: Setup, net: str) -> str:
    """The written vector of a DUT net: ports by the deck's nets."""
    ports = {p.lower(): p for p in s.pins}
    if net.lower() == s.div.out.lower():
        return "v(q)"
    if net.lower() == s.div.clock.lower():
        return "v(ck)"
    if net.lower() in ports:
        return f"v({ports[net.lower()].lower()})"
    return f"v(xdut.{net.lower()})"


class NoState(BenchError):
    """The nets show no state of the cell."""


def state_at(s: Setup, wave: dict, when: float, mc, unread=frozenset()) -> str:
    """The first state of the cell whose levels every net shows at time `when`,
    but the nets that no stage reads in the mode: states that differ only there
    are one."""
    t, div = wave["time"], s.div
    seen = {}
    for state in div.states:
        levels = div.levels(state, mc)
        ok = True
        for net, level in levels.items():
            if net.lower() in unread:
                continue
            key = wave_key(s, net)
            if key not in wave:
                raise BenchError(f"the run wrote no {key} for the state's net {net}")
            v = float(at(t, wave[key], [when])[0])
            seen[net] = v
            ok = ok and (v > s.vdd / 2) == bool(level)
        if ok:
            return state
    shown = ", ".join(f"{n} = {v:.3f} V" for n, v in seen.items())
    raise NoState(f"the nets match no state of {div.cell} at {when * 1e9:.3f} ns: {shown}")


def holds(s: Setup, wave: dict, clock: StretchClock, cell: Stages, strict: bool = True) -> tuple:
    """({net: seconds from the stretched phase's edge to the net's crossing of vdd/2, or None},
    {unread net: the outputs that leave it unread}, undecided nets).

    A net that no stage reads in the phase (readers.Stages.unread) sets no
    hold while the outputs that leave it unread keep their sides of vdd/2;
    from the first crossing of one of them it counts again, as crossed if it
    had crossed or was undecided by then.  A net that a stage reads and that
    is undecided at the read is an error where `strict`, else a hold of 0:
    the slow cycles left it there.
    """
    t, vdd = wave["time"], s.vdd
    rising = clock.phase == "high"
    ck = 1 if rising else 0
    edges = crossings(t, wave["v(ck)"], vdd / 2, rising)
    if len(edges) != clock.cycles:
        raise BenchError(f"CK shows {len(edges)} {'rising' if rising else 'falling'} edges at the cell, "
                         f"expected {clock.cycles}")
    t0 = float(edges[-1])
    read_at, end = t0 + SETTLE_S, t0 + clock.stretch

    def level(v0):
        return None if abs(v0 - vdd / 2) < UNDECIDED * vdd else int(v0 > vdd / 2)

    def first(net, after, v0):
        c = crossings(t, wave[wave_key(s, net)], vdd / 2, rising=v0 < vdd / 2)
        c = c[(c > after) & (c < end)]
        return float(c[0]) if len(c) else None

    start = {}
    for net in set(s.div.dynamic) | {m for n in s.div.dynamic for m in cell.watched(n)}:
        key = wave_key(s, net)
        if key not in wave:
            raise BenchError(f"the run wrote no {key}")
        start[net] = float(at(t, wave[key], [read_at])[0])
    levels = {net: level(v) for net, v in start.items()}
    out, unread, undecided = {}, {}, []
    for net in s.div.dynamic:
        v0 = start[net]
        watch = cell.unread(net, ck, levels)
        if watch is None:
            if levels[net] is None:
                if strict:
                    raise BenchError(f"net {net} is undecided ({v0:.3f} V) {SETTLE_S * 1e9:g} ns after the edge, "
                                     f"and a stage reads it")
                out[net] = 0.0
                undecided.append(net)
                continue
            cross = first(net, read_at, v0)
            out[net] = None if cross is None else cross - t0
            continue
        unread[net] = tuple(sorted(watch))
        woken = [c for m in watch if (c := first(m, read_at, start[m])) is not None]
        if not woken:
            out[net] = None
            continue
        t_w = min(woken)
        cross = t_w if levels[net] is None else first(net, read_at, v0)
        out[net] = None if cross is None else max(cross, t_w) - t0
    return out, unread, tuple(undecided)


def slow_periods(n: int) -> int:
    return SLOW_CYCLES * n


def stretch_clock(n: int, position: int, phase: str, period=None, stretch: float = STRETCH_S) -> StretchClock:
    """The clock of one run: the stretched phase takes the longer share of the slow periods."""
    slow = slow_periods(n)
    return StretchClock(F_WARM, WARM + slow + position + 1, phase=phase, stretch=stretch, slow=slow,
                        period=period, long=share(n))


def one_run(s: Setup, mode, position: int, phase: str, folder: Path, period=None,
            stretch: float = STRETCH_S) -> Hold:
    """One stretched run after the mode's SLOW_CYCLES cycles at `period`
    (None: at F_WARM).  A run at a period is a probe: a read net undecided
    there holds for 0 s, and a state the nets do not show is None."""
    div = s.div
    cell = cell_stages(s, mode)
    clock = stretch_clock(div.ratio(mode), position, phase, period, stretch)
    mc = (mode,) * clock.cycles if div.mode else None
    title = f"{div.cell} f_min: {phase} phase stretched after edge {clock.cycles}"
    # the state's static nets and the outputs that decide what reads each net
    wanted = set(div.dynamic) | {n.lower() for n in div.levels(div.states[0], mode)} | \
        {m for n in div.dynamic for m in cell.watched(n)}
    keys = set(vectors(div))
    inner = tuple(sorted(n for n in wanted if wave_key(s, n) not in keys and wave_key(s, n).startswith("v(xdut.")))
    text = divider_deck(replace(s, header=s.header + (OPTIONS,)), clock, mc, None, title, inner)
    r = run(text, folder, [], clock.count)
    if r.status != PASS:
        raise BenchError(f"{shown(folder)}: {r.detail}")
    wave = read(folder / WAVE, vectors(div) + tuple(f"v(xdut.{n})" for n in inner), clock.stop)
    times, unread, undecided = holds(s, wave, clock, cell, strict=period is None)
    when = clock.edge + (SETTLE_S if phase == "low" else -SETTLE_S)
    idle = frozenset(n.lower() for n in div.levels(div.states[0], mode) if cell.never_read(n))
    if period is None:
        state = state_at(s, wave, when, mode, idle)
    else:
        try:
            state = None if undecided else state_at(s, wave, when, mode, idle)
        except NoState:
            state = None
    return Hold(position, phase, clock.cycles, state, times, unread, undecided, period)


@dataclass(frozen=True)
class Point:
    """Where one stretched run stops holding: a run at period lo held its
    stretched phase (share of the period), and one at hi did not, or crossed
    within the phase that hi would give."""
    lo: float
    hi: float
    net: str | None             # what failed first in the probe that gave hi
    trace: tuple                # (period, hold or None, net) of each probe
    pruned: bool                # lo reached the cap: another run sets f_min


def fixed_point(hold, share: float, first: tuple, cap: float, limit: float, budget: int) -> Point:
    """The longest period T whose phase share * T the run holds after
    cycles at period T, bracketed to RESOLUTION.

    hold(T) -> (seconds or None, what, stretch): the first crossing in a run
    after cycles at period T; None where nothing crossed within the
    stretch, 0 where the cycles left a read net undecided or a wrong state.
    first is that probe at the warm-up's period, (T, seconds, net, stretch).
    lo is always a period that a run held.  The search stops where lo
    reaches cap (a shorter period is known to fail elsewhere) and never
    probes beyond limit, the longest period the stretch can tell.
    """
    lo, hi, cause, trace = 0.0, limit, (None, None), []

    def take(T, h, net, reach):
        nonlocal lo, hi, cause
        trace.append((T, h, net))
        if h is None and reach < share * T:
            raise BenchError(f"a stretch of {reach * 1e9:.3f} ns cannot show a phase of {share * T * 1e9:.3f} ns")
        if h is None or h >= share * T:
            lo = max(lo, T)
            if h is not None and h / share < hi:
                hi, cause = h / share, (net, h)
        elif T <= hi:
            hi, cause = T, (net, h)

    take(*first)
    guess, down = None, 0
    while lo < cap and hi > lo * (1 + RESOLUTION):
        if len(trace) > budget:
            raise BenchError(f"{budget} search runs used and the period is still between "
                             f"{lo * 1e9:.3f} and {hi * 1e9:.3f} ns")
        top = min(hi, cap)
        T = top if len(trace) == 1 else next_period(lo, top, guess, down)
        take(T, *hold(T))
        h = trace[-1][1]
        # a crossing right after the read is a cliff, no guess
        guess = h / share if h and h / share > T / 2 else None
        down = 0 if h is None or h >= share * T else down + 1
    return Point(lo, hi, cause[0], tuple(trace), lo >= cap)


def next_period(lo: float, top: float, guess, down: int) -> float:
    """The next probe's period in the bracket [lo, top].  A guess (the last
    hold's own period, where it is over half the last period) inside the
    bracket is kept a step inside, so that either
    outcome can close the bracket, unless it failed three times in a row.
    After `down` failures in a row with no guess (a run left undecided or in
    a wrong state), 8, 16, 32 ... % below the top; else the geometric middle."""
    step = 1 + 0.9 * RESOLUTION
    middle = math.sqrt(lo * top)
    if top < lo * step * step:
        return middle
    if guess is not None and lo < guess < top and down < 3:
        return min(max(guess, lo * step), top / step)
    if down:
        return max(top / (1 + 8 * RESOLUTION * 2 ** (down - 1)), middle)
    return middle


def figure(runs: list, n: int) -> dict:
    """f_min from the run whose hold breaks at the shortest period: (Hold, Point) pairs."""
    if not runs:
        raise BenchError("no stretched run")
    limit = STRETCH_S / share(n)
    h, p = min(runs, key=lambda r: r[1].lo)
    bounded = p.lo >= limit * (1 - RESOLUTION) and p.net is None
    where = "no net crossed vdd/2 within the stretch" if bounded else \
        f"{p.net}, {h.phase} phase after edge {h.edge}"
    return {"fmin_mhz": 1 / p.lo / 1e6, "hold_ns": share(n) * p.lo * 1e9, "share": share(n),
            "slow_periods": slow_periods(n), "set_by": where, "bounded": bounded}


def bench(s: Setup, mode, folder: Path) -> dict:
    """Every position of the mode's cycle, each phase stretched, first after
    cycles at F_WARM, then after cycles at the period under test."""
    div = s.div
    n = div.ratio(mode)
    k = share(n)
    limit = STRETCH_S / k
    warm = []
    for position in range(n):
        for phase in PHASES:
            sub = folder / f"edge{WARM + slow_periods(n) + position + 1}_{phase}"
            h = one_run(s, mode, position, phase, sub)
            log(f"{sub.name}: {h.state} {described(h)}")
            warm.append(h)
    for phase in PHASES:
        states = [h.state for h in warm if h.phase == phase]
        if len(set(states)) != n:
            raise BenchError(f"the {phase}-phase runs show states {states}: the cell did not pass through "
                             f"{n} states in the warm-up")
    upper = {id(h): (limit if h.shortest()[0] is None else h.shortest()[0] / k) for h in warm}
    cap = min(upper.values())
    budget = MAX_SEARCH
    runs = []
    for h0 in sorted(warm, key=lambda h: upper[id(h)]):
        reach = min(STRETCH_S, STRETCH_OVER * k * upper[id(h0)])
        count = [0]

        def hold(T, h0=h0, reach=reach, count=count):
            count[0] += 1
            sub = folder / f"edge{h0.edge}_{h0.phase}_{count[0]:02d}"
            h = one_run(s, mode, h0.position, h0.phase, sub, T, reach)
            log(f"{sub.name}: period {T * 1e9:.3f} ns: {h.state} {described(h)}")
            if h.undecided:
                return 0.0, f"{h.undecided[0]} undecided at the read", reach
            if h.state != h0.state:
                return 0.0, f"the cell in {h.state or 'no state'}, not {h0.state}", reach
            t, net = h.shortest()
            return t, net, reach

        t, net = h0.shortest()
        p = fixed_point(hold, k, (1 / F_WARM, t, net, STRETCH_S), cap, limit, budget)
        budget -= count[0]
        cap = min(cap, p.hi)
        log(f"edge{h0.edge}_{h0.phase}: " + (f"holds at {p.lo * 1e9:.3f} ns, past the shortest period yet"
                                             if p.pruned else
                                             f"holds at {p.lo * 1e9:.3f} ns, not at {p.hi * 1e9:.3f} ns"))
        runs.append((h0, p))
    fig = figure(runs, n)
    fig["runs"] = [{"edge": h.edge, "phase": h.phase, "state": h.state, "times_s": h.times,
                    "unread": h.unread, "lo_s": p.lo, "hi_s": p.hi, "net": p.net, "pruned": p.pruned,
                    "probes": [{"period_s": T, "hold_s": t, "net": net} for T, t, net in p.trace]}
                   for h, p in runs]
    fig["search_runs"] = MAX_SEARCH - budget
    return fig


def described(h: Hold) -> str:
    parts = []
    for net, v in h.times.items():
        text = "held" if v is None else "undecided at the read" if net in h.undecided else f"{v * 1e9:.3f} ns"
        if net in h.unread and h.unread[net]:
            text += f" (unread while {', '.join(h.unread[net])} keep their levels)"
        elif net in h.unread:
            text += " (no stage reads it)"
        parts.append(f"{net} {text}")
    return ", ".join(parts)


def where_window(div: Divider, name: str, mode) -> Where:
    c = corner(name, WINDOW_LIMITS)
    tag = div.cell + (f"-mc{mode}" if div.mode else "")
    return Where(c.name, c.vdd, tuple(corner_header(c)), extracted_netlist(div.cell), RUNS / tag / c.name)


def main(argv=None, env=None) -> int:
    env = os.environ if env is None else env
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.benches.fmin",
                                 description="f_min of a TSPC divider from one stretched clock phase")
    ap.add_argument("cell")
    ap.add_argument("--mode", type=int, choices=(0, 1), help="MC level, for a divider with MC")
    ap.add_argument("--corner", help="a corner of signoff/lark_window.limits.toml (else signoff's)")
    a = ap.parse_args(argv)
    try:
        div = divider(a.cell)
        precharge(div.cell)
        if not div.dynamic:
            raise BenchError(f"{div.cell} names no dynamic nets in lark_prescaler.benches.divider_cells")
        if div.mode and a.mode is None:
            raise BenchError(f"{div.cell} has MC: give --mode 0 or --mode 1")
        if not div.mode and a.mode is not None:
            raise BenchError(f"{div.cell} has no MC: --mode does not apply")
        w = where_window(div, a.corner, a.mode) if a.corner else where_signoff(div, env)
        s = make_setup(div, w)
        folder = w.folder.parent / "fmin" if not a.corner else w.folder
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        log(f"{div.cell}{f' MC = {a.mode}' if div.mode else ''} at {w.name} ({w.vdd:g} V), runs in {shown(folder)}")
        fig = bench(s, a.mode, folder)
    except BenchError as exc:
        log(f"error: {exc}")
        return 1
    (folder / "fmin.json").write_text(json.dumps(fig, indent=1) + "\n")
    log(f"f_min = {fig['fmin_mhz']:.4f} MHz: every net holds over a phase of {fig['hold_ns']:.3f} ns "
        f"({fig['share']:.4f} of the period) after {fig['slow_periods']} periods at that rate; a longer "
        f"period fails by {fig['set_by']}; {fig['search_runs']} search runs")
    if fig["bounded"]:
        log(f"no dynamic net crossed vdd/2 within {STRETCH_S * 1e6:g} us: f_min is below the figure printed")
    print(f"fmin_mhz = {fig['fmin_mhz']:.4f}", flush=True)
    print(f"hold_ns = {fig['hold_ns']:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
