"""What limits lark_tspc_div23's f_max: the divider bench's probe on variants
of its extracted netlist and stimulus.

    python -m lark_prescaler.study.div23_limit [--jobs N]

Writes reports/studies/div23_limit.md; runs in build/studies/div23_limit/.
Exits non-zero when a run fails.
"""
import argparse
import dataclasses
import datetime
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..benches import divider as bench
from ..benches.bisect import bisect
from ..benches.divider_cells import DRIVER, KIT_CDL, divider
from ..benches.divider_deck import (C_FIX_F, POINT_FACTOR, WAVE, Clock, Setup, divider_deck,
                                    vectors)
from ..benches.divider_wave import crossings, read
from ..benches.spice import (KIT, PASS, ROOT, BenchError, corner, corner_header,
                             extracted_netlist, instance, pdk_root, read_subckt, run,
                             wrapper_pins)
from .. import template as tp
from ..cells import lark_tspc_div23 as drawn
from .min_pulse_width import ngspice_version, tree_lines, tree_state

CELL = "lark_tspc_div23"
TWIN = "lark_tspc_div2"
CORNERS = ("tt", "ss")
# A change moves f_max when the ratio leaves 1 by more than two bisection
# resolutions: two searches of the same circuit can land one resolution apart.
GAIN_BAND = 2 * bench.RESOLUTION
EDGE_F = 2e9                    # rate of the runs that give CK's edges
EDGE_CYCLES = 24
EDGE_STEP = 0.5e-12
EDGE_LEVELS = (0.1, 0.9)
# lark_tspc_div2 with the C_in difference on CK must see lark_tspc_div23's CK
# edges: the edge follows the load's capacitance, whichever cell carries it.
EDGE_BAND = 0.10
KEEP_OHM = 1e9                  # holds a net that an edit leaves with capacitors only
FEED = "d1"                     # FF1's input net when it has its own inverter
FEED_W = {"p": 0.40, "n": 0.30}
WORK = ROOT / "build" / "studies" / "div23_limit"
REPORT_REL = "reports/studies/div23_limit.md"


# netlist edits

@dataclass(frozen=True)
class Edit:
    kind: str                   # drop, rewire, width or add
    device: str = ""
    old: str = ""               # rewire: the net replaced
    new: str = ""               # rewire: its replacement; width: um
    line: str = ""              # add: a device line


def _key(words: list) -> tuple:
    model = words[5].lower() if len(words) > 5 else ""
    kind = "p" if model.endswith("pmos") else "n" if model.endswith("nmos") else None
    if kind is None:
        raise BenchError(f"device line {' '.join(words[:6])!r} is not an sg13_lv MOSFET")
    return kind, words[2].lower(), frozenset((words[1].lower(), words[3].lower()))


def _want(device: tuple) -> tuple:
    kind, drain, gate, source = device
    return kind, gate.lower(), frozenset((drain.lower(), source.lower()))


def find(lines: list, name: str, devices: dict) -> int:
    """Index of the extracted device line of schematic device `name`.

    Fingers (devices on the same nets) cannot be told apart in the extracted
    netlist, so the k-th finger in the schematic takes the k-th matching line.
    """
    if name not in devices:
        raise BenchError(f"{CELL} has no device {name}")
    want = _want(devices[name])
    twins = [d for d, v in devices.items() if _want(v) == want]
    hits = [i for i, l in enumerate(lines) if l[:1].lower() == "x" and _key(l.split()) == want]
    if len(hits) != len(twins):
        kind, drain, gate, source = devices[name]
        raise BenchError(f"{len(hits)} extracted devices match {name} ({kind}, gate {gate}, "
                         f"{drain} and {source}), expected {len(twins)}")
    return hits[twins.index(name)]


def _end(lines: list) -> int:
    end = next((i for i, l in enumerate(lines) if l.lower().startswith(".ends")), None)
    if end is None:
        raise BenchError("the extracted netlist has no .ends line")
    return end


