"""The sizing loop of one cell: Nelder-Mead over the grouped factors,
budgeted by evaluations, resumed from its record."""
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from .. import sizingfile, tomlfile
from ..benches.spice import ROOT
from ..cells import get
from . import record, variables
from .evaluate import evaluate, steps, tags
from .objective import CORNERS, Bounds, Margin, judge

CONFIG = Path(__file__).with_name("loop.toml")
LIMITS = ROOT / "signoff" / "lark.limits.toml"
WINDOW_LIMITS = ROOT / "signoff" / "lark_window.limits.toml"
DEPTH = "delay.depth"
WORKER = "0"


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Config:
    budget: int
    simplex: float
    jobs: int
    at_once: int
    modes: tuple
    bounds: Bounds
    earlier: dict | None = None     # {"commit", "form"}: the record of the cell's form before this one


def _limit(rows: list, names, path) -> float:
    spec = {r.get("name"): r for r in rows if isinstance(r, dict)}
    out = []
    for n in names:
        if n not in spec or not isinstance(spec[n].get("max"), (int, float)):
            raise LoopError(f"limits file {path} has no row {n} with a max")
        out.append(float(spec[n]["max"]))
    return min(out)


def _margins(names, path) -> tuple:
    """Margin bounds from the pulse-window rows of the window configuration's limits file."""
    spec = {r.get("name"): r for r in tomlfile.load(path, "limits file", LoopError).get("spec", [])
            if isinstance(r, dict)}
    out = []
    for n in names:
        r = spec.get(n)
        if r is None or not isinstance(r.get("min"), (int, float)) or isinstance(r.get("min"), bool):
            raise LoopError(f"limits file {path} has no row {n} with a min")
        bench, _, figure = str(r.get("figure", "")).partition(".")
        if not bench or figure not in ("m_low", "m_high"):
            raise LoopError(f"limits file {path}: row {n} judges {r.get('figure')!r}, not a margin bench's m_low or m_high")
        if not set(CORNERS) <= set(r.get("corners", [])):
            raise LoopError(f"limits file {path}: row {n} is not judged at {' and '.join(CORNERS)}")
        out.append(Margin(n, figure, float(r["min"])))
    return tuple(out)


def config(cell: str, path=CONFIG, limits=LIMITS, window_limits=WINDOW_LIMITS) -> Config:
    data = tomlfile.load(path, "sizing loop configuration", LoopError)
    c = data.get("cell", {}).get(cell)
    if not isinstance(c, dict):
        raise LoopError(f"sizing loop configuration {path} has no [cell.{cell}] table")
    budget, simplex, jobs, at_once = (data.get(k) for k in ("budget", "simplex", "jobs", "at_once"))
    if not isinstance(budget, int) or budget < 2:
        raise LoopError(f"{path}: budget = {budget!r} is not a count of at least 2 evaluations")
    if not isinstance(simplex, float) or not 0 < simplex < 1:
        raise LoopError(f"{path}: simplex = {simplex!r} is not a share between 0 and 1")
    for k, v in (("jobs", jobs), ("at_once", at_once)):
        if not isinstance(v, int) or isinstance(v, bool) or v < 1:
            raise LoopError(f"{path}: {k} = {v!r} is not a positive count")
    area = c.get("area_max_um2")
    if not isinstance(area, (int, float)) or area <= 0:
        raise LoopError(f"{path}: cell {cell}: area_max_um2 = {area!r} is not a positive area")
    rows = tomlfile.load(limits, "limits file", LoopError).get("spec", [])
    ecyc = _limit(rows, c.get("ecyc_rows", []), limits) if c.get("ecyc_rows") else None
    if ecyc is None:
        raise LoopError(f"{path}: cell {cell} names no ecyc_rows")
    budget, jobs = c.get("budget", budget), c.get("jobs", jobs)
    if not isinstance(budget, int) or budget < 2:
        raise LoopError(f"{path}: budget = {budget!r} is not a count of at least 2 evaluations")
    if not isinstance(jobs, int) or isinstance(jobs, bool) or jobs < 1:
        raise LoopError(f"{path}: cell {cell}: jobs = {jobs!r} is not a positive count")
    earlier = c.get("earlier")
    if earlier is not None and not (
            isinstance(earlier, dict) and set(earlier) == {"commit", "form"}
            and isinstance(earlier["commit"], str) and re.fullmatch(r"[0-9a-f]{7,40}", earlier["commit"])
            and isinstance(earlier["form"], str) and earlier["form"].strip()):
        raise LoopError(f"{path}: cell {cell}: earlier = {earlier!r} is not {{commit = hex, form = text}}")
    margin_rows = c.get("margin_rows", [])
    if not isinstance(margin_rows, list) or not all(isinstance(n, str) for n in margin_rows):
        raise LoopError(f"{path}: cell {cell}: margin_rows = {margin_rows!r} is not a list of row names")
    margins = _margins(margin_rows, window_limits) if margin_rows else ()
    return Config(budget, simplex, jobs, at_once, tuple(c.get("modes", ())),
                  Bounds(ecyc, float(area), margins), earlier)


