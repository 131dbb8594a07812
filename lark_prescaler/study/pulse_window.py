"""The pulse window of a pulsed-latch divider, both edges bisected at every
corner of the window configuration, each window edge beside a pulse train,
and the core's minimum pulse width by the thesis's method (the design
reference, sections 3 and 9).

    python -m lark_prescaler.study.pulse_window [--standin]
"""
import argparse
import datetime
import shutil
import sys
from pathlib import Path

from ..benches import margin
from ..benches.divider_wave import at, crossings, read
from ..benches.fmin import WINDOW_LIMITS
from ..benches.pulsed_cells import Pulsed, pulsed
from ..benches.spice import (FAIL, PASS, ROOT, BenchError, Result, corner, corner_header,
                             extracted_netlist, instance, load_corners, run, schematic)
from . import committed
from .min_pulse_width import RAMP_PS, REPORT_REL as PPCLA_REPORT, ngspice_version, tree_lines, tree_state

RUNS = ROOT / "build" / "studies" / "pulse_window"
REPORT = ROOT / "reports" / "studies" / "pulse_window.md"
REPORT_REL = "reports/studies/pulse_window.md"
CASES = ROOT / "tests" / "cases" / "window"
STANDIN = Pulsed(cell="standin_pl_div2", core="standin_pl_div2_core", p="p", pn="pn", step="s",
                 levels={"Q=0": {"s": 0, "qy": 1, "fb": 0, "Q": 0, "D": 1},
                         "Q=1": {"s": 1, "qy": 0, "fb": 1, "Q": 1, "D": 0}})

# the pulse train: one core instance from its DC state, PULSES pulses GAP apart
# after LEAD, since the first pulse 0.3 ns after the .ic raced where the rest did not
PULSES, GAP_S, LEAD_S = 4, 2e-9, 2e-9
LOOKS = (("w_min", 0.9, "misses"), ("w_min", 1.1, "one step"),
         ("w_race", 0.9, "one step"), ("w_race", 1.1, "races"))
WIDTH_TOL_S = 0.5e-12
TRAIN_WAVE = "train.txt"


def corners(path=WINDOW_LIMITS) -> tuple:
    """The window configuration's corners, in its limits file's order."""
    return tuple(load_corners(path))


