"""Minimum pulse width of lark_ppcla on its extracted netlist, at tt and ss.

The method of "Saving power and area with multi-bit pulsed latches", section
4.2, Table 4.5, the least width at which the latch captures both a 1 and a
0, with the library's PN: an ideal P pulse, and PN made from it by
lark_pgen's complement inverter as the generator makes it (the thesis takes
ideal exact complements).  One probe is one transient with two instances,
one capturing a 1 and one capturing a 0, each with its own inverter.
Bracketed bisection gives w_min; a second method checks it: 0.95 w_min must
fail and 1.05 w_min must pass.  A look of its own at 0.8 and 1.2 w_min
writes the old state with a long pulse instead of `.ic`, and reads P's
width and the capture from the waveform (the design reference, section 9).
All three drive P and PN alike.

    python -m lark_prescaler.study.min_pulse_width

Writes reports/studies/min_pulse_width.md; runs in
build/studies/min_pulse_width/<corner>/<probe number>/.  Exits non-zero on
any error.
"""
import datetime
import shutil
import subprocess
import sys

from ..benches.bisect import bisect
from ..benches.divider_wave import at, crossings, read
from ..benches.spice import (ERROR, FAIL, KIT, MOS_LIB, PASS, ROOT,
                             BenchError, Result, corner, corner_header,
                             extracted_netlist, instance, read_subckt, run,
                             schematic, wrapper_pins, shown)
from ..cells.lark_ppcla import COMPLEMENTS, PININFO
from ..characterise import complement
from ..characterise.runner import CharError
from . import committed

CELL = "lark_ppcla"
CORNERS = ("tt", "ss")
INTERNAL = ("s", "qy", "fb")     # storage, its inverse, the feedback node
RAMP_PS = 20.0                   # linear P/PN edges, 0 to 100%
T0_PS = 100.0                    # P starts to rise: settles the .ic state first
READ_PS = 1000.0                 # Q read this long after the pulse ends
TSTEP_PS, TMAX_PS = 1, 2         # .tran print step and maximum step
LO_PS, HI_PS, RES_PS, MAX_PROBES = 20.0, 300.0, 0.5, 40
CHECKS = ((0.95, FAIL), (1.05, PASS))
HIGH, LOW = 0.9, 0.1             # decided levels, fractions of vdd
# the waveform look: the old state written by a long pulse, then D turns
LOOK = ((0.8, FAIL), (1.2, PASS))
WRITE_PS, D_TURNS_PS, TEST_PS = 300.0, 700.0, 1000.0
WIDTH_TOL_PS = RES_PS            # P's width on the waveform against the asked width
LOOK_WAVE = "look.txt"
LOOK_VECTORS = ("v(p)", "v(pn_a)", "v(pn_b)", "v(qa)", "v(qb)")
RUNS = ROOT / "build" / "studies" / "min_pulse_width"
REPORT = ROOT / "reports" / "studies" / "min_pulse_width.md"
REPORT_REL = "reports/studies/min_pulse_width.md"
NETLIST_REL = f"build/extracted/{CELL}.spice"


def edges(w_ps: float) -> tuple:
    """P's edge times (ps): rise start, rise end, fall start, fall end.

    w is the width at vdd/2, so the flat top is w - RAMP_PS.
    """
    if w_ps < RAMP_PS:
        raise ValueError(f"pulse width {w_ps} ps is below the {RAMP_PS:g} ps ramp")
    return T0_PS, T0_PS + RAMP_PS, T0_PS + w_ps, T0_PS + w_ps + RAMP_PS


def fixture_lines(inv) -> list:
    """PN of each instance from P through its own copy of the generator's inverter."""
    return [complement.supply_line(), *complement.lines(inv, "p", "pn_a", "_a"),
            *complement.lines(inv, "p", "pn_b", "_b")]


