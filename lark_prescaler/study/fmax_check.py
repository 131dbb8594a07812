"""Second methods for the divider bench's f_max, at tt and ss, for every divider.

    python -m lark_prescaler.study.fmax_check [--jobs N]

Writes reports/studies/fmax_check.md; runs in build/studies/fmax_check/.
Exits non-zero when a comparison misses or a run fails.
"""
import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..benches.bisect import bisect
from ..benches.divider_cells import divider
from ..benches.divider_compare import HIGH, LOW, decide, full_swing, phase_free
from ..benches.divider_wave import at, crossings, read
from ..benches.spice import (FAIL, KIT, MOS_LIB, PASS, ROOT, BenchError,
                             Result, corner, corner_header, extracted_netlist,
                             instance, read_subckt, run, wrapper_pins, shown)
from . import committed
from . import divider_check as dc
from .min_pulse_width import ngspice_version, tree_lines, tree_state

CONFIGS = (("lark_tspc_div2", None), ("lark_tspc_div23", 0), ("lark_tspc_div23", 1),
           ("sg13g2_dfrbp_1", None))
CORNERS = ("tt", "ss")
HAND_CELL = "lark_tspc_div2"
EDGE_S = 15e-12                 # CK ramps, 0 to 100%
C_LOAD_F = 3e-15
LEAD_S = 0.4e-9                 # CK low before its first edge
RESET_S = (0.15e-9, 0.17e-9)    # RESET_B rises here
SETTLE, MEASURED = 16, 64
CYCLES = SETTLE + MEASURED
STEPS = 40                      # maximum time step T / STEPS
# The top must leave each half period longer than one ramp.
F_LO, F_HI = 0.5e9, 20e9
RESOLUTION, MAX_PROBES = 0.01, 14
# f_second / f_bench.  The bench's CK comes through two sg13g2_inv_2 and
# reaches the cell with 25 to 67 ps edges (10 to 90% at tt), against 12 ps
# here, and its Q carries the load's CK plus 1 fF against 3 fF here: the
# second simulation can only be faster, by up to the half period those slow
# edges take.  A bench figure half or twice the true one lands outside.
BAND = (1 / 1.1, 1.6)
HAND_BAND = (1 / dc.F_FACTOR, dc.F_FACTOR)
WAVE = "wave.txt"
WORK = ROOT / "build" / "studies" / "fmax_check"
REPORT_REL = "reports/studies/fmax_check.md"
BENCH_CMD = "python -m lark_prescaler.benches.divider"


@dataclass(frozen=True)
class Point:
    cell: str
    mode: int | None
    corner: str

    @property
    def tag(self) -> str:
        return self.cell + ("" if self.mode is None else f"-mc{self.mode}")


@dataclass(frozen=True)
class Setup:
    point: Point
    vdd: float
    header: tuple
    netlist: Path
    pins: tuple
    nets: frozenset


def setup(point: Point) -> Setup:
    div = divider(point.cell)
    if (div.mode is None) != (point.mode is None):
        raise BenchError(f"{point.cell}: MC level {point.mode!r} does not fit the cell")
    c = corner(point.corner)
    netlist = extracted_netlist(point.cell)
    pins = wrapper_pins(netlist, div.schematic(), point.cell)
    nets = frozenset(n.lower() for n in read_subckt(netlist, point.cell).nets)
    return Setup(point, c.vdd, tuple(corner_header(c)), netlist, pins, nets)


# the deck

def clock_points(f: float, cycles: int = CYCLES) -> list:
    """(time, level) corners of CK: `cycles` periods at rate f after LEAD_S."""
    if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
        raise BenchError(f"input rate {f!r} is not a positive number")
    T = 1.0 / f
    if T / 2 <= EDGE_S:
        raise BenchError(f"{f / 1e9:.4g} GHz: a half period is not longer than the {EDGE_S * 1e12:g} ps ramp")
    pts = [(0.0, 0)]
    for k in range(cycles):
        t = LEAD_S + k * T
        pts += [(t, 0), (t + EDGE_S, 1), (t + T / 2, 1), (t + T / 2 + EDGE_S, 0)]
    return pts


def rise(f: float, k: float) -> float:
    """CK crosses vdd/2 rising in cycle k."""
    return LEAD_S + k / f + EDGE_S / 2


