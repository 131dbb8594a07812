"""Delay of lark_pgen's delay inverter against its channel length, at tt and ss.

The sweep of "Saving power and area with multi-bit pulsed latches", section
4.1, Table 4.1, repeated on the double-stacked delay inverter of lark_pgen
with sg13_lv devices.  Each point is a schematic-level deck written from the
cell's circuit and sizing file with only delay.l changed: the inverter drives
the cell's own NAND input, with no wiring parasitics.  The same bench also
runs at each length on the cell drawn in a copy of the tree, passed by
signoff's drc and lvs and extracted by `signoff extract`.  The falling edge of every point is compared with a hand estimate (the
design reference, section 9).

    python -m lark_prescaler.study.delay_vs_length

Writes reports/studies/delay_vs_length.md and delay_vs_length.svg; runs in
build/studies/delay_vs_length/.  Exits non-zero on any error or a hand
comparison outside its band.
"""
import copy
import datetime
import json
import math
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

from .. import cells
from ..benches.spice import (KIT, MOS_LIB, PASS, ROOT, BenchError, corner,
                             corner_header, extracted_netlist, instance, run,
                             schematic, wrapper_pins, shown)
from ..sizingfile import L_MIN, SizingError
from .min_pulse_width import ngspice_version, tree_lines, tree_state

CELL = "lark_pgen"
CORNERS = ("tt", "ss")
STEPS = 8                       # lengths k x L_MIN, k = 1 .. STEPS, up to 1.04 um
DELAY_DEVICES = ("MND", "MPD")  # name prefixes of the delay inverter's devices
MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BULK = {"n": "VSS", "p": "VDD"}

# CK: the pgen_pulse bench's 40 ps edges; the second edge of each sense is
# measured, so the first settles the stack's inner nodes.
RAMP_PS = 40.0
EDGES_NS = (0.5, 5.5, 10.5, 15.5)       # rise, fall, rise, fall (start of the ramp)
STOP_NS = 20.5
TSTEP_PS = 1.0                          # print step and maximum step
# CKD within this share of vdd of its rail before an edge: with 2.5 ns phases
# CKD started at 91% of vdd at 1.04 um and ss, and t_fall read 8% low.
SETTLED = 0.01
POINTS = 40_000                         # time points a run at most (20.5 ns at 1 ps: 20,500)

JOBS = 3                                # ngspice runs at once
FACTOR = 1.5                            # t_hand / t_sim within 1/FACTOR .. FACTOR: catches a factor of 2
AC_HZ = 1e8                             # small-signal C of CKD; the models are quasi-static
CAP_POINTS = 13                         # bias points of each swept voltage

# "Saving power and area with multi-bit pulsed latches", Table 4.1: a simple
# inverter in a 65 nm process, length (nm) and delay (ps).
THESIS = ((60, 7.705), (120, 17.56), (180, 26.99), (240, 36.65), (300, 47.04))
THESIS_PROCESS = "a 65 nm process"

RUNS = ROOT / "build" / "studies" / "delay_vs_length"
REPORT_REL = "reports/studies/delay_vs_length.md"
PLOT_REL = "reports/studies/delay_vs_length.svg"
NETLIST_REL = f"build/extracted/{CELL}.spice"
SIGNOFF_CONF = "signoff/lark.toml"
SIGNOFF_REPORT = "build/signoff/lark/report.json"
GATES = ("drc", "lvs")                  # signoff's checks that a drawn length must pass


# the swept circuit

def start(root=ROOT):
    """(cell module, checked sizing) of lark_pgen from its sizing file."""
    try:
        cell, sizing, _ = cells.load(CELL, root)
    except SizingError as exc:
        raise BenchError(str(exc)) from None
    return cell, sizing


def lengths(drawn: float, steps: int = STEPS) -> list:
    """k x L_MIN for k = 1 .. steps, and the drawn length, in um, rising."""
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 2:
        raise ValueError(f"step count {steps!r} is not a whole number of at least 2")
    out = {round(k * L_MIN, 3) for k in range(1, steps + 1)}
    out.add(round(float(drawn), 3))
    return sorted(out)


def swept(cell, sizing: dict, l: float) -> dict:
    """The cell's devices with the delay inverter's length set to l; every
    other device as the sizing file has it."""
    s = copy.deepcopy(sizing)
    s["delay"]["l"] = l
    try:
        cell.check_params(s)
    except (KeyError, TypeError, ValueError) as exc:
        raise BenchError(f"delay.l = {l!r} um: {exc}") from None
    base, dev = cell.circuit(sizing).devices, cell.circuit(s).devices
    if set(base) != set(dev):
        raise BenchError(f"delay.l = {l} um changes the device list of {CELL}")
    for name, d in dev.items():
        delay = name.startswith(DELAY_DEVICES)
        b = base[name]
        same = (d.kind, d.d, d.g, d.s, d.w) == (b.kind, b.d, b.g, b.s, b.w)
        if not same or (not delay and d.l != b.l) or (delay and abs(d.l - l) > 1e-9):
            raise BenchError(f"delay.l = {l} um changes {name} beyond its length")
    return dev


