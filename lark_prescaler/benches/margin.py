"""The pulse window of a pulsed-latch divider, its P and PN measured on the
divider and its edges on the core (the design reference, sections 3 and 5).

    python -m lark_prescaler.benches.margin CELL [--corner NAME] [--bisect | --probe]
"""
import argparse
import json
import os
import shutil
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from .bisect import bisect
from .divider_wave import at, crossings, read
from .fmin import WINDOW_LIMITS
from .pulsed_cells import Pulsed, pulsed
from .spice import (ERROR, FAIL, PASS, ROOT, BenchError, Result, corner, corner_header,
                    extracted_netlist, instance, read_subckt, run, schematic, shown,
                    signoff_run, wrapper_pins)

RUNS = ROOT / "build" / "benches" / "margin"
MARGIN = 1.25                   # the specification's 25% on each side of the window
BISECTED = ("tt", "ss", "ss_cold")

# the divider's run: CK with 40 ps edges, the second pulse measured
CK_RAMP_S = 40e-12
CK_RISES_S = (0.2e-9, 2.2e-9)
CK_FALL_S = 1.2e-9
DIVIDER_STOP_S = 3.2e-9
C_LOAD_F = 1e-15
# Each edge is timed from 40% to 60% of vdd, or over the middle half of how
# far its pulse goes past vdd/2 where that is less, for a runt that a short
# delay stack makes.
EDGE_SPAN = 0.2

# the core's runs
PULSE_AT_S = 0.3e-9             # P crosses vdd/2 rising here
READ_S = 5e-9                   # the state is read this long after P falls
W_LO_S, W_RACE_HI_S = 5e-12, 1000e-12
RESOLUTION_S = 0.5e-12
MAX_PROBES = 16                 # 13 needed for the race bracket at this resolution
HYSTERESIS = (0.3, 0.7)         # a step is a move of the step net across both levels
DECIDED = (0.2, 0.8)            # the state read after the pulse
WAVE = "wave.txt"


