"""The loop's record, reports/sizing/CELL.csv: one row an evaluation.

The loop resumes by reading it back, so every row is checked whole: a
garbled row stops the loop with its line number, never a skipped row.
"""
import csv
import math

from .evaluate import steps, tags
from .objective import CORNERS

VERDICTS = ("feasible", "infeasible")


class RecordError(ValueError):
    pass


def columns(groups, modes, margins=()) -> list:
    """margins: the margin bench's figures that bound the cell, a column each a corner."""
    cols = ["k", "folder"] + [f"x_{g.name}" for g in groups] + ["sizes"]
    cols += [f"fmax_{t}_ghz" for t, _, m in tags(modes) if m is not None]
    cols += ["fmax_tt_ghz", "fmax_ss_ghz", "ecyc_2g_fj", "area_um2", "function", "powerup"]
    cols += [f"{m}_{c}" for c in CORNERS for m in margins]
    cols += ["drc_lvs", "verdict", "score", "cost", "reasons"]
    cols += [f"t_{s}_s" for s in steps(margins)] + ["t_total_s"]
    return cols


FIGURES = ("fmax_", "ecyc_2g_fj", "area_um2", "function", "powerup", "score", "m_low_", "m_high_")


def _number(text: str, where: str, blank=True):
    if text == "" and blank:
        return None
    try:
        v = float(text)
    except ValueError:
        raise RecordError(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(v):
        raise RecordError(f"{where} is {text!r}, not a finite number")
    return v


def read(path, groups, modes, margins=()) -> list:
    """The rows of the record, each a dict of parsed values; [] when there is no file."""
    cols = columns(groups, modes, margins)
    if not path.exists():
        return []
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != cols:
        raise RecordError(f"{path} line 1: the header is not the loop's columns {','.join(cols)}")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        where = f"{path} line {n}"
        if len(line) != len(cols):
            raise RecordError(f"{where}: {len(line)} fields, not {len(cols)}")
        raw = dict(zip(cols, line))
        row = {}
        try:
            k = int(raw["k"])
        except ValueError:
            raise RecordError(f"{where}: k is {raw['k']!r}, not a whole number") from None
        if k != n - 2:
            raise RecordError(f"{where}: k is {k}, not {n - 2}: rows are missing or out of order")
        row["k"] = k
        for g in groups:
            v = _number(raw[f"x_{g.name}"], f"{where}: x_{g.name}", blank=False)
            if not g.low - 1e-9 <= v <= g.high + 1e-9:
                raise RecordError(f"{where}: x_{g.name} = {v} is outside its range {g.low}..{g.high}")
            if g.param == "delay.depth" and v != round(v):
                raise RecordError(f"{where}: x_{g.name} = {v} is not a whole stack depth")
            row[f"x_{g.name}"] = v
        if not raw["sizes"] or "=" not in raw["sizes"]:
            raise RecordError(f"{where}: sizes {raw['sizes']!r} name no device width")
        if raw["verdict"] not in VERDICTS:
            raise RecordError(f"{where}: verdict {raw['verdict']!r} is none of {', '.join(VERDICTS)}")
        if raw["drc_lvs"] not in ("pass", "fail", ""):
            raise RecordError(f"{where}: drc_lvs {raw['drc_lvs']!r} is not pass, fail or empty")
        for c in cols:
            if c.startswith(FIGURES) or c.startswith("t_"):
                row[c] = _number(raw[c], f"{where}: {c}")
        row["cost"] = _number(raw["cost"], f"{where}: cost", blank=False)
        if raw["verdict"] == "feasible" and (row["score"] is None or raw["reasons"]):
            raise RecordError(f"{where}: a feasible row needs a score and no reasons")
        if raw["verdict"] == "infeasible" and not raw["reasons"]:
            raise RecordError(f"{where}: an infeasible row needs its reasons")
        for c in ("folder", "sizes", "drc_lvs", "verdict", "reasons"):
            row[c] = raw[c]
        rows.append(row)
    return rows


def _text(v) -> str:
    if v is None:
        return ""
    if isinstance(v, float):
        return f"{v:.12g}"
    return str(v)


def append(path, groups, modes, row: dict, margins=()) -> None:
    cols = columns(groups, modes, margins)
    missing = [c for c in cols if c not in row]
    if missing:
        raise RecordError(f"row {row.get('k')} has no {', '.join(missing)}")
    new = not path.exists()
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        if new:
            w.writerow(cols)
        w.writerow([_text(row[c]) for c in cols])