def subckt(cell, devices: dict) -> list:
    """The cell as an ngspice subcircuit of the kit's device subcircuits."""
    lines = [f".subckt {cell.NAME} {' '.join(cell.PORTS)}"]
    for name, d in devices.items():
        lines.append(f"X{name} {d.d} {d.g} {d.s} {BULK[d.kind]} {MODEL[d.kind]} "
                     f"w={d.w:.3f}u l={d.l:.3f}u ng=1 m=1")
    return lines + [f".ends {cell.NAME}"]


# the delay bench

def ck_source() -> str:
    pts = ["0 0"]
    for i, t0 in enumerate(EDGES_NS):
        a, b = ("0", "{vdd}") if i % 2 == 0 else ("{vdd}", "0")
        pts += [f"{t0 * 1000:.1f}p {a}", f"{t0 * 1000 + RAMP_PS:.1f}p {b}"]
    return f"VCK ck 0 PWL({' '.join(pts)})"


def bench_deck(title: str, header, body, pins) -> str:
    ns = lambda t: f"{t:g}n"
    nets = {"CK": "ck", "P": "p", "PN": "pn", "VDD": "vdd", "VSS": "0"}
    before = [EDGES_NS[2] - 0.01, EDGES_NS[3] - 0.01, STOP_NS - 0.01]
    return "\n".join([
        f"* {title}",
        *header,
        *body,
        "VDD vdd 0 {vdd}",
        ck_source(),
        instance("xdut", CELL, pins, nets),
        f".tran {TSTEP_PS:g}p {ns(STOP_NS)} 0 {TSTEP_PS:g}p",
        # CK rise -> CKD fall sets the pulse width; CK fall -> CKD rise re-arms the NAND.
        ".meas tran ck_rise WHEN v(ck)='vdd/2' RISE=2",
        ".meas tran ckd_fall WHEN v(xdut.ckd)='vdd/2' FALL=2",
        ".meas tran ck_fall WHEN v(ck)='vdd/2' FALL=2",
        ".meas tran ckd_rise WHEN v(xdut.ckd)='vdd/2' RISE=2",
        ".meas tran t_fall PARAM='ckd_fall - ck_rise'",
        ".meas tran t_rise PARAM='ckd_rise - ck_fall'",
        f".meas tran v_high_1 FIND v(xdut.ckd) AT={ns(before[0])}",
        f".meas tran v_low FIND v(xdut.ckd) AT={ns(before[1])}",
        f".meas tran v_high_2 FIND v(xdut.ckd) AT={ns(before[2])}",
        ".end"]) + "\n"


MEASURES = ("t_fall", "t_rise", "v_high_1", "v_low", "v_high_2")


def delays(values: dict, vdd: float) -> dict:
    """{'t_fall', 't_rise'} in seconds, once CKD sat at its rail before each
    measured edge and after the last; BenchError otherwise."""
    missing = [m for m in MEASURES if m not in values]
    if missing:
        raise BenchError(f"missing measure(s): {', '.join(missing)}")
    for m in MEASURES:
        v = values[m]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BenchError(f"measure {m} is not a finite number: {v!r}")
    for m in ("v_high_1", "v_high_2"):
        if values[m] < (1 - SETTLED) * vdd:
            raise BenchError(f"CKD at {values[m]:.4f} V before a rising CK ({m}), not within "
                             f"{SETTLED:.0%} of vdd: it did not settle in {EDGES_NS[1] - EDGES_NS[0]:g} ns")
    if values["v_low"] > SETTLED * vdd:
        raise BenchError(f"CKD at {values['v_low']:.4f} V before a falling CK, not within "
                         f"{SETTLED:.0%} of vdd of VSS: it did not settle in {EDGES_NS[1] - EDGES_NS[0]:g} ns")
    for m in ("t_fall", "t_rise"):
        if values[m] <= 0:
            raise BenchError(f"{m} = {values[m]:.4g} s is not positive")
    return {"t_fall": values["t_fall"], "t_rise": values["t_rise"]}


def point(header, body, pins, vdd: float, folder, title: str) -> dict:
    r = run(bench_deck(title, header, body, pins), folder, list(MEASURES), POINTS)
    if r.status != PASS:
        raise BenchError(f"run {shown(folder)}: {r.detail}")
    return delays(r.values, vdd)


def schematic_point(cell, sizing, l: float, c, folder) -> dict:
    body = subckt(cell, swept(cell, sizing, l))
    title = f"{CELL} delay inverter, delay.l = {l:.3f} um, corner {c.name}, schematic"
    return point(corner_header(c), body, cell.PORTS, c.vdd, folder, title)


def extracted_point(c, folder, netlist, cdl) -> dict:
    pins = wrapper_pins(netlist, cdl, CELL)
    title = f"{CELL} delay inverter, {shown(netlist)}, corner {c.name}, extracted"
    return point(corner_header(c), [f".include {netlist}"], pins, c.vdd, folder, title)


