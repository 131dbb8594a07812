"""Second method for lark_ppcla's decay time without feedback: a hand calculation.

Run as `python -m lark_prescaler.study.retention_decay_check`, after
`python -m lark_prescaler.study.retention_decay`: it uses that study's fault
copy (its extracted lark_ppcla) and its transient's tb_flip.  Three small
ngspice runs at ss on the copy's netlist, s and qy brought out as ports:

1. trip: DC sweep of s; V_trip is where qy crosses vdd/2.
2. leak: the same sweep with D = vdd, P = 0, PN = vdd (stored 0, input gate
   off); I(V), the current into s, read at N_STEPS + 1 voltages from 0 to V_trip.
3. cap: .ac at s = 0 on the devices alone (the wiring capacitors dropped), and
   on the whole netlist as a cross-check of the wiring sum.

t_hand = integral from 0 to V_trip of C_s dV / I(V) (trapezoids), with C_s the
Cw lines on s plus the devices' part.  t_hand / t_sim must lie within
1 / FACTOR .. FACTOR.  Writes reports/studies/retention_decay_check.md; runs in
build/studies/retention_decay/check/<run>/.  Exits non-zero on a failed
comparison or any error.
"""
import datetime
import math
import re
import shutil
import sys
from pathlib import Path

from ..benches.spice import (KIT, MOS_LIB, PASS, BenchError, _lines, corner,
                             corner_header, instance, parse_output, read_subckt, run, shown)
from .min_pulse_width import ngspice_version, tree_state
from .retention_decay import CELL, CORNER, D_TURNS_NS, WORK

ROOT = Path(__file__).resolve().parents[2]
COPY = WORK / "copy"
NETLIST = COPY / "build" / "extracted" / f"{CELL}.spice"
STUDY_LOG = WORK / "run" / "ngspice.out"
STUDY_DECK = WORK / "run" / "deck.cir"
RUNS = WORK / "check"
REPORT_REL = "reports/studies/retention_decay_check.md"
STUDY_CMD = "python -m lark_prescaler.study.retention_decay"
STUDY_TITLE = "lark_ppcla: decay of the storage node without feedback"

FACTOR = 1.5          # agreement asked: catches a factor of 2 either way
N_STEPS = 10          # trapezoids from 0 to V_trip
SWEEP_V = 0.001       # DC sweep step of s; leak points are interpolated on it
AC_HZ = 1e6           # well above the leak's conductance / C_s, far below any device pole
CAP_TOL = 0.01        # wiring sum + devices must match the whole netlist's .ac
STORAGE, FORWARD = "s", "qy"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# arithmetic (no ngspice)

def _finite(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"{what} is not a finite number: {x!r}")
    return float(x)


