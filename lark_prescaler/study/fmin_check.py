"""f_min of the TSPC dividers at ff_hot beside 80-cycle divider runs at 0.9
and 1.1 times it (the design reference, section 9).

    python -m lark_prescaler.study.fmin_check
"""
import datetime
import math
import shutil
import sys
from dataclasses import replace

from ..benches import divider, fmin
from ..benches.bisect import bisect
from ..benches.divider_cells import divider as divider_cell
from ..benches.spice import PASS, ROOT, BenchError
from .min_pulse_width import ngspice_version, tree_lines, tree_state

CASES = (("lark_tspc_div2", None), ("lark_tspc_div23", 0), ("lark_tspc_div23", 1))
CORNER = "ff_hot"
SHARES = ((0.9, "fail"), (1.1, PASS))
# where 1.1 f_min does not divide: the lowest rate that does, 1.1 to 4 f_min, to 1%
SEARCH = (1.1, 4.0, 0.01, 12)
RUNS = ROOT / "build" / "studies" / "fmin_check"
REPORT = ROOT / "reports" / "studies" / "fmin_check.md"
REPORT_REL = "reports/studies/fmin_check.md"


def high_share(fig: dict, n: int) -> float:
    """CK's high share in the check runs: the phase that set f_min is the longer one."""
    if n != 3:
        return 0.5
    return fig["share"] if "high phase" in fig["set_by"] else 1 - fig["share"]


def check(cell: str, mode, folder) -> dict:
    div = divider_cell(cell)
    s = divider.make_setup(div, fmin.where_window(div, CORNER, mode))
    fig = fmin.bench(s, mode, folder / "fmin")
    n = div.ratio(mode)
    high = high_share(fig, n)
    # the bench's reltol and maximum step: at the default reltol of 1e-3 the
    # long phases' steps hasten the decay, and at T/40 (9 ns at 2.8 MHz) a
    # run stopped on a time step too small at the driver's inner node
    s = replace(s, header=s.header + (fmin.OPTIONS,))
    runs = []
    for share, want in SHARES:
        f = share * fig["fmin_mhz"] * 1e6
        r = divider.probe(s, f, folder / f"at_{share:g}", mode, high, fmin.MAX_STEP_S)
        runs.append((share, f, want, r.result))
        print(f"{cell} {mode}: {share:g} f_min = {f / 1e6:.4f} MHz: {r.result.status}: {r.result.detail}",
              flush=True)
    row = {"cell": cell, "mode": mode, "fig": fig, "high": high, "runs": runs}
    if runs[-1][3].status == "fail":
        row["lowest"] = lowest(s, fig["fmin_mhz"] * 1e6, mode, high, folder / "search")
    return row


def lowest(s, f_min: float, mode, high: float, folder):
    """The lowest rate at which the 80-cycle run divides, by bisection over ln f."""
    lo, hi, res, probes = SEARCH
    count = [0]

    def probe(x):
        count[0] += 1
        r = divider.probe(s, math.exp(x), folder / f"{count[0]:02d}", mode, high, fmin.MAX_STEP_S).result
        print(f"  search {math.exp(x) / 1e6:.4f} MHz: {r.status}", flush=True)
        return r

    found = bisect(probe, math.log(lo * f_min), math.log(hi * f_min), math.log(1 + res), probes,
                   label=lambda x: f"{math.exp(x) / 1e6:.4f} MHz")
    return found


def name(row: dict) -> str:
    return row["cell"] + ("" if row["mode"] is None else f", MC = {row['mode']}")


def outcome(row: dict) -> str:
    seen = {share: r.status for share, _, _, r in row["runs"]}
    if "error" in seen.values():
        return "error"
    if seen == {0.9: "fail", 1.1: PASS}:
        return "divides at 1.1 f_min, fails at 0.9 f_min"
    if seen[1.1] != PASS:
        return "fails at 1.1 f_min: the figure is too low"
    return "divides at 0.9 f_min too: the hold the figure counts on does not break the division there"


