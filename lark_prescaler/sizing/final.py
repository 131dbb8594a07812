"""The final of the sizing loop: the start and the best point re-measured on
the netlists that `signoff extract` writes.  Only these figures decide."""
import json
import re
import statistics
import sys
from pathlib import Path

from .. import runrecord, sizingfile
from ..benches.spice import ROOT
from . import record
from .evaluate import CORNERS, evaluate, margin_at_once, steps, tags
from .loop import DEPTH, Loop, LoopError
from .objective import judge


def remeasure(loop: Loop, row: dict, name: str) -> dict:
    x = [row[f"x_{g.name}"] for g in loop.groups]
    s, _ = loop.candidate(x)
    folder = loop.root / "build" / "sizing" / loop.cell / "final" / name
    # Searches start around klayout-pex's f_max and end on the whole search's grid.
    around = {t: row[loop._fmax_col(t, c, m)] * 1e9 for t, c, m in tags(loop.conf.modes)
              if row[loop._fmax_col(t, c, m)] is not None}
    o = evaluate(loop.cell, s, folder, f"final-{loop.cell}-{name}", loop.conf.modes, loop.conf.jobs,
                 around, extractor="signoff", at_once=loop.at_once, margins=loop.margins)
    return {"k": row["k"], "sizes": row["sizes"], "failed": o.failed, "reasons": o.reasons,
            "figures": o.figures, "runs": o.per_tag, "margins": o.margins, "times": o.times}


def decide(start: dict, final: dict, loop: Loop) -> dict:
    """The verdict of the final against the start, both on signoff extract netlists."""
    if start["failed"]:
        raise LoopError(f"the start gives no figures on signoff extract netlists: {'; '.join(start['reasons'])}")
    v = judge(final["figures"], final["reasons"] if final["failed"] else [], start["figures"], loop.conf.bounds)
    beats = v.feasible and v.score is not None and v.score > 1
    return {"feasible": v.feasible, "score": v.score, "reasons": list(v.reasons), "beats_start": beats}


def _set_table(text: str, table: str, values: dict, path) -> str:
    head, sep, rest = text.partition(f"\n[{table}]")
    if not sep:
        raise LoopError(f"{path} has no [{table}] table")
    body, nxt, tail = rest.partition("\n[")
    for key, v in values.items():
        body, n = re.subn(rf"^({key}\s*=\s*)[0-9.]+", rf"\g<1>{v}", body, flags=re.M)
        if n != 1:
            raise LoopError(f"{path}: [{table}] gives {key} {n} times, not once")
    return head + sep + body + nxt + tail


def write_sizing(loop: Loop, s: dict) -> None:
    """The final widths into [w] and parameters into [delay] of the sizing file;
    [start] and [start.delay] keep the start's."""
    path = loop.sizing_path
    out = _set_table(path.read_text(), "w", {d: f"{w:.3f}" for d, w in s["w"].items()}, path)
    params = [g for g in loop.groups if g.param]
    if params:
        out = _set_table(out, "delay", {k: (f"{v:.3f}" if k == "l" else str(v)) for k, v in s["delay"].items()
                                        if f"delay.{k}" in {g.param for g in params}}, path)
    if "\n[start]\n" not in out:
        start = "\n".join(f"{d} = {w:.3f}" for d, w in loop.start.items())
        out = out.rstrip("\n") + ("\n\n# The start sizing of the sizing loop, from which its factors scale.\n"
                                  f"[start]\n{start}\n")
        if params:
            delay = loop.sizing["delay"]
            start_delay = {**delay, **{g.param.split(".")[1]: g.start for g in params}}
            out += "\n[start.delay]\n" + "\n".join(
                f"{k} = {int(v) if k == 'depth' else f'{v:.3f}'}" for k, v in start_delay.items()) + "\n"
    path.write_text(out)
    sizingfile.load_groups(path, loop.module)


def final_point(loop: Loop) -> dict:
    """The best feasible row; with none, the least short one, which shows how near the loop came."""
    return loop.best() or min(loop.rows, key=lambda r: (r["cost"], r["k"]))


def main_final(cell: str, at_once=None) -> int:
    try:
        loop = Loop(cell, at_once=at_once)
        if not loop.rows:
            raise LoopError(f"{loop.csv.relative_to(ROOT)} holds no evaluation: run the loop first")
        tree = runrecord.tree_now(loop.root)
        if tree["commit"] is None:
            raise LoopError(f"the final's report cannot name its tree: {tree['reason']}")
        best = final_point(loop)
        start = remeasure(loop, loop.rows[0], "start")
        final = remeasure(loop, best, "final") if best["k"] != 0 else start
        verdict = decide(start, final, loop)
        out = {"cell": cell, "commit": tree["commit"][:7], "dirty": bool(tree["changed"]),
               "date": tree["started"], "start": start, "final": final, "verdict": verdict}
        path = loop.root / "reports" / "sizing" / f"{cell}.final.json"
        path.write_text(json.dumps(out, indent=1) + "\n")
        if verdict["beats_start"]:
            s, _ = loop.candidate([best[f"x_{g.name}"] for g in loop.groups])
            write_sizing(loop, s)
        (loop.root / "reports" / "sizing" / f"{cell}.md").write_text(report(loop, out))
    except (LoopError, record.RecordError, sizingfile.SizingError) as exc:
        print(f"sizing {cell} final: {exc}", file=sys.stderr)
        return 1
    print(f"{cell}: final {'beats' if verdict['beats_start'] else 'does not beat'} the start "
          f"on signoff extract netlists (score {verdict['score']})", flush=True)
    return 0