def spice_number(tok: str) -> float:
    """A SPICE value: a float, optionally with one scale letter (f p n u m)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", tok.strip(), re.I)
    if not m:
        raise ValueError(f"not a SPICE value: {tok!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2).lower(), 1.0)


def wire_caps(lines, net: str) -> list:
    """(name, other net, farad) of every capacitor line on `net`; none is an error."""
    out = []
    for line in lines:
        toks = line.split()
        if not toks or toks[0][0].lower() != "c":
            continue
        if len(toks) != 4:
            raise ValueError(f"capacitor line is not name, two nodes and a value: {line!r}")
        a, b = toks[1], toks[2]
        # SPICE node names are case-blind.
        if net.lower() not in (a.lower(), b.lower()):
            continue
        if a.lower() == b.lower():
            raise ValueError(f"capacitor with both ends on {net}: {line!r}")
        farad = spice_number(toks[3])
        if farad < 0:
            raise ValueError(f"negative capacitor: {line!r}")
        out.append((toks[0], b if a.lower() == net.lower() else a, farad))
    if not out:
        raise ValueError(f"no wiring capacitor on net {net}: not an extracted netlist with parasitics")
    return out


def voltage_grid(v_trip, n: int = N_STEPS) -> list:
    v_trip = _finite(v_trip, "V_trip")
    if v_trip <= 0:
        raise ValueError(f"V_trip {v_trip} V is not positive")
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError(f"step count {n!r} is not a positive integer")
    return [v_trip * k / n for k in range(n + 1)]


def decay_time(volts, amps, c_s) -> float:
    """Integral of c_s dV / I(V) over the grid, by trapezoids (seconds).

    Every current must be positive: a node that does not charge towards the
    trip point never flips, and that is an error, not a long time.
    """
    c_s = _finite(c_s, "C_s")
    if c_s <= 0:
        raise ValueError(f"C_s {c_s} F is not positive")
    if volts is None or amps is None or len(volts) != len(amps) or len(volts) < 2:
        raise ValueError("voltages and currents must be two lists of the same length, two points at least")
    v = [_finite(x, "voltage") for x in volts]
    i = [_finite(x, "current") for x in amps]
    if any(b <= a for a, b in zip(v, v[1:])):
        raise ValueError(f"voltages do not rise: {v}")
    bad = [(a, b) for a, b in zip(v, i) if b <= 0]
    if bad:
        raise ValueError(f"current into the node is not positive at {bad[0][0]:.4g} V "
                         f"({bad[0][1]:.4g} A): the node does not decay towards the trip point")
    return sum((v1 - v0) * 0.5 * (c_s / i0 + c_s / i1)
               for v0, v1, i0, i1 in zip(v, v[1:], i, i[1:]))


def agreement(t_hand, t_sim, factor=FACTOR) -> tuple:
    """(t_hand / t_sim, within 1/factor .. factor)."""
    t_hand, t_sim = _finite(t_hand, "t_hand"), _finite(t_sim, "t_sim")
    factor = _finite(factor, "factor")
    if factor <= 1:
        raise ValueError(f"factor {factor} is not above 1")
    if t_hand <= 0 or t_sim <= 0:
        raise ValueError(f"a decay time is not positive: t_hand {t_hand} s, t_sim {t_sim} s")
    ratio = t_hand / t_sim
    return ratio, 1.0 / factor <= ratio <= factor


def cap_matches(parts, whole, tol=CAP_TOL) -> tuple:
    """(relative difference, within tol): wiring sum + devices against the whole netlist."""
    parts, whole, tol = _finite(parts, "C_s from its parts"), _finite(whole, "C_s of the whole netlist"), _finite(tol, "tolerance")
    if parts <= 0 or whole <= 0:
        raise ValueError(f"a capacitance is not positive: parts {parts} F, whole {whole} F")
    diff = abs(parts - whole) / whole
    return diff, diff <= tol


def read_t_sim(log_text: str) -> float:
    """The study's stored-0 decay (s): tb_flip less the time D turns."""
    if not isinstance(log_text, str) or not log_text.strip():
        raise ValueError("the study's ngspice output is empty")
    r = parse_output(log_text, 0, ["tb_flip"])
    if r.status != PASS:
        raise ValueError(f"the study's ngspice output: {r.detail}")
    t = r.values["tb_flip"] - D_TURNS_NS * 1e-9
    if t <= 0:
        raise ValueError(f"tb_flip {r.values['tb_flip']} s is not after D turns at {D_TURNS_NS} ns")
    return t


# decks on the fault copy's netlist

def study_ran() -> None:
    if not COPY.is_dir() or not NETLIST.is_file() or not STUDY_LOG.is_file():
        raise BenchError(f"the study's fault copy or run is missing ({shown(NETLIST)}, {shown(STUDY_LOG)}): "
                         f"run the study first: {STUDY_CMD}")


