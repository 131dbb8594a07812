"""Divider bench: f_max, function, power-up and E_cyc of one divider at one
corner (the design reference, section 5), on its extracted netlist.

    python -m lark_prescaler.benches.divider CELL [--mode 0|1] [--corner NAME] [--jobs N]

Under signoff (a [[bench]] command) the corner, models and netlist come from
the SIGNOFF_* environment and the runs go under $SIGNOFF_DIR/divider; with
--corner they come from the limits file and build/extracted/, and the runs go
under build/benches/divider/.  Figures are printed as `name = number` lines:
fmax_ghz, function (1 = matches the model), powerup (1 = every state joined),
ecyc_total_2g_fj (where f_max reaches 2 GHz), ecyc_total_09_fj.  Any error
exits 1 and prints no figure.

1. Probe at rate f: 16 input cycles of settling, then 64 measured; pass when
   every output period from the first settled rising edge is N input periods
   within a quarter period (divider_compare.phase_free) and goes below 0.1 vdd
   and above 0.9 vdd (divider_compare.full_swing: a runt that crosses vdd/2
   is no decided level, so it fails).  An output off its start level before
   the first edge (the .ic or reset did not take) is an error.
2. f_max: bracketed bisection over the input period, 0.5 GHz (must pass) to
   40 GHz (must fail), to 1%; then 0.25, 0.5 and 0.75 f_max must pass.
3. function: the output at those four rates, sampled once an input cycle over
   the measured cycles (at the phase of divider_compare.sample_phase; a sample
   between 0.3 and 0.7 vdd is an error), equals the Verilog model's for the
   same edges and MC, a constant 0..N cycles late.
4. power-up: from every state, with each MC pattern, at 1 GHz: from cycle N
   on the output equals the model's started from that state.
5. E_cyc at 2 GHz and at 0.9 f_max, where the probe at that rate passes,
   with the CK input's charge from the driver (divider_energy): each rate
   has a driver run with nothing on CK beside the probe.
"""
import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import tomlfile
from .bisect import bisect
from .divider_cells import DRIVER, KIT_CDL, Divider, divider
from .divider_compare import HIGH, LOW, decide, divides, match_model, sample_phase
from .divider_deck import (C_FIX_F, DRIVER_VECTORS, WAVE, Clock, Setup, cin_deck,
                           divider_deck, driver_deck, vectors)
from .divider_energy import c_in, charge, ck_charge, e_cyc
from .divider_model import run_model
from .divider_wave import at, crossings, read
from .spice import (ERROR, FAIL, KIT, LIMITS, PASS, ROOT, BenchError, Corner, Result,
                    corner, corner_header, extracted_netlist, pdk_root,
                    read_subckt, run, shown, signoff_run, wrapper_pins)

SETTLE, MEASURED = 16, 64
CYCLES = SETTLE + MEASURED
F_LO, F_HI = 0.5e9, 40e9        # bracket: must pass, must fail
RESOLUTION = 0.01               # relative, on the period
MAX_PROBES = 14                 # 11 needed for this bracket and resolution, 2 more for a missed narrow one
AROUND_DEPTH = 3                # narrow bracket: an eighth of the whole, 8 probes
# Under signoff each search starts around the f_max of the last reference
# run (reports/fmax.toml), which moves less than the sizing loop's points:
# a 32nd of the whole, 6 probes, a factor of 1.15 in rate.
RECORDED_DEPTH = 5
# The narrow bracket holds the cells within this share of the last f_max on
# either side: a figure that a whole search found lies on a cell's edge.
AROUND_SLACK = 0.02
CHECKS = (0.25, 0.5, 0.75)
# 24 cycles hold a 2/3 divider's join within N and four switches of a toggling MC
PU_F, PU_CYCLES, MC_EVERY = 1e9, 24, 6
ECYC_F = 2e9
ECYC_SHARE = 0.9
RUNS = ROOT / "build" / "benches" / "divider"
PARTS = ("fmax", "powerup")    # f_max brings function and E_cyc with it