def stop(f: float, cycles: int = CYCLES) -> float:
    return LEAD_S + (cycles + 1) / f


def _pwl(name: str, node: str, pts) -> list:
    body = [f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in pts]
    return [f"{name} {node} 0 PWL(", *("+ " + " ".join(body[i:i + 8]) for i in range(0, len(body), 8)), "+ )"]


def vectors(s: Setup) -> tuple:
    return ("v(q)", *(f"v(xdut.{n})" for n in divider(s.point.cell).watch))


def deck(s: Setup, f: float) -> str:
    div, mode = divider(s.point.cell), s.point.mode
    nets = {div.clock: "ck", div.out: "q", div.supplies[0]: "vdd", div.supplies[1]: "0"}
    nets.update(div.ties)
    if div.mode:
        nets[div.mode] = "mc"
    if div.reset:
        nets[div.reset] = "rb"
    lines = [f"* {s.point.tag} f_max second method at {f / 1e9:.4f} GHz, corner {s.point.corner}",
             *s.header, f".include {s.netlist}", "VDD vdd 0 {vdd}", *_pwl("VCK", "ck", clock_points(f))]
    if div.mode:
        lines.append(f"VMC mc 0 {'{vdd}' if mode else '0'}")
    if div.reset:
        lines += _pwl("VRB", "rb", [(0.0, 0), (RESET_S[0], 0), (RESET_S[1], 1)])
    lines += [instance("xdut", s.point.cell, s.pins, nets), f"CLOAD q 0 {C_LOAD_F:g}"]
    if not div.reset:
        by_pin = {p.lower(): p for p in s.pins}
        ic = []
        for net, level in div.levels(div.start, mode).items():
            if net.lower() in by_pin:
                node = nets[by_pin[net.lower()]]
            elif net.lower() in s.nets:
                node = f"xdut.{net.lower()}"
            else:
                raise BenchError(f"{s.point.cell}: net {net} of the start state is not in {s.netlist.name}")
            ic.append(f"v({node})={'{vdd}' if level else '0'}")
        lines.append(".ic " + " ".join(ic))
    tmax = 1.0 / f / STEPS
    lines += [f".tran {tmax:.6e} {stop(f):.6e} 0 {tmax:.6e}",
              ".control", "set numdgt=10", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVE} {' '.join(vectors(s))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# judging a run

def judge(s: Setup, f: float, wave: dict) -> Result:
    """pass when Q (and each watched net) divides by N with full swing over the measured cycles."""
    div = divider(s.point.cell)
    n = div.ratio(s.point.mode)
    t, T = wave["time"], 1.0 / f
    start = 0 if div.reset else div.levels(div.start, s.point.mode)[div.out]
    try:
        got = decide(at(t, wave["v(q)"], [rise(f, 0)]), s.vdd, LOW, HIGH)[0]
    except BenchError as exc:
        return Result.error(f"output before the first edge: {exc}")
    if got != start:
        return Result.error(f"output before the first edge is {got}, the start state's is {start}")
    t0, t1 = rise(f, SETTLE), rise(f, CYCLES)
    for name in vectors(s):
        v = wave[name]
        edges = crossings(t, v, s.vdd / 2, rising=True)
        r = phase_free(edges, t0, t1, T, n, MEASURED)
        if r.status == PASS:
            r = full_swing(t, v, edges[(edges >= t0) & (edges <= t1)], s.vdd)
        if r.status != PASS:
            what = "" if name == "v(q)" else f"inner net {name}: "
            return Result(r.status, what + r.detail) if r.status == FAIL else Result.error(what + r.detail)
    return Result(PASS, f"divides by {n} over {MEASURED} cycles")


def probe(s: Setup, f: float, folder) -> Result:
    try:
        text = deck(s, f)
    except BenchError as exc:
        return Result.error(str(exc))
    r = run(text, folder, [])
    if r.status != PASS:
        return Result.error(f"{shown(folder)}: {r.detail}")
    try:
        wave = read(Path(folder) / WAVE, vectors(s), stop(f))
    except BenchError as exc:
        return Result.error(f"{shown(folder)}: {exc}")
    return judge(s, f, wave)


def fmax(s: Setup, folder) -> tuple:
    """(f_max, probes) by bracketed bisection over ln(1/f); BenchError when there is none."""
    count = [0]

    def p(x):
        count[0] += 1
        return probe(s, math.exp(-x), Path(folder) / f"{count[0]:02d}")

    found = bisect(p, math.log(1 / F_HI), math.log(1 / F_LO), math.log(1 + RESOLUTION), MAX_PROBES)
    if found.result.status != PASS:
        trace = ", ".join(f"{math.exp(-x) / 1e9:.4g} GHz {st}" for x, st in found.trace)
        raise BenchError(f"{s.point.tag} at {s.point.corner}: {found.result.detail} (probes: {trace})")
    return math.exp(-found.x), found.probes


# comparisons

def within(a: float, b: float, band: tuple) -> tuple:
    """(a / b, low <= a / b <= high) for band = (low, high)."""
    try:
        low, high = band
    except (TypeError, ValueError):
        raise BenchError(f"band {band!r} is not a pair (low, high)") from None
    for x, what in ((a, "first figure"), (b, "second figure"), (low, "band's low end"), (high, "band's high end")):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
            raise BenchError(f"{what} {x!r} is not a positive number")
    if not low <= 1 <= high or low == high:
        raise BenchError(f"band {low:g} .. {high:g} does not hold 1")
    ratio = a / b
    return ratio, low <= ratio <= high


def edge_points(f_bench: float, band: tuple = BAND) -> tuple:
    """The two rates that decide the band without a search: (must pass, must fail)."""
    within(f_bench, f_bench, band)
    return f_bench * band[0], f_bench * band[1]


_FIGURE = re.compile(r"^fmax_ghz\s*=\s*(\S+)\s*$")


def bench_figure(stdout: str, returncode: int, stderr: str = "") -> float:
    """The bench's f_max (Hz) from its printed figures; an error run gives none."""
    if returncode != 0:
        tail = " ".join(stderr.strip().splitlines()[-2:])
        raise BenchError(f"the bench exited {returncode}: {tail or 'no message'}")
    found = [m.group(1) for m in map(_FIGURE.match, stdout.splitlines()) if m]
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} fmax_ghz lines, expected one")
    try:
        ghz = float(found[0])
    except ValueError:
        raise BenchError(f"the bench's fmax_ghz {found[0]!r} is not a number") from None
    if not (math.isfinite(ghz) and ghz > 0):
        raise BenchError(f"the bench's fmax_ghz {ghz!r} is not a positive number")
    return ghz * 1e9