# a drawn and extracted copy at each length

def set_delay_l(text: str, l: float) -> str:
    """The sizing file's text with the [delay] table's l set to l."""
    m = re.search(r"^\[delay\][^\n]*\n(?:(?!\[)[^\n]*\n)*?(l\s*=\s*)([0-9.]+)", text, re.M)
    if not m:
        raise BenchError(f"the sizing file of {CELL} has no l line in its [delay] table")
    return text[:m.start(2)] + f"{l:.3f}" + text[m.end(2):]


def gate_problems(text: str) -> list:
    """What keeps lark_pgen's drc and lvs items in signoff's report.json from
    passing; an unreadable report or a missing section is a problem too."""
    try:
        checks = json.loads(text)["checks"]
    except (ValueError, KeyError, TypeError):
        return ["signoff's report.json is not readable or has no checks"]
    out = []
    for name in GATES:
        items = checks.get(name, {}).get("items") if isinstance(checks.get(name), dict) else None
        if not isinstance(items, list):
            out.append(f"signoff's report has no {name} check")
            continue
        own = [i for i in items if isinstance(i, dict)
               and str(i.get("name", "")).split("/")[0] == CELL]
        if not own:
            out.append(f"signoff's {name} check has no item for {CELL}")
        out += [f"{name} {i.get('name')}: {i.get('status')}: {i.get('text', '')}"
                for i in own if i.get("status") != "pass"]
    return out


def _sh(cmd, cwd) -> None:
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"`{' '.join(cmd)}` failed in {shown(cwd)}: {(r.stderr or r.stdout).strip()[-400:]}")


def drawn_copy(l: float, work) -> tuple:
    """(netlist, schematic) of lark_pgen drawn at delay.l = l in a copy of the
    tracked tree, once signoff's drc and lvs pass it and `signoff extract` ran."""
    if shutil.which("signoff") is None:
        raise BenchError("signoff is not on the PATH: the copies cannot be judged or extracted")
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True)
    if files.returncode != 0:
        raise BenchError(f"git ls-files failed: {files.stderr.strip()}")
    if work.exists():
        shutil.rmtree(work)
    for f in files.stdout.split():
        (work / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, work / f)
    # signoff's drc and lvs judge every cell of the configuration: the others as built.
    for name in cells.CELLS:
        if name != CELL:
            gds = ROOT / "build" / "gds" / f"{name}.gds"
            if not gds.is_file():
                raise BenchError(f"build/gds/{name}.gds is missing: run `make views`")
            (work / "build" / "gds").mkdir(parents=True, exist_ok=True)
            shutil.copy2(gds, work / "build" / "gds" / gds.name)
    sizing = work / "cells" / CELL / "sizing.toml"
    sizing.write_text(set_delay_l(sizing.read_text(), l))
    got = start(work)[1]
    if abs(got["delay"]["l"] - l) > 1e-9:
        raise BenchError(f"the copy's sizing file gives delay.l = {got['delay']['l']}, not {l}")
    _sh([sys.executable, "-m", "lark_prescaler.build", CELL], work)
    for ext in ("cdl", "lef", "v"):
        shutil.copy2(work / "build" / "views" / CELL / f"{CELL}.{ext}", work / "cells" / CELL / f"{CELL}.{ext}")
    subprocess.run(["signoff", "run", SIGNOFF_CONF, "--only", ",".join(GATES)], cwd=work,
                   capture_output=True, text=True)
    report = work / SIGNOFF_REPORT
    problems = gate_problems(report.read_text() if report.is_file() else "")
    if problems:
        raise BenchError(f"delay.l = {l:.3f} um: " + "; ".join(problems))
    _sh(["signoff", "extract", SIGNOFF_CONF, CELL], work)
    return extracted_netlist(CELL, work), schematic(CELL, work)


# checks on the figures (no ngspice)

def rises(ls, ts) -> list:
    """Where the delay does not rise with the length: one line a pair."""
    if ls is None or ts is None or len(ls) != len(ts) or len(ls) < 2:
        raise ValueError("lengths and delays must be two lists of the same length, two points at least")
    for x in (*ls, *ts):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
            raise ValueError(f"{x!r} is not a positive number")
    if any(b <= a for a, b in zip(ls, ls[1:])):
        raise ValueError(f"lengths do not rise: {list(ls)}")
    return [f"{t1 * 1e12:.2f} ps at {l1:.3f} um is not above {t0 * 1e12:.2f} ps at {l0:.3f} um"
            for l0, l1, t0, t1 in zip(ls, ls[1:], ts, ts[1:]) if t1 <= t0]


