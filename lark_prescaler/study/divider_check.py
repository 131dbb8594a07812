"""Second methods for the divider bench's f_max and E_cyc, once each, on
lark_tspc_div2 at tt (the design reference, section 9).

Run as `python -m lark_prescaler.study.divider_check`.

(a) f_max against a hand count of gate delays.  One stage delay t_stage is
    measured in a small run: the FO4 delay of an inverter with the geometry of
    lark_tspc_div2's output inverter (MPI, MNI as extracted), driving four
    copies of itself, mean of its rise and fall delay at vdd/2.  The critical
    loop is stage 1 -> 2 -> 3 of the TSPC flip-flop, closed by the qb wire
    back to stage 1 (the output inverter is outside it).  Stages 2 and 3
    evaluate while CK is high and stage 1 while CK is low, so each half of a
    50% input period must hold two stage delays: T_min = 4 t_stage and
    f_hand = 1 / (4 t_stage).  Asked: 1/1.5 <= f_max / f_hand <= 1.5, so a
    bench figure off by a factor of 2 misses.  Then one probe at 1.05 f_max
    must fail and one at 0.95 f_max must pass.  The second simulation of
    every divider at tt and ss is study.fmax_check.
(b) E_cyc at 2 GHz against a prediction from the extracted capacitances:
    E_hand = C_sw vdd^2 + C_CK vdd^2 + C_MC vdd^2 m - C_load vdd^2 a_Q.
    C_sw sums, over the DUT's nets that toggle, the net's capacitance times
    its rising edges per input cycle, the output's with the load on it.  A
    net's capacitance is its wiring capacitors in the extracted netlist (each
    counted whole on both of its nets) plus the device terminals on it, each
    measured in one small run: every device of the netlist alone, one
    terminal ramped over the full swing with the others at the rail that
    holds the device as in the cell (nmos: 0, pmos: vdd); C = |charge| / vdd.
    C_CK is the CK net's capacitance the same way, charged once an input
    cycle; lark_tspc_div2 has no MC (m = 0).  C_load is the bench's 1 fF plus
    the load cell's C_CK, charged a_Q = 1/2 times an input cycle.  Asked:
    E_BAND[0] <= bench / hand <= E_BAND[1] for the whole figure and for each
    of its terms: the DUT's supply less the load, and the CK input.

Writes reports/studies/divider_check.md; runs in build/studies/divider_check/.
Exits non-zero when a comparison misses or a run fails.
"""
import datetime
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..benches import divider as dv
from ..benches.divider_deck import C_FIX_F
from ..benches.divider_energy import charge
from ..benches.divider_wave import crossings, read
from ..benches.spice import (FAIL, KIT, MOS_LIB, PASS, ROOT, BenchError, _lines,
                             run)
from .min_pulse_width import ngspice_version, tree_lines, tree_state
from .retention_decay_check import agreement, wire_caps

CELL, CORNER = "lark_tspc_div2", "tt"
WORK = ROOT / "build" / "studies" / "divider_check"
REPORT_REL = "reports/studies/divider_check.md"
F_FACTOR = 1.5
# The prediction leaves out short-circuit current, which adds to the bench's
# figure, and counts the stack nodes n1, n2, n3 as full swings, which takes
# from it: the study run of 2026-12-20 measured 1.17 for the whole figure and
# for each term.  The band is narrow enough that the load taken off twice
# (0.86 on the supply term) or the driver difference taken the wrong way
# round (a negative CK term, 0.39 on the whole) misses.
E_BAND = (0.95, 1.35)
TERMS = ("total", "supply", "ck")
FIXED = ((1.05, FAIL), (0.95, PASS))
STAGES_PER_PERIOD = 4           # two stage delays in each half period
FANOUT = 4
RAILS = ("vdd", "vss")
# Rising edges per input cycle of each toggling net of lark_tspc_div2: qb
# toggles once a cycle, so qb, Q and x = !qb rise every other cycle; y
# discharges only when x = 1 (every other cycle) and is precharged after; the
# stack nodes n1, n2, n3 follow their stage every other cycle (counted as full
# swings: an upper bound, as they stop a threshold short of a rail).
TOGGLES = {"q": 0.5, "qb": 0.5, "x": 0.5, "y": 0.5, "n1": 0.5, "n2": 0.5, "n3": 0.5}
CLOCK = "ck"                    # charged by the driver once an input cycle
CLOCK_RISES = 1.0
RAMP = (50e-12, 150e-12, 350e-12)   # ramp start, ramp end, stop