def run_bench(point: Point, jobs: int) -> float:
    args = [point.cell, "--corner", point.corner, "--only", "fmax", "--jobs", str(jobs)]
    if point.mode is not None:
        args[1:1] = ["--mode", str(point.mode)]
    p = subprocess.run([sys.executable, "-m", "lark_prescaler.benches.divider", *args],
                       cwd=ROOT, capture_output=True, text=True)
    return bench_figure(p.stdout, p.returncode, p.stderr)


def committed_figure(text: str, point: Point) -> float:
    """The bench's f_max (Hz) of `point` in the committed report's table."""
    mc = "-" if point.mode is None else str(point.mode)
    return committed.figure(text, REPORT_REL, (point.cell, mc, point.corner), "f_max, bench (GHz)") * 1e9


def hand_count(name: str, folder) -> dict:
    """FO4 stage delay of lark_tspc_div2's output inverter at `name` and f_hand."""
    c = corner(name)
    devs = dc.devices(extracted_netlist(HAND_CELL), HAND_CELL)
    wave = dc._run_wave(dc.fo4_deck(tuple(corner_header(c)), devs), Path(folder), "fo4.txt",
                        ("v(n2)", "v(n3)"), 1.1e-9)
    fall, rise_ = dc.t_fo4(wave, c.vdd)
    t_stage = 0.5 * (fall + rise_)
    return {"fall": fall, "rise": rise_, "t_stage": t_stage, "f_hand": dc.f_hand(t_stage)}


# the study