def deck(w_ps: float, c, netlist, pins, inv) -> str:
    r0, r1, f0, f1 = edges(w_ps)
    t_read = f1 + READ_PS
    ps = lambda t: f"{t:.4f}p"
    common = {"P": "p", "VDD": "vdd", "VSS": "0"}
    lines = [
        f"* {CELL} minimum pulse width probe: w = {w_ps:.4f} ps at vdd/2, corner {c.name}",
        *corner_header(c),
        f".include {netlist}",
        "VDD vdd 0 {vdd}",
        f"VP p 0 PWL(0 0 {ps(r0)} 0 {ps(r1)} {{vdd}} {ps(f0)} {{vdd}} {ps(f1)} 0)",
        *fixture_lines(inv),
        "VDA da 0 {vdd}",
        "VDB db 0 0",
        # A captures a 1 from s = 0; B captures a 0 from s = vdd.
        instance("xa", CELL, pins, dict(common, D="da", PN="pn_a", Q="qa")),
        instance("xb", CELL, pins, dict(common, D="db", PN="pn_b", Q="qb")),
        ".ic v(xa.s)=0 v(xa.qy)={vdd} v(xa.fb)=0 v(qa)=0",
        ".ic v(xb.s)={vdd} v(xb.qy)=0 v(xb.fb)={vdd} v(qb)={vdd}",
        # PWL corners are breakpoints; the maximum step bounds the rest.
        f".tran {TSTEP_PS}p {ps(t_read + 50)} 0 {TMAX_PS}p",
        f".meas tran qa find v(qa) at={ps(t_read)}",
        f".meas tran qb find v(qb) at={ps(t_read)}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def classify(qa: float, qb: float, vdd: float, undecided: str = ERROR) -> Result:
    """pass: both captured; fail: both decided, one or both missed; a Q still
    undecided is an error, or a fail where `undecided` says so."""
    def level(v):
        return 1 if v > HIGH * vdd else 0 if v < LOW * vdd else None
    a, b = level(qa), level(qb)
    seen = f"Qa = {qa:.4g} V, Qb = {qb:.4g} V"
    if a is None or b is None:
        detail = f"undecided: {seen} (between {LOW:g} and {HIGH:g} vdd)"
        if undecided == FAIL:
            return Result(FAIL, f"{detail}, not captured", {"qa": qa, "qb": qb})
        return Result.error(detail)
    if a == 1 and b == 0:
        return Result(PASS, f"both captured: {seen}", {"qa": qa, "qb": qb})
    missed = [n for n, ok in (("A (1)", a == 1), ("B (0)", b == 0)) if not ok]
    return Result(FAIL, f"{' and '.join(missed)} not captured: {seen}", {"qa": qa, "qb": qb})


def probe(w_ps: float, c, folder, netlist, pins, inv, undecided: str = ERROR) -> Result:
    try:
        text = deck(w_ps, c, netlist, pins, inv)
    except (ValueError, BenchError) as exc:
        return Result.error(str(exc))
    r = run(text, folder, ["qa", "qb"])
    if r.status != PASS:
        return Result.error(f"{shown(folder)}: {r.detail}")
    return classify(r.values["qa"], r.values["qb"], c.vdd, undecided)


def look_deck(w_ps: float, c, netlist, pins, inv) -> str:
    """A writes 0 and then gets D = vdd; B writes 1 and then gets D = 0; then
    one pulse of width w at vdd/2."""
    ps = lambda t: f"{t:.4f}p"
    w0, w1 = T0_PS, T0_PS + WRITE_PS
    t0, t1 = TEST_PS, TEST_PS + w_ps
    if w_ps < RAMP_PS:
        raise ValueError(f"pulse width {w_ps} ps is below the {RAMP_PS:g} ps ramp")
    half = RAMP_PS / 2
    p_pts = [(0, 0), (w0 - half, 0), (w0 + half, 1), (w1 - half, 1), (w1 + half, 0),
             (t0 - half, 0), (t0 + half, 1), (t1 - half, 1), (t1 + half, 0)]
    rail = lambda on: "{vdd}" if on else "0"
    p = " ".join(f"{ps(t)} {rail(v)}" for t, v in p_pts)
    d = lambda first: (f"PWL(0 {rail(first)} {ps(D_TURNS_PS)} {rail(first)} "
                       f"{ps(D_TURNS_PS + RAMP_PS)} {rail(1 - first)})")
    common = {"P": "p", "VDD": "vdd", "VSS": "0"}
    stop = look_read_ps(w_ps) + 50
    return "\n".join([
        f"* {CELL} pulse width look: w = {w_ps:.4f} ps at vdd/2, corner {c.name}",
        *corner_header(c),
        f".include {netlist}",
        "VDD vdd 0 {vdd}",
        f"VP p 0 PWL({p})",
        *fixture_lines(inv),
        f"VDA da 0 {d(0)}",
        f"VDB db 0 {d(1)}",
        instance("xa", CELL, pins, dict(common, D="da", PN="pn_a", Q="qa")),
        instance("xb", CELL, pins, dict(common, D="db", PN="pn_b", Q="qb")),
        f".tran {TSTEP_PS}p {ps(stop)} 0 {TMAX_PS}p",
        ".control", "set numdgt=10", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {LOOK_WAVE} {' '.join(LOOK_VECTORS)}", ".endc",
        ".end"]) + "\n"


def look_read_ps(w_ps: float) -> float:
    """Q is read this long after the end of the test pulse's falling ramp."""
    return TEST_PS + w_ps + RAMP_PS / 2 + READ_PS


def widths(t, v, vdd: float, rising_first: bool) -> list:
    """Widths (s) of the pulses of v at vdd/2: high pulses, or low ones for PN."""
    up, down = crossings(t, v, vdd / 2, True), crossings(t, v, vdd / 2, False)
    first, second = (up, down) if rising_first else (down, up)
    if len(first) != len(second) or any(b <= a for a, b in zip(first, second)):
        raise BenchError(f"pulse edges at vdd/2 do not pair: {len(up)} rising, {len(down)} falling")
    return [float(b - a) for a, b in zip(first, second)]


def level(v: float, vdd: float):
    return 1 if v > HIGH * vdd else 0 if v < LOW * vdd else None


def judge_look(wave: dict, vdd: float, read_s: float) -> Result:
    """pass: both captured; fail: both decided, one or both not; error: the
    write did not take, P or either PN is not the two pulses, or a level is
    undecided."""
    t = wave["time"]
    wp = widths(t, wave["v(p)"], vdd, True)
    wpn = {k: widths(t, wave[f"v(pn_{k})"], vdd, False) for k in ("a", "b")}
    if len(wp) != 2 or any(len(w) != 2 for w in wpn.values()):
        return Result.error(f"P shows {len(wp)} pulses, PN of A {len(wpn['a'])} and of B "
                            f"{len(wpn['b'])} at vdd/2, expected 2 each")
    before = at(t, wave["v(qa)"], [D_TURNS_PS * 1e-12])[0], at(t, wave["v(qb)"], [D_TURNS_PS * 1e-12])[0]
    if (level(before[0], vdd), level(before[1], vdd)) != (0, 1):
        return Result.error(f"the write pulse did not set the old state: Qa = {before[0]:.4g} V, "
                            f"Qb = {before[1]:.4g} V before D turns")
    qa, qb = at(t, wave["v(qa)"], [read_s])[0], at(t, wave["v(qb)"], [read_s])[0]
    a, b = level(qa, vdd), level(qb, vdd)
    values = {"w_p": wp[1], "w_pn_a": wpn["a"][1], "w_pn_b": wpn["b"][1], "qa": float(qa), "qb": float(qb)}
    seen = (f"Qa = {qa:.4g} V, Qb = {qb:.4g} V; P {wp[1] * 1e12:.2f} ps, PN of A "
            f"{wpn['a'][1] * 1e12:.2f} ps and of B {wpn['b'][1] * 1e12:.2f} ps wide")
    if a is None or b is None:
        return Result.error(f"undecided: {seen}")
    if a == 1 and b == 0:
        return Result(PASS, f"both captured: {seen}", values)
    return Result(FAIL, f"not both captured: {seen}", values)


def look(w_ps: float, c, folder, netlist, pins, inv) -> Result:
    try:
        text = look_deck(w_ps, c, netlist, pins, inv)
    except (ValueError, BenchError) as exc:
        return Result.error(str(exc))
    r = run(text, folder, [])
    if r.status != PASS:
        return Result.error(f"{shown(folder)}: {r.detail}")
    read_s = look_read_ps(w_ps) * 1e-12
    try:
        wave = read(folder / LOOK_WAVE, LOOK_VECTORS, read_s)
        return judge_look(wave, c.vdd, read_s)
    except BenchError as exc:
        return Result.error(f"{shown(folder)}: {exc}")


def committed_wmin(text: str, name: str) -> float:
    """w_min (ps) at corner `name` in the committed report's figure table."""
    return committed.figure(text, REPORT_REL, (name,), "w_min (ps, width at vdd/2)")


def look_misses(share: float, w_ps: float, want: str, r: Result) -> list:
    """What the look at share x w_min got wrong: capture, or P's width.  PN's
    width is the inverter's and is reported only."""
    if r.status == ERROR:
        return [f"look at {share:g} w_min: {r.detail}"]
    out = []
    if r.status != want:
        out.append(f"look at {share:g} w_min = {w_ps:.2f} ps gave {r.status}, expected {want}: {r.detail}")
    off = r.values["w_p"] * 1e12 - w_ps
    if abs(off) > WIDTH_TOL_PS:
        out.append(f"look at {share:g} w_min: P is {r.values['w_p'] * 1e12:.2f} ps wide "
                   f"at vdd/2, asked {w_ps:.2f} ps (more than {WIDTH_TOL_PS:g} ps off)")
    return out


def setup(root=ROOT):
    """The extracted netlist, its pin order and PN's inverter from the
    generator's sizing file; BenchError if any of them is unusable."""
    netlist = extracted_netlist(CELL, root)
    pins = wrapper_pins(netlist, schematic(CELL, root), CELL)
    # The .ic lines name the internal nets: they must exist in the extraction.
    missing = [n for n in INTERNAL if n not in read_subckt(netlist, CELL).nets]
    if missing:
        raise BenchError(f"{NETLIST_REL} has no net(s) {', '.join(missing)} for the .ic state")
    inputs = [p for p, kind in PININFO.items() if kind == "I"]
    try:
        inv = complement.inverters(CELL, COMPLEMENTS, inputs, root)["PN"]
    except (CharError, KeyError) as exc:
        raise BenchError(str(exc)) from exc
    return netlist, pins, inv


def study_corner(name: str, netlist, pins, inv) -> dict:
    row = {"corner": name, "errors": []}
    try:
        c = corner(name)
        corner_header(c)
    except BenchError as exc:
        row["errors"].append(str(exc))
        return row
    row["c"] = c
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)        # one folder a run: no probe of an older study stays
    row["probes"] = {}                # w -> Result, for the report's Q table

    def numbered(w, undecided=ERROR):
        n = len(row["probes"]) + 1
        r = probe(w, c, folder / str(n), netlist, pins, inv, undecided)
        row["probes"][w] = r
        print(f"{name} #{n}: w = {w:.4f} ps: {r.status}: {r.detail}", flush=True)
        return r

    # A bisection probe still undecided at the read counts as not captured:
    # the bisection can land within a fraction of a ps of a metastable width,
    # as it did at ss, where Qa stood at 0.96 of 1.08 V 1 ns after a 78.79 ps
    # pulse and at 1.075 V 0.3 ns later.  The second method keeps it an error.
    s = bisect(lambda w: numbered(w, FAIL), LO_PS, HI_PS, RES_PS, MAX_PROBES)
    row["search"] = s
    if s.result.status != PASS:
        row["errors"].append(f"bisection: {s.result.detail}")
        return row
    row["checks"] = []
    for factor, want in CHECKS:
        w = factor * s.x
        r = numbered(w)
        row["checks"].append((factor, w, want, r))
        if r.status != want:
            row["errors"].append(f"second method: {factor:g} w_min = {w:.2f} ps gave {r.status}, "
                                 f"expected {want}: {r.detail}")
    row["looks"] = []
    for share, want in LOOK:
        w = share * s.x
        r = look(w, c, folder / f"look_{share:g}", netlist, pins, inv)
        print(f"{name} look at {share:g} w_min = {w:.4f} ps: {r.status}: {r.detail}", flush=True)
        row["looks"].append((share, w, want, r))
        row["errors"] += look_misses(share, w, want, r)
    return row