def main_report(cell: str) -> int:
    """reports/sizing/CELL.md again from the record and the final's figures, with no run."""
    try:
        loop = Loop(cell)
        path = loop.root / "reports" / "sizing" / f"{cell}.final.json"
        if not path.is_file():
            raise LoopError(f"{path.relative_to(ROOT)} is missing: run the final first")
        try:
            out = json.loads(path.read_text())
        except ValueError as exc:
            raise LoopError(f"{path.relative_to(ROOT)} is not JSON: {exc}") from None
        (loop.root / "reports" / "sizing" / f"{cell}.md").write_text(report(loop, out))
    except (LoopError, record.RecordError, sizingfile.SizingError) as exc:
        print(f"sizing {cell} report: {exc}", file=sys.stderr)
        return 1
    return 0


# the report

def _f(v, fmt="{:.3f}") -> str:
    return "none" if v is None else fmt.format(v)


def _ps(v):
    return None if v is None else v * 1e12


def report(loop: Loop, out: dict) -> str:
    cell, rows = loop.cell, loop.rows
    start, final, verdict = out["start"], out["final"], out["verdict"]
    row_s, row_f = rows[0], rows[final["k"]]
    depth = [g for g in loop.groups if g.param == DEPTH]
    lines = [f"# Sizing loop: {cell}", "",
             f"Run: `make sizing CELL={cell}` (`python -m lark_prescaler.sizing {cell}`), "
             f"{len(rows)} evaluations of a budget of {loop.budget}, "
             + (f"the stack depth screened at the start point over its range, then Nelder-Mead over the other "
                f"{len(loop.groups) - len(depth)} variables" if depth else
                f"Nelder-Mead over {len(loop.groups)} grouped factors")
             + ", one evaluation at a time, "
             + ("one bench run at a time" if loop.at_once == 1 else f"{loop.at_once} bench runs at a time")
             + f" of {loop.conf.jobs} ngspice runs each"
             + (f", then the margin benches of {' and '.join(CORNERS)}, "
                + f"{margin_at_once(loop.at_once, loop.conf.jobs)} at a time of one ngspice run each"
                if loop.margins else "")
             + f". The final re-measure ran on {out['commit']}"
             f"{' with uncommitted changes' if out['dirty'] else ''}, {out['date']}. "
             "The machine has 8 cores, shared with other jobs during the run.", ""]
    if loop.conf.earlier:
        e = loop.conf.earlier
        lines += [f"The cell's form changed, and this record starts from the new form. The record of the "
                  f"earlier form ({e['form']}) is in commit {e['commit']}.", ""]
    lines += ["## Variables", "",
             "| group | devices or parameter | range | start | final |", "|---|---|---|---|---|"]
    for g in loop.groups:
        what = ", ".join(g.devices) if g.devices else g.param
        lines.append(f"| {g.name} | {what} | {g.low:g} to {g.high:g} | {row_s['x_' + g.name]:.4f} | "
                     f"{row_f['x_' + g.name]:.4f} |")
    if not any(r["verdict"] == "feasible" for r in rows):
        lines += ["", f"No point of the record is feasible, so the final is the point of least cost, "
                  f"k = {final['k']} (cost {row_f['cost']:.4f}), the start's being {row_s['cost']:.4f}."]
    lines += ["", f"Final sizes (k = {final['k']}): {row_f['sizes']}.", "",
              "## Start and final on signoff extract netlists", "",
              "These figures decide. f_max per corner is the worst of the cell's modes.", "",
              "| point | k | f_max tt (GHz) | f_max ss (GHz) | E_cyc 2 GHz tt (fJ) | area (um2) | function | power-up |",
              "|---|---|---|---|---|---|---|---|"]
    for name, m in (("start", start), ("final", final)):
        f = m["figures"]
        lines.append(f"| {name} | {m['k']} | {_f(f.get('fmax_tt_ghz'), '{:.4f}')} | {_f(f.get('fmax_ss_ghz'), '{:.4f}')} | "
                     f"{_f(f.get('ecyc_2g_fj'), '{:.2f}')} | {_f(f.get('area_um2'))} | "
                     f"{f.get('function', 'none')} | {f.get('powerup', 'none')} |")
    if loop.conf.modes:
        lines += ["", "| point | run | f_max (GHz) | E_cyc 2 GHz (fJ) |", "|---|---|---|---|"]
        for name, m in (("start", start), ("final", final)):
            for t, _, _ in tags(loop.conf.modes):
                r = m["runs"].get(t, {})
                lines.append(f"| {name} | {t} | {_f(r.get('fmax_ghz'), '{:.4f}')} | {_f(r.get('ecyc_total_2g_fj'), '{:.2f}')} |")
    if loop.margins:
        lines += ["", "Pulse window by the margin bench, both edges bisected (widths on P at vdd/2, "
                  "s the skew that widens the open time):", "",
                  "| point | corner | w_pulse (ps) | s (ps) | w_min (ps) | w_race (ps) | m_low | m_high |",
                  "|---|---|---|---|---|---|---|---|"]
        ps = "{:.2f}"
        for name, m in (("start", start), ("final", final)):
            for c in CORNERS:
                r = m.get("margins", {}).get(c, {})
                lines.append(f"| {name} | {c} | {_f(_ps(r.get('w_pulse')), ps)} | {_f(_ps(r.get('skew')), ps)} | "
                             f"{_f(_ps(r.get('w_min')), ps)} | {_f(_ps(r.get('w_race')), ps)} | "
                             f"{_f(r.get('m_low'), '{:.4f}')} | {_f(r.get('m_high'), '{:.4f}')} |")
        bounds = ", ".join(f"{m.figure} at least {m.min:g} (row {m.row})" for m in loop.conf.bounds.margins)
        lines += ["", f"Bounds at tt and ss: {bounds}."]
    sc = verdict["score"]
    lines += ["", f"Score of the final, min(f_tt / f_tt0, f_ss / f_ss0): {_f(sc, '{:.4f}')}; "
              + ("it beats the start, and cells/" + cell + "/sizing.toml holds its widths." if verdict["beats_start"]
                 else "it does not beat the start, and cells/" + cell + "/sizing.toml keeps the start."
                 + (" Reasons: " + "; ".join(verdict["reasons"]) + "." if verdict["reasons"] else "")), "",
              "## The same two points by klayout-pex", "",
              "| point | k | f_max tt (GHz) | f_max ss (GHz) | "
              + "".join(f"{m} {c} | " for c in CORNERS for m in loop.margins) + "score | verdict |",
              "|---|---|---|---|" + "---|" * (len(CORNERS) * len(loop.margins)) + "---|---|"]
    for name, r in (("start", row_s), ("final", row_f)):
        lines.append(f"| {name} | {r['k']} | {_f(r['fmax_tt_ghz'], '{:.4f}')} | {_f(r['fmax_ss_ghz'], '{:.4f}')} | "
                     + "".join(f"{_f(r[f'{m}_{c}'], '{:.4f}')} | " for c in CORNERS for m in loop.margins)
                     + f"{_f(r['score'], '{:.4f}')} | {r['verdict']} |")
    kp = {c: (row_f[f"fmax_{c}_ghz"] or 0) / row_s[f"fmax_{c}_ghz"] for c in CORNERS}
    se = {c: (final["figures"].get(f"fmax_{c}_ghz") or 0) / start["figures"][f"fmax_{c}_ghz"] for c in CORNERS}
    same = all((kp[c] > 1) == (se[c] > 1) for c in CORNERS)
    lines += ["", "Final over start, by klayout-pex: " + ", ".join(f"{c} {kp[c]:.4f}" for c in CORNERS)
              + "; by signoff extract: " + ", ".join(f"{c} {se[c]:.4f}" for c in CORNERS)
              + (". The two extractions rank the two points alike at both corners." if same
                 else ". The two extractions rank the two points differently."), ""]
    feas = sum(1 for r in rows if r["verdict"] == "feasible")
    lines += ["## Evaluations", "",
              f"{len(rows)} evaluations, {feas} feasible. Infeasible points by the first words of their first reason:", ""]
    why = {}
    for r in rows:
        if r["verdict"] == "infeasible":
            first = re.match(r"(.*?)(?=\s\d|:|;|$)", r["reasons"]).group(1)
            why[first] = why.get(first, 0) + 1
    lines += [f"- {k}: {v}" for k, v in sorted(why.items(), key=lambda kv: -kv[1])] or ["- none"]
    lines += ["", "## Time of one evaluation", "",
              f"Median over the {len(rows)} evaluations of the record, on 8 cores shared with other jobs:", "",
              "| step | median (s) |", "|---|---|"]
    for st in steps(loop.margins):
        vals = [r[f"t_{st}_s"] for r in rows if r[f"t_{st}_s"] is not None]
        lines.append(f"| {st} | {_f(statistics.median(vals) if vals else None, '{:.1f}')} |")
    tot = [r["t_total_s"] for r in rows if r["t_total_s"] is not None]
    lines.append(f"| one evaluation | {_f(statistics.median(tot) if tot else None, '{:.1f}')} |")
    lines += ["", "The record is reports/sizing/" + cell + ".csv, the final's figures "
              "reports/sizing/" + cell + ".final.json, both written by the run.", ""]
    return "\n".join(lines)