def log(msg: str) -> None:
    # stderr; signoff reads both streams, so no line starts with `name =`.
    print(f"divider: {msg}", file=sys.stderr, flush=True)


# set-up

@dataclass(frozen=True)
class Where:
    """The corner a bench runs at and where its runs go."""
    name: str
    vdd: float
    header: tuple
    netlist: Path
    folder: Path


def where_signoff(div: Divider, env, sub: str = "divider") -> Where:
    """Corner, models and netlist from signoff's environment; the runs go under $SIGNOFF_DIR/sub."""
    r = signoff_run(env)
    # signoff gives the bench's cell; the reference is read from build/extracted/
    # (`make extract`), and signoff's copy must hold the same cell.
    read_subckt(r.netlist, div.cell)
    netlist = extracted_netlist(div.cell) if div.kit else r.netlist
    return Where(r.corner, r.vdd, r.header, netlist, r.folder / sub)


def where_corner(div: Divider, name: str, mode, limits=LIMITS, runs=RUNS) -> Where:
    """A corner of `limits`; the runs go under runs/CELL/CORNER."""
    c: Corner = corner(name, limits)
    tag = div.cell + (f"-mc{mode}" if div.mode else "")
    return Where(c.name, c.vdd, tuple(corner_header(c)), extracted_netlist(div.cell), runs / tag / c.name)


def make_setup(div: Divider, w: Where) -> Setup:
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    pins = wrapper_pins(w.netlist, div.schematic(), div.cell)
    nets = frozenset(n.lower() for n in read_subckt(w.netlist, div.cell).nets)
    drv = extracted_netlist(DRIVER)
    kit_cdl = pdk_root() / KIT / KIT_CDL
    drv_pins = wrapper_pins(drv, kit_cdl, DRIVER)
    if not (ROOT / div.model.path).is_file():
        raise BenchError(f"function model {div.model.path} is missing")
    return Setup(div, w.header, w.vdd, w.netlist, pins, nets, drv, drv_pins)


# one run

@dataclass
class Run:
    result: Result
    f: float
    folder: Path
    clock: Clock | None = None
    wave: dict | None = None
    extra: dict = field(default_factory=dict)


def _simulate(s: Setup, clock: Clock, mc, state, folder, title, driven: bool = True) -> tuple:
    """(wave, None) or (None, error Result)."""
    try:
        text = divider_deck(s, clock, mc, state, title, driven=driven)
    except BenchError as exc:
        return None, Result.error(str(exc))
    r = run(text, folder, [], clock.count)
    if r.status != PASS:
        return None, Result.error(f"{shown(folder)}: {r.detail}")
    try:
        return read(Path(folder) / WAVE, vectors(s.div, driven), clock.stop), None
    except BenchError as exc:
        return None, Result.error(f"{shown(folder)}: {exc}")


def first_output(s: Setup, mc: int | None, state: str | None) -> int:
    """The output before the first edge: the state's, or 0 after a reset pulse."""
    div = s.div
    if state is None and div.reset:
        return 0
    return div.levels(state or div.start, mc)[div.out]


def probe(s: Setup, f: float, folder, mc: int | None = None, high: float = 0.5, step: float | None = None) -> Run:
    """pass, fail or error at input rate f from the start state (the design reference, section 5);
    high is the share of the period that CK is high, step a maximum time step below T/STEPS."""
    try:
        clock = Clock(f, CYCLES, high, step)
    except BenchError as exc:
        return Run(Result.error(f"probe at {f!r} Hz: {exc}"), f, Path(folder))
    return probe_clock(s, clock, SETTLE, folder, mc, f"{s.div.cell} probe at {f / 1e9:.4f} GHz")


