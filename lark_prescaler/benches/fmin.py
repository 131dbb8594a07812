"""The lowest input rate of a TSPC divider, from one stretched clock phase at
a time (the design reference, sections 3 and 5).

    python -m lark_prescaler.benches.fmin CELL [--mode 0|1] [--corner NAME]
"""
import argparse
import json
import os
import shutil
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .. import tomlfile
from .divider import Where, make_setup, where_signoff
from .divider_cells import Divider, divider
from .divider_deck import LEAD_S, WAVE, Clock, Setup, divider_deck, vectors
from .divider_wave import at, crossings, read
from .spice import (PASS, ROOT, BenchError, corner, corner_header, extracted_netlist, run,
                    shown)

CELLS_CONF = ROOT / "signoff" / "lark.toml"
WINDOW_LIMITS = ROOT / "signoff" / "lark_window.limits.toml"
RUNS = ROOT / "build" / "benches" / "fmin"

F_WARM = 1e9            # rate of the cycles before the stretch
WARM = 4                # rising edges before the first stretched position
STRETCH_S = 2e-6        # a node that holds this long sets no limit
STRETCH_STEPS = 4000    # maximum step over the run: STRETCH_S / STRETCH_STEPS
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
    """`cycles` rising edges at rate f; the last one's high phase, or the low
    phase after it, lasts `stretch` seconds."""
    phase: str = "high"
    stretch: float = STRETCH_S

    def __post_init__(self):
        super().__post_init__()
        if self.phase not in PHASES:
            raise BenchError(f"phase {self.phase!r} is not high or low")
        if not (isinstance(self.stretch, (int, float)) and self.stretch > self.T):
            raise BenchError(f"stretch {self.stretch!r} s is not longer than a period")

    def points(self) -> list:
        pts = super().points()[:-4]
        t = LEAD_S + (self.cycles - 1) * self.T
        fall = t + (self.stretch if self.phase == "high" else self.high * self.T)
        return pts + [(t, 0), (t + self.ramp, 1), (fall, 1), (fall + self.ramp, 0)]

    @property
    def edge(self) -> float:
        """Where the source crosses vdd/2 at the start of the stretched phase."""
        t = LEAD_S + (self.cycles - 1) * self.T
        return t + self.ramp / 2 + (0 if self.phase == "high" else self.high * self.T)

    @property
    def stop(self) -> float:
        return self.edge + self.stretch + (0 if self.phase == "low" else self.T / 2)

    @property
    def tmax(self) -> float:
        return self.stretch / STRETCH_STEPS

    @property
    def count(self) -> int:
        # the breakpoints at every edge add fine steps beside the stretch's
        return int(4 * self.stop / self.tmax) + 400 * self.cycles


@dataclass(frozen=True)
class Hold:
    """One stretched run: each dynamic net's time from the edge to its crossing of vdd/2."""
    position: int
    phase: str
    state: str | None           # the state read in the low phase; None for a high run
    times: dict                 # net -> seconds, or None where it held over the stretch


def state_at(s: Setup, wave: dict, when: float, mc) -> str:
    """The one state of the cell whose levels every net shows at time `when`."""
    t, div = wave["time"], s.div
    seen = {}
    for state in div.states:
        levels = div.levels(state, mc)
        ok = True
        for net, level in levels.items():
            key = "v(q)" if net == div.out else f"v(xdut.{net.lower()})"
            if key not in wave:
                raise BenchError(f"the run wrote no {key} for the state's net {net}")
            v = float(at(t, wave[key], [when])[0])
            seen[net] = v
            ok = ok and (v > s.vdd / 2) == bool(level)
        if ok:
            return state
    shown = ", ".join(f"{n} = {v:.3f} V" for n, v in seen.items())
    raise BenchError(f"the nets match no state of {div.cell} at {when * 1e9:.3f} ns: {shown}")