def report(rows, head, dirty, when, version) -> str:
    L = ["# TSPC f_min at ff_hot, and 80-cycle runs around it", "",
         "Written by `python -m lark_prescaler.study.fmin_check`. f_min comes from the f_min bench",
         "(`lark_prescaler.benches.fmin`). Each run drives the cell for",
         f"{fmin.SLOW_CYCLES} cycles of its mode at a period under test, then stretches one clock",
         "phase at one position of the mode's cycle, and times each dynamic net that a stage reads",
         "from the edge to its crossing of vdd/2. The stretched phase takes the longer share of the",
         "period. A search per run finds the longest period whose stretched phase the nets hold, to",
         f"{fmin.RESOLUTION:.0%}, and f_min is the inverse of the shortest such period. The column",
         "`set by` names what failed in the run just above it. The check runs the divider bench's",
         "80-cycle probe (16 cycles settling, 64 measured, the phase-free compare and full swing)",
         "at 0.9 and 1.1 f_min, the longer phase being the one that set f_min, with the bench's",
         f"`{fmin.OPTIONS}` and maximum step of {fmin.MAX_STEP_S * 1e9:g} ns.", "",
         "| cell | MC | f_min (MHz) | phase at f_min (ns) | set by | CK high share | 0.9 f_min | 1.1 f_min | outcome |",
         "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "error" in row:
            L.append(f"| {row['cell']} | {row['mode'] if row['mode'] is not None else ''} | error | | | | | | "
                     f"{row['error']} |")
            continue
        fig = row["fig"]
        runs = {share: r.status for share, _, _, r in row["runs"]}
        L.append(f"| {row['cell']} | {row['mode'] if row['mode'] is not None else ''} | {fig['fmin_mhz']:.4f} | "
                 f"{fig['hold_ns']:.3f} | {fig['set_by']} | {row['high']:.4f} | {runs[0.9]} | {runs[1.1]} | "
                 f"{outcome(row)} |")
    for row in rows:
        if "lowest" in row:
            found = row["lowest"]
            if found.x is None:
                fails = [math.exp(x) for x, st in found.trace if st == "fail"]
                passes = [math.exp(x) for x, st in found.trace if st == PASS]
                text = f"no figure: {found.result.detail}"
                if fails and passes:
                    text += (f" The runs before it fail at {max(fails) / 1e6:.4f} MHz and divide at "
                             f"{min(passes) / 1e6:.4f} MHz")
            else:
                f = math.exp(found.x)
                text = (f"{f / 1e6:.4f} MHz, {f / (row['fig']['fmin_mhz'] * 1e6):.3f} times the f_min figure "
                        f"({found.probes} runs, to 1%)")
            L += ["", f"{name(row)} does not divide at 1.1 f_min. The lowest rate at which the 80-cycle run",
                  f"divides, bisected from {SEARCH[0]:g} to {SEARCH[1]:g} f_min: {text}."]
    L += ["", "Misses and details of the check runs:", ""]
    for row in rows:
        for share, f, want, r in row.get("runs", []):
            L.append(f"- {name(row)} at {share:g} f_min ({f / 1e6:.4f} MHz): {r.status}, {r.detail}")
    L += ["", "## The run", "", f"- Date: {when} UTC", *tree_lines(head, dirty),
          f"- Corner: {CORNER} of signoff/lark_window.limits.toml; {version}; extracted netlists of "
          "`signoff extract signoff/lark.toml`.",
          "- Runs: `build/studies/fmin_check/` (not committed).", ""]
    return "\n".join(L)


def main() -> int:
    try:
        head, dirty = tree_state(REPORT_REL)
        version = ngspice_version()
    except BenchError as exc:
        print(f"fmin_check: error: {exc}", file=sys.stderr)
        return 1
    if RUNS.exists():
        shutil.rmtree(RUNS)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    rows, ok = [], True
    for cell, mode in CASES:
        folder = RUNS / (cell + ("" if mode is None else f"-mc{mode}"))
        try:
            rows.append(check(cell, mode, folder))
        except BenchError as exc:
            rows.append({"cell": cell, "mode": mode, "error": str(exc)})
            print(f"fmin_check: {cell} {mode}: error: {exc}", file=sys.stderr)
            ok = False
    ok = ok and all(outcome(r) != "error" for r in rows if "error" not in r)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(rows, head, dirty, when, version))
    print(f"wrote {REPORT_REL}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