def apply(text: str, edits, devices: dict) -> str:
    """The subcircuit with the edits done in order, device by device.

    A net that only capacitors still reach after the edits is held to VSS by
    KEEP_OHM: ngspice finds no operating point with a floating net.
    """
    lines = text.splitlines()
    devs = dict(devices)
    for e in edits:
        if e.kind == "add":
            lines.insert(_end(lines), e.line)
            continue
        i = find(lines, e.device, devs)
        words = lines[i].split()
        if e.kind == "drop":
            del lines[i]
            del devs[e.device]
        elif e.kind == "rewire":
            at = [k for k in (1, 2, 3) if words[k].lower() == e.old.lower()]
            if len(at) != 1:
                raise BenchError(f"{e.device} has {e.old} on {len(at)} of drain, gate and source, expected one")
            words[at[0]] = e.new
            kind, d, g, s = devs[e.device]
            devs[e.device] = (kind, *(e.new if n.lower() == e.old.lower() else n for n in (d, g, s)))
            lines[i] = " ".join(words)
        elif e.kind == "width":
            w = [k for k, x in enumerate(words) if x.lower().startswith("w=")]
            if len(w) != 1:
                raise BenchError(f"{e.device}'s line has {len(w)} w= values")
            words[w[0]] = f"w={e.new}u"
            lines[i] = " ".join(words)
        else:
            raise BenchError(f"unknown netlist edit {e.kind!r}")
    mos, caps = set(), set()
    for l in lines:
        words = l.split()
        if words and words[0][:1].lower() == "x":
            mos.update(w.lower() for w in words[1:5])
        elif words and words[0][:1].lower() in "cr" and len(words) >= 3:
            caps.update(w.lower() for w in words[1:3])
    head = next((l for l in lines if l.lower().startswith(".subckt")), None)
    if head is None:
        raise BenchError("the extracted netlist has no .subckt line")
    loose = sorted(caps - mos - {p.lower() for p in head.split()[2:]})
    end = _end(lines)
    lines[end:end] = [f"Rkeep_{n} {n} VSS {KEEP_OHM:g}" for n in loose]
    return "\n".join(lines) + "\n"


# variants

@dataclass(frozen=True)
class Variant:
    name: str
    cell: str
    what: str
    modes: tuple
    corners: tuple = ("tt",)
    edits: tuple = ()
    extra: tuple = ()           # deck lines beside the bench's own
    watch: tuple | None = None  # None: the bench's watched nets
    base: str | None = None     # the variant it is measured against


def feeds_from_q(devices: dict) -> bool:
    gates = {devices[d][2] for d in ("MP11", "MN11")}
    if gates not in ({"Q"}, {FEED}):
        raise BenchError(f"FF1's input devices MP11, MN11 have gates {sorted(gates)}, "
                         f"expected Q or {FEED} for both")
    return gates == {"Q"}


def output_fingers(devices: dict) -> tuple:
    """(PMOS, NMOS) of the output inverter: MPO and MNO, or their fingers MPO1, MNO1 and so on."""
    out = tuple(tuple(sorted(d for d, v in devices.items() if re.fullmatch(rf"M{k.upper()}O[0-9]*", d)
                             and v[0] == k and v[1] == "Q" and v[3] == rail))
                for k, rail in (("p", "VDD"), ("n", "VSS")))
    if not all(out):
        raise BenchError(f"{CELL} has no output inverter MPO, MNO (or fingers MPO1, MNO1, ...) driving Q")
    return out


def feed_swap(devices: dict) -> tuple:
    """Edits that give FF1 the other input: its own inverter of qb2, or Q."""
    if feeds_from_q(devices):
        return (Edit("rewire", "MP11", "Q", FEED), Edit("rewire", "MN11", "Q", FEED),
                Edit("add", line=f"Xfeedp {FEED} qb2 VDD VDD sg13_lv_pmos w={FEED_W['p']:.2f}u l=0.13u"),
                Edit("add", line=f"Xfeedn {FEED} qb2 VSS VSS sg13_lv_nmos w={FEED_W['n']:.2f}u l=0.13u"))
    return (Edit("rewire", "MP11", FEED, "Q"), Edit("rewire", "MN11", FEED, "Q"),
            Edit("drop", "MPD"), Edit("drop", "MND"))