def train_deck(s: margin.Setup, w: float, e: margin.Edges) -> tuple:
    p, pn = margin.waveforms(w, e, s.vdd)
    pts_p, pts_pn = [p[0]], [pn[0]]
    for k in range(PULSES):
        pts_p += [(t + LEAD_S + k * GAP_S, v) for t, v in p[1:]]
        pts_pn += [(t + LEAD_S + k * GAP_S, v) for t, v in pn[1:]]
    stop = LEAD_S + margin.PULSE_AT_S + PULSES * GAP_S
    c = s.cell
    lines = [f"* {c.core}: {PULSES} P pulses of {w * 1e12:.4f} ps at vdd/2 from the DC state", *s.header,
             *[f".include {path}" for path in s.netlists], "VDD vdd 0 {vdd}",
             margin._pwl("VP", "p", pts_p), margin._pwl("VPN", "pn", pts_pn),
             instance("xcore", c.core, s.core_pins, {"P": "p", "PN": "pn", c.out: "q", "VDD": "vdd", "VSS": "0"}),
             # Q alone: the DC point of the bare loop sat at 0.62 V, between the rails
             ".ic v(q)=0",
             f".tran 1e-12 {stop:.6e} 0 2e-12", ".control", "set numdgt=10", "run", "set wr_singlescale",
             "set wr_vecnames", f"wrdata {TRAIN_WAVE} v(p) v(q)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def toggles(t, q, vdd: float, begin: float, end: float) -> int:
    """Moves of Q across both hysteresis levels between `begin` and `end`."""
    lo, hi = margin.HYSTERESIS[0] * vdd, margin.HYSTERESIS[1] * vdd
    window = q[(t >= begin) & (t < end)]
    if not len(window):
        raise BenchError("no time point in a pulse's window")
    start = float(window[0])
    if lo < start < hi:
        raise BenchError(f"Q is undecided ({start:.3f} V) before a pulse")
    level, count = int(start > vdd / 2), 0
    for x in window:
        if level == 0 and x > hi:
            level, count = 1, count + 1
        elif level == 1 and x < lo:
            level, count = 0, count + 1
    return count


def judge_train(wave: dict, vdd: float, w: float) -> Result:
    """pass with the steps of every pulse; error where P is not the asked pulses."""
    t, p, q = wave["time"], wave["v(p)"], wave["v(q)"]
    up, down = crossings(t, p, vdd / 2, True), crossings(t, p, vdd / 2, False)
    if len(up) != PULSES or len(down) != PULSES:
        return Result.error(f"P crosses vdd/2 {len(up)} times rising and {len(down)} falling, "
                            f"expected {PULSES} each")
    widths = down - up
    if abs(widths - w).max() > WIDTH_TOL_S:
        return Result.error(f"P is {widths.min() * 1e12:.2f} to {widths.max() * 1e12:.2f} ps wide at vdd/2, "
                            f"asked {w * 1e12:.2f} ps")
    starts = [LEAD_S + 0.5 * margin.PULSE_AT_S + k * GAP_S for k in range(PULSES + 1)]
    try:
        counts = [toggles(t, q, vdd, starts[k], starts[k + 1]) for k in range(PULSES)]
    except BenchError as exc:
        return Result.error(str(exc))
    return Result(PASS, f"Q steps by pulse {counts}", {"counts": counts, "width": float(widths.mean())})


def seen(counts: list) -> str:
    if any(c >= 2 for c in counts):
        return "races"
    if all(c == 1 for c in counts):
        return "one step"
    return "misses"


def train(s: margin.Setup, w: float, e: margin.Edges, folder: Path) -> Result:
    text, stop = train_deck(s, w, e)
    r = run(text, folder, [])
    if r.status != PASS:
        return Result.error(f"{folder}: {r.detail}")
    try:
        wave = read(folder / TRAIN_WAVE, ("v(p)", "v(q)"), stop)
    except BenchError as exc:
        return Result.error(str(exc))
    return judge_train(wave, s.vdd, w)


def thesis_wmin(s: margin.Setup, folder: Path) -> float:
    """The core's w_min with ideal complementary pulses of 20 ps ramps (the thesis's Table 4.5)."""
    core = margin.Core(s, margin.ideal(s.vdd, RAMP_PS * 1e-12), folder)
    return margin.window(core)[0]


def study_corner(cell: Pulsed, name: str, netlists, cdl) -> dict:
    row = {"corner": name}
    c = corner(name, WINDOW_LIMITS)
    s = margin.make_setup(cell, corner_header(c), c.vdd, netlists, *cdl)
    folder = RUNS / name
    out = margin.bench(s, folder / "bench", "bisect")
    row["out"] = out
    if out["edges"] is not None and "w_min" in out:
        e = margin.Edges(**out["edges"])
        row["looks"] = []
        for edge, share, want in LOOKS:
            w = share * out[edge]
            r = train(s, w, e, folder / f"train_{edge}_{share:g}")
            got = seen(r.values["counts"]) if r.status == PASS else "error"
            print(f"{name}: train at {share:g} {edge} = {w * 1e12:.2f} ps: {got} ({r.detail})", flush=True)
            row["looks"].append((edge, share, w, want, got, r))
    # an error of the thesis method stays in its own row
    try:
        row["thesis"] = thesis_wmin(s, folder / "thesis")
        print(f"{name}: thesis-method w_min {row['thesis'] * 1e12:.2f} ps", flush=True)
    except BenchError as exc:
        row["thesis_error"] = str(exc)
        print(f"pulse_window: {name}: thesis method: error: {exc}", file=sys.stderr, flush=True)
    return row


def margin_cell(m: float) -> str:
    return f"{m:.3f}" + ("" if m >= margin.MARGIN else f" (below {margin.MARGIN:g})")


def report(rows, cell, standin, head, dirty, when, version, ppcla) -> str:
    ps = lambda x: f"{x * 1e12:.2f}"
    subject = ("the stand-in of tests/cases/window (lark_pgen driving lark_ppcla's devices with Q "
               "inverted back to D, schematic level)") if standin \
        else f"{cell.cell} and {cell.core}, extracted by `make extract` (signoff extract)"
    L = ["# Pulse window of the pulsed-latch divider", "",
         "Written by `python -m lark_prescaler.study.pulse_window" + (" --standin`." if standin else "`."),
         f"Subject: {subject}.", "",
         "The margin bench (`lark_prescaler.benches.margin`) measures P and PN on the divider's second",
         "pulse after a 40 ps CK edge, then bisects w_race (the least P width at which one pulse takes",
         "more than one step in some state) and below it w_min (the least at which one pulse leaves",
         "every state advanced) on the core, with rail-to-rail P and PN PWL waveforms that keep the slopes of",
         "the divider's edges at vdd/2 and both skews, only the width changed, so that a narrow pulse",
         "is a triangle like the divider's own runt. Widths are read on P at vdd/2. The open time is",
         "the width plus s, the share of the skews that widens it",
         "(the leading skew where PN falls first, the trailing one where PN rises last).",
         "m_low = (w_pulse + s) / (w_min + s) and m_high = (w_race + s) / (w_pulse + s), each bound",
         f"at {margin.MARGIN:g}.", "",
         "Both edges are bisected at every corner of signoff/lark_window.limits.toml. The window",
         f"configuration bisects them at {', '.join(margin.BISECTED)} only and probes the two margin",
         "points elsewhere.", "",
         "## Figures", "",
         "| corner | w_pulse (ps) | skew leading (ps) | skew trailing (ps) | s (ps) | w_min (ps) | w_race (ps) | m_low | m_high |",
         "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "error" in row:
            L.append(f"| {row['corner']} | error: {row['error']} | | | | | | | |")
            continue
        o, e = row["out"], row["out"]["edges"]
        if e is None:
            L.append(f"| {row['corner']} | 0 (P peaks at {o['p_top']:.3f} V) | | | | | | "
                     f"{margin_cell(0.0)} | no figure |")
            continue
        edges = f"| {row['corner']} | {ps(e['w_pulse'])} | {ps(e['lead'])} | {ps(e['trail'])} | {ps(o['skew'])} |"
        if "w_min" not in o:
            L.append(f"{edges} empty window | empty window | {margin_cell(0.0)} | {margin_cell(0.0)} |")
            continue
        L.append(f"{edges} {ps(o['w_min'])} | {ps(o['w_race'])} | {margin_cell(o['m_low'])} | "
                 f"{margin_cell(o['m_high'])} |")
    L += ["", "An empty window is one where the widest pulse that does not race fails to capture in some state.",
          "", "## Each window edge beside a pulse train", "",
          f"One core instance from its DC state (`.ic` on Q alone), {PULSES} pulses {GAP_S * 1e9:g} ns apart from "
          f"{LEAD_S * 1e9:g} ns on, with the",
          "corner's edges, Q's steps counted for each pulse on the port (hysteresis 30 and 70% of vdd);",
          f"P's width at vdd/2 is read from the waveform and must lie within {WIDTH_TOL_S * 1e12:g} ps of the asked width.",
          "", "| corner | edge | share | P width (ps) | expected | seen | Q steps by pulse |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        for edge, share, w, want, got, r in row.get("looks", []):
            counts = r.values.get("counts", r.detail) if r.status == PASS else r.detail
            mark = "" if got == want else " (miss)"
            L.append(f"| {row['corner']} | {edge} | {share:g} | {ps(w)} | {want} | {got}{mark} | {counts} |")
    L += ["", "## Minimum pulse width by the thesis's method", "",
          f"Ideal P and PN, exact complements, {RAMP_PS:g} ps ramps from 0 to 100%, no skew; the least width at",
          "vdd/2 at which one pulse leaves the core advanced in every state. This figure bounds no row.",
          f"lark_ppcla's w_min beside it (capturing a 1 and a 0 from D, {PPCLA_REPORT}) is not by the",
          "thesis's method, since its PN comes from lark_pgen's complement inverter.", "",
          "| corner | core, thesis's method (ps) | lark_ppcla, PN from lark_pgen's inverter (ps) |",
          "|---|---|---|"]
    for row in rows:
        if "thesis" in row or "thesis_error" in row:
            core = ps(row["thesis"]) if "thesis" in row else f"error: {row['thesis_error']}"
            L.append(f"| {row['corner']} | {core} | {ppcla.get(row['corner'], 'not run')} |")
    L += ["", "## The run", "", f"- Date: {when} UTC", *tree_lines(head, dirty),
          f"- Corners of signoff/lark_window.limits.toml; {version}; one thread, one folder a run",
          "  (build/studies/pulse_window/, not committed).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.study.pulse_window")
    ap.add_argument("--standin", action="store_true", help="the stand-in of tests/cases/window")
    a = ap.parse_args(argv)
    try:
        head, dirty = tree_state(REPORT_REL)
        version = ngspice_version()
        if a.standin:
            cell = STANDIN
            netlists = (extracted_netlist("lark_pgen"), CASES / "standin_pl_div2.spice",
                        CASES / "standin_pl_div2_core.spice")
            cdl = (CASES / "standin_pl_div2.spice", CASES / "standin_pl_div2_core.spice")
        else:
            cell = pulsed("lark_pl_div2")
            netlists = (extracted_netlist(cell.cell), extracted_netlist(cell.core))
            cdl = (schematic(cell.cell), schematic(cell.core))
        names = corners()
        text = (ROOT / PPCLA_REPORT).read_text()
        # lark_ppcla's study runs tt and ss only
        ppcla = {name: f"{committed.figure(text, PPCLA_REPORT, (name,), 'w_min (ps, width at vdd/2)'):.2f}"
                 for name in ("tt", "ss")}
    except (BenchError, OSError) as exc:
        print(f"pulse_window: error: {exc}", file=sys.stderr)
        return 1
    if RUNS.exists():
        shutil.rmtree(RUNS)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    rows, ok = [], True
    for name in names:
        try:
            rows.append(study_corner(cell, name, netlists, cdl))
        except BenchError as exc:
            rows.append({"corner": name, "error": str(exc)})
            print(f"pulse_window: {name}: error: {exc}", file=sys.stderr)
            ok = False
    ok = ok and not any("thesis_error" in row for row in rows)
    ok = ok and all(got == want for row in rows for _, _, _, want, got, _ in row.get("looks", []))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(rows, cell, a.standin, head, dirty, when, version, ppcla))
    print(f"wrote {REPORT_REL}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