def copy_netlist(netlist=None):
    """Pins and logical body lines of the copy's lark_ppcla (the study's, by
    default); BenchError if unusable."""
    if netlist is None:
        study_ran()
    netlist = Path(netlist or NETLIST)
    sub = read_subckt(netlist, CELL)
    for net in (STORAGE, FORWARD):
        if net in sub.pins or net not in sub.nets:
            raise BenchError(f"{shown(netlist)}: {net} is not an internal net of {CELL}")
    lines = _lines(netlist.read_text())
    start = next(i for i, l in enumerate(lines)
                 if l.split()[0].lower() == ".subckt" and l.split()[1].lower() == CELL.lower())
    end = next(i for i in range(start + 1, len(lines)) if lines[i].split()[0].lower() == ".ends")
    body = lines[start + 1:end]
    for line in body:
        toks = [t for t in line.split() if "=" not in t]
        kind = toks[0][0].lower()
        # Only devices and capacitors: a resistor would split s, and the Cw sum would miss part of it.
        if (kind == "x" and toks[-1] in DEVICES) or kind == "c":
            continue
        raise BenchError(f"{shown(netlist)}: line {line!r} is neither an {' or '.join(DEVICES)} "
                         "nor a wiring capacitor: the hand calculation knows no other element")
    if not any(l.split()[0][0].lower() == "x" for l in body):
        raise BenchError(f"{shown(netlist)}: {CELL} has no devices")
    return sub.pins, body


def probe_subckt(name: str, pins, body, devices_only: bool) -> list:
    """The cell with s and qy as ports; devices_only drops the capacitors."""
    keep = [l for l in body if not (devices_only and l.split()[0][0].lower() == "c")]
    return [f".subckt {name} {' '.join(pins)} {STORAGE} {FORWARD}", *keep, f".ends {name}"]


def _bias(pins, tag: str = "") -> dict:
    # Stored-0 hold with D turned against it: input gate off (P = 0, PN = vdd).
    # s, qy and Q get the instance's tag, so two instances share only sources.
    nets = {"D": "d", "P": "0", "PN": "pn", "Q": f"q{tag}", "VDD": "vdd", "VSS": "0"}
    if set(nets) != set(pins):
        raise BenchError(f"{CELL} has pins {' '.join(pins)}, not {' '.join(nets)}")
    return dict(nets, **{STORAGE: f"s{tag}", FORWARD: f"qy{tag}"})


def _head(title: str, c) -> list:
    return [f"* {CELL} without feedback (fault copy): {title}, corner {c.name}",
            *corner_header(c),
            "VDD vdd 0 {vdd}", "VD d 0 {vdd}", "VPN pn 0 {vdd}"]


def trip_deck(c, pins, body) -> str:
    p = [*pins, STORAGE, FORWARD]
    return "\n".join([
        *_head("forward inverter threshold", c),
        *probe_subckt("probe", pins, body, False),
        "VS s 0 0",
        instance("xp", "probe", p, _bias(pins)),
        f".dc VS 0 {c.vdd:g} {SWEEP_V:g}",
        ".meas dc v_trip when v(qy)='vdd/2' fall=1",
        ".end"]) + "\n"


def leak_deck(c, pins, body, grid) -> str:
    p = [*pins, STORAGE, FORWARD]
    return "\n".join([
        *_head("current into s, s held", c),
        *probe_subckt("probe", pins, body, False),
        # i(VS) > 0: current flows from the cell into s (and on into VS).
        "VS s 0 0",
        instance("xp", "probe", p, _bias(pins)),
        f".dc VS 0 {c.vdd:g} {SWEEP_V:g}",
        *[f".meas dc i_{k:02d} find i(VS) at={v:.6e}" for k, v in enumerate(grid)],
        ".end"]) + "\n"


def cap_deck(c, pins, body) -> str:
    p = [*pins, STORAGE, FORWARD]
    w = 2 * math.pi * AC_HZ
    return "\n".join([
        *_head("capacitance of s at s = 0", c),
        *probe_subckt("whole", pins, body, False),
        *probe_subckt("devs", pins, body, True),
        "VSW sw 0 DC 0 AC 1",
        "VSD sd 0 DC 0 AC 1",
        instance("xw", "whole", p, _bias(pins, "w")),
        instance("xd", "devs", p, _bias(pins, "d")),
        ".control",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        # A capacitor draws i = j w C out of the source: C = -Im(i) / w.
        f"let c_whole = -imag(i(vsw))/{w:.10e}",
        f"let c_dev = -imag(i(vsd))/{w:.10e}",
        "print c_whole c_dev",
        ".endc",
        ".end"]) + "\n"