def _git(*args) -> str:
    if shutil.which("git") is None:
        raise BenchError("git is not on the PATH: the report could not name its tree")
    out = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if out.returncode != 0:
        raise BenchError(f"git {' '.join(args)} failed: {out.stderr.strip()}")
    return out.stdout


def tree_state(report=REPORT_REL) -> tuple:
    """Short HEAD and the uncommitted paths, the reports excepted (the studies
    of `make studies` and `make reference` rewrite theirs one after another)."""
    head = _git("rev-parse", "--short", "HEAD").strip()
    status = _git("status", "--porcelain", "--", ".", f":(exclude){report}",
                  ":(exclude)reports")
    return head, [l[3:] for l in status.splitlines() if l.strip()]


def tree_lines(head: str, dirty: list) -> list:
    """The report's lines naming its tree."""
    return [f"- Tree: `{head}`" + (", with uncommitted changes (study reports excepted) in:" if dirty
                                  else ", no uncommitted changes (study reports excepted)"),
            *[f"  `{p}`" for p in dirty]]


def _check_cell(row, i) -> str:
    if len(row.get("checks", [])) <= i:
        return "not run"
    _, w, want, r = row["checks"][i]
    mark = "" if r.status == want else f" (expected {want})"
    return f"{w:.2f} ps: {r.status}{mark}"