def variants(devices: dict, dc_in: float, driver_pins: tuple) -> list:
    """The variants of the cell as drawn; dc_in: its CK's C_in over the twin's (F)."""
    own = feeds_from_q(devices)
    pmos, nmos = output_fingers(devices)
    third = instance("xdrv3", DRIVER, driver_pins, {"A": "ckm", "Y": "ck", "VDD": "vdrv", "VSS": "0"})
    cap = f"{dc_in:.4e}"
    return [
        Variant("drawn", CELL, "the cell as drawn, the bench as signoff runs it", (0, 1), CORNERS),
        Variant("output_only", CELL, "the same, judged on Q alone (qb1 not watched)", (0, 1), watch=(),
                base="drawn"),
        Variant("feed_inverter" if own else "feed_q", CELL,
                (f"FF1 samples its own inverter of qb2 ({FEED_W['p']:.2f} / {FEED_W['n']:.2f} um) "
                 "instead of Q" if own else "FF1 samples Q, as before, instead of its own inverter of qb2"),
                (0, 1), CORNERS, edits=feed_swap(devices), base="drawn"),
        Variant("gate_inverter", CELL, f"FF2's stage 1 a plain clocked inverter of qb2 as in {TWIN} "
                "(MP23, MP24, MN22, MN23 removed, MN21 to VSS), judged on Q alone",
                (0,), edits=(Edit("drop", "MP23"), Edit("drop", "MP24"), Edit("drop", "MN22"),
                             Edit("drop", "MN23"), Edit("rewire", "MN21", "d2", "VSS")),
                watch=(), base="output_only"),
        Variant("strong_clock", CELL, "a third sg13g2_inv_2 beside the driver's second stage, "
                "judged on Q alone", (0,), extra=(third,), watch=(), base="output_only"),
        Variant("output_wide", CELL, f"output inverter at the template's width limits "
                f"({', '.join(pmos)} {tp.PMOS_W_MAX:.2f} um, {', '.join(nmos)} {tp.NMOS_W_MAX:.2f} um)",
                (0, 1), edits=tuple(Edit("width", d, new=f"{tp.PMOS_W_MAX:.2f}") for d in pmos)
                + tuple(Edit("width", d, new=f"{tp.NMOS_W_MAX:.2f}") for d in nmos), base="drawn"),
        Variant("twin", TWIN, f"{TWIN} as drawn", (None,)),
        Variant("twin_ck_load", TWIN, f"{TWIN} with {dc_in * 1e15:.2f} fF more on CK at the cell "
                f"(the C_in of {CELL} over its own)", (None,), extra=(f"Cmore ck 0 {cap}",), base="twin"),
        Variant("twin_q_load", TWIN, f"{TWIN} with {dc_in * 1e15:.2f} fF more on Q, as if it drove "
                f"{CELL}'s CK", (None,), extra=(f"Cmore q 0 {cap}",), base="twin"),
    ]


# picks