# the netlist

def devices(path, cell=CELL) -> list:
    """(name, model, {d, g, s, b: net}, params text) of every MOS line of `cell`."""
    lines = _lines(Path(path).read_text())
    start = next((i for i, l in enumerate(lines) if l.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise BenchError(f"{path} has no .subckt {cell}")
    out = []
    for line in lines[start + 1:]:
        toks = line.split()
        if toks[0].lower() == ".ends":
            return out
        if toks[0][0].lower() == "x" and len(toks) >= 6 and toks[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            out.append((toks[0], toks[5].lower(), dict(zip("dgsb", (t.lower() for t in toks[1:5]))),
                        " ".join(toks[6:])))
    raise BenchError(f"{path}: .subckt {cell} has no .ends: truncated netlist")


def net_caps(path, nets, dev_caps: dict, cell=CELL) -> dict:
    """{net: (wiring F, devices F)}: wiring from the C lines, devices from dev_caps[(device, terminal)]."""
    lines = _lines(Path(path).read_text())
    terms = {name: t for name, _, t, _ in devices(path, cell)}
    out = {}
    for net in nets:
        try:
            wiring = sum(f for _, _, f in wire_caps(lines, net))
        except ValueError as exc:
            raise BenchError(f"{Path(path).name}: {exc}") from None
        dev = sum(c for (name, term), c in dev_caps.items() if terms[name][term] == net)
        out[net] = (wiring, dev)
    return out


def c_sw(caps: dict, toggles: dict) -> float:
    """Sum over nets of (wiring + devices) x rising edges per input cycle (F)."""
    missing = sorted(set(toggles) - set(caps))
    if missing:
        raise BenchError(f"no capacitance for net(s) {', '.join(missing)}")
    return sum((caps[n][0] + caps[n][1]) * a for n, a in toggles.items())


def e_hand(caps: dict, toggles: dict, vdd: float, c_fix: float, out: str = "q",
           clock: str = CLOCK, clock_rises: float = CLOCK_RISES) -> dict:
    """The prediction of E_cyc (J) and its terms from net capacitances.

    The output net carries the load (c_fix plus one more CK input of the
    same cell) while it is charged, and the load's share is taken off again:
    the bench counts the load cell's input as the load's energy.
    """
    if not (vdd > 0 and c_fix >= 0):
        raise BenchError(f"unusable vdd {vdd!r} V or fixed load {c_fix!r} F")
    if out not in toggles:
        raise BenchError(f"the output net {out} has no toggle count")
    if clock not in caps:
        raise BenchError(f"no capacitance for the clock net {clock}")
    c_ck = caps[clock][0] + caps[clock][1]
    c_load = c_fix + c_ck
    loaded = {n: c for n, c in caps.items() if n != clock}
    if out not in loaded:
        raise BenchError(f"no capacitance for the output net {out}")
    loaded[out] = (loaded[out][0] + c_load, loaded[out][1])
    sw = c_sw(loaded, toggles)
    terms = {"c_sw": sw, "c_ck": c_ck, "c_load": c_load,
             "e_sw": sw * vdd ** 2, "e_ck": c_ck * clock_rises * vdd ** 2,
             "e_load": c_load * toggles[out] * vdd ** 2}
    terms["e_hand"] = terms["e_sw"] + terms["e_ck"] - terms["e_load"]
    return terms


def bench_terms(q: float, q_ck: float, rises: int, c_load: float, vdd: float, cycles: int) -> dict:
    """The bench's E_cyc (J) and its terms, from the charges of its run."""
    supply = (q * vdd - rises * c_load * vdd ** 2) / cycles
    ck = q_ck * vdd / cycles
    return {"total": supply + ck, "supply": supply, "ck": ck}


def e_compare(bench: dict, hand: dict, band: tuple = E_BAND) -> dict:
    """{term: (bench / hand, within band)} for the whole figure and each term."""
    want = {"total": hand["e_hand"], "supply": hand["e_sw"] - hand["e_load"], "ck": hand["e_ck"]}
    return {k: e_agree(bench[k], want[k], band) for k in TERMS}


def e_agree(e_bench: float, e_pred: float, band: tuple = E_BAND) -> tuple:
    """(E_cyc / E_hand, within band)."""
    lo, hi = band
    if not (0 < lo < 1 < hi):
        raise BenchError(f"band {band!r} does not hold 1")
    if not (math.isfinite(e_bench) and math.isfinite(e_pred) and e_bench > 0 and e_pred > 0):
        raise BenchError(f"E_cyc {e_bench!r} J or its prediction {e_pred!r} J is not a positive number")
    ratio = e_bench / e_pred
    return ratio, lo <= ratio <= hi


def f_hand(t_stage: float, stages: int = STAGES_PER_PERIOD) -> float:
    if not (t_stage > 0 and math.isfinite(t_stage)):
        raise BenchError(f"stage delay {t_stage!r} s is not a positive number")
    return 1.0 / (stages * t_stage)


# small runs

def _inverter(devs) -> tuple:
    """The output inverter: the nmos and pmos with gate qb and a terminal on Q."""
    pick = {}
    for name, model, t, params in devs:
        if t["g"] == "qb" and "q" in (t["d"], t["s"]):
            pick[model] = (name, t, params)
    if set(pick) != {"sg13_lv_nmos", "sg13_lv_pmos"}:
        raise BenchError(f"{CELL}: no output inverter (gate qb, a terminal on Q) in the netlist")
    return pick["sg13_lv_nmos"], pick["sg13_lv_pmos"]


def fo4_deck(header, devs) -> str:
    """A chain of four inverters, each driving the next and three copies more."""
    (nn, nt, np_), (pn, pt, pp) = _inverter(devs)
    ren = {"qb": "a", "q": "y", "vdd": "vdd", "vss": "0"}
    sub = [".subckt fo4inv a y vdd",
           f"XN {' '.join(ren[nt[k]] for k in 'dgsb')} sg13_lv_nmos {np_}",
           f"XP {' '.join(ren[pt[k]] for k in 'dgsb')} sg13_lv_pmos {pp}",
           ".ends fo4inv"]
    lines = [f"* {CELL} output inverter, FO4 chain", *header, *sub, "VDD vdd 0 {vdd}",
             "VIN n0 0 PWL(0 0 100p 0 120p {vdd} 600p {vdd} 620p 0)"]
    for k in range(1, 5):
        lines.append(f"XI{k} n{k - 1} n{k} vdd fo4inv")
    for k in range(1, 4):
        lines += [f"XD{k}_{j} n{k} d{k}_{j} vdd fo4inv" for j in range(FANOUT - 1)]
    lines += [".tran 1e-13 1.1e-9 0 1e-12", ".control", "set numdgt=10", "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata fo4.txt v(n2) v(n3)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def t_fo4(wave: dict, vdd: float) -> tuple:
    """(t_phl, t_plh) of stage 3: n2 -> n3 at vdd/2."""
    t, a, b = wave["time"], wave["v(n2)"], wave["v(n3)"]
    ar, af = crossings(t, a, vdd / 2, True), crossings(t, a, vdd / 2, False)
    br, bf = crossings(t, b, vdd / 2, True), crossings(t, b, vdd / 2, False)
    if not (len(ar) == len(af) == len(br) == len(bf) == 1):
        raise BenchError("FO4 run: stage 3 did not switch exactly once each way")
    return float(bf[0] - ar[0]), float(br[0] - af[0])


def cap_deck(header, devs, nets) -> tuple:
    """(deck, [(device, terminal, source)]): each device terminal on `nets` ramped alone."""
    lines = [f"* {CELL} device terminal capacitances", *header, "VDD vdd 0 {vdd}"]
    meas = []
    r0, r1, stop = RAMP
    for name, model, t, params in devs:
        rail = "0" if model == "sg13_lv_nmos" else "vdd"
        v0, v1 = ("0", "{vdd}") if rail == "0" else ("{vdd}", "0")
        for term in "dgs":
            if t[term] not in nets:
                continue
            src = f"V{name}{term}"
            node = f"r_{name}_{term}".lower()
            nodes = [node if k == term else rail for k in "dgsb"]
            lines += [f"{src} {node} 0 PWL(0 {v0} {r0:.3e} {v0} {r1:.3e} {v1})",
                      f"X{name}{term} {' '.join(nodes)} {model} {params}"]
            meas.append((name, term, src.lower()))
    if not meas:
        raise BenchError("no device terminal on the toggling nets")
    lines += [f".tran 1e-13 {stop:.3e} 0 1e-12", ".control", "set numdgt=10", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata caps.txt " + " ".join(f"i({s})" for _, _, s in meas), ".endc", ".end"]
    return "\n".join(lines) + "\n", meas


def _run_wave(deck, folder, name, vectors, stop):
    r = run(deck, folder, [])
    if r.status != PASS:
        raise BenchError(f"{folder.relative_to(ROOT)}: {r.detail}")
    return read(folder / name, vectors, stop)


# the study

def study(jobs: int) -> dict:
    div = dv.divider(CELL)
    w = dv.where_corner(div, CORNER, None)
    w = dv.Where(w.name, w.vdd, w.header, w.netlist, WORK / "bench")
    s = dv.make_setup(div, w)
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    out = {"vdd": s.vdd, "netlist": w.netlist, "errors": [], "misses": []}
    devs = devices(w.netlist)
    nets = {n for d in devs for n in d[2].values()} - set(RAILS)
    if nets - {CLOCK} != set(TOGGLES):
        raise BenchError(f"nets of {CELL} are {sorted(nets)}; the hand count knows {sorted(TOGGLES)} and CK")

    # (a) hand count of gate delays
    fo4 = _run_wave(fo4_deck(w.header, devs), WORK / "fo4", "fo4.txt", ("v(n2)", "v(n3)"), 1.1e-9)
    out["t_phl"], out["t_plh"] = t_fo4(fo4, s.vdd)
    out["t_stage"] = 0.5 * (out["t_phl"] + out["t_plh"])
    out["f_hand"] = f_hand(out["t_stage"])
    b = dv.Bench(s, None, WORK / "bench", jobs)
    with ThreadPoolExecutor(max_workers=max(1, jobs - 1)) as pool:
        cin = pool.submit(b.c_load)
        at2g = pool.submit(b._probe, dv.ECYC_F, "ecyc/2g")
        alone = pool.submit(b.driver_charge, dv.ECYC_F, "driver/2g")
        b.at09 = b.drv09 = None
        fmax, runs = b.fmax(pool)
        if not fmax:
            raise BenchError("; ".join(b.errors) or "f_max: no figure")
        out["fmax"], out["probes"] = fmax, len([1 for _ in (WORK / "bench" / "fmax").iterdir()])
        fixed = {share: pool.submit(dv.probe, s, share * fmax, WORK / "fixed" / f"{share:g}") for share, _ in FIXED}
        out["fixed"] = [(share, share * fmax, want, fixed[share].result().result) for share, want in FIXED]
        cload = cin.result()
        r2 = at2g.result()
        q_alone = alone.result()
    out["errors"] += b.errors
    out["ratio_f"], ok = _agree(out["fmax"], out["f_hand"], F_FACTOR)
    if not ok:
        out["misses"].append(f"f_max / f_hand = {out['ratio_f']:.3f}, outside 1/{F_FACTOR:g} .. {F_FACTOR:g}")
    for share, f, want, r in out["fixed"]:
        if r.status != want:
            out["misses"].append(f"fixed run at {share:g} f_max = {f / 1e9:.4f} GHz gave {r.status}, "
                                 f"expected {want}: {r.detail}")

    # (b) E_cyc against the capacitances
    out["cload"] = cload
    out["ecyc"] = b.energy(r2, cload, q_alone)
    out["bench_2g"] = dict(r2.extra)
    deck, meas = cap_deck(w.header, devs, set(TOGGLES) | {CLOCK})
    wave = _run_wave(deck, WORK / "caps", "caps.txt", [f"i({m})" for _, _, m in meas], RAMP[2])
    dev_caps = {(name, term): abs(charge(wave["time"], wave[f"i({src})"], 0.0, RAMP[2])) / s.vdd
                for name, term, src in meas}
    out["dev_caps"] = dev_caps
    out["caps"] = net_caps(w.netlist, sorted(TOGGLES) + [CLOCK], dev_caps)
    out["hand"] = e_hand(out["caps"], TOGGLES, s.vdd, C_FIX_F)
    out["e_hand"] = out["hand"]["e_hand"]
    x = r2.extra
    out["bench_terms"] = bench_terms(x["q"], x["q_ck"], x["rises"], cload, s.vdd, dv.MEASURED)
    out["agree"] = e_compare(out["bench_terms"], out["hand"])
    out["ratio_e"] = out["agree"]["total"][0]
    for k, (ratio, ok) in out["agree"].items():
        if not ok:
            out["misses"].append(f"E_cyc {k}: bench / hand = {ratio:.3f}, outside {E_BAND[0]:g} .. {E_BAND[1]:g}")
    return out


def _agree(a, b, factor) -> tuple:
    try:
        return agreement(a, b, factor)
    except ValueError as exc:
        raise BenchError(str(exc)) from None


def report(o, head, dirty, when, version) -> str:
    ps = 1e12
    ok = not o["errors"] and not o["misses"]
    L = [
        "# lark_tspc_div2: f_max and E_cyc, second methods",
        "",
        "Written by `python -m lark_prescaler.study.divider_check`. The divider bench's f_max",
        "and E_cyc of lark_tspc_div2 at tt, each beside a second method, as the design",
        "reference asks in section 9 (figures that signoff does not re-simulate).",
        "",
        "## 1. What was run",
        "",
        f"1. Netlist: `build/extracted/{CELL}.spice` (`make extract`); corner tt: mos_tt of",
        f"   `$PDK_ROOT/{KIT}/{MOS_LIB}`, {o['vdd']:.2f} V, 25 C (`signoff/lark.limits.toml`).",
        "2. Bench: `lark_prescaler.benches.divider`, as signoff runs it: ideal PWL clock through two",
        "   sg13g2_inv_2, load one lark_tspc_div2 CK plus 1 fF, 16 cycles of settling and 64",
        "   measured, bracketed bisection 0.5 to 40 GHz to 1%.",
        "3. Stage delay: FO4 delay of an inverter with the geometry of lark_tspc_div2's output",
        "   inverter (MPI, MNI as extracted), each stage of a four-stage chain loaded by the next",
        "   and three copies; stage 3, mean of its fall and rise delay at vdd/2; 20 ps input edges.",
        "4. Hand count: the critical loop is stage 1 -> 2 -> 3 of the TSPC flip-flop, closed by",
        "   the qb wire to stage 1 (the output inverter is outside the loop). Stages 2 and 3",
        "   evaluate while CK is high, stage 1 while CK is low; each half of a 50% input period",
        f"   holds two stage delays, so T_min = {STAGES_PER_PERIOD} t_stage and f_hand = 1 / ({STAGES_PER_PERIOD} t_stage).",
        f"   Asked: 1/{F_FACTOR:g} <= f_max / f_hand <= {F_FACTOR:g}.",
        "5. Fixed rates: one bench probe at 1.05 f_max (must fail) and one at 0.95 f_max (must pass).",
        "6. E_cyc prediction: E_hand = C_sw vdd^2 + C_CK vdd^2 - C_load vdd^2 a_Q. For each net",
        "   of the DUT that toggles, and for CK, its wiring capacitors (C lines of the extracted",
        "   netlist, each counted whole on both its nets) plus its device terminals, each device of",
        "   the netlist alone in one run with that terminal ramped over the full swing (100 ps",
        "   ramp) and the others at the device's rail (nmos 0, pmos vdd); C = |charge| / vdd.",
        "   C_sw weighs each net by its rising edges per input cycle (table below), the output",
        "   with its load C_load = 1 fF + the load cell's C_CK; CK rises once an input cycle;",
        "   lark_tspc_div2 has no MC. The load's share, C_load vdd^2 per output rise (a_Q = 1/2),",
        "   is taken off as the bench takes it off. The bench's E_cyc counts the DUT's supply",
        "   and the charge its CK takes from the driver (the driver's charge less that of a run",
        "   with nothing on CK). The prediction leaves out short-circuit current, which only",
        f"   adds. Asked: {E_BAND[0]:g} <= bench / hand <= {E_BAND[1]:g} for E_cyc and for each of its",
        "   terms, the DUT's supply less the load and the CK input.",
        f"7. Simulator: {version}, one thread, one run folder a run.",
        "",
        "## 2. Figures",
        "",
        "### 2.1 f_max against the hand count",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| FO4 stage delay, fall / rise (ps) | {o['t_phl'] * ps:.2f} / {o['t_plh'] * ps:.2f} |",
        f"| t_stage (ps) | {o['t_stage'] * ps:.2f} |",
        f"| f_hand = 1 / ({STAGES_PER_PERIOD} t_stage) (GHz) | {o['f_hand'] / 1e9:.3f} |",
        f"| f_max, bench (GHz) | {o['fmax'] / 1e9:.4f} ({o['probes']} probes) |",
        f"| f_max / f_hand | {o['ratio_f']:.3f} |",
        "",
        "| fixed run | rate (GHz) | expected | result | detail |",
        "|---|---|---|---|---|",
        *[f"| {share:g} f_max | {f / 1e9:.4f} | {want} | {r.status} | {r.detail} |"
          for share, f, want, r in o["fixed"]],
        "",
        "### 2.2 E_cyc against the capacitances",
        "",
        "| net | rises per input cycle | wiring (fF) | devices (fF) | total (fF) |",
        "|---|---|---|---|---|",
        *[f"| {n} | {TOGGLES.get(n, CLOCK_RISES):g} | {w * 1e15:.3f} | {d * 1e15:.3f} | {(w + d) * 1e15:.3f} |"
          for n, (w, d) in o["caps"].items()],
        "",
        "| quantity | value |",
        "|---|---|",
        f"| C_load = 1 fF + C_CK (fF) | {o['hand']['c_load'] * 1e15:.3f} |",
        f"| C_sw, the output with C_load (fF) | {o['hand']['c_sw'] * 1e15:.3f} |",
        f"| C_sw vdd^2 (fJ) | {o['hand']['e_sw'] * 1e15:.3f} |",
        f"| C_CK vdd^2 (fJ) | {o['hand']['e_ck'] * 1e15:.3f} |",
        f"| C_load vdd^2 a_Q (fJ) | {o['hand']['e_load'] * 1e15:.3f} |",
        f"| E_hand (fJ) | {o['e_hand'] * 1e15:.3f} |",
        f"| charge from VDUT over 64 cycles at 2 GHz (fC) | {o['bench_2g']['q'] * 1e15:.2f} |",
        f"| charge from VDRV, with the DUT / alone (fC) | {o['bench_2g']['q_drv'] * 1e15:.2f} / {o['bench_2g']['q_alone'] * 1e15:.2f} |",
        f"| CK input charge, the difference (fC) | {o['bench_2g']['q_ck'] * 1e15:.2f} |",
        f"| output rises in those cycles | {o['bench_2g']['rises']} |",
        f"| bench C_load = 1 fF + C_in(CK) (fF) | {o['cload'] * 1e15:.3f} (C_in {(o['cload'] - C_FIX_F) * 1e15:.3f}) |",
        f"| E_cyc at 2 GHz, bench (fJ) | {o['ecyc'] * 1e15:.3f} |",
        "",
        "| term | bench (fJ) | hand (fJ) | bench / hand |",
        "|---|---|---|---|",
        f"| DUT supply less the load | {o['bench_terms']['supply'] * 1e15:.3f} | "
        f"{(o['hand']['e_sw'] - o['hand']['e_load']) * 1e15:.3f} | {o['agree']['supply'][0]:.3f} |",
        f"| CK input | {o['bench_terms']['ck'] * 1e15:.3f} | {o['hand']['e_ck'] * 1e15:.3f} | {o['agree']['ck'][0]:.3f} |",
        f"| E_cyc | {o['bench_terms']['total'] * 1e15:.3f} | {o['e_hand'] * 1e15:.3f} | {o['agree']['total'][0]:.3f} |",
        "",
        "Device terminal capacitances (fF):",
        "",
        "| device | terminal | net | C (fF) |",
        "|---|---|---|---|",
    ]
    nets = {n: t for n, _, t, _ in devices(o["netlist"])}
    L += [f"| {name} | {term} | {nets[name][term]} | {c * 1e15:.3f} |" for (name, term), c in o["dev_caps"].items()]
    L += ["", "Misses and errors:" if (o["misses"] or o["errors"]) else "Misses and errors: none.", ""]
    L += [f"- miss: {m}" for m in o["misses"]] + [f"- error: {e}" for e in o["errors"]]
    L += [
        "",
        "Not run: ss, lark_tspc_div23 and the reference divider (the bench gives their figures;",
        "the second methods are asked once), short-circuit and leakage terms of E_cyc (not in",
        "E_hand), partial swings of the stack nodes n1, n2, n3 (counted as full swings).",
        "",
        "## 3. The run",
        "",
        f"- Date: {when} UTC",
        *tree_lines(head, dirty),
        "- Run folders: `build/studies/divider_check/` (bench/, fixed/, fo4/, caps/; not committed).",
        f"- Outcome: {'both comparisons agree and both fixed runs gave the expected result' if ok else 'MISS or ERROR (the study exited non-zero)'}.",
        "",
    ]
    return "\n".join(L)


def main() -> int:
    jobs = len(os.sched_getaffinity(0))
    try:
        head, dirty = tree_state(REPORT_REL)
        version = ngspice_version()
        o = study(jobs)
    except BenchError as exc:
        print(f"divider_check: error: {exc}", file=sys.stderr)
        return 1
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    path = ROOT / REPORT_REL
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(o, head, dirty, when, version))
    print(f"f_max {o['fmax'] / 1e9:.4f} GHz, f_hand {o['f_hand'] / 1e9:.3f} GHz, ratio {o['ratio_f']:.3f}")
    print(f"E_cyc {o['ecyc'] * 1e15:.3f} fJ, E_hand {o['e_hand'] * 1e15:.3f} fJ, ratio {o['ratio_e']:.3f}")
    for m in o["misses"]:
        print(f"divider_check: miss: {m}", file=sys.stderr)
    for e in o["errors"]:
        print(f"divider_check: error: {e}", file=sys.stderr)
    print(f"wrote {REPORT_REL}")
    return 1 if (o["misses"] or o["errors"]) else 0


if __name__ == "__main__":
    sys.exit(main())
