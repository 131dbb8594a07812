"""lark_ppcla capturing D on lark_pgen's pulses, with the pair wired as the
routed block wires it (the design reference, section 5).

    python -m lark_prescaler.benches.capture [--corner NAME [--extracted DIR]]
"""
import argparse
import json
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import tomlfile
from .divider_cells import KIT_CDL
from .divider_wave import at, crossings, read
from .fmin import CELLS_CONF, WINDOW_LIMITS
from .spice import (KIT, PASS, ROOT, BenchError, corner, corner_header, extracted_netlist,
                    instance, pdk_root, read_subckt, run, schematic, shown, signoff_run,
                    wrapper_pins)

FOLDER = ROOT / "build" / "benches" / "capture"
RUNS = 1                        # ngspice runs a corner (lark_prescaler.budget)
PGEN, LATCH, INVERTER = "lark_pgen", "lark_ppcla", "sg13g2_inv_1"
# CK straight from a source, and CK through a kit inverter
PAIRS = ("ideal", "driven")

PULSES = 8
PERIOD_S = 2e-9
HIGH_S = 1e-9
FIRST_S = 0.4e-9                # the .ic settles before the first rising CK
RAMP_S = 40e-12                 # 0 to 100%, as in the pgen_pulse bench
READ_S = 0.9e-9                 # Q is read this long after each rising CK at vdd/2
PULSE_S = 0.5e-9                # P and PN are watched this long after each rising CK
DECIDED = (0.2, 0.8)            # shares of vdd; a level between them is undecided
WAVE = "wave.txt"
LEVEL = {"vdd": 1, "0": 0}