def _positive(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise BenchError(f"{what} {x!r} is not a positive number")
    return float(x)


def ratio(f: float, f_base: float) -> float:
    return _positive(f, "f_max") / _positive(f_base, "base f_max")


def verdict(r: float, band: float = GAIN_BAND) -> str:
    """gains, loses or none: whether a variant moves f_max beyond the band."""
    _positive(r, "ratio")
    if not 0 < band < 1:
        raise BenchError(f"band {band!r} is not a share between 0 and 1")
    return "gains" if r > 1 + band else "loses" if r < 1 - band else "none"


def greatest(ratios: dict) -> str:
    """The name whose ratio is greatest; a tie or no ratio is an error."""
    if not ratios:
        raise BenchError("no ratio to pick from")
    vals = {k: _positive(v, f"ratio of {k}") for k, v in ratios.items()}
    top = max(vals.values())
    names = [k for k, v in vals.items() if v == top]
    if len(names) != 1:
        raise BenchError(f"{', '.join(names)} tie at {top:.4f}: no one greatest")
    return names[0]


def edges_agree(a: dict, b: dict, band: float = EDGE_BAND) -> bool:
    """Rise and fall of a within `band` of b's, both ways."""
    if not 0 < band < 1:
        raise BenchError(f"band {band!r} is not a share between 0 and 1")
    for k in ("rise", "fall"):
        if k not in a or k not in b:
            raise BenchError(f"no {k} time to compare")
    return all(abs(_positive(a[k], f"{k} time") / _positive(b[k], f"{k} time") - 1) <= band
               for k in ("rise", "fall"))


def edge_time(t, v, vdd: float, rising: bool, t_from: float, t_to: float) -> float:
    """Median 10 to 90% time of v's edges in [t_from, t_to] (s); none is an error."""
    lo, hi = (lvl * _positive(vdd, "vdd") for lvl in EDGE_LEVELS)
    first, last = (lo, hi) if rising else (hi, lo)
    a = crossings(t, v, first, rising)
    b = crossings(t, v, last, rising)
    spans = []
    for x in a[(a >= t_from) & (a < t_to)]:
        after = b[b > x]
        if after.size and (not a[a > x].size or after[0] < a[a > x][0]):
            spans.append(after[0] - x)
    if not spans:
        raise BenchError(f"no {'rising' if rising else 'falling'} edge from {EDGE_LEVELS[0]:.0%} "
                         f"to {EDGE_LEVELS[1]:.0%} of vdd in the window")
    return float(np.median(spans))


# runs

@dataclass(frozen=True)
class Point:
    variant: Variant
    mode: int | None
    corner: str

    @property
    def tag(self) -> str:
        return f"{self.variant.name}-{self.corner}" + ("" if self.mode is None else f"-mc{self.mode}")


def _devices(cell: str) -> dict:
    if cell != CELL:
        return {}
    return {k: v for k, v in drawn.DEVICES.items()}


def make_setup(v: Variant, corner_name: str, folder: Path) -> Setup:
    div = divider(v.cell)
    if v.watch is not None:
        div = dataclasses.replace(div, watch=v.watch)
    c = corner(corner_name)
    netlist = extracted_netlist(v.cell)
    if v.edits:
        folder.mkdir(parents=True, exist_ok=True)
        edited = folder / f"{v.cell}.spice"
        edited.write_text(apply(netlist.read_text(), v.edits, _devices(v.cell)))
        netlist = edited
    pins = wrapper_pins(netlist, div.schematic(), v.cell)
    nets = frozenset(n.lower() for n in read_subckt(netlist, v.cell).nets)
    drv = extracted_netlist(DRIVER)
    drv_pins = wrapper_pins(drv, pdk_root() / KIT / KIT_CDL, DRIVER)
    return Setup(div, (*corner_header(c), *v.extra), c.vdd, netlist, pins, nets, drv, drv_pins)


def fmax(s: Setup, mode, folder: Path) -> tuple:
    """(f_max in Hz, probes): the bench's probe and bracket; no figure is a BenchError."""
    count = [0]

    def probe(x):
        count[0] += 1
        return bench.probe(s, math.exp(-x), folder / f"{count[0]:02d}", mode).result

    found = bisect(probe, math.log(1 / bench.F_HI), math.log(1 / bench.F_LO),
                   math.log(1 + bench.RESOLUTION), bench.MAX_PROBES)
    if found.result.status != PASS:
        trace = ", ".join(f"{math.exp(-x) / 1e9:.4g} GHz {st}" for x, st in found.trace)
        raise BenchError(f"{found.result.detail} (probes: {trace})")
    return math.exp(-found.x), found.probes


def c_in(cell: str, folder: Path) -> float:
    """CK's input capacitance at tt (F), from the bench's own C_in run."""
    s = make_setup(Variant("cin", cell, "", (None,)), "tt", folder)
    mode = 0 if divider(cell).mode else None
    return bench.Bench(s, mode, folder, 1).c_load() - C_FIX_F


def edges(v: Variant, mode, folder: Path) -> dict:
    """CK's 10 to 90% rise and fall at the cell at EDGE_F, tt (s).

    The bench's deck with a fixed EDGE_STEP: its own maximum step, T / 40, would
    put three or four points on an edge.
    """
    s = make_setup(v, "tt", folder / "netlist")
    clock = Clock(EDGE_F, EDGE_CYCLES)
    mc = (mode,) * EDGE_CYCLES if s.div.mode else None
    text = divider_deck(s, clock, mc, None, f"{v.name}: CK edges at {EDGE_F / 1e9:g} GHz")
    tran = [l for l in text.splitlines() if l.startswith(".tran ")]
    if len(tran) != 1:
        raise BenchError(f"the bench's deck has {len(tran)} .tran lines, expected one")
    text = text.replace(tran[0], f".tran {EDGE_STEP:.6e} {clock.stop:.6e} 0 {EDGE_STEP:.6e}")
    r = run(text, folder / "run", [], int(POINT_FACTOR * clock.stop / EDGE_STEP))
    if r.status != PASS:
        raise BenchError(f"edge run: {r.detail}")
    wave = read(folder / "run" / WAVE, vectors(s.div), clock.stop)
    t0, t1 = clock.rise(bench.SETTLE), clock.rise(EDGE_CYCLES)
    t, ck = wave["time"], wave["v(ck)"]
    return {"rise": edge_time(t, ck, s.vdd, True, t0, t1), "fall": edge_time(t, ck, s.vdd, False, t0, t1)}


def study(jobs: int) -> dict:
    if WORK.exists():
        shutil.rmtree(WORK)
    out = {"errors": []}
    out["cin"] = {cell: c_in(cell, WORK / "cin" / cell) for cell in (CELL, TWIN)}
    dc_in = out["cin"][CELL] - out["cin"][TWIN]
    drv = extracted_netlist(DRIVER)
    vs = variants(dict(drawn.DEVICES), dc_in, wrapper_pins(drv, pdk_root() / KIT / KIT_CDL, DRIVER))
    out["variants"] = vs
    points = [Point(v, m, c) for v in vs for c in v.corners for m in v.modes]
    rows = {p.tag: {"point": p} for p in points}

    def one(p: Point):
        row = rows[p.tag]
        folder = WORK / "fmax" / p.tag
        try:
            s = make_setup(p.variant, p.corner, folder / "netlist")
            row["f"], row["probes"] = fmax(s, p.mode, folder)
            print(f"div23_limit: {p.tag}: f_max {row['f'] / 1e9:.4f} GHz", file=sys.stderr, flush=True)
        except BenchError as exc:
            row["error"] = str(exc)
            out["errors"].append(f"{p.tag}: {exc}")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(one, points))
    by = {v.name: v for v in vs}
    for row in rows.values():
        p = row["point"]
        if p.variant.base and "f" in row:
            base = rows.get(Point(by[p.variant.base], p.mode, p.corner).tag, {})
            if "f" in base:
                row["ratio"] = ratio(row["f"], base["f"])
                row["verdict"] = verdict(row["ratio"])
    out["rows"] = rows
    out["edges"] = {}
    for name, mode in (("drawn", 0), ("strong_clock", 0), ("twin", None), ("twin_ck_load", None)):
        try:
            out["edges"][name] = edges(by[name], mode, WORK / "edges" / name)
        except BenchError as exc:
            out["errors"].append(f"edges of {name}: {exc}")
    cell_rows = [r for r in rows.values() if r["point"].variant.cell == CELL and "ratio" in r
                 and r["point"].corner == "tt"]
    out["greatest"] = {}
    for mode in (0, 1):
        ratios = {r["point"].variant.name: r["ratio"] for r in cell_rows if r["point"].mode == mode}
        try:
            out["greatest"][mode] = greatest(ratios)
        except BenchError as exc:
            out["errors"].append(f"greatest gain, MC = {mode}: {exc}")
    return out