def log(msg: str) -> None:
    print(f"margin: {msg}", file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Edges:
    """P and PN on the divider, seconds and volts: widths and skews at vdd/2,
    each edge's time for 20% of vdd at its slope at vdd/2, and, for the
    record, P's top and PN's bottom."""
    w_pulse: float              # P above vdd/2
    lead: float                 # PN's fall to P's rise
    trail: float                # PN's rise to P's fall
    p_rise: float
    p_fall: float
    pn_fall: float
    pn_rise: float
    p_top: float
    pn_bottom: float

    @property
    def skew(self) -> float:
        """What the skews add to P's width in the gate's open time, from PN's
        or P's opening edge, whichever is first, to the later closing one."""
        return max(0.0, self.lead) + max(0.0, -self.trail)


@dataclass(frozen=True)
class Setup:
    cell: Pulsed
    header: tuple               # model, temperature and vdd lines
    vdd: float
    netlists: tuple             # files that the decks include
    cell_pins: tuple
    core_pins: tuple
    cell_nets: frozenset
    core_nets: frozenset


def make_setup(cell: Pulsed, header, vdd: float, netlists, cell_cdl, core_cdl) -> Setup:
    """The two cells' pins as the schematics give them, from the netlists that hold them."""
    found = {}
    for name, cdl in ((cell.cell, cell_cdl), (cell.core, core_cdl)):
        held = []
        for path in netlists:
            try:
                held.append((path, read_subckt(path, name)))
            except BenchError:
                continue
        if len(held) != 1:
            raise BenchError(f"{name} is in {len(held)} of the netlists {', '.join(map(str, netlists))}, not one")
        path, sub = held[0]
        found[name] = (wrapper_pins(path, cdl, name), frozenset(n.lower() for n in sub.nets))
    cell_pins, cell_nets = found[cell.cell]
    core_pins, core_nets = found[cell.core]
    for net in (cell.p, cell.pn):
        if net.lower() not in cell_nets:
            raise BenchError(f"{cell.cell} has no net {net} for P or PN")
    for state in cell.states:
        for net in cell.levels[state]:
            if net not in core_pins and net.lower() not in core_nets:
                raise BenchError(f"{cell.core} has no net {net} of state {state}")
    return Setup(cell, tuple(header), vdd, tuple(Path(p).resolve() for p in netlists),
                 cell_pins, core_pins, cell_nets, core_nets)


def _pwl(name: str, node: str, pts) -> str:
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def _tran(stop: float, vectors) -> list:
    return [f".tran 1e-12 {stop:.6e} 0 2e-12", ".control", "set numdgt=10", "run",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVE} {' '.join(vectors)}", ".endc", ".end"]


# P and PN on the divider

def divider_deck(s: Setup) -> tuple:
    (r1, r2), f1 = CK_RISES_S, CK_FALL_S
    pts = [(0, 0), (r1, 0), (r1 + CK_RAMP_S, s.vdd), (f1, s.vdd), (f1 + CK_RAMP_S, 0),
           (r2, 0), (r2 + CK_RAMP_S, s.vdd)]
    nets = {s.cell.clock: "ck", s.cell.out: "q", "VDD": "vdd", "VSS": "0"}
    vectors = (f"v(xdut.{s.cell.p.lower()})", f"v(xdut.{s.cell.pn.lower()})")
    lines = [f"* {s.cell.cell}: P and PN on the second pulse", *s.header,
             *[f".include {p}" for p in s.netlists], "VDD vdd 0 {vdd}", _pwl("VCK", "ck", pts),
             instance("xdut", s.cell.cell, s.cell_pins, nets), f"CLOAD q 0 {C_LOAD_F:g}",
             *_tran(DIVIDER_STOP_S, vectors)]
    return "\n".join(lines) + "\n", vectors


def edge(t, v, vdd: float, rising: bool, after: float, reach: float) -> tuple:
    """(time at vdd/2, time for EDGE_SPAN of vdd at its slope there) of v's first
    edge after `after`; reach is how far past vdd/2 the pulse goes, a share of vdd."""
    half = min(EDGE_SPAN / 2, reach / 2)
    marks = []
    for share in (0.5 - half, 0.5, 0.5 + half):
        c = crossings(t, v, share * vdd, rising)
        c = c[c > after]
        if not len(c):
            raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {share:.3g} vdd "
                             f"after {after * 1e9:.3f} ns")
        marks.append(float(c[0]))
    lo, mid, hi = marks
    if not (lo < mid < hi if rising else hi < mid < lo):
        raise BenchError(f"the edge at {mid * 1e9:.3f} ns does not pass {0.5 - half:.3g}, 0.5 and "
                         f"{0.5 + half:.3g} vdd in order")
    return mid, abs(hi - lo) * EDGE_SPAN / (2 * half)


class NoPulse(BenchError):
    """P stays below vdd/2: its width at vdd/2 is nil."""

    def __init__(self, top: float):
        super().__init__(f"P peaks at {top:.3f} V after the second CK edge and never crosses vdd/2")
        self.top = top


def edges(wave: dict, vectors, vdd: float) -> Edges:
    t, p, pn = wave["time"], wave[vectors[0]], wave[vectors[1]]
    after = CK_RISES_S[1]
    top, bottom = float(p[t > after].max()), float(pn[t > after].min())
    if top < vdd / 2:
        raise NoPulse(top)
    p_reach, pn_reach = top / vdd - 0.5, 0.5 - bottom / vdd
    p_up, p_rise = edge(t, p, vdd, True, after, p_reach)
    p_down, p_fall = edge(t, p, vdd, False, p_up, p_reach)
    pn_down, pn_fall = edge(t, pn, vdd, False, after, pn_reach)
    pn_up, pn_rise = edge(t, pn, vdd, True, pn_down, pn_reach)
    inside = (t >= min(p_up, pn_down)) & (t <= max(p_down, pn_up))
    return Edges(p_down - p_up, p_up - pn_down, p_down - pn_up, p_rise, p_fall, pn_fall, pn_rise,
                 float(p[inside].max()), float(pn[inside].min()))


def measure(s: Setup, folder: Path) -> Edges:
    text, vectors = divider_deck(s)
    r = run(text, folder, [])
    if r.status != PASS:
        raise BenchError(f"{shown(folder)}: {r.detail}")
    return edges(read(folder / WAVE, vectors, DIVIDER_STOP_S), vectors, s.vdd)


# the core