def log(msg: str) -> None:
    print(f"capture: {msg}", file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Setup:
    header: tuple               # model, temperature and vdd lines
    vdd: float
    netlists: tuple             # files that the deck includes
    pgen_pins: tuple
    latch_pins: tuple
    inverter_pins: tuple
    start: dict                 # lark_ppcla's start nets, 0 or 1


def start_levels(conf=CELLS_CONF) -> dict:
    """lark_ppcla's `start` nets in the cells configuration, as 0 or 1."""
    conf = Path(conf)
    data = tomlfile.load(conf, "cells configuration", BenchError)
    rows = [r for r in data.get("cell", []) if isinstance(r, dict) and r.get("name") == LATCH]
    if len(rows) != 1 or not isinstance(rows[0].get("start"), dict) or not rows[0]["start"]:
        raise BenchError(f"cells configuration {conf.name} gives no start for {LATCH}")
    out = {}
    for net, v in rows[0]["start"].items():
        if v not in LEVEL:
            raise BenchError(f"{LATCH}: start level {net} = {v!r} is not \"vdd\" or \"0\"")
        out[net] = LEVEL[v]
    return out


def holder(netlists, cell: str) -> tuple:
    """(netlist, subckt) of the one netlist that defines `cell`."""
    held = []
    for path in netlists:
        try:
            held.append((Path(path), read_subckt(path, cell)))
        except BenchError:
            if not Path(path).is_file():
                raise
    if len(held) != 1:
        raise BenchError(f"{cell} is in {len(held)} of the netlists {', '.join(map(str, netlists))}, not one")
    return held[0]


def make_setup(header, vdd: float, cells, inverter, conf=CELLS_CONF) -> Setup:
    """cells: the netlists that hold lark_pgen and lark_ppcla; inverter: the kit inverter's."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    netlists = tuple(Path(p).resolve() for p in (*cells, inverter))
    pins, nets = {}, {}
    for cell, cdl in ((PGEN, schematic(PGEN)), (LATCH, schematic(LATCH)),
                      (INVERTER, pdk_root() / KIT / KIT_CDL)):
        path, sub = holder(netlists, cell)
        pins[cell] = wrapper_pins(path, cdl, cell)
        nets[cell] = {n.lower() for n in sub.nets}
    start = start_levels(conf)
    for net in start:
        if net.lower() not in nets[LATCH]:
            raise BenchError(f"{LATCH} has no net {net} of its start state")
    if "Q" not in start:
        raise BenchError(f"{LATCH}'s start state gives no level of Q")
    return Setup(tuple(header), vdd, netlists, pins[PGEN], pins[LATCH], pins[INVERTER], start)


# the deck

def rises() -> list:
    return [FIRST_S + k * PERIOD_S for k in range(PULSES)]


def data_bits() -> tuple:
    """D before each pulse: 1, 0, 1, ... so that the first pulse writes over the start's 0."""
    return tuple(1 - k % 2 for k in range(PULSES))


def _pwl(name: str, node: str, pts) -> str:
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def clock(vdd: float, inverted: bool) -> list:
    lo, hi = (vdd, 0.0) if inverted else (0.0, vdd)
    pts = [(0.0, lo)]
    for r in rises():
        pts += [(r, lo), (r + RAMP_S, hi), (r + HIGH_S, hi), (r + HIGH_S + RAMP_S, lo)]
    return pts


def data_input(vdd: float) -> list:
    """The D inverters' input: D's complement, moved on each falling CK."""
    bits = data_bits()
    pts = [(0.0, (1 - bits[0]) * vdd)]
    for r, before, after in zip(rises(), bits, bits[1:]):
        pts += [(r + HIGH_S, (1 - before) * vdd), (r + HIGH_S + RAMP_S, (1 - after) * vdd)]
    return pts


def stop_s() -> float:
    return rises()[-1] + HIGH_S + RAMP_S + 0.1e-9


def vectors(pair: str) -> tuple:
    return tuple(f"v({net}_{pair})" for net in ("ck", "d", "q", "p", "pn"))


def deck(s: Setup) -> str:
    lines = [f"* {PGEN} on {LATCH}: D alternating, Q read after each pulse, CK ideal and driven",
             *s.header, *[f".include {p}" for p in s.netlists], "VDD vdd 0 {vdd}",
             _pwl("VCK", "ck_ideal", clock(s.vdd, False)), _pwl("VCKIN", "ckin", clock(s.vdd, True)),
             _pwl("VDIN", "din", data_input(s.vdd)),
             instance("xclock_driven", INVERTER, s.inverter_pins, {"A": "ckin", "Y": "ck_driven", "VDD": "vdd", "VSS": "0"})]
    ics = []
    for pair in PAIRS:
        n = lambda net: f"{net}_{pair}"
        lines += [
            instance(f"xdata_{pair}", INVERTER, s.inverter_pins, {"A": "din", "Y": n("d"), "VDD": "vdd", "VSS": "0"}),
            instance(f"xpgen_{pair}", PGEN, s.pgen_pins, {"CK": n("ck"), "P": n("p"), "PN": n("pn"), "VDD": "vdd", "VSS": "0"}),
            instance(f"xlatch_{pair}", LATCH, s.latch_pins,
                     {"D": n("d"), "P": n("p"), "PN": n("pn"), "Q": n("q"), "VDD": "vdd", "VSS": "0"}),
            instance(f"xload_{pair}", INVERTER, s.inverter_pins, {"A": n("q"), "Y": n("qb"), "VDD": "vdd", "VSS": "0"})]
        for net, level in s.start.items():
            node = n(net.lower()) if net in s.latch_pins else f"xlatch_{pair}.{net.lower()}"
            ics.append(f"v({node})={'{vdd}' if level else '0'}")
    lines.append(".ic " + " ".join(ics))
    names = [v for pair in PAIRS for v in vectors(pair)]
    lines += [f".tran 1e-12 {stop_s():.6e} 0 2e-12", ".control", "set numdgt=10", "run", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {WAVE} {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# reading the run

def decided(v: float, vdd: float):
    """1 or 0, or None between the decision levels."""
    if v >= DECIDED[1] * vdd:
        return 1
    if v <= DECIDED[0] * vdd:
        return 0
    return None


def judge(d_bits, q_volts, vdd: float) -> tuple:
    """(wrong_ones, wrong_zeros): pulses after which Q is not D's level.  An
    undecided Q is wrong on the side of the D it missed."""
    ones = zeros = 0
    for d, q in zip(d_bits, q_volts, strict=True):
        if decided(q, vdd) == d:
            continue
        if d:
            ones += 1
        else:
            zeros += 1
    return ones, zeros


def reading(wave: dict, pair: str, vdd: float, q_start: int) -> dict:
    """One pair's D before and Q after each pulse, and its wrong counts."""
    t = wave["time"]
    ck, d, q, p, pn = (wave[v] for v in vectors(pair))
    edges = crossings(t, ck, vdd / 2, True)
    if len(edges) != PULSES:
        raise BenchError(f"{pair} CK crosses vdd/2 rising {len(edges)} times, expected {PULSES}")
    d_at = at(t, d, edges)
    bits = tuple(decided(v, vdd) for v in d_at)
    if bits != data_bits():
        shown_bits = " ".join("?" if b is None else str(b) for b in bits)
        raise BenchError(f"{pair}: D reads {shown_bits} at the rising CKs, not the stimulus "
                         f"{' '.join(map(str, data_bits()))}")
    before = float(at(t, q, edges[:1])[0])
    if decided(before, vdd) != q_start:
        raise BenchError(f"{pair}: Q is {before:.3f} V before the first pulse, not the start "
                         f"state's {q_start}: the .ic did not take")
    q_at = at(t, q, edges + READ_S)
    ones, zeros = judge(bits, q_at, vdd)
    windows = [(t >= e) & (t <= e + PULSE_S) for e in edges]
    return {"ck_rise_s": edges.tolist(), "d": list(bits), "q_v": q_at.tolist(),
            "p_top_v": [float(p[w].max()) for w in windows],
            "pn_bottom_v": [float(pn[w].min()) for w in windows],
            "wrong_ones": ones, "wrong_zeros": zeros}


def figures(pairs: dict, vdd: float) -> dict:
    ones = sum(r["wrong_ones"] for r in pairs.values())
    zeros = sum(r["wrong_zeros"] for r in pairs.values())
    return {"captured": int(ones + zeros == 0), "wrong_ones": ones, "wrong_zeros": zeros,
            "pulses": sum(len(r["d"]) for r in pairs.values()),
            # the shallowest PN low of any pulse, high for a runt
            "pn_bottom": max(v for r in pairs.values() for v in r["pn_bottom_v"]) / vdd}


def judged(path, vdd: float, q_start: int) -> dict:
    """{pair: reading} of a run's waveform file."""
    wave = read(path, [v for pair in PAIRS for v in vectors(pair)], stop_s())
    return {pair: reading(wave, pair, vdd, q_start) for pair in PAIRS}


def bench(s: Setup, folder: Path) -> dict:
    text = deck(s)
    sub = folder / "run"
    r = run(text, sub, [])
    if r.status != PASS:
        raise BenchError(f"{shown(sub)}: {r.detail}")
    pairs = judged(sub / WAVE, s.vdd, s.start["Q"])
    for pair, r in pairs.items():
        log(f"{pair} CK: D {' '.join(map(str, r['d']))}, Q {' '.join(f'{v:.3f}' for v in r['q_v'])} V; "
            f"wrong ones {r['wrong_ones']}, zeros {r['wrong_zeros']}; P up to "
            f"{min(r['p_top_v']):.3f} V or more, PN down to {max(r['pn_bottom_v']):.3f} V or less")
    return {"pairs": pairs, **figures(pairs, s.vdd)}


FORMATS = {"captured": "{:d}", "wrong_ones": "{:d}", "wrong_zeros": "{:d}", "pulses": "{:d}",
           "pn_bottom": "{:.4f}"}


def printed(out: dict) -> list:
    return [f"{k} = {fmt.format(out[k])}" for k, fmt in FORMATS.items()]


# where it runs

def from_signoff(env) -> tuple:
    r = signoff_run(env)
    # signoff gives the project's cells, and `make extract` the kit inverter
    inverter = extracted_netlist(INVERTER)
    return r.corner, list(r.header), r.vdd, (r.netlist,), inverter, r.folder / "capture"


def extracted(cell: str, folder: Path) -> Path:
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"extracted netlist {shown(path)} is missing: run `make extract`")
    return path


def from_corner(name: str, folder=None, limits=WINDOW_LIMITS) -> tuple:
    """The corner's models and the netlists of build/extracted, or of `folder`."""
    c = corner(name, limits)
    where = Path(folder) if folder else ROOT / "build" / "extracted"
    runs = FOLDER / where.name / c.name if folder else FOLDER / c.name
    return (c.name, corner_header(c), c.vdd, (extracted(PGEN, where), extracted(LATCH, where)),
            extracted(INVERTER, where), runs)


def main(argv=None, env=None) -> int:
    env = os.environ if env is None else env
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.benches.capture",
                                 description="lark_ppcla capturing alternating D on lark_pgen's pulses")
    ap.add_argument("--corner", help="a corner of signoff/lark_window.limits.toml (else signoff's)")
    ap.add_argument("--extracted", metavar="DIR",
                    help="with --corner: the netlists from DIR in place of build/extracted")
    a = ap.parse_args(argv)
    try:
        if a.extracted and not a.corner:
            raise BenchError("--extracted needs --corner")
        where, header, vdd, cells, inverter, folder = from_corner(a.corner, a.extracted) if a.corner \
            else from_signoff(env)
        s = make_setup(header, vdd, cells, inverter)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        log(f"at {where} ({vdd:g} V), netlists {', '.join(shown(p) for p in s.netlists)}, run in {shown(folder)}")
        out = bench(s, folder)
    except BenchError as exc:
        log(f"error: {exc}")
        return 1
    (folder / "capture.json").write_text(json.dumps(out, indent=1) + "\n")
    for line in printed(out):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