# report

CAUSES = {
    "output_only": "FF1 failing first: Q alone against Q and qb1",
    "feed_inverter": "FF1 sampling the loaded Q",
    "feed_q": "FF1 sampling the loaded Q (the change undone)",
    "gate_inverter": "the mode gate merged into FF2's stage 1 (its stack)",
    "strong_clock": "CK's edge at the cell (the clock load on the driver)",
    "output_wide": "the output inverter driving the next stage's CK",
    "twin_ck_load": f"the clock load, on {TWIN}: CK's edge",
    "twin_q_load": f"the clock load, on {TWIN}: Q driving a CK as heavy as {CELL}'s",
}


def _ghz(row) -> str:
    return f"{row['f'] / 1e9:.4f}" if "f" in row else "error"


def section_tail() -> str:
    """What a section's heading says of the cell: its width and FF1's input."""
    lef = ROOT / "cells" / CELL / f"{CELL}.lef"
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY", lef.read_text(), re.M) if lef.is_file() else None
    if not m:
        raise BenchError(f"cells/{CELL}/{CELL}.lef gives no SIZE")
    feed = "FF1 samples Q" if feeds_from_q(dict(drawn.DEVICES)) else f"FF1 samples its own inverter of qb2 ({FEED})"
    return f"{CELL} {float(m.group(1)):.2f} um wide, {feed}"


def _fig(o: dict, name: str, mode, corner_name: str = "tt") -> str:
    v = next((v for v in o["variants"] if v.name == name), None)
    row = o["rows"].get(Point(v, mode, corner_name).tag, {}) if v else {}
    return f"{row['f'] / 1e9:.2f} GHz" if "f" in row else "no figure"


def _edge(o: dict, name: str) -> str:
    e = o["edges"].get(name)
    return f"{e['rise'] * 1e12:.0f} ps" if e else "no figure"