def start_held(s: Setup, t, v, clock: Clock, want: int, folder) -> Result | None:
    """None when v is at the start level `want` before the first edge, else an
    error: the .ic or reset did not take."""
    try:
        got = decide(at(t, v, [clock.rise(0)]), s.vdd, LOW, HIGH)[0]
    except BenchError as exc:
        return Result.error(f"{shown(folder)}: output before the first edge: {exc}")
    if got != want:
        return Result.error(f"{shown(folder)}: output before the first edge is {got}, "
                            f"the start state's is {want}: the start state did not take")
    return None


def probe_clock(s: Setup, clock: Clock, settle: int, folder, mc: int | None = None, title: str = "",
                driven: bool = True) -> Run:
    """The probe on any clock: the cycles after the first `settle` are measured;
    driven False puts the clock source on CK without the bench's two inverters."""
    f = clock.f
    try:
        n = s.div.ratio(mc)
    except KeyError as exc:
        return Run(Result.error(f"probe at {f!r} Hz: no ratio for MC {exc}"), f, Path(folder))
    measured = clock.cycles - settle
    seq = (mc,) * clock.cycles if s.div.mode else None
    wave, err = _simulate(s, clock, seq, None, folder, title or f"{s.div.cell} probe at {f / 1e9:.4f} GHz",
                          driven)
    if err:
        return Run(err, f, Path(folder))
    t, q = wave["time"], wave["v(q)"]
    bad = start_held(s, t, q, clock, first_output(s, mc, None), folder)
    if bad:
        return Run(bad, f, Path(folder))
    t0, t1 = clock.rise(settle), clock.rise(clock.cycles)
    r = divides(t, q, t0, t1, clock.T, n, measured, s.vdd)
    for net in s.div.watch if r.status == PASS else ():
        # A watched state bit divides like the output, with full swing.
        rw = divides(t, wave[f"v(xdut.{net})"], t0, t1, clock.T, n, measured, s.vdd)
        if rw.status != PASS:
            r = Result(rw.status, f"inner net {net}: {rw.detail}") if rw.status == FAIL else \
                Result.error(f"inner net {net}: {rw.detail}")
            break
    return Run(r, f, Path(folder), clock, wave)


def sampled(s: Setup, wave: dict, clock: Clock, first: int) -> dict:
    """{cycle k: output bit} for k in first..cycles-1, one sample a cycle at one phase."""
    t, q = wave["time"], wave["v(q)"]
    ks = list(range(first, clock.cycles))
    phi = sample_phase(t, q, s.vdd / 2, clock.rise(0), clock.T, ks)
    bits = decide(at(t, q, [clock.rise(k) + phi * clock.T for k in ks]), s.vdd)
    return dict(zip(ks, bits))


# figures

def _bracket_error(search) -> str:
    """The search's error in GHz: its probes run over x = ln(1/f)."""
    probes = ", ".join(f"{math.exp(-x) / 1e9:.4g} GHz {st}" for x, st in search.trace)
    first = dict(search.trace)
    lo, hi = math.log(1 / F_HI), math.log(1 / F_LO)
    if first.get(lo) == PASS:
        why = f"the probe passes at {F_HI / 1e9:g} GHz, the top of the bracket"
    elif first.get(hi) == FAIL:
        why = f"the probe fails at {F_LO / 1e9:g} GHz, the bottom of the bracket"
    else:
        return f"{search.result.detail} (probes: {probes})"
    return f"{why}: a result at either end of the bracket is an error, never a figure (probes: {probes})"