def _run(folder: Path, text: str, measures) -> dict:
    r = run(text, folder, measures)
    if r.status != PASS:
        raise BenchError(f"run {shown(folder)}: {r.detail}")
    return r.values


def study_matches(header) -> None:
    """The study's transient ran at this corner on this netlist."""
    if not STUDY_DECK.is_file():
        raise BenchError(f"{shown(STUDY_DECK)} is missing: run the study first: {STUDY_CMD}")
    lines = {l.strip() for l in STUDY_DECK.read_text().splitlines()}
    want = [*header, f".include {NETLIST}"]
    missing = [l for l in want if l not in lines]
    if missing:
        raise BenchError(f"the study's run was not made at {CORNER} on the fault copy's netlist "
                         f"(no line {missing[0]!r}): run the study again: {STUDY_CMD}")


def hand(netlist, runs: Path) -> dict:
    """The hand figure t_hand and its parts, from three runs on `netlist` in `runs`."""
    pins, body = copy_netlist(netlist)
    c = corner(CORNER)
    caps = wire_caps(body, STORAGE)      # ValueError on a garbled line: main fails
    if runs.exists():
        shutil.rmtree(runs)            # one folder a run: no run of an older check stays
    v_trip = _run(runs / "trip", trip_deck(c, pins, body), ["v_trip"])["v_trip"]
    grid = voltage_grid(v_trip)
    leak = _run(runs / "leak", leak_deck(c, pins, body, grid), [f"i_{k:02d}" for k in range(len(grid))])
    amps = [leak[f"i_{k:02d}"] for k in range(len(grid))]
    cap = _run(runs / "cap", cap_deck(c, pins, body), ["c_whole", "c_dev"])
    c_w = sum(f for _, _, f in caps)
    c_s = c_w + cap["c_dev"]
    diff, cap_ok = cap_matches(c_s, cap["c_whole"])
    return dict(c=c, caps=caps, c_w=c_w, c_dev=cap["c_dev"], c_whole=cap["c_whole"], c_s=c_s,
                diff=diff, cap_ok=cap_ok, v_trip=v_trip, grid=grid, amps=amps,
                t_hand=decay_time(grid, amps, c_s))


def measure() -> dict:
    copy_netlist()
    study_matches(corner_header(corner(CORNER)))
    t_sim = read_t_sim(STUDY_LOG.read_text())
    m = hand(NETLIST, RUNS)
    ratio, ratio_ok = agreement(m["t_hand"], t_sim)
    return dict(m, t_sim=t_sim, ratio=ratio, ratio_ok=ratio_ok, ok=ratio_ok and m["cap_ok"])