class Budget(Exception):
    pass


def _rel(path: Path, root: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else path.name


class Loop:
    def __init__(self, cell: str, budget=None, root=ROOT, csv=None, conf=None, at_once=None):
        self.cell, self.root = cell, Path(root)
        self.module = get(cell)
        self.sizing_path = self.root / "cells" / cell / "sizing.toml"
        self.sizing, self.start, self.groups = sizingfile.load_groups(self.sizing_path, self.module)
        self.conf = conf or config(cell)
        self.budget = budget or self.conf.budget
        self.at_once = at_once or self.conf.at_once
        self.csv = Path(csv) if csv else self.root / "reports" / "sizing" / f"{cell}.csv"
        self.margins = self.conf.bounds.margin_figures
        self.rows = record.read(self.csv, self.groups, self.conf.modes, self.margins)
        self.memo = {r["sizes"]: r for r in self.rows}
        self.calls = 0

    # the variables
    def x0(self) -> list:
        out = []
        for g in self.groups:
            if g.param:
                v = g.start
                if not g.low <= v <= g.high:
                    raise LoopError(f"{self.sizing_path}: the start's {g.param} = {v:g} is outside "
                                    f"group {g.name}'s range {g.low:g}..{g.high:g}")
                out.append(v)
            else:
                out.append(1.0)
        return out

    def candidate(self, x) -> dict:
        x = [float(v) if g.param == DEPTH else min(max(float(v), g.low), g.high) for v, g in zip(x, self.groups)]
        return variables.candidate(self.sizing, self.start, self.module.WIDTHS, self.groups, x), x

    def around(self) -> dict:
        """The last measured f_max of each bench run (Hz), where the searches start."""
        for r in reversed(self.rows):
            if r["fmax_tt_ghz"] is not None:
                return {t: r[self._fmax_col(t, c, m)] * 1e9 for t, c, m in tags(self.conf.modes)}
        return {}

    @staticmethod
    def _fmax_col(tag, c, m):
        return f"fmax_{tag}_ghz" if m is not None else f"fmax_{c}_ghz"

    # one evaluation, recorded
    def evaluate(self, x, folder=None) -> dict:
        s, x = self.candidate(x)
        key = variables.key(s)
        if key in self.memo:
            return self.memo[key]
        return self.evaluate_sizing(s, x, folder)

    def evaluate_sizing(self, s: dict, x, folder=None) -> dict:
        """Evaluate sizing s, whose factors are x, and append its row."""
        if len(self.rows) >= self.budget:
            raise Budget()
        k = len(self.rows)
        folder = Path(folder) if folder else self.root / "build" / "sizing" / self.cell / WORKER / str(k)
        t = time.monotonic()
        o = evaluate(self.cell, s, folder, f"iter-{self.cell}-{WORKER}", self.conf.modes,
                     self.conf.jobs, self.around(), at_once=self.at_once, margins=self.margins)
        total = time.monotonic() - t
        start = self.rows[0] if self.rows else None
        if start is None and o.failed:
            raise LoopError(f"the start sizing gives no figures: {'; '.join(o.reasons)}")
        v = judge(o.figures, o.reasons if o.failed else [], start or o.figures, self.conf.bounds)
        row = {"k": k, "folder": _rel(folder, self.root), "sizes": variables.key(s), "drc_lvs": o.drc_lvs,
               "verdict": "feasible" if v.feasible else "infeasible", "score": v.score, "cost": v.cost,
               "reasons": "; ".join(v.reasons), "t_total_s": total}
        row.update({f"x_{g.name}": val for g, val in zip(self.groups, x)})
        for c in record.columns(self.groups, self.conf.modes, self.margins):
            if c.startswith(("fmax_", "ecyc_", "area_", "function", "powerup", "m_low_", "m_high_")):
                row[c] = o.figures.get(c)
        row.update({f"t_{st}_s": o.times.get(st) for st in steps(self.margins)})
        record.append(self.csv, self.groups, self.conf.modes, row, self.margins)
        row = record.read(self.csv, self.groups, self.conf.modes, self.margins)[-1]
        self.rows.append(row)
        self.memo[row["sizes"]] = row
        self.progress(row)
        return row

    def best(self):
        ok = [r for r in self.rows if r["verdict"] == "feasible"]
        return max(ok, key=lambda r: (r["score"], -r["k"])) if ok else None

    def progress(self, row) -> None:
        b = self.best()
        times = {st: row[f"t_{st}_s"] for st in steps(self.margins) if row[f"t_{st}_s"] is not None}
        longest = max(times, key=times.get) if times else "none"
        score = f"{row['score']:.4f}" if row["score"] is not None else "none"
        best = f"{b['score']:.4f} (k {b['k']})" if b else "none feasible"
        print(f"{self.cell} {row['k'] + 1} of {self.budget}: {row['verdict']} score {score}; best {best}; "
              f"longest step {longest} {times.get(longest, 0):.1f} s of {row['t_total_s']:.1f} s"
              + (f"; {row['reasons']}" if row["reasons"] else ""), flush=True)

    def cost(self, x) -> float:
        self.calls += 1
        return self.evaluate(x)["cost"]

    def screen(self, x0) -> list:
        """The start with each other whole stack depth of its range; the point
        of least cost (a feasible one by score, else the least shortfall, the
        start on a tie) keeps its depth for the search."""
        points = [list(x0)]
        for i, g in enumerate(self.groups):
            if g.param == DEPTH:
                for d in range(int(g.low), int(g.high) + 1):
                    if d != x0[i]:
                        points.append([float(d) if j == i else v for j, v in enumerate(x0)])
        rows = [self.evaluate(x) for x in points]
        return points[min(range(len(rows)), key=lambda n: (rows[n]["cost"], n))]

    def run(self) -> None:
        """Nelder-Mead from the start, each evaluation recorded.  The stack
        depth is a whole number, so it is screened at the start point and
        kept, and Nelder-Mead searches the other variables.  On a resume the
        search is replayed: the recorded rows answer every point already
        evaluated, so it continues where the record ends."""
        try:
            x0 = self.screen(self.x0())
        except Budget:
            x0 = None
        free = [i for i, g in enumerate(self.groups) if g.param != DEPTH]
        if x0 is not None and free:
            def full(xf):
                x = list(x0)
                for i, v in zip(free, xf):
                    x[i] = float(v)
                return x

            simplex = [[x0[i] for i in free]]
            for n, i in enumerate(free):
                g, x = self.groups[i], list(simplex[0])
                down = x0[i] * self.conf.simplex
                # a parameter, or a factor already at its low end, steps up
                x[n] = down if not g.param and down >= g.low else min(g.high, x0[i] / self.conf.simplex)
                simplex.append(x)
            bounds = [(self.groups[i].low, self.groups[i].high) for i in free]
            try:
                minimize(lambda xf: self.cost(full(xf)), np.array(simplex[0]), method="Nelder-Mead",
                         bounds=bounds, options={"initial_simplex": np.array(simplex), "maxfev": 4 * self.budget,
                                                 "xatol": 0.005, "fatol": 0.002})
            except Budget:
                pass
        print(f"{self.cell}: {len(self.rows)} evaluations recorded in {self.csv.relative_to(self.root)}", flush=True)


def main_loop(cell, budget=None, at_once=None) -> int:
    try:
        Loop(cell, budget, at_once=at_once).run()
    except (LoopError, record.RecordError, sizingfile.SizingError) as exc:
        print(f"sizing {cell}: {exc}", file=sys.stderr)
        return 1
    return 0