def pulse(up: float, down: float, k_up: float, k_down: float, base: float, peak: float,
          mid: float) -> list:
    """(time, volts) corners of a pulse from `base` towards `peak` that crosses
    `mid` at `up` and back at `down`; k_up and k_down are the edges' slopes in
    volts a second.  Where the edges meet short of the peak, a triangle."""
    span = abs(peak - base)
    m, a, b = abs(mid - base) / span, k_up / span, k_down / span
    a0, a1 = up - m / a, up + (1 - m) / a
    b0, b1 = down - (1 - m) / b, down + m / b
    volts = lambda u: base + u * (peak - base)
    if a1 <= b0:
        return [(0.0, base), (a0, base), (a1, peak), (b0, peak), (b1, base)]
    t = (up * a + down * b) / (a + b)
    u = m + (t - up) * a
    if u <= 0:
        return [(0.0, base)]
    return [(0.0, base), (a0, base), (t, volts(u)), (b1, base)]


def waveforms(w: float, e: Edges, vdd: float) -> tuple:
    """P and PN corners (volts) for a P width w at vdd/2, with e's edges and
    skews, rail to rail: a narrow pulse becomes a triangle of those slopes, as
    the divider's own runt does."""
    k = EDGE_SPAN * vdd
    p = pulse(PULSE_AT_S, PULSE_AT_S + w, k / e.p_rise, k / e.p_fall, 0.0, vdd, vdd / 2)
    pn = pulse(PULSE_AT_S - e.lead, PULSE_AT_S + w - e.trail, k / e.pn_fall, k / e.pn_rise,
               vdd, 0.0, vdd / 2)
    return p, pn


def ideal(vdd: float, ramp: float) -> Edges:
    """P and PN as the thesis's method takes them: exact complements, rail to
    rail, linear edges of `ramp` from 0 to 100%, no skew."""
    t = EDGE_SPAN * ramp
    return Edges(0.0, 0.0, 0.0, t, t, t, t, vdd, 0.0)


def core_deck(s: Setup, w: float, e: Edges) -> tuple:
    p, pn = waveforms(w, e, s.vdd)
    stop = PULSE_AT_S + w + max(e.p_fall, e.pn_rise) / EDGE_SPAN + READ_S
    c = s.cell
    lines = [f"* {c.core}: one P pulse of {w * 1e12:.4f} ps at vdd/2, every state", *s.header,
             *[f".include {path}" for path in s.netlists], "VDD vdd 0 {vdd}",
             _pwl("VP", "p", p), _pwl("VPN", "pn", pn)]
    vectors = ["v(p)", "v(pn)"]
    ics = []
    for i, state in enumerate(c.states):
        inst, q = f"xs{i}", f"q{i}"
        lines.append(instance(inst, c.core, s.core_pins, {"P": "p", "PN": "pn", c.out: q, "VDD": "vdd", "VSS": "0"}))
        for net, level in c.levels[state].items():
            node = q if net == c.out else f"{inst}.{net.lower()}"
            ics.append(f"v({node})={'{vdd}' if level else '0'}")
        vectors.append(f"v({inst}.{c.step.lower()})")
    lines.append(".ic " + " ".join(ics))
    return "\n".join(lines + _tran(stop, vectors)) + "\n", tuple(vectors), stop


def steps(t, v, vdd: float, start: int, read_at: float):
    """Moves of the step net across both hysteresis levels up to `read_at`, or
    None where it is still undecided there."""
    lo, hi = HYSTERESIS[0] * vdd, HYSTERESIS[1] * vdd
    level, count = start, 0
    for x in v[t <= read_at]:
        if level == 0 and x > hi:
            level, count = 1, count + 1
        elif level == 1 and x < lo:
            level, count = 0, count + 1
    end = float(at(t, v, [read_at])[0])
    if DECIDED[0] * vdd < end < DECIDED[1] * vdd:
        return None
    return count


def core_run(s: Setup, w: float, e: Edges, folder: Path) -> dict:
    """{state: steps} for one pulse of P width w."""
    text, vectors, stop = core_deck(s, w, e)
    r = run(text, folder, [])
    if r.status != PASS:
        raise BenchError(f"{shown(folder)}: {r.detail}")
    wave = read(folder / WAVE, vectors, stop)
    read_at = stop - 0.1 * READ_S
    return {state: steps(wave["time"], wave[vectors[2 + i]], s.vdd, s.cell.levels[state][s.cell.step], read_at)
            for i, state in enumerate(s.cell.states)}