def findings(o: dict) -> list:
    """The causes in words, each with its figures (tt unless named)."""
    feed = next(v.name for v in o["variants"] if v.name.startswith("feed_"))
    cin = o.get("cin", {})
    dc = (cin[CELL] - cin[TWIN]) * 1e15 if CELL in cin and TWIN in cin else float("nan")
    f = lambda name, mode, c="tt": _fig(o, name, mode, c)
    return [
        f"1. FF1 against Q. Judged on Q alone, f_max is {f('output_only', 0)} (MC = 0) and "
        f"{f('output_only', 1)} (MC = 1), against {f('drawn', 0)} and {f('drawn', 1)} with qb1 watched: "
        f"FF1 fails first in a mode where output_only gains.",
        f"2. FF1's input ({feed}: {next(v.what for v in o['variants'] if v.name == feed)}). "
        f"f_max is {f(feed, 0)} and {f(feed, 1)} "
        f"at tt, {f(feed, 0, 'ss')} and {f(feed, 1, 'ss')} at ss (MC = 0 and 1), against {f('drawn', 0)} and "
        f"{f('drawn', 1)} at tt, {f('drawn', 0, 'ss')} and {f('drawn', 1, 'ss')} at ss as drawn.",
        f"3. The mode gate merged into FF2's stage 1, with its stacks two high: FF2's stage 1 as a "
        f"plain inverter gives {f('gate_inverter', 0)} on Q alone with MC = 0, against {f('output_only', 0)}.",
        f"4. The clock load, on the driver: CK's input capacitance is {cin[CELL] * 1e15:.2f} fF against "
        f"{cin[TWIN] * 1e15:.2f} fF for {TWIN}, and CK rises at the cell in {_edge(o, 'drawn')} against "
        f"{_edge(o, 'twin')} (10 to 90%). A third driver inverter makes it {_edge(o, 'strong_clock')} and gives "
        f"{f('strong_clock', 0)} on Q alone with MC = 0, against {f('output_only', 0)}. On {TWIN}, "
        f"{dc:.2f} fF more on CK ({_edge(o, 'twin_ck_load')}) gives {f('twin_ck_load', None)} against "
        f"{f('twin', None)}." if CELL in cin and TWIN in cin else "4. The clock load: no C_in figure.",
        f"5. The clock load, on the stage before: in the bench Q drives a second instance's CK. "
        f"{dc:.2f} fF more on {TWIN}'s Q gives {f('twin_q_load', None)} against {f('twin', None)}, and the output "
        f"inverter at the template's width limits gives {f('output_wide', 0)} and {f('output_wide', 1)} "
        f"(MC = 0 and 1) against {f('drawn', 0)} and {f('drawn', 1)}.",
    ]