def normalised(pairs) -> list:
    """[(x / x0, y / y0)] over the first pair, for the trend beside the thesis."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no points")
    for x, y in pairs:
        for v in (x, y):
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                raise ValueError(f"{v!r} is not a positive number")
    x0, y0 = pairs[0]
    return [(x / x0, y / y0) for x, y in pairs]


def agreement(t_hand, t_sim, factor=FACTOR) -> tuple:
    """(t_hand / t_sim, within 1/factor .. factor)."""
    for what, v in (("t_hand", t_hand), ("t_sim", t_sim), ("factor", factor)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{what} is not a finite number: {v!r}")
    if factor <= 1:
        raise ValueError(f"factor {factor} is not above 1")
    if t_hand <= 0 or t_sim <= 0:
        raise ValueError(f"a delay is not positive: t_hand {t_hand} s, t_sim {t_sim} s")
    ratio = t_hand / t_sim
    return ratio, 1.0 / factor <= ratio <= factor


def charge(volts, farads) -> float:
    """Integral of C dV along the points, by trapezoids: the charge a node
    takes (or gives) as the swept voltage moves from the first point to the last."""
    if volts is None or farads is None or len(volts) != len(farads) or len(volts) < 2:
        raise ValueError("voltages and capacitances must be two lists of the same length, two points at least")
    for v in (*volts, *farads):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{v!r} is not a finite number")
    steps = [b - a for a, b in zip(volts, volts[1:])]
    if not (all(d > 0 for d in steps) or all(d < 0 for d in steps)):
        raise ValueError(f"voltages do not move one way: {list(volts)}")
    q = sum(abs(d) * 0.5 * (ca + cb) for d, ca, cb in zip(steps, farads, farads[1:]))
    if q <= 0:
        raise ValueError(f"the charge {q:.4g} C is not positive")
    return q


def discharge_time(q, i_on) -> float:
    """Q / I_on: the time the stack takes to remove charge Q at its saturation current."""
    for what, v in (("Q", q), ("I_on", i_on)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise ValueError(f"{what} is not a positive number: {v!r}")
    return q / i_on


# the hand estimate's runs

def probe_body(cell, devices) -> list:
    """The cell with CKD brought out as a port."""
    lines = subckt(cell, devices)
    lines[0] = f".subckt probe {' '.join(cell.PORTS)} CKD"
    lines[-1] = ".ends probe"
    return lines


def sweep(v0: float, v1: float, n: int = CAP_POINTS) -> list:
    if isinstance(n, bool) or not isinstance(n, int) or n < 2:
        raise ValueError(f"point count {n!r} is not a whole number of at least 2")
    return [v0 + (v1 - v0) * k / (n - 1) for k in range(n)]


def hand_decks(cell, sizing, l: float, c) -> tuple:
    """(DC deck, .ac deck) on the cell with CKD held by a source.

    DC: CK = vdd, i(VX) is the NMOS stack's current at V_CKD = vdd and vdd/2.
    .ac, two instances at each bias point k: xs holds CK at vdd and CKD at
    the k-th voltage from vdd down to vdd/2, with the small signal on CKD
    (C_CKD); xm holds CKD at vdd and CK at the k-th voltage from 0 to vdd,
    with the small signal on CK (C_M, the charge CK's edge couples into CKD).
    """
    body = probe_body(cell, swept(cell, sizing, l))
    pins = [*cell.PORTS, "CKD"]
    rails = {"P": "p", "PN": "pn", "VDD": "vdd", "VSS": "0"}
    title = f"* {CELL} delay inverter, delay.l = {l:.3f} um, corner {c.name}, CKD held"
    head = [*corner_header(c), *body, "VDD vdd 0 {vdd}"]
    dc = "\n".join([
        title + ": stack current, CK = vdd", *head,
        instance("xp", "probe", pins, dict(rails, CK="vdd", CKD="x")),
        "VX x 0 {vdd}",
        f".dc VX {c.vdd / 2:.6f} {c.vdd:.6f} {c.vdd / 20:.6f}",
        f".meas dc i_on find i(VX) at={c.vdd:.6f}",
        f".meas dc i_half find i(VX) at={c.vdd / 2:.6f}",
        ".end"]) + "\n"
    w = 2 * math.pi * AC_HZ
    lines = [
        title + ": capacitance of CKD and coupling from CK", *head,
        instance("xs", "probe", pins, dict(rails, P="ps", PN="pns", CK="vdd", CKD="xs")),
        "VXS xs 0 DC {vdd} AC 1",
        instance("xm", "probe", pins, dict(rails, P="pm", PN="pnm", CK="gm", CKD="xm")),
        "VGM gm 0 DC 0 AC 1",
        "VXM xm 0 DC {vdd} AC 0",
        ".control"]
    for k, (v, u) in enumerate(zip(sweep(c.vdd, c.vdd / 2), sweep(0.0, c.vdd))):
        # A capacitor to ground draws i = j w C out of VXS: C = -Im(i) / w.
        # Charge that CK pushes into CKD flows into VXM: C_M = +Im(i) / w.
        lines += [f"alter VXS dc = {v:.6f}", f"alter VGM dc = {u:.6f}",
                  f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"let c_{k} = -imag(i(vxs))/{w:.10e}",
                  f"let m_{k} = imag(i(vxm))/{w:.10e}",
                  f"print c_{k} m_{k}"]
    ac = "\n".join([*lines, ".endc", ".end"]) + "\n"
    return dc, ac


def hand(cell, sizing, l: float, c, folder) -> dict:
    """The hand estimate of t_fall at length l and corner c, with its parts."""
    dc, ac = hand_decks(cell, sizing, l, c)
    r = run(dc, folder / "dc", ["i_on", "i_half"], POINTS)
    if r.status != PASS:
        raise BenchError(f"run {shown(folder / 'dc')}: {r.detail}")
    # The stack draws current out of x, which ngspice counts negative in VX.
    i_on, i_half = -r.values["i_on"], -r.values["i_half"]
    names = [f"{x}_{k}" for k in range(CAP_POINTS) for x in "cm"]
    r = run(ac, folder / "ac", names, POINTS)
    if r.status != PASS:
        raise BenchError(f"run {shown(folder / 'ac')}: {r.detail}")
    volts, gate = sweep(c.vdd, c.vdd / 2), sweep(0.0, c.vdd)
    caps = [r.values[f"c_{k}"] for k in range(CAP_POINTS)]
    miller = [r.values[f"m_{k}"] for k in range(CAP_POINTS)]
    q_load, q_ck = charge(volts, caps), charge(gate, miller)
    return dict(l=l, c=c, i_on=i_on, i_half=i_half, volts=volts, caps=caps, gate=gate,
                miller=miller, q_load=q_load, q_ck=q_ck,
                t_load=discharge_time(q_load, i_on),
                t_hand=discharge_time(q_load + q_ck, i_on))


# the study

def measure(jobs: int = JOBS) -> dict:
    """Every run of the study; a run that fails leaves its reason, never a figure."""
    cell, sizing = start()
    drawn = sizing["delay"]["l"]
    ls = lengths(drawn)
    cs = {}
    for name in CORNERS:
        cs[name] = corner(name)
        corner_header(cs[name])
    if RUNS.exists():
        shutil.rmtree(RUNS)          # one folder a run: no run of an older study stays
    one_signoff = threading.Lock()

    def extracted(l):
        # signoff runs one copy at a time: its checks take their own threads.
        with one_signoff:
            netlist, cdl = drawn_copy(l, RUNS / "copies" / f"{l:.3f}")
        out = {}
        for name, c in cs.items():
            try:
                out[name] = extracted_point(c, RUNS / name / f"{l:.3f}_extracted", netlist, cdl)
            except BenchError as exc:
                out[name] = exc
        return out

    tasks = {}
    for l in ls:
        for name, c in cs.items():
            tasks[("sim", name, l)] = (schematic_point, (cell, sizing, l, c, RUNS / name / f"{l:.3f}"))
            tasks[("hand", name, l)] = (hand, (cell, sizing, l, c, RUNS / name / f"{l:.3f}_hand"))
    for l in ls:
        tasks[("copy", None, l)] = (extracted, (l,))

    def one(key):
        fn, args = tasks[key]
        try:
            return key, fn(*args), None
        except (BenchError, ValueError) as exc:
            return key, None, str(exc)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, tasks))
    figures, errors = {}, []
    for (kind, name, l), v, e in done:
        if e is not None:
            errors.append(f"{'extracted' if kind == 'copy' else kind}{f' {name}' if name else ''} {l:.3f} um: {e}")
        elif kind == "copy":
            for n, x in v.items():
                if isinstance(x, BenchError):
                    errors.append(f"extracted {n} {l:.3f} um: {x}")
                else:
                    figures[("extracted", n, l)] = x
        else:
            figures[(kind, name, l)] = v
    return dict(cell=cell, sizing=sizing, drawn=drawn, lengths=ls, corners=cs,
                figures=figures, errors=errors, **judge(ls, figures))


def judge(ls, figures) -> dict:
    """The checks on the figures: delay rises with L, hand within its band."""
    problems, ratios = [], {}
    for name in CORNERS:
        for kind, edge in ((k, e) for k in ("sim", "extracted") for e in ("t_fall", "t_rise")):
            got = [figures.get((kind, name, l)) for l in ls]
            if all(got):
                problems += [f"{name} {kind} {edge}: {p}" for p in rises(ls, [g[edge] for g in got])]
        for l in ls:
            sim, h = figures.get(("sim", name, l)), figures.get(("hand", name, l))
            if sim and h:
                ratio, ok = agreement(h["t_hand"], sim["t_fall"])
                ratios[(name, l)] = ratio
                if not ok:
                    problems.append(f"{name} {l:.3f} um: t_hand / t_fall = {ratio:.3f}, "
                                    f"outside {1 / FACTOR:.3f} .. {FACTOR:g}")
    return dict(problems=problems, ratios=ratios)


# report and plot

def _ps(fig, key, edge) -> str:
    v = fig.get(key)
    return f"{v[edge] * 1e12:.1f}" if v else "error"


def t_p(v) -> float:
    """The inverter's delay, the mean of its two edges."""
    return 0.5 * (v["t_fall"] + v["t_rise"])


def thesis_rows(m) -> list:
    """(k, thesis nm, thesis ps, thesis ratio, our um, {corner: (t_p, ratio)})."""
    ours = {}
    for name in CORNERS:
        pts = [(l, m["figures"].get(("sim", name, l))) for l in m["lengths"]]
        pts = [(l, t_p(v)) for l, v in pts if v and round(l / L_MIN, 6).is_integer()]
        if pts and pts[0][0] == L_MIN:
            ours[name] = {l: (t, r) for (l, t), (_, r) in zip(pts, normalised(pts))}
    rows = []
    for (nm, ps), (_, ratio) in zip(THESIS, normalised(THESIS)):
        k = round(nm / THESIS[0][0])
        l = round(k * L_MIN, 3)
        rows.append((k, nm, ps, ratio, l, {n: ours.get(n, {}).get(l) for n in CORNERS}))
    return rows


def plot(m, path) -> None:
    import matplotlib
    matplotlib.use("svg")
    from matplotlib import pyplot as plt
    matplotlib.rcParams.update({"svg.hashsalt": "delay_vs_length", "svg.fonttype": "none",
                                "font.size": 8})
    fig, (a, b) = plt.subplots(1, 2, figsize=(7.0, 2.8))
    style = {"tt": "tab:blue", "ss": "tab:red"}
    for name in CORNERS:
        for edge, dash in (("t_fall", "-"), ("t_rise", "--")):
            pts = [(l, m["figures"][("sim", name, l)][edge]) for l in m["lengths"]
                   if ("sim", name, l) in m["figures"]]
            a.plot([l for l, _ in pts], [t * 1e12 for _, t in pts], dash, marker="o", ms=3,
                   color=style[name], label=f"{name}, {edge}")
            pts = [(l, m["figures"][("extracted", name, l)][edge]) for l in m["lengths"]
                   if ("extracted", name, l) in m["figures"]]
            a.plot([l for l, _ in pts], [t * 1e12 for _, t in pts], "x", ms=4, color=style[name])
    a.axvline(m["drawn"], color="grey", lw=0.6)
    a.set_xlabel("delay.l (um)")
    a.set_ylabel("delay (ps)")
    a.set_title("lark_pgen delay inverter (x: extracted)")
    a.legend(frameon=False, loc="upper left")
    rows = thesis_rows(m)
    b.plot([r[0] for r in rows], [r[3] for r in rows], "k-", marker="s", ms=3,
           label="thesis, inverter, 65 nm")
    for name in CORNERS:
        pts = [(r[0], r[5][name][1]) for r in rows if r[5][name]]
        b.plot([k for k, _ in pts], [v for _, v in pts], "-", marker="o", ms=3, color=style[name],
               label=f"lark_pgen, {name}, t_p")
    b.set_xlabel("L / L_min")
    b.set_ylabel("delay / delay at L_min")
    b.set_title("trend beside the thesis, Table 4.1")
    b.legend(frameon=False, loc="upper left")
    fig.tight_layout()
    fig.savefig(path, format="svg", metadata={
        "Date": None, "Creator": None, "Title": "lark_pgen: delay against channel length",
        "Description": "Written by python -m lark_prescaler.study.delay_vs_length"})
    plt.close(fig)


def report(m, head, dirty, when, version) -> str:
    f, cs, ls, drawn = m["figures"], m["corners"], m["lengths"], m["drawn"]
    w = m["sizing"]["w"]
    ok = not m["errors"] and not m["problems"]
    L = [
        "# lark_pgen: delay of the delay inverter against its channel length",
        "",
        "Written by `python -m lark_prescaler.study.delay_vs_length`. The sweep of",
        '"Saving power and area with multi-bit pulsed latches", section 4.1, Table 4.1,',
        "repeated on lark_pgen's double-stacked delay inverter with sg13_lv devices.",
        "The sweep is schematic-level, with no wiring parasitics. Beside each point, the same",
        "bench runs on the cell drawn at that length and extracted.",
        "",
        "## 1. What was run",
        "",
        f"1. Circuit: lark_pgen from its circuit and `cells/{CELL}/sizing.toml`, written as an",
        "   ngspice subcircuit of the kit's sg13_lv_nmos and sg13_lv_pmos, with only the delay",
        f"   inverter's length delay.l changed (drawn: {drawn:.2f} um, depth {m['sizing']['delay']['depth']}).",
        f"   Its stack devices are {w['MND']:.2f} um (NMOS) and {w['MPD']:.2f} um (PMOS) wide. Its load is",
        f"   the NAND input it drives in the cell, MNB ({w['MNB']:.2f} um) and MPB ({w['MPB']:.2f} um) at",
        f"   l = {m['sizing']['l']:.2f} um; P and PN are unloaded. No wiring parasitics: junction areas",
        "   are the model's own from the widths.",
        f"2. Lengths: k x {L_MIN:g} um for k = 1 to {STEPS}, and the drawn length.",
        f"3. Models: `$PDK_ROOT/{KIT}/{MOS_LIB}`; corners from `signoff/lark.limits.toml`:",
        "",
        "   | corner | model section | vdd (V) | temp (C) |",
        "   |---|---|---|---|",
        *[f"   | {c.name} | mos_{c.process} | {c.vdd:.2f} | {c.temp:g} |" for c in cs.values()],
        "",
        f"4. Stimulus: CK from an ideal PWL source with {RAMP_PS:g} ps linear edges (0 to 100%), the",
        f"   pgen_pulse bench's, rising at {EDGES_NS[0]:g} and {EDGES_NS[2]:g} ns and falling at {EDGES_NS[1]:g} and",
        f"   {EDGES_NS[3]:g} ns. The second edge of each sense is measured, so the first settles the",
        "   stack's inner nodes.",
        "5. Figures: t_fall from CK rising to CKD falling, which ends the pulse, and t_rise from CK",
        "   falling to CKD rising, both at vdd/2. A run whose CKD is not within",
        f"   {SETTLED:.0%} of vdd of its rail just before each measured edge and at the end is an error.",
        "   The delay depends on where CKD starts: with 2.5 ns phases (the study on the tree of",
        "   eed3026), CKD started at 91% of vdd at 1.04 um and ss, and t_fall read 517.7 ps.",
        "6. Extracted: at each length the generator draws lark_pgen in a copy of the tracked",
        f"   tree with only delay.l changed in its sizing file. `signoff run {SIGNOFF_CONF} --only",
        f"   {','.join(GATES)}` must pass every lark_pgen item of the copy, the other cells as built.",
        f"   `signoff extract` then writes its netlist, and the same bench runs on it. The drawn",
        f"   length's copy is the cell of `{NETLIST_REL}`.",
        f"7. Simulator: {version}, `.tran {TSTEP_PS:g}p {STOP_NS:g}n 0 {TSTEP_PS:g}p`, one thread, one run folder a run.",
        "",
        "## 2. Figures",
        "",
        "| delay.l (um) | " + " | ".join(f"{n} {e} (ps) | {n} {e}, extracted (ps)" for n in CORNERS
                                        for e in ("t_fall", "t_rise")) + " |",
        "|---" * 9 + "|",
    ]
    for l in ls:
        label = f"{l:.3f}" + (" (drawn)" if abs(l - drawn) < 1e-9 else "")
        L.append(f"| {label} | " + " | ".join(f"{_ps(f, ('sim', n, l), e)} | {_ps(f, ('extracted', n, l), e)}"
                                             for n in CORNERS for e in ("t_fall", "t_rise")) + " |")
    falls = [p for p in m["problems"] if "is not above" in p]
    L += ["", "Check, each delay rising with the length at each corner: "
          + ("failed, see section 4." if falls else "passed."), "",
          "![delay against length](delay_vs_length.svg)", "",
          "## 3. Beside the thesis",
          "",
          f"The thesis sweeps a simple inverter of two transistors in {THESIS_PROCESS}",
          "from 60 to 300 nm. Its Table 4.1 gives a few values from the graph of its",
          "Figure 4.7, and it names neither the edge, the load nor the input's edge. Here",
          "the delay inverter is double-stacked, so the comparison is of the trend: each",
          f"delay over the delay at the least length, {THESIS[0][0]} nm there and {L_MIN:g} um here.",
          "",
          "| L / L_min | thesis L (nm) | thesis delay (ps) | thesis ratio | delay.l (um) | "
          "tt t_p (ps) | tt ratio | ss t_p (ps) | ss ratio |",
          "|---|---|---|---|---|---|---|---|---|"]
    for k, nm, ps, ratio, l, ours in thesis_rows(m):
        cells = []
        for n in CORNERS:
            cells += [f"{ours[n][0] * 1e12:.1f}", f"{ours[n][1]:.2f}"] if ours[n] else ["error", "error"]
        L.append(f"| {k} | {nm} | {ps:g} | {ratio:.2f} | {l:.2f} | {' | '.join(cells)} |")
    rows = thesis_rows(m)
    last = rows[-1]
    if all(last[5].values()):
        L += ["", "t_p = (t_fall + t_rise) / 2. From L_min to "
              f"{last[0]} L_min the delay rises "
              + " and ".join(f"{last[5][n][1]:.2f} x at {n}" for n in CORNERS)
              + f",", f"the thesis's {last[3]:.2f} x."]
    else:
        L += ["", "t_p = (t_fall + t_rise) / 2."]
    L += ["",
          "## 4. Hand estimate",
          "",
          "t_hand = (Q_load + Q_CK) / I_on, the time the NMOS stack takes to pull CKD from vdd to",
          "vdd/2 at its saturation current, for t_fall. Each part comes from runs on the same",
          "schematic with CKD held by a source:",
          "",
          "- I_on: DC, CK = vdd, the stack's current at V_CKD = vdd.",
          f"- Q_load: the integral of C_CKD dV from vdd down to vdd/2, C_CKD from .ac at {AC_HZ / 1e6:g} MHz",
          f"  at {CAP_POINTS} bias points (CK = vdd), by trapezoids. This is C_load V / 2.",
          "- Q_CK: the charge CK's rising edge couples into CKD through the delay devices' gates",
          "  and the NAND, the integral of C_M dV_CK from 0 to vdd with CKD at vdd, C_M from the",
          f"  same .ac at {CAP_POINTS} bias points of CK.",
          "",
          f"Band: 1/{FACTOR:g} <= t_hand / t_fall <= {FACTOR:g}, which a factor of 2 either way leaves. It is",
          "asked of every length at both corners.",
          "",
          "| corner | delay.l (um) | I_on (uA) | Q_load (fC) | Q_CK (fC) | t_hand (ps) | t_fall (ps) | t_hand / t_fall |",
          "|---|---|---|---|---|---|---|---|"]
    for n in CORNERS:
        for l in ls:
            h, sim = f.get(("hand", n, l)), f.get(("sim", n, l))
            if not h:
                L.append(f"| {n} | {l:.3f} | error | error | error | error | {_ps(f, ('sim', n, l), 't_fall')} | error |")
                continue
            r = m["ratios"].get((n, l))
            L.append(f"| {n} | {l:.3f} | {h['i_on'] * 1e6:.2f} | {h['q_load'] * 1e15:.3f} | "
                     f"{h['q_ck'] * 1e15:.3f} | {h['t_hand'] * 1e12:.1f} | "
                     f"{_ps(f, ('sim', n, l), 't_fall')} | {f'{r:.3f}' if r is not None else 'error'} |")
    d = f.get(("hand", "tt", drawn))
    sim = f.get(("sim", "tt", drawn))
    if d and sim:
        L += ["",
              f"At the drawn length and tt, Q_load alone, C_load V / (2 I_on) with C_load = Q_load /",
              f"(vdd / 2) = {d['q_load'] / (d['c'].vdd / 2) * 1e15:.3f} fF, gives {d['t_load'] * 1e12:.1f} ps, "
              f"{d['t_load'] / sim['t_fall']:.3f} of t_fall. The coupled charge Q_CK grows",
              "with the gate area of the delay devices, so without it the estimate falls further",
              "behind as L grows. I_on at V_CKD = vdd/2 is "
              f"{d['i_half'] * 1e6:.2f} uA, {d['i_half'] / d['i_on']:.0%} of I_on.",
              "",
              "C_CKD and C_M at the drawn length, tt:",
              "",
              "| V_CKD (V) | C_CKD (fF) | V_CK (V) | C_M (fF) |",
              "|---|---|---|---|",
              *[f"| {v:.3f} | {c * 1e15:.3f} | {u:.3f} | {mm * 1e15:.3f} |"
                for v, c, u, mm in zip(d["volts"], d["caps"], d["gate"], d["miller"])],
              "",
              "The NAND's trip point shows as one point in each column (C_CKD near vdd/2, C_M",
              "near CK = vdd/2), where PN swings and couples back through MNB and MPB. The",
              "trapezoids weigh it by one step."]
    L += [""]
    if m["errors"] or m["problems"]:
        L += ["Errors and failed checks (no figure is given where one stands):", ""]
        L += [f"- {e}" for e in (*m["errors"], *m["problems"])]
        L += [""]
    L += [f"Verdict: {'PASS: every run gave a figure, each delay rises with the length and every hand estimate is within its band' if ok else 'FAIL'}.",
          "",
          "Not run: the hand estimate on the extracted netlists, the window corners, mismatch",
          f"samples, and stack depths other than the drawn {m['sizing']['delay']['depth']}.",
          "",
          "## 5. The run",
          "",
          f"- Command: `python -m lark_prescaler.study.delay_vs_length` (`make studies`)",
          f"- Date: {when} UTC",
          *tree_lines(head, dirty),
          f"- Run folders: `{shown(RUNS)}/<corner>/<delay.l>/`, `<delay.l>_hand/dc`, `ac`,",
          "  `<delay.l>_extracted/`, and the drawn copies in `copies/<delay.l>/` (not committed).",
          f"- Plot: `{PLOT_REL}`, written by the same run with matplotlib.",
          ""]
    return "\n".join(L)


def main() -> int:
    try:
        head, dirty = tree_state(REPORT_REL)
        version = ngspice_version()
        m = measure()
    except (BenchError, ValueError) as exc:
        print(f"delay_vs_length: error: {exc}", file=sys.stderr)
        return 1
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    (ROOT / REPORT_REL).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / REPORT_REL).write_text(report(m, head, dirty, when, version))
    plot(m, ROOT / PLOT_REL)
    for e in (*m["errors"], *m["problems"]):
        print(f"delay_vs_length: {e}", file=sys.stderr)
    print(f"wrote {REPORT_REL} and {PLOT_REL}")
    return 0 if not m["errors"] and not m["problems"] else 1


if __name__ == "__main__":
    sys.exit(main())