# A state still undecided READ_S after the pulse (None) counts on the side that
# narrows the window: not captured, and raced.  The bisection can land within a
# fraction of a ps of a metastable width, as it did at ss_cold.

def captured(counts: dict) -> Result:
    """pass: every state ends advanced.  A state that steps and falls back
    (2 steps) did not capture: at ss_cold the core did so from Q = 0 with
    pulses just over its least capturing width."""
    shown = ", ".join(f"{k}: {'undecided' if v is None else v}" for k, v in counts.items())
    ok = all(v is not None and v % 2 == 1 for v in counts.values())
    return Result(PASS if ok else FAIL, f"steps {shown}")


def raced(counts: dict) -> Result:
    """pass: one pulse moved the state by more than one step, or left it
    undecided, in some state."""
    shown = ", ".join(f"{k}: {'undecided' if v is None else v}" for k, v in counts.items())
    hit = any(v is None or v >= 2 for v in counts.values())
    return Result(PASS if hit else FAIL, f"steps {shown}")


class Core:
    """The core's runs, one folder each, numbered in order."""

    def __init__(self, s: Setup, e: Edges, folder: Path):
        self.s, self.e, self.folder, self.count, self.trace = s, e, Path(folder), 0, []

    def counts(self, w: float, tag: str) -> dict:
        self.count += 1
        sub = self.folder / f"{self.count:02d}_{tag}"
        c = core_run(self.s, w, self.e, sub)
        self.trace.append((tag, w, c))
        log(f"{sub.name}: {w * 1e12:.3f} ps: {c}")
        return c

    def probe(self, judge, tag):
        def p(w):
            try:
                return judge(self.counts(w, tag))
            except BenchError as exc:
                return Result.error(str(exc))
        return p


class NoWindow(BenchError):
    """No width below w_race captures in every state."""


def search(core: Core, judge, tag: str, hi: float):
    s = bisect(core.probe(judge, tag), W_LO_S, hi, RESOLUTION_S, MAX_PROBES,
               label=lambda w: f"{w * 1e12:.3f} ps")
    if s.result.status != PASS:
        raise BenchError(f"{tag}: {s.result.detail}")
    return s


def window(core: Core) -> tuple:
    """(w_min, w_race): w_race first, then w_min below the widest pulse that did not race."""
    race = search(core, raced, "race", W_RACE_HI_S)
    top = max(w for w, st in race.trace if st == FAIL)
    counts = {w: c for tag, w, c in core.trace if tag == "race"}
    if captured(counts[top]).status != PASS:
        raise NoWindow(f"the widest pulse that does not race, {top * 1e12:.3f} ps, does not capture "
                       f"in every state: the window is empty")
    return search(core, captured, "capture", top).x, race.x


def margins(e: Edges, w_min: float, w_race: float) -> dict:
    o_pulse = e.w_pulse + e.skew
    return {"m_low": o_pulse / (w_min + e.skew), "m_high": (w_race + e.skew) / o_pulse}


def points(e: Edges) -> tuple:
    """P widths at the two margin points: the narrowest pulse that must capture
    and the widest that must not race.  The low one is below zero where the
    skew alone exceeds the open time over 1.25: a P that stays below vdd/2."""
    o_pulse = e.w_pulse + e.skew
    return o_pulse / MARGIN - e.skew, MARGIN * o_pulse - e.skew


def bench(s: Setup, folder: Path, mode: str) -> dict:
    try:
        e = measure(s, folder / "divider")
    except NoPulse as exc:
        # no open time to compare: the low side is missed and the high side not measured
        log(f"{exc}: the low margin is missed, the high one has no figure")
        return {"edges": None, "p_top": exc.top, "mode": mode, "m_low": 0.0, "m_low_ok": 0, "trace": []}
    log(f"P {e.w_pulse * 1e12:.3f} ps wide; skew leading {e.lead * 1e12:.3f} ps, trailing "
        f"{e.trail * 1e12:.3f} ps, {e.skew * 1e12:.3f} ps in the open time; edges from 40 to 60% P "
        f"{e.p_rise * 1e12:.1f} / {e.p_fall * 1e12:.1f} ps, PN {e.pn_fall * 1e12:.1f} / {e.pn_rise * 1e12:.1f} ps; "
        f"P up to {e.p_top:.3f} V, PN down to {e.pn_bottom:.3f} V")
    core = Core(s, e, folder / "core")
    out = {"edges": asdict(e), "skew": e.skew, "mode": mode}
    if mode == "bisect":
        try:
            w_min, w_race = window(core)
        except NoWindow as exc:
            log(f"{exc}: both margins are missed")
            out.update(m_low=0.0, m_high=0.0, m_low_ok=0, m_high_ok=0, trace=list(core.trace))
            return out
        out.update(w_min=w_min, w_race=w_race, **margins(e, w_min, w_race))
        out["m_low_ok"] = int(out["m_low"] >= MARGIN)
        out["m_high_ok"] = int(out["m_high"] >= MARGIN)
    else:
        low, high = points(e)
        at_low, at_high = core.counts(low, "low_point"), core.counts(high, "high_point")
        out.update(w_low=low, w_high=high, counts_low=at_low, counts_high=at_high,
                   m_low_ok=int(captured(at_low).status == PASS),
                   m_high_ok=int(raced(at_high).status == FAIL))
    out["trace"] = [(tag, w, c) for tag, w, c in core.trace]
    return out


