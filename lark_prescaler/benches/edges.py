"""Whether a divider still divides on slow CK edges, in a chain of three, and
at 1 GHz on the divider bench's drive (mismatch samples run this last part).
"""
import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import libread
from . import divider as dv
from .divider_cells import Divider, divider
from .divider_compare import divides
from .divider_deck import WAVE, Clock, Setup, chain_deck, chain_vectors
from .divider_wave import crossings, read
from .fmin import WINDOW_LIMITS
from .spice import ERROR, FAIL, PASS, ROOT, BenchError, Result, run, shown

RUNS = ROOT / "build" / "benches" / "edges"
LIBS = (ROOT / "lib" / "lark_tt.lib", ROOT / "lib" / "lark_ss.lib")
PARTS = ("ramps", "chain", "divide")

# ramps: the ideal source on CK, straight ramps given by their 20-80 % time
RAMP_F = 250e6
RAMPS_PS = (100, 200, 500)
RAMP_SPAN = 0.6                 # 20 % to 80 % of a straight ramp
RAMP_SETTLE, RAMP_MEASURED = 2, 8
# A few ps, not a share of the period: T/40 (100 ps here) steps over a
# pulsed-latch divider's pulse, and a race within one pulse goes unseen.
RAMP_STEP_S = 5e-12

# chain: the first CK on the divider bench's drive
CHAIN_F = 1e9
STAGES = 3
CHAIN_SETTLE, CHAIN_MEASURED = 4, 24

# divide: the divider bench's drive and compare, on fewer cycles, since it
# runs once a mismatch sample
DIVIDE_F = 1e9
DIVIDE_SETTLE, DIVIDE_MEASURED = 4, 16


def log(msg: str) -> None:
    print(f"edges: {msg}", file=sys.stderr, flush=True)


def full_ramp(rise_20_80: float) -> float:
    """0-100 % time of a straight ramp (the PWL's corners) from its 20-80 % time."""
    if not (isinstance(rise_20_80, (int, float)) and math.isfinite(rise_20_80) and rise_20_80 > 0):
        raise BenchError(f"20-80 % ramp {rise_20_80!r} is not a positive number")
    return rise_20_80 / RAMP_SPAN


def max_transition_ps(cell: str, pin: str, libs=LIBS) -> int:
    """The greatest max_transition of `pin` in the cell's Liberty files, in ps
    (20-80 %, as the libraries give transitions)."""
    values = []
    for path in libs:
        try:
            values.append(libread.number(libread.read(path).one("cell", cell).one("pin", pin),
                                         "max_transition"))
        except (libread.LibertyError, KeyError, ValueError) as exc:
            raise BenchError(f"{Path(path).name}: no max_transition of {cell} pin {pin}: {exc}") from None
    if not values or min(values) <= 0:
        raise BenchError(f"max_transition of {cell} pin {pin} is not positive in {[str(p) for p in libs]}")
    return round(max(values) * 1000)


def ramp_clock(rise_20_80: float) -> Clock:
    return Clock(RAMP_F, RAMP_SETTLE + RAMP_MEASURED, step=RAMP_STEP_S, ramp_time=full_ramp(rise_20_80))


def ramp(s: Setup, ps: int, folder: Path) -> Result:
    try:
        clock = ramp_clock(ps * 1e-12)
    except BenchError as exc:
        return Result.error(f"ramp of {ps} ps: {exc}")
    title = f"{s.div.cell} at {RAMP_F / 1e6:g} MHz, CK ramps of {ps} ps 20-80 %"
    return dv.probe_clock(s, clock, RAMP_SETTLE, folder, title=title, driven=False).result


def chain_clock() -> Clock:
    return Clock(CHAIN_F, CHAIN_SETTLE + CHAIN_MEASURED)


def stage_results(s: Setup, wave: dict, clock: Clock, stages: int, folder) -> list:
    """A Result a stage: stage k's periods are n^k input periods, phase-free,
    with full swing, after the start level held until the first edge."""
    t = wave["time"]
    t0, t1 = clock.rise(CHAIN_SETTLE), clock.rise(clock.cycles)
    want = dv.first_output(s, None, None)
    out = []
    for k in range(1, stages + 1):
        v = wave[f"v(q{k})"]
        bad = dv.start_held(s, t, v, clock, want, folder)
        n = s.div.ratio(None) ** k
        out.append(bad or divides(t, v, t0, t1, clock.T, n, CHAIN_MEASURED, s.vdd))
    return out


def chain(s: Setup, folder: Path) -> tuple:
    """(Result of the chain, Results of its stages): pass when every stage divides."""
    clock = chain_clock()
    try:
        text = chain_deck(s, clock, STAGES, f"{s.div.cell}: {STAGES} in a chain at {CHAIN_F / 1e9:g} GHz")
    except BenchError as exc:
        return Result.error(str(exc)), []
    r = run(text, folder, [], clock.count)
    if r.status != PASS:
        return Result.error(f"{shown(folder)}: {r.detail}"), []
    try:
        wave = read(Path(folder) / WAVE, chain_vectors(STAGES), clock.stop)
    except BenchError as exc:
        return Result.error(f"{shown(folder)}: {exc}"), []
    stages = stage_results(s, wave, clock, STAGES, folder)
    return worst(stages), stages