def report(m, head, dirty, when, version) -> str:
    c = m["c"]
    fF, pA, us = 1e15, 1e12, 1e6
    faults = [f"t_hand / t_sim outside 1/{FACTOR:g} .. {FACTOR:g}"] if not m["ratio_ok"] else []
    if not m["cap_ok"]:
        faults.append(f"C_s from its parts differs from the whole netlist by more than {CAP_TOL:.0%}")
    verdict = "FAIL: " + "; ".join(faults) if faults else f"PASS: within 1/{FACTOR:g} .. {FACTOR:g}"
    L = [
        "# lark_ppcla: decay without feedback, second method",
        "",
        "Written by `python -m lark_prescaler.study.retention_decay_check`. A hand",
        "calculation of the stored-0 decay time of lark_ppcla without its feedback pass",
        f'gate, compared with the transient of "{STUDY_TITLE}", section 2.',
        "",
        "## 1. What was run",
        "",
        f"1. Netlist: the study's fault copy, `{shown(NETLIST)}`, with s and qy",
        "   brought out as ports. Bias of the stored-0 hold: D = vdd, P = 0, PN = vdd",
        "   (input gate off), Q and fb free.",
        f"2. Corner {c.name}: mos_{c.process} of `$PDK_ROOT/{KIT}/{MOS_LIB}`, {c.vdd:.2f} V, {c.temp:g} C.",
        f"3. Run trip: DC sweep of s, 0 to {c.vdd:g} V in {SWEEP_V * 1000:g} mV steps; V_trip where qy",
        "   crosses vdd/2.",
        f"4. Run leak: the same sweep; I(V), the current from the cell into s, read at",
        f"   {N_STEPS + 1} voltages from 0 to V_trip (each sweep point an operating point).",
        f"5. Run cap: .ac at {AC_HZ / 1e6:g} MHz, s = 0, on the devices alone (capacitor lines dropped)",
        "   and on the whole netlist; C = -Im(i) / (2 pi f) of the source on s. The whole",
        f"   netlist must match the wiring sum plus the devices within {CAP_TOL:.0%}.",
        f"6. t_hand = integral from 0 to V_trip of C_s dV / I(V), {N_STEPS} trapezoids, C_s at s = 0.",
        f"7. t_sim = tb_flip - {D_TURNS_NS:g} ns from the study's run. Agreement asked:",
        f"   1/{FACTOR:g} <= t_hand / t_sim <= {FACTOR:g}.",
        f"8. Simulator: {version}, one thread, one run folder a run.",
        "",
        "## 2. Figures",
        "",
        "Capacitance of s:",
        "",
        "| part | value (fF) |",
        "|---|---|",
        *[f"| {n} (s to {o}) | {f * fF:.4f} |" for n, o, f in m["caps"]],
        f"| wiring, sum of {len(m['caps'])} lines | {m['c_w'] * fF:.4f} |",
        f"| devices (.ac, devices alone) | {m['c_dev'] * fF:.4f} |",
        f"| **C_s** | **{m['c_s'] * fF:.4f}** |",
        f"| whole netlist (.ac), cross-check | {m['c_whole'] * fF:.4f} ({m['diff']:.2%} from C_s) |",
        "",
        "Current into s, s held:",
        "",
        "| s (V) | I (pA) |",
        "|---|---|",
        *[f"| {v:.4f} | {i * pA:.2f} |" for v, i in zip(m["grid"], m["amps"])],
        "",
        "| figure | value | unit |",
        "|---|---|---|",
        f"| V_trip (qy at vdd/2) | {m['v_trip']:.4f} | V |",
        f"| t_hand | {m['t_hand'] * us:.3f} | us |",
        f"| t_sim (study, stored 0) | {m['t_sim'] * us:.3f} | us |",
        f"| t_hand / t_sim | {m['ratio']:.3f} | - |",
        f"| bounds | {1 / FACTOR:.3f} .. {FACTOR:.3f} | - |",
        "",
        f"Verdict: {verdict}.",
        "",
        "Left out of the hand figure: the step of s when D turns (coupling through the",
        "input gate and the wiring), the charge the forward inverter's gain adds near",
        "V_trip, and the delay from qy to Q. Not run: the stored 1, other corners,",
        "mismatch samples.",
        "",
        "## 3. The run",
        "",
        f"- Date: {when} UTC",
        f"- Tree: `{head}`" + (", with uncommitted changes (this report excepted) in:" if dirty
                              else ", no uncommitted changes (this report excepted)"),
        *[f"  `{p}`" for p in dirty],
        f"- Run folders: `{shown(RUNS)}/trip`, `leak`, `cap` (not committed).",
        "",
    ]
    return "\n".join(L)


def main() -> int:
    try:
        m = measure()
        head, dirty = tree_state(REPORT_REL)
        version = ngspice_version()
    except (BenchError, ValueError) as exc:
        print(f"retention_decay_check: error: {exc}", file=sys.stderr)
        return 1
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    text = report(m, head, dirty, when, version)
    (ROOT / REPORT_REL).write_text(text)
    print(text)
    print(f"wrote {REPORT_REL}")
    if not m["ok"]:
        print(f"retention_decay_check: t_hand / t_sim = {m['ratio']:.3f}, "
              f"C_s parts vs whole {m['diff']:.2%}: outside the bounds", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