def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = [t for t in out.stdout.split() if t.startswith("ngspice-")]
    if out.returncode != 0 or not found:
        raise BenchError("`ngspice -v` did not name a version")
    return found[0]


def report(rows, head, dirty, when, ok, version, inv) -> str:
    corners = [r["c"] for r in rows if "c" in r]
    L = [
        "# lark_ppcla: minimum pulse width",
        "",
        "Written by `python -m lark_prescaler.study.min_pulse_width`. The least",
        "width of an ideal P pulse at which lark_ppcla captures both a 1 and a 0,",
        f"with PN made from P by {inv.generator}'s complement inverter as the library's generator",
        'makes it: the minimum pulse width of "Saving power and area with multi-bit',
        'pulsed latches", section 4.2, Table 4.5, measured on the extracted netlist.',
        "The thesis drives PN as P's exact complement instead.",
        "",
        "## 1. What was run",
        "",
        f"1. Netlist: `{NETLIST_REL}` (`signoff extract signoff/lark.toml {CELL}`).",
        f"   Instances are wired by pin name; the pin set is checked against `cells/{CELL}/{CELL}.cdl`.",
        f"2. Models: `$PDK_ROOT/{KIT}/{MOS_LIB}`; corners from `signoff/lark.limits.toml`:",
        "",
        "   | corner | model section | vdd (V) | temp (C) |",
        "   |---|---|---|---|",
        *[f"   | {c.name} | mos_{c.process} | {c.vdd:.2f} | {c.temp:g} |" for c in corners],
        "",
        "3. Fixture: two instances on one ideal P, Q unloaded, ideal D sources.",
        "   A starts from s = 0 (Q = 0, qy = vdd, fb = 0) with D = vdd; B starts from",
        "   s = vdd (Q = vdd, qy = 0, fb = vdd) with D = 0 (`.ic` on the internal nets).",
        f"   Each instance's PN comes from its own copy of {inv.generator}'s complement inverter,",
        f"   MNC {inv.wn:.2f} um and MPC {inv.wp:.2f} um wide, {inv.l:.2f} um long (`cells/{inv.generator}/sizing.toml`),",
        "   the kit's sg13_lv devices at schematic level, on a supply of its own, its gate on P.",
        f"4. Pulse: one PWL pulse on P, {RAMP_PS:g} ps linear ramps, P starts to rise at {T0_PS:g} ps.",
        f"   The width w is taken on P at vdd/2, so the flat top is w - {RAMP_PS:g} ps. PN is the",
        "   inverter's output, one inverter delay late.",
        f"5. Criterion: Q of each instance read {READ_PS:g} ps after the pulse ends (end of the",
        f"   falling ramp). Pass: Qa > {HIGH:g} vdd and Qb < {LOW:g} vdd. Fail: neither Q between",
        f"   {LOW:g} and {HIGH:g} vdd, and at least one instance did not capture. A Q between",
        f"   {LOW:g} and {HIGH:g} vdd counts as not captured in the bisection's probes and is an",
        "   error in the second method's; an ngspice error or a missing measure is an error, never a figure.",
        f"6. Search: bracketed bisection over w, {LO_PS:g} ps (must fail) to {HI_PS:g} ps (must pass),",
        f"   resolution {RES_PS:g} ps, at most {MAX_PROBES} probes a corner. w_min is the least width",
        "   that passed; the last failing width is less than the resolution below it.",
        "7. Second method: one transient at 0.95 x w_min must fail and one at",
        "   1.05 x w_min must pass, with the same P and PN drive as the bisection.",
        "8. Waveform look: another deck at 0.8 x w_min (must not capture) and 1.2 x w_min",
        f"   (must capture). A {WRITE_PS:g} ps pulse first writes the old state (A 0, B 1) with no",
        f"   `.ic`; D turns at {D_TURNS_PS:g} ps and the pulse under test is centred on its edges from",
        f"   {TEST_PS:g} ps, P and PN driven as in steps 3 and 4. P's width at vdd/2 is read from",
        f"   the simulated waveform and must lie within {WIDTH_TOL_PS:g} ps of the asked width; each",
        "   PN's width at vdd/2 is read and reported. Q is read from the waveform",
        f"   {READ_PS:g} ps after the pulse (levels as in step 5).",
        f"9. Simulator: {version}, `.tran {TSTEP_PS}p <stop> 0 {TMAX_PS}p` (PWL breakpoints and a",
        f"   {TMAX_PS} ps maximum step), one thread, one run folder a probe.",
        "",
        "## 2. Figures",
        "",
        "| corner | w_min (ps, width at vdd/2) | probes | 0.95 w_min | 1.05 w_min |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        s = row.get("search")
        wmin = f"{s.x:.2f}" if s is not None and s.x is not None else "error"
        probes = str(s.probes) if s is not None else "not run"
        L.append(f"| {row['corner']} | {wmin} | {probes} | {_check_cell(row, 0)} | {_check_cell(row, 1)} |")
    L += ["", f"Q read {READ_PS:g} ps after the pulse, at w_min and in the second method:", "",
          "| corner | run | w (ps) | Qa (V) | Qb (V) | result |", "|---|---|---|---|---|---|"]
    for row in rows:
        s = row.get("search")
        runs = [("w_min", s.x, row["probes"][s.x])] if s is not None and s.x is not None else []
        runs += [(f"{f:g} w_min", w, r) for f, w, _, r in row.get("checks", [])]
        for label, w, r in runs:
            qa = f"{r.values['qa']:.3f}" if r.values else "-"
            qb = f"{r.values['qb']:.3f}" if r.values else "-"
            L.append(f"| {row['corner']} | {label} | {w:.2f} | {qa} | {qb} | {r.status} |")
    L += ["", "Waveform look (widths at vdd/2 read from the simulated P and PN):", "",
          "| corner | run | asked w (ps) | P width (ps) | PN width of A (ps) | PN width of B (ps) "
          "| Qa (V) | Qb (V) | expected | result |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        for share, w, want, r in row.get("looks", []):
            v = r.values
            cells = [f"{v['w_p'] * 1e12:.2f}", f"{v['w_pn_a'] * 1e12:.2f}", f"{v['w_pn_b'] * 1e12:.2f}",
                     f"{v['qa']:.3f}", f"{v['qb']:.3f}"] if v else ["-"] * 5
            L.append(f"| {row['corner']} | {share:g} w_min | {w:.2f} | {' | '.join(cells)} | {want} | {r.status} |")
    errors = [f"{row['corner']}: {e}" for row in rows for e in row["errors"]]
    if errors:
        L += ["", "Errors (no figure is given where one stands):", ""]
        L += [f"- {e}" for e in errors]
    L += [
        "",
        "Not run: the window configuration's corners (ss_cold, ff_hot), mismatch",
        "samples, a loaded Q, and P from lark_pgen instead of an ideal source.",
        "",
        "## 3. The run",
        "",
        f"- Date: {when} UTC",
        f"- Tree: `{head}`" + (", with uncommitted changes (this report excepted) in:" if dirty
                              else ", no uncommitted changes (this report excepted)"),
        *[f"  `{p}`" for p in dirty],
        f"- Probe folders: `build/studies/min_pulse_width/<corner>/<n>/`, bisection probes",
        "  first, then the two second-method runs; the looks in `look_0.8/` and `look_1.2/`",
        "  (not committed).",
        f"- Outcome: {'every corner gave a figure and passed the second method' if ok else 'ERROR (the study exited non-zero)'}.",
        "",
    ]
    return "\n".join(L)


def main() -> int:
    try:
        netlist, pins, inv = setup()
        head, dirty = tree_state()
        version = ngspice_version()
    except BenchError as exc:
        print(f"min_pulse_width: error: {exc}", file=sys.stderr)
        return 1
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    rows = [study_corner(name, netlist, pins, inv) for name in CORNERS]
    ok = not any(row["errors"] for row in rows)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(rows, head, dirty, when, ok, version, inv))
    for row in rows:
        s = row.get("search")
        fig = f"w_min = {s.x:.2f} ps in {s.probes} probes" if s and s.x is not None else "no figure"
        print(f"{row['corner']}: {fig}")
        for e in row["errors"]:
            print(f"{row['corner']}: error: {e}", file=sys.stderr)
    print(f"wrote {REPORT_REL}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