def worst(results: list) -> Result:
    """The first error, else the first fail, else pass; a stage is named by its place."""
    for status in (ERROR, FAIL):
        for k, r in enumerate(results, 1):
            if r.status == status:
                return Result(r.status, f"stage {k}: {r.detail}") if status == FAIL else \
                    Result.error(f"stage {k}: {r.detail}")
    if not results:
        return Result.error("no stage to judge")
    return Result(PASS, f"all {len(results)} stages divide")


def ck_to_q(t, ck, q, vdd: float, t0: float, t1: float) -> float:
    """Mean time from CK's last rise to each edge of Q in [t0, t1], both at vdd/2."""
    rises = crossings(t, ck, vdd / 2, True)
    edges = np.sort(np.concatenate([crossings(t, q, vdd / 2, True), crossings(t, q, vdd / 2, False)]))
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size == 0:
        raise BenchError("no output edge to time from CK")
    i = np.searchsorted(rises, edges) - 1
    if (i < 0).any():
        raise BenchError("an output edge comes before CK's first rise")
    return float(np.mean(edges - rises[i]))


def divide(s: Setup, folder: Path) -> Result:
    """The divider bench's probe at 1 GHz; where it divides, its mean CK-to-Q
    delay too, an analog figure that shows each mismatch sample apart."""
    clock = Clock(DIVIDE_F, DIVIDE_SETTLE + DIVIDE_MEASURED)
    r = dv.probe_clock(s, clock, DIVIDE_SETTLE, folder, title=f"{s.div.cell} at {DIVIDE_F / 1e9:g} GHz")
    if r.result.status != PASS:
        return r.result
    w, c = r.wave, r.clock
    try:
        delay = ck_to_q(w["time"], w["v(ck)"], w["v(q)"], s.vdd, c.rise(DIVIDE_SETTLE), c.rise(c.cycles))
    except BenchError as exc:
        return Result.error(f"{shown(folder)}: {exc}")
    return Result(PASS, f"{r.result.detail}; CK to Q {delay * 1e12:.3f} ps",
                  {**r.result.values, "delay_ps": delay * 1e12})


def figure(r: Result) -> int | None:
    return {PASS: 1, FAIL: 0}.get(r.status)


def bench(s: Setup, folder: Path, parts, jobs: int, limit_ps: int | None = None) -> tuple:
    """({figure: 0 or 1}, [errors]) of the parts asked for; limit_ps, the
    Liberty's largest CK transition, is one more ramp (divides_ramp_max)."""
    figures, errors = {}, []
    for part in parts:
        if (folder / part).exists():
            shutil.rmtree(folder / part)    # one folder a run: nothing of an older run stays
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {}
        if "ramps" in parts:
            if limit_ps is None:
                raise BenchError("the ramps part needs the Liberty's largest CK transition")
            ramps = {ps: pool.submit(ramp, s, ps, folder / "ramps" / str(ps))
                     for ps in sorted({*RAMPS_PS, limit_ps})}
            runs.update({f"divides_ramp_{ps}": ramps[ps] for ps in RAMPS_PS})
            runs["divides_ramp_max"] = ramps[limit_ps]
            figures["ramp_max_ps"] = limit_ps
        if "chain" in parts:
            runs["divides_chain"] = pool.submit(chain, s, folder / "chain")
        if "divide" in parts:
            runs["divides_1g"] = pool.submit(divide, s, folder / "divide")
        for name, fut in runs.items():
            got = fut.result()
            r, stages = got if name == "divides_chain" else (got, [])
            for k, st in enumerate(stages, 1):
                log(f"chain stage {k} ({s.div.ratio(None) ** k} input periods): {st.status}: {st.detail}")
            log(f"{name}: {r.status}: {r.detail}")
            if r.status == ERROR:
                errors.append(f"{name}: {r.detail}")
            else:
                figures[name] = figure(r)
            if name == "divides_1g" and "delay_ps" in r.values:
                figures["delay_1g_ps"] = r.values["delay_ps"]
    return figures, errors


def where(div: Divider, name: str | None, env) -> dv.Where:
    if name:
        return dv.where_corner(div, name, None, WINDOW_LIMITS, RUNS)
    return dv.where_signoff(div, env, "edges")


def main(argv=None, env=None) -> int:
    env = os.environ if env is None else env
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.benches.edges",
                                 description="a divider on slow CK ramps, in a chain, and at 1 GHz")
    ap.add_argument("cell")
    ap.add_argument("--corner", help="a corner of signoff/lark_window.limits.toml (else signoff's)")
    ap.add_argument("--only", choices=PARTS, help="one part (default: all three)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="worker threads, one ngspice run each (default: nproc)")
    a = ap.parse_args(argv)
    parts = (a.only,) if a.only else PARTS
    try:
        div = divider(a.cell)
        if div.mode:
            raise BenchError(f"{div.cell} has MC: this bench takes dividers without an MC pin")
        w = where(div, a.corner, env)
        s = dv.make_setup(div, w)
        limit = max_transition_ps(div.cell, div.clock) if "ramps" in parts else None
    except BenchError as exc:
        log(f"error: {exc}")
        return 1
    w.folder.mkdir(parents=True, exist_ok=True)
    seed = env.get("SIGNOFF_SEED") if not a.corner else None
    log(f"{div.cell} at {w.name}{f' sample {seed}' if seed else ''} ({w.vdd:g} V): {', '.join(parts)}, "
        f"netlist {shown(w.netlist)}, runs in {shown(w.folder)}")
    figures, errors = bench(s, w.folder, parts, a.jobs, limit)
    for e in errors:
        log(f"error: {e}")
    if errors:
        log(f"no figure printed: {len(errors)} error(s)")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value:d}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