def section(o: dict, head: str, dirty: list, when: str, version: str, jobs: int) -> list:
    ps, ff = 1e12, 1e15
    L = [f"## Run on `{head}`: {section_tail()}", "",
         f"- Date: {when} UTC", *tree_lines(head, dirty),
         f"- Command: `python -m lark_prescaler.study.div23_limit --jobs {jobs}`; {version}, one thread a run",
         "- Run folders: `build/studies/div23_limit/` (not committed)", "",
         "CK's input capacitance (the bench's C_in run at tt) and CK's edges at the cell, 10 to 90%,",
         f"at {EDGE_F / 1e9:g} GHz, tt, median over the measured cycles:", "",
         "| case | C_in (fF) | CK rise (ps) | CK fall (ps) |", "|---|---|---|---|"]
    cin = o.get("cin", {})
    for name, cell in (("drawn", CELL), ("strong_clock", CELL), ("twin", TWIN), ("twin_ck_load", TWIN)):
        e = o["edges"].get(name)
        c = f"{cin[cell] * ff:.2f}" if name in ("drawn", "twin") and cell in cin else ""
        L.append(f"| {name} | {c} | {e['rise'] * ps:.1f} | {e['fall'] * ps:.1f} |" if e else
                 f"| {name} | {c} | error | error |")
    d, t = o["edges"].get("drawn"), o["edges"].get("twin_ck_load")
    if d and t:
        ok = edges_agree(t, d)
        if not ok:
            o["errors"].append(f"CK's edges of twin_ck_load are not within {EDGE_BAND:.0%} of drawn's")
        L += ["", f"Check: twin_ck_load's edges against drawn's, within {EDGE_BAND:.0%}: "
              f"{'agree' if ok else 'MISS'} (the edge follows the capacitance on CK, whichever cell carries it)."]
    else:
        L += ["", "Check: twin_ck_load's edges against drawn's: not run, an edge run failed."]
    L += ["", "Variants:", "", "| variant | what |", "|---|---|"]
    L += [f"| {v.name} | {v.what} |" for v in o["variants"]]
    L += ["", "f_max by the bench's probe and bracketed bisection (to 1%):", "",
          "| variant | cell | MC | corner | f_max (GHz) | against | ratio | verdict |",
          "|---|---|---|---|---|---|---|---|"]
    for row in o["rows"].values():
        p = row["point"]
        mc = "-" if p.mode is None else str(p.mode)
        r = f"{row['ratio']:.3f}" if "ratio" in row else ""
        L.append(f"| {p.variant.name} | {p.variant.cell} | {mc} | {p.corner} | {_ghz(row)} | "
                 f"{p.variant.base or ''} | {r} | {row.get('verdict', '')} |")
    L += ["", f"Verdict: gains or loses when the ratio leaves 1 by more than {GAIN_BAND:.0%}, else none.", "",
          "Causes at tt, by the ratio of the variant that removes or adds each:", "",
          "| cause | variant | MC = 0 | MC = 1 |", "|---|---|---|---|"]
    for v in o["variants"]:
        if v.name not in CAUSES:
            continue
        cells = []
        for mode in (0, 1) if v.cell == CELL else (None,):
            row = o["rows"].get(Point(v, mode, "tt").tag, {})
            cells.append(f"{row['ratio']:.3f} ({row['verdict']})" if "ratio" in row else "")
        if v.cell != CELL:
            cells.append("")
        L.append(f"| {CAUSES[v.name]} | {v.name} | {cells[0]} | {cells[1]} |")
    L += ["", "In words:", "", *findings(o)]
    g = o.get("greatest", {})
    L += ["", "Greatest ratio among the variants of the cell at tt: " +
          ", ".join(f"MC = {m}: {g[m]}" for m in sorted(g)) + "." if g else "Greatest ratio: not decided."]
    L += ["", "Errors:", "", *[f"- {e}" for e in o["errors"]]] if o["errors"] else ["", "Errors: none."]
    return L + [""]


INTRO = [
    f"# {CELL}: what limits f_max",
    "",
    "Written by `python -m lark_prescaler.study.div23_limit`. Each variant changes one thing",
    "in the extracted netlist (`build/extracted/CELL.spice`) or in the stimulus, and the divider",
    "bench's own probe finds its f_max: CK from an ideal source through two sg13g2_inv_2, Q",
    "loaded by a second instance of the same netlist plus 1 fF, 16 cycles of settling and 64",
    "measured, Q and every watched net dividing with full swing. Netlist edits keep every",
    "extracted capacitor; an added device has no drawn parasitics, and a net left with",
    f"capacitors only is held to VSS through {KEEP_OHM:g} ohm. Each drawn form of the cell (its",
    "width and FF1's input) keeps its own section, and a new run of the same form replaces it.",
    "",
]


def merge(old: str, new_section: list) -> str:
    """The report with `new_section` in place of the section of the same form of the cell,
    the other forms' sections kept."""
    tail = new_section[0].split(": ", 1)[1]
    kept, current = [], None
    for line in old.splitlines() if old else []:
        if line.startswith("## Run on "):
            current = None if line.endswith(": " + tail) else []
            if current is not None:
                kept.append(current)
        if current is not None:
            current.append(line)
    body = [l for sec in kept for l in sec]
    return "\n".join(INTRO + body + new_section).rstrip("\n") + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.study.div23_limit")
    ap.add_argument("--jobs", type=int, default=3, help="f_max searches at a time, one ngspice each (default: 3)")
    a = ap.parse_args(argv)
    try:
        head, dirty = tree_state(REPORT_REL)
        version = ngspice_version()
        o = study(a.jobs)
    except BenchError as exc:
        print(f"div23_limit: error: {exc}", file=sys.stderr)
        return 1
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    path = ROOT / REPORT_REL
    path.parent.mkdir(parents=True, exist_ok=True)
    old = path.read_text() if path.is_file() else ""
    path.write_text(merge(old, section(o, head, dirty, when, version, a.jobs)))
    for e in o["errors"]:
        print(f"div23_limit: error: {e}", file=sys.stderr)
    print(f"wrote {REPORT_REL}")
    return 1 if o["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