FIGURES = (("m_low", "{:.4f}", 1), ("m_high", "{:.4f}", 1), ("m_low_ok", "{:d}", None),
           ("m_high_ok", "{:d}", None), ("w_pulse_ps", "{:.3f}", None), ("w_min_ps", "{:.3f}", None),
           ("w_race_ps", "{:.3f}", None), ("skew_lead_ps", "{:.3f}", None), ("skew_trail_ps", "{:.3f}", None))


def printed(out: dict) -> list:
    e = out["edges"] or {"w_pulse": 0.0, "lead": None, "trail": None}
    values = {"m_low": out.get("m_low"), "m_high": out.get("m_high"), "m_low_ok": out["m_low_ok"],
              "m_high_ok": out.get("m_high_ok"), "w_pulse_ps": e["w_pulse"] * 1e12,
              "w_min_ps": out["w_min"] * 1e12 if "w_min" in out else None,
              "w_race_ps": out["w_race"] * 1e12 if "w_race" in out else None,
              "skew_lead_ps": None if e["lead"] is None else e["lead"] * 1e12,
              "skew_trail_ps": None if e["trail"] is None else e["trail"] * 1e12}
    return [f"{k} = {fmt.format(values[k])}" for k, fmt, _ in FIGURES if values[k] is not None]


def from_signoff(cell: Pulsed, env) -> tuple:
    r = signoff_run(env)
    sample = bool(env.get("SIGNOFF_SEED"))
    mode = "bisect" if r.corner in BISECTED and not sample else "probe"
    return (r.corner + (f" sample {env['SIGNOFF_SEED']}" if sample else ""), list(r.header), r.vdd,
            (r.netlist,), r.folder / "margin", mode)


def from_corner(cell: Pulsed, name: str) -> tuple:
    c = corner(name, WINDOW_LIMITS)
    netlists = (extracted_netlist(cell.cell), extracted_netlist(cell.core))
    return (c.name, corner_header(c), c.vdd, netlists, RUNS / cell.cell / c.name,
            "bisect" if c.name in BISECTED else "probe")


def main(argv=None, env=None) -> int:
    env = os.environ if env is None else env
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.benches.margin",
                                 description="pulse-window margins of a pulsed-latch divider")
    ap.add_argument("cell")
    ap.add_argument("--corner", help="a corner of signoff/lark_window.limits.toml (else signoff's)")
    how = ap.add_mutually_exclusive_group()
    how.add_argument("--bisect", action="store_true", help="bisect both edges at any corner")
    how.add_argument("--probe", action="store_true", help="probe the two margin points at any corner")
    a = ap.parse_args(argv)
    try:
        cell = pulsed(a.cell)
        where, header, vdd, netlists, folder, mode = from_corner(cell, a.corner) if a.corner \
            else from_signoff(cell, env)
        mode = "bisect" if a.bisect else "probe" if a.probe else mode
        s = make_setup(cell, header, vdd, netlists, schematic(cell.cell), schematic(cell.core))
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        log(f"{cell.cell} at {where} ({vdd:g} V): {mode}, runs in {shown(folder)}")
        out = bench(s, folder, mode)
    except BenchError as exc:
        log(f"error: {exc}")
        return 1
    (folder / "margin.json").write_text(json.dumps(out, indent=1) + "\n")
    for line in printed(out):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