class Bench:
    """One cell, one mode, one corner: the runs and figures of the divider bench."""

    def __init__(self, s: Setup, mode, folder: Path, jobs: int, parts=PARTS, around=None,
                 depth=AROUND_DEPTH):
        self.s, self.mode, self.folder, self.jobs = s, mode, Path(folder), max(1, jobs)
        self.parts = set(parts)
        # The sizing loop and signoff start each search around the last f_max
        # (Hz), in one of 2**depth cells of the whole bracket.
        self.around, self.depth = around, depth
        self.n = s.div.ratio(mode)
        self.errors, self.figures, self.notes = [], {}, []
        self.at09 = self.drv09 = None

    def _probe(self, f, sub) -> Run:
        r = probe(self.s, f, self.folder / sub, self.mode)
        log(f"{sub}: {f / 1e9:.4f} GHz: {r.result.status}: {r.result.detail}")
        return r

    def fmax(self, pool) -> tuple:
        """(f_max, {share: Run}) or (None, {}) with the error recorded."""
        runs, probes = {}, []

        def p(x):
            # numbered by probe: the whole bracket may probe a rate the narrow one did
            f = math.exp(-x)
            probes.append(x)
            r = self._probe(f, f"fmax/{len(probes):02d}")
            runs[x] = r
            return r.result

        # x = ln(1/f): passing is monotone in x (slower passes).
        s = None
        if self.around:
            # One cell of the whole bracket's bisection, aligned to it, so the
            # search ends on the same grid of rates as a whole search.
            x_lo, x_hi = math.log(1 / F_HI), math.log(1 / F_LO)
            cells = 2 ** self.depth
            span = (x_hi - x_lo) / cells

            def cell(f):
                return min(max(int((math.log(1 / f) - x_lo) // span), 0), cells - 1)
            i, j = cell(self.around * (1 + AROUND_SLACK)), cell(self.around / (1 + AROUND_SLACK))
            s = bisect(p, x_lo + i * span, x_lo + (j + 1) * span, math.log(1 + RESOLUTION), MAX_PROBES,
                       label=lambda x: f"{math.exp(-x) / 1e9:.4g} GHz")
            if s.result.status != PASS and s.trace[-1][1] != ERROR:
                # f_max moved out of the narrow bracket: the whole bracket decides.
                log(f"around {self.around / 1e9:.4f} GHz: {s.result.detail}; searching the whole bracket")
                s = None
        if s is None:
            # the narrow bracket's end probes count against the same bound
            s = bisect(p, math.log(1 / F_HI), math.log(1 / F_LO), math.log(1 + RESOLUTION),
                       MAX_PROBES - len(probes), label=lambda x: f"{math.exp(-x) / 1e9:.4g} GHz")
        if s.result.status != PASS:
            self.errors.append(f"f_max: {_bracket_error(s)}")
            return None, {}
        fmax = math.exp(-s.x)
        log(f"f_max = {fmax / 1e9:.4f} GHz after {s.probes} probes")
        checks = {share: pool.submit(self._probe, share * fmax, f"check/{share:g}") for share in CHECKS}
        self.at09 = pool.submit(self._probe, ECYC_SHARE * fmax, "ecyc/0.9")
        self.drv09 = pool.submit(self.driver_charge, ECYC_SHARE * fmax, "driver/0.9")
        out = {1.0: runs[s.x]}
        for share, fut in checks.items():
            r = fut.result()
            out[share] = r
            if r.result.status != PASS:
                self.errors.append(f"f_max re-check at {share:g} f_max = {share * fmax / 1e9:.4f} GHz gave "
                                   f"{r.result.status}: {r.result.detail}")
        return fmax, out

    def function(self, runs: dict) -> Result:
        """The four rates' outputs against the model, over the measured cycles."""
        seq = (self.mode,) * CYCLES if self.s.div.mode else None
        try:
            m = run_model(self.s.div.model, CYCLES, seq, None, self.folder / "model" / "function")
        except BenchError as exc:
            return Result.error(f"function model: {exc}")
        worst = Result(PASS, "")
        for share in sorted(runs):
            r = runs[share]
            try:
                bits = sampled(self.s, r.wave, r.clock, SETTLE)
            except BenchError as exc:
                return Result.error(f"function at {share:g} f_max: {exc}")
            res = match_model(bits, m, self.n)
            log(f"function at {share:g} f_max ({r.f / 1e9:.4f} GHz): {res.status}: {res.detail}")
            if res.status == ERROR:
                return res
            if res.status == FAIL and worst.status == PASS:
                worst = Result(FAIL, f"at {share:g} f_max: {res.detail}")
        return worst

    def patterns(self) -> dict:
        """MC waveforms of the power-up runs: held at 0, at 1, and toggling."""
        if not self.s.div.mode:
            return {"": None}
        return {"mc0": (0,) * PU_CYCLES, "mc1": (1,) * PU_CYCLES,
                "mctog": tuple((k // MC_EVERY) % 2 for k in range(PU_CYCLES))}

    def power_up_one(self, state: str, tag: str, mc) -> Result:
        div = self.s.div
        name = f"{state}{'_' + tag if tag else ''}".replace("=", "")
        folder = self.folder / "powerup" / name
        clock = Clock(PU_F, PU_CYCLES)
        wave, err = _simulate(self.s, clock, mc, state, folder, f"{div.cell} power-up from {state}" + (f", {tag}" if tag else ""))
        if err:
            return err
        n = max(div.ratio(level) for level in (set(mc) if mc else {None}))
        try:
            m = run_model(div.model, PU_CYCLES, mc, state, self.folder / "model" / name)
            bits = sampled(self.s, wave, clock, n)
        except BenchError as exc:
            return Result.error(f"power-up {name}: {exc}")
        r = match_model(bits, m, n)
        log(f"powerup/{name}: {r.status}: {r.detail}")
        return r if r.status == PASS else (r if r.status == ERROR else Result(FAIL, f"{name}: {r.detail}"))

    def c_load(self) -> float:
        folder = self.folder / "cin"
        try:
            text = cin_deck(self.s, f"{self.s.div.cell} CK input charge")
        except BenchError as exc:
            raise BenchError(f"C_in deck: {exc}") from None
        r = run(text, folder, ["q_rise", "q_fall"])
        if r.status != PASS:
            raise BenchError(f"{shown(folder)}: {r.detail}")
        cin = c_in(r.values["q_rise"], r.values["q_fall"], self.s.vdd)
        log(f"C_in({self.s.div.clock}) = {cin * 1e15:.4f} fF (fall gives back "
            f"{r.values['q_fall'] / self.s.vdd * 1e15:.4f} fF x vdd); C_load = {(cin + C_FIX_F) * 1e15:.4f} fF")
        return cin + C_FIX_F

    def driver_charge(self, f: float, sub: str) -> float:
        """The driver's own charge over the measured cycles at rate f, nothing on CK (C)."""
        folder = self.folder / sub
        clock = Clock(f, CYCLES)
        r = run(driver_deck(self.s, clock, f"{self.s.div.cell} bench driver alone at {f / 1e9:.4f} GHz"),
                folder, [], clock.count)
        if r.status != PASS:
            raise BenchError(f"{shown(folder)}: {r.detail}")
        try:
            wave = read(folder / WAVE, DRIVER_VECTORS, clock.stop)
        except BenchError as exc:
            raise BenchError(f"{shown(folder)}: {exc}") from None
        q = charge(wave["time"], wave["i(vdrv)"], clock.rise(SETTLE), clock.rise(CYCLES))
        log(f"{sub}: {f / 1e9:.4f} GHz: driver alone gives {q * 1e15:.3f} fC over {MEASURED} cycles")
        return q

    def energy(self, r: Run, cload: float, q_alone: float) -> float:
        """E_cyc (J) of a passing probe; q_alone: the driver's own charge at its rate."""
        if r.result.status != PASS:
            raise BenchError(f"probe at {r.f / 1e9:.4f} GHz gave {r.result.status}: {r.result.detail}")
        t, clock = r.wave["time"], r.clock
        t0, t1 = clock.rise(SETTLE), clock.rise(CYCLES)
        q = charge(t, r.wave["i(vdut)"], t0, t1)
        q_drv = charge(t, r.wave["i(vdrv)"], t0, t1)
        q_ck = ck_charge(q_drv, q_alone)
        rises = int(sum(1 for e in crossings(t, r.wave["v(q)"], self.s.vdd / 2, True) if t0 <= e < t1))
        e = e_cyc(q, q_ck, self.s.vdd, rises, cload, MEASURED)
        r.extra.update(q=q, q_drv=q_drv, q_alone=q_alone, q_ck=q_ck, rises=rises)
        log(f"E_cyc at {r.f / 1e9:.4f} GHz over {MEASURED} cycles: DUT supply {q * 1e15:.3f} fC, "
            f"driver {q_drv * 1e15:.3f} fC with the DUT and {q_alone * 1e15:.3f} fC alone, so CK "
            f"{q_ck * 1e15:.3f} fC; {rises} output rises, C_load = {cload * 1e15:.4f} fF: {e * 1e15:.4f} fJ")
        return e

    def powerup(self) -> None:
        """Power-up alone: every state and MC pattern at a fixed rate, so a
        cell that divides at no rate still gives a figure (0), not an error."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            pu = {(st, tag): pool.submit(self.power_up_one, st, tag, mc)
                  for st in self.s.div.states for tag, mc in self.patterns().items()}
            self._powerup_figure({k: v.result() for k, v in pu.items()})

    def _powerup_figure(self, pus) -> None:
        errs = [f"power-up {st} {tag}: {r.detail}" for (st, tag), r in pus.items() if r.status == ERROR]
        if errs:
            self.errors += errs
        else:
            self.figures["powerup"] = int(all(r.status == PASS for r in pus.values()))
            self.notes += [f"power-up: {r.detail}" for r in pus.values() if r.status == FAIL]

    def all(self) -> None:
        if self.parts == {"powerup"}:
            self.powerup()
            return
        with ThreadPoolExecutor(max_workers=max(1, self.jobs - 1)) as pool:
            # Runs that need no f_max start at once, beside the bisection.
            cin = pool.submit(self.c_load)
            at2g = pool.submit(self._probe, ECYC_F, "ecyc/2g")
            drv2g = pool.submit(self.driver_charge, ECYC_F, "driver/2g")
            pu = {(st, tag): pool.submit(self.power_up_one, st, tag, mc)
                  for st in self.s.div.states for tag, mc in self.patterns().items()} \
                if "powerup" in self.parts else {}
            self.at09 = self.drv09 = None
            fmax, runs = self.fmax(pool)
            if fmax:
                self.figures["fmax_ghz"] = fmax / 1e9
            if runs and not self.errors:
                fn = self.function(runs)
                if fn.status == ERROR:
                    self.errors.append(f"function: {fn.detail}")
                else:
                    self.figures["function"] = 1 if fn.status == PASS else 0
                    if fn.status == FAIL:
                        self.notes.append(f"function: {fn.detail}")
            if pu:
                self._powerup_figure({k: v.result() for k, v in pu.items()})
            try:
                cload = cin.result()
            except BenchError as exc:
                self.errors.append(f"C_load: {exc}")
                cload = None
            r2 = at2g.result()
            r09 = self.at09.result() if self.at09 else None
            alone = {"2g": drv2g, "09": self.drv09}
            for k, fut in list(alone.items()):
                try:
                    alone[k] = fut.result() if fut else None
                except BenchError as exc:
                    self.errors.append(f"driver run: {exc}")
                    alone[k] = None
        if cload is None or not fmax:
            return
        if fmax < ECYC_F:
            log(f"ecyc_total_2g_fj: not reachable: f_max = {fmax / 1e9:.4f} GHz is below {ECYC_F / 1e9:g} GHz; no figure")
        elif alone["2g"] is not None:
            try:
                self.figures["ecyc_total_2g_fj"] = self.energy(r2, cload, alone["2g"]) * 1e15
            except BenchError as exc:
                self.errors.append(f"E_cyc at 2 GHz: {exc}")
        if alone["09"] is not None:
            try:
                self.figures["ecyc_total_09_fj"] = self.energy(r09, cload, alone["09"]) * 1e15
            except BenchError as exc:
                self.errors.append(f"E_cyc at 0.9 f_max: {exc}")


FORMATS = {"fmax_ghz": "{:.4f}", "function": "{:d}", "powerup": "{:d}",
           "ecyc_total_2g_fj": "{:.4f}", "ecyc_total_09_fj": "{:.4f}"}


def main(argv=None, env=None) -> int:
    env = os.environ if env is None else env
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.benches.divider",
                                 description="f_max, function, power-up and E_cyc of one divider at one corner")
    ap.add_argument("cell")
    ap.add_argument("--mode", type=int, choices=(0, 1), help="MC level, for a divider with MC")
    ap.add_argument("--corner", help="a corner of signoff/lark.limits.toml (else signoff's)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="worker processes, one ngspice run each (default: nproc)")
    ap.add_argument("--only", choices=PARTS,
                    help="fmax: f_max, function and E_cyc; powerup: the power-up runs alone")
    ap.add_argument("--around-from", type=Path, metavar="TOML",
                    help="start the f_max search around the cell's figure at this corner in this "
                         "file (reports/fmax.toml)")
    a = ap.parse_args(argv)
    try:
        div = divider(a.cell)
        if div.mode and a.mode is None:
            raise BenchError(f"{div.cell} has MC: give --mode 0 or --mode 1")
        if not div.mode and a.mode is not None:
            raise BenchError(f"{div.cell} has no MC: --mode does not apply")
        w = where_corner(div, a.corner, a.mode) if a.corner else where_signoff(div, env)
        s = make_setup(div, w)
        around = recorded_fmax(a.around_from, div, a.mode, w.name) if a.around_from else None
    except BenchError as exc:
        log(f"error: {exc}")
        return 1
    if w.folder.exists():
        shutil.rmtree(w.folder)     # one folder a run: nothing of an older run stays
    w.folder.mkdir(parents=True)
    log(f"{div.cell}{f' MC = {a.mode}' if div.mode else ''} at {w.name} ({w.vdd:g} V), "
        f"netlist {shown(w.netlist)}, runs in {shown(w.folder)}, {a.jobs} worker(s)")
    if around:
        log(f"f_max search around {around / 1e9:.4f} GHz, the figure in {shown(a.around_from)}")
    b = Bench(s, a.mode, w.folder, a.jobs, (a.only,) if a.only else PARTS, around, RECORDED_DEPTH)
    b.all()
    return report(b)


def recorded_fmax(path: Path, div: Divider, mode, corner_name: str) -> float | None:
    """The cell's f_max in Hz at the corner from a file of reports/fmax.toml's
    form, or None where it has none: a new cell, mode or corner."""
    data = tomlfile.load(path, "f_max table", BenchError)
    table = data.get(div.cell, {})
    if div.mode:
        table = table.get(f"mc{mode}", {}) if isinstance(table, dict) else None
    if not isinstance(table, dict):
        raise BenchError(f"{path}: {div.cell} is not a table of corners")
    if corner_name not in table:
        log(f"{path} has no f_max of {div.cell}{f' MC = {mode}' if div.mode else ''} at {corner_name}: "
            f"the whole bracket is searched")
        return None
    v = table[corner_name]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not F_LO < v * 1e9 < F_HI:
        raise BenchError(f"{path}: f_max {v!r} of {div.cell} at {corner_name} is not a rate in GHz "
                         f"inside the bracket {F_LO / 1e9:g} to {F_HI / 1e9:g}")
    return v * 1e9


def report(b: Bench) -> int:
    """Figures on stdout only when every part ran; misses and errors on stderr."""
    for note in b.notes:
        log(f"miss: {note}")
    for e in b.errors:
        log(f"error: {e}")
    if b.errors:
        log(f"no figure printed: {len(b.errors)} error(s)")
        return 1
    for k, fmt in FORMATS.items():
        if k in b.figures:
            print(f"{k} = {fmt.format(b.figures[k])}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