def study(jobs: int) -> tuple:
    if WORK.exists():
        shutil.rmtree(WORK)
    points = [Point(cell, mode, name) for name in CORNERS for cell, mode in CONFIGS]
    rows = [{"point": p, "errors": []} for p in points]
    for row in rows:
        try:
            row["setup"] = setup(row["point"])
        except BenchError as exc:
            row["errors"].append(str(exc))
    # the bench first, one at a time: each runs `jobs` ngspice at most
    for row in rows:
        p = row["point"]
        try:
            row["bench"] = run_bench(p, jobs)
            print(f"{p.tag} {p.corner}: bench f_max {row['bench'] / 1e9:.4f} GHz", flush=True)
        except BenchError as exc:
            row["errors"].append(f"bench: {exc}")

    def second(row):
        p = row["point"]
        try:
            row["second"], row["probes"] = fmax(row["setup"], WORK / p.corner / p.tag)
            print(f"{p.tag} {p.corner}: second f_max {row['second'] / 1e9:.4f} GHz", flush=True)
        except BenchError as exc:
            row["errors"].append(f"second simulation: {exc}")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(second, [r for r in rows if "setup" in r]))
    for row in rows:
        if "bench" in row and "second" in row:
            row["ratio"], row["ok"] = within(row["second"], row["bench"], BAND)
    hands = []
    for name in CORNERS:
        h = {"corner": name, "errors": []}
        try:
            h.update(hand_count(name, WORK / name / "fo4"))
            bench = next(r for r in rows if r["point"] == Point(HAND_CELL, None, name))
            if "bench" not in bench:
                raise BenchError("no bench figure to compare")
            h["bench"] = bench["bench"]
            h["ratio"], h["ok"] = within(bench["bench"], h["f_hand"], HAND_BAND)
        except BenchError as exc:
            h["errors"].append(str(exc))
        hands.append(h)
    return rows, hands


def _ghz(row, key) -> str:
    return f"{row[key] / 1e9:.4f}" if key in row else "error"