def holds(s: Setup, wave: dict, clock: StretchClock) -> dict:
    """{net: seconds from the stretched phase's edge to the net's crossing of vdd/2, or None}."""
    t, vdd = wave["time"], s.vdd
    rising = clock.phase == "high"
    edges = crossings(t, wave["v(ck)"], vdd / 2, rising)
    if len(edges) != clock.cycles:
        raise BenchError(f"CK shows {len(edges)} {'rising' if rising else 'falling'} edges at the cell, "
                         f"expected {clock.cycles}")
    t0 = float(edges[-1])
    read_at, end = t0 + SETTLE_S, t0 + clock.stretch
    out = {}
    for net in s.div.dynamic:
        v = wave[f"v(xdut.{net})"]
        v0 = float(at(t, v, [read_at])[0])
        if abs(v0 - vdd / 2) < UNDECIDED * vdd:
            raise BenchError(f"net {net} is undecided ({v0:.3f} V) {SETTLE_S * 1e9:g} ns after the edge")
        cross = crossings(t, v, vdd / 2, rising=v0 < vdd / 2)
        cross = cross[(cross > read_at) & (cross < end)]
        out[net] = float(cross[0] - t0) if len(cross) else None
    return out


def one_run(s: Setup, mode, position: int, phase: str, folder: Path) -> tuple:
    """(Hold, wave) of one stretched run."""
    div = s.div
    clock = StretchClock(F_WARM, WARM + position + 1, 0.5, phase, STRETCH_S)
    mc = (mode,) * clock.cycles if div.mode else None
    title = f"{div.cell} f_min: {phase} phase stretched after edge {clock.cycles}"
    # the state's static nets too, which state_at reads beside the dynamic ones
    static = tuple(n for n in div.levels(div.states[0], mode) if n != div.out and n not in div.dynamic)
    inner = div.dynamic + static
    text = divider_deck(replace(s, header=s.header + (OPTIONS,)), clock, mc, None, title, inner)
    r = run(text, folder, [], clock.count)
    if r.status != PASS:
        raise BenchError(f"{shown(folder)}: {r.detail}")
    wave = read(folder / WAVE, vectors(div) + tuple(f"v(xdut.{n})" for n in inner), clock.stop)
    times = holds(s, wave, clock)
    state = state_at(s, wave, clock.edge + SETTLE_S, mode) if phase == "low" else None
    return Hold(position, phase, state, times)


def figure(runs: list, n: int) -> dict:
    """f_min from the shortest hold of every run; the stretch bounds it where no net crossed."""
    if not runs:
        raise BenchError("no stretched run")
    times = [(t, r, net) for r in runs for net, t in r.times.items() if t is not None]
    if times:
        t_min, r, net = min(times, key=lambda x: x[0])
        where = f"{net}, {r.phase} phase after edge {WARM + r.position + 1}"
        bounded = False
    else:
        t_min, where, bounded = STRETCH_S, "no net crossed vdd/2 within the stretch", True
    return {"fmin_mhz": share(n) / t_min / 1e6, "hold_ns": t_min * 1e9, "share": share(n),
            "set_by": where, "bounded": bounded}


def bench(s: Setup, mode, folder: Path) -> dict:
    """Every position of the mode's cycle, each phase stretched once."""
    div = s.div
    n = div.ratio(mode)
    runs = []
    for position in range(n):
        for phase in PHASES:
            sub = folder / f"edge{WARM + position + 1}_{phase}"
            h = one_run(s, mode, position, phase, sub)
            shown = ", ".join(f"{k} {'held' if v is None else f'{v * 1e9:.3f} ns'}" for k, v in h.times.items())
            log(f"{sub.name}: {h.state or ''} {shown}".replace("  ", " "))
            runs.append(h)
    states = [r.state for r in runs if r.phase == "low"]
    if len(set(states)) != n:
        raise BenchError(f"the low-phase runs show states {states}: the cell did not pass through "
                         f"{n} states in the warm-up")
    fig = figure(runs, n)
    fig["runs"] = [{"edge": WARM + r.position + 1, "phase": r.phase, "state": r.state, "times_s": r.times}
                   for r in runs]
    return fig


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
    log(f"f_min = {fig['fmin_mhz']:.4f} MHz: shortest hold {fig['hold_ns']:.3f} ns ({fig['set_by']}), "
        f"longer phase {fig['share']:.4f} of the period")
    if fig["bounded"]:
        log(f"no dynamic net crossed vdd/2 within {STRETCH_S * 1e6:g} us: f_min is below the figure printed")
    print(f"fmin_mhz = {fig['fmin_mhz']:.4f}", flush=True)
    print(f"hold_ns = {fig['hold_ns']:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
