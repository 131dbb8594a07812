"""The loop's objective: min(f_tt / f_tt0, f_ss / f_ss0) over the start's
figures, and the verdict of a point against the loop's bounds."""
from dataclasses import dataclass

CORNERS = ("tt", "ss")
# cost of a point with no figures (a failed step): above any point with figures
FAILED_COST = 10.0
# Searches end on one grid of rates, 1% apart, so two equal f_max differ
# only by rounding; the record keeps 12 digits.
TIE = 1e-5


@dataclass(frozen=True)
class Margin:
    """A pulse-window row of the window configuration, a lower bound at each corner."""
    row: str
    figure: str                 # the margin bench's figure: m_low or m_high
    min: float


@dataclass(frozen=True)
class Bounds:
    ecyc_max_fj: float          # E_cyc at 2 GHz, tt
    area_max_um2: float
    margins: tuple = ()         # Margin rows, judged at tt and ss

    @property
    def margin_figures(self) -> tuple:
        return tuple(dict.fromkeys(m.figure for m in self.margins))


@dataclass(frozen=True)
class Verdict:
    feasible: bool
    score: float | None         # min of the two corners' ratios
    cost: float                 # what the optimiser minimises
    reasons: tuple


def judge(figures: dict, failed: list, start: dict, bounds: Bounds) -> Verdict:
    """A feasible point costs -score (at most -1, since no corner may fall);
    an infeasible one with figures costs its summed shortfalls (at least 0),
    and one without figures FAILED_COST."""
    if failed:
        return Verdict(False, None, FAILED_COST, tuple(failed))
    reasons, short = [], 0.0
    ratios = {}
    for c in CORNERS:
        f, f0 = figures[f"fmax_{c}_ghz"], start[f"fmax_{c}_ghz"]
        ratios[c] = f / f0
        if f < f0 * (1 - TIE):
            reasons.append(f"f_max at {c} {f:.4f} GHz is below the start's {f0:.4f} GHz")
            short += 1 - f / f0
    score = min(ratios.values())
    for name in ("function", "powerup"):
        if figures[name] != 1:
            reasons.append(f"{name} fails")
            short += 1
    e = figures.get("ecyc_2g_fj")
    if e is None:
        reasons.append("no E_cyc at 2 GHz: f_max at tt is below 2 GHz")
        short += 1
    elif e > bounds.ecyc_max_fj:
        reasons.append(f"E_cyc {e:.2f} fJ at 2 GHz, tt, is above the bound {bounds.ecyc_max_fj:.2f} fJ")
        short += e / bounds.ecyc_max_fj - 1
    a = figures["area_um2"]
    if a > bounds.area_max_um2:
        reasons.append(f"area {a:.3f} um2 is above the bound {bounds.area_max_um2:.3f} um2")
        short += a / bounds.area_max_um2 - 1
    for c in CORNERS:
        for m in bounds.margins:
            v = figures.get(f"{m.figure}_{c}")
            if v is None:
                reasons.append(f"{m.figure} at {c} has no figure: P never crosses vdd/2 (row {m.row})")
                short += 1
            elif v < m.min:
                reasons.append(f"{m.figure} at {c} {v:.4f} is below {m.min:g} (row {m.row})")
                short += 1 - v / m.min
    if reasons:
        return Verdict(False, score, short, tuple(reasons))
    return Verdict(True, score, -score, ())