def report(rows, hands, head, dirty, when, version, jobs) -> str:
    ps = 1e12
    L = [
        "# Dividers: f_max, second methods",
        "",
        "Written by `python -m lark_prescaler.study.fmax_check`. The divider bench's f_max of",
        "every divider at tt and ss beside a second simulation of the extracted cell with",
        "another stimulus, and lark_tspc_div2's f_max beside a hand count of gate delays",
        "(the design reference, section 9).",
        "",
        "## 1. What was run",
        "",
        "1. Netlists: `build/extracted/CELL.spice` (`make extract`). Corners from",
        f"   `signoff/lark.limits.toml`, models mos_tt and mos_ss of `$PDK_ROOT/{KIT}/{MOS_LIB}`.",
        f"2. Bench: `{BENCH_CMD} CELL [--mode MC] --corner CORNER --only fmax`, its",
        "   printed `fmax_ghz`. Its CK comes from an ideal source through two sg13g2_inv_2, and",
        "   Q is loaded by a second instance's CK plus 1 fF.",
        f"3. Second simulation: the cell alone, CK straight from an ideal PWL source with",
        f"   {EDGE_S * ps:g} ps linear ramps (0 to 100%), {C_LOAD_F * 1e15:g} fF on Q, MC held, the reference",
        "   reset by a RESET_B pulse and the TSPC cells started by `.ic` from the bench's start",
        f"   state. {SETTLE} cycles of settling and {MEASURED} measured; a rate passes when Q and each watched",
        "   inner net divide by N within a quarter period and reach below 0.1 vdd and above",
        f"   0.9 vdd in every output period. Bracketed bisection over ln(1/f), {F_LO / 1e9:g} GHz (must",
        f"   pass) to {F_HI / 1e9:g} GHz (must fail), to {RESOLUTION:.0%}, at most {MAX_PROBES} probes.",
        f"4. Band of the second simulation: {BAND[0]:.3f} <= f_second / f_bench <= {BAND[1]:g}. The bench's CK",
        "   reaches the cell through two sg13g2_inv_2 with 10 to 90% edges of 52 ps (rise) and",
        "   25 ps (fall) for lark_tspc_div2 and 67 ps and 40 ps for lark_tspc_div23 at tt (read",
        "   from the bench's waveforms at 0.75 f_max), against 12 ps here, and its Q carries the",
        "   load's CK plus 1 fF. The second simulation can only be faster, by up to the share of",
        "   the half period that the slow edges take; the low end leaves two bisection",
        "   resolutions. A bench figure half or twice the true one lands outside the band.",
        "5. Hand count (lark_tspc_div2 only): FO4 delay of an inverter with the geometry of its",
        "   output inverter, mean of fall and rise at vdd/2. The critical loop is stages 1, 2 and 3",
        "   of the TSPC flip-flop, two stage delays in each half period, so",
        f"   f_hand = 1 / ({dc.STAGES_PER_PERIOD} t_stage). Band: {HAND_BAND[0]:.3f} <= f_bench / f_hand <= {HAND_BAND[1]:g}.",
        f"6. Simulator: {version}, one thread, one run folder a run.",
        "",
        "## 2. Figures",
        "",
        "| cell | MC | corner | f_max, bench (GHz) | f_max, second (GHz) | second / bench | result |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        p = r["point"]
        ratio = f"{r['ratio']:.3f}" if "ratio" in r else "-"
        result = ("pass" if r["ok"] else "MISS") if "ok" in r else "ERROR"
        L.append(f"| {p.cell} | {'-' if p.mode is None else p.mode} | {p.corner} | {_ghz(r, 'bench')} | "
                 f"{_ghz(r, 'second')} | {ratio} | {result} |")
    L += ["", "Hand count, lark_tspc_div2:", "",
          "| corner | FO4 fall / rise (ps) | t_stage (ps) | f_hand (GHz) | f_max, bench (GHz) | bench / hand | result |",
          "|---|---|---|---|---|---|---|"]
    for h in hands:
        fo4 = f"{h['fall'] * ps:.2f} / {h['rise'] * ps:.2f}" if "fall" in h else "error"
        t_stage = f"{h['t_stage'] * ps:.2f}" if "t_stage" in h else "error"
        ratio = f"{h['ratio']:.3f}" if "ratio" in h else "-"
        result = ("pass" if h["ok"] else "MISS") if "ok" in h else "ERROR"
        L.append(f"| {h['corner']} | {fo4} | {t_stage} | {_ghz(h, 'f_hand')} | {_ghz(h, 'bench')} | {ratio} | {result} |")
    errors = [f"{r['point'].tag} {r['point'].corner}: {e}" for r in rows for e in r["errors"]]
    errors += [f"hand count {h['corner']}: {e}" for h in hands for e in h["errors"]]
    misses = [r for r in rows + hands if r.get("ok") is False]
    L += ["", "Errors:", "", *[f"- {e}" for e in errors]] if errors else ["", "Errors: none."]
    L += [
        "",
        "Not run: a hand count for lark_tspc_div23 and the reference (their loops are not",
        "counted by hand; the second simulation covers them), the window corners, mismatch",
        "samples.",
        "",
        "## 3. The run",
        "",
        f"- Date: {when} UTC",
        *tree_lines(head, dirty),
        f"- Command: `python -m lark_prescaler.study.fmax_check --jobs {jobs}`",
        "- Run folders: `build/studies/fmax_check/CORNER/CELL/` and `build/benches/divider/` (not committed).",
        f"- Outcome: {'every comparison within its band' if not errors and not misses else 'MISS or ERROR (the study exited non-zero)'}.",
        "",
    ]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.study.fmax_check")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="ngspice runs at a time (default: nproc)")
    a = ap.parse_args(argv)
    try:
        head, dirty = tree_state(REPORT_REL)
        version = ngspice_version()
        rows, hands = study(a.jobs)
    except BenchError as exc:
        print(f"fmax_check: error: {exc}", file=sys.stderr)
        return 1
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    path = ROOT / REPORT_REL
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(rows, hands, head, dirty, when, version, a.jobs))
    bad = False
    for r in rows + hands:
        where = f"{r['point'].tag} {r['point'].corner}" if "point" in r else f"hand count {r['corner']}"
        for e in r["errors"]:
            print(f"fmax_check: error: {where}: {e}", file=sys.stderr)
            bad = True
        if r.get("ok") is False:
            print(f"fmax_check: miss: {where}: ratio {r['ratio']:.3f}", file=sys.stderr)
            bad = True
    print(f"wrote {REPORT_REL}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
