"""Judging a divider's output: the phase-free period compare and the compare
with the function model, sample by sample.

Times are in seconds, T is the input period, n the division ratio.
"""
import numpy as np

from .divider_wave import crossings as crossing_times
from .spice import FAIL, PASS, BenchError, Result

TOL = 0.25              # an output period may differ from n T by this share of T
LOW, HIGH = 0.1, 0.9    # decided levels, shares of vdd: each output period reaches both
# A sample once an input cycle is taken at one phase, so it cannot sit on
# each pulse's extreme: between these it is undecided.
S_LOW, S_HIGH = 0.3, 0.7


def least_periods(cycles: int, n: int) -> int:
    """Periods a window of `cycles` input cycles must hold, counted from its first edge.

    The first edge lies within n cycles of the window's start, so at least
    floor(cycles / n) - 1 whole periods follow it (31 of 64 for n = 2, 20 for n = 3).
    """
    return cycles // n - 1


def phase_free(edges, t_from: float, t_to: float, T: float, n: int, cycles: int) -> Result:
    """pass when, from the first rising output edge in [t_from, t_to], every
    period equals n T within TOL T, no edge is missing at either end, and at
    least least_periods() periods are seen; fail otherwise."""
    if not (T > 0 and n >= 1 and t_to > t_from and cycles >= 2 * n):
        return Result.error(f"phase-free compare: unusable input T = {T!r}, n = {n!r}, "
                            f"window [{t_from!r}, {t_to!r}], {cycles!r} cycles")
    e = np.sort(np.asarray(edges, dtype=float))
    e = e[(e >= t_from) & (e <= t_to)]
    if e.size == 0:
        return Result(FAIL, "no rising output edge in the measured window: edges missing")
    lead = (e[0] - t_from) / T
    if lead > n + TOL:
        return Result(FAIL, f"first rising output edge {lead:.3f} T into the window, "
                            f"more than {n} T + {TOL:g} T: edges missing")
    tail = (t_to - e[-1]) / T
    p = np.diff(e) / T
    if p.size:
        dev = p - n
        k = int(np.argmax(np.abs(dev)))
        if abs(dev[k]) > TOL:
            return Result(FAIL, f"output period {k + 1} of {p.size} is {p[k]:.3f} T, expected {n} T "
                                f"within {TOL:g} T ({'an edge missing' if dev[k] > 0 else 'an extra edge'})")
    need = least_periods(cycles, n)
    if p.size < need:
        return Result(FAIL, f"{p.size} output periods in {cycles} input cycles, at least {need} expected: edges missing")
    if tail > n + TOL:
        return Result(FAIL, f"last rising output edge {tail:.3f} T before the window's end, "
                            f"more than {n} T + {TOL:g} T: edges missing")
    worst = float(np.max(np.abs(p - n)))
    return Result(PASS, f"{p.size} periods of {n} T, worst off by {worst:.4f} T",
                  {"periods": float(p.size), "worst_dev_t": worst})


def full_swing(t, v, edges, vdd: float) -> Result:
    """pass when the output goes below LOW vdd and above HIGH vdd between each
    two rising edges; fail names the period whose swing falls shortest.

    A runt that crosses vdd/2 keeps the periods right while the output never
    settles: the load sees no decided level, so the divider does not work.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    e = np.sort(np.asarray(edges, dtype=float))
    if e.size < 2:
        return Result.error("full-swing check: fewer than two rising edges")
    lows, highs = [], []
    for a, b in zip(e[:-1], e[1:]):
        seg = v[(t > a) & (t < b)]
        if seg.size == 0:
            return Result.error(f"full-swing check: no time point between edges at {a:.4e} and {b:.4e} s")
        lows.append(seg.min())
        highs.append(seg.max())
    k_low, k_high = int(np.argmax(lows)), int(np.argmin(highs))
    if lows[k_low] >= LOW * vdd:
        return Result(FAIL, f"output period {k_low + 1} of {len(lows)} falls only to {lows[k_low]:.3f} V, "
                            f"not below {LOW:g} vdd: no decided low level")
    if highs[k_high] <= HIGH * vdd:
        return Result(FAIL, f"output period {k_high + 1} of {len(highs)} rises only to {highs[k_high]:.3f} V, "
                            f"not above {HIGH:g} vdd: no decided high level")
    return Result(PASS, f"every period below {lows[k_low]:.3f} V and above {highs[k_high]:.3f} V",
                  {"worst_low_v": float(lows[k_low]), "worst_high_v": float(highs[k_high])})


def divides(t, v, t0: float, t1: float, T: float, n: int, cycles: int, vdd: float) -> Result:
    """phase_free over the rising edges of v in [t0, t1], then full_swing over
    the periods between them: the periods are right and each reaches both
    decided levels."""
    edges = crossing_times(t, v, vdd / 2, True)
    r = phase_free(edges, t0, t1, T, n, cycles)
    if r.status != PASS:
        return r
    sw = full_swing(t, v, edges[(edges >= t0) & (edges <= t1)], vdd)
    if sw.status != PASS:
        return sw
    return Result(PASS, f"{r.detail}; {sw.detail}", {**r.values, **sw.values})


def sample_phase(t, v, level: float, ref: float, T: float, ks, grid: int = 200) -> float:
    """The sampling phase phi: samples at ref + (k + phi) T, k in ks.

    A phase is good when the samples see every level of v between its
    crossings of `level` (as many sample changes as crossings between the
    first and last sample).  Of the good phases (of all, if none is good: a
    pulse shorter than a cycle), the one whose samples lie farthest from
    `level`.  Near f_max the rise and fall delays differ by more than T and
    one level is a short pulse: only a phase inside it sees every pulse.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    ks = np.asarray(list(ks), dtype=float)
    cross = np.sort(np.concatenate([crossing_times(t, v, level, True), crossing_times(t, v, level, False)]))
    phis = (np.arange(grid) + 0.5) / grid
    good, margin = np.zeros(grid, bool), np.zeros(grid)
    for j, phi in enumerate(phis):
        ts = ref + (ks + phi) * T
        vals = np.interp(ts, t, v)
        b = vals > level
        inside = np.count_nonzero((cross > ts[0]) & (cross < ts[-1]))
        good[j] = int(np.count_nonzero(b[1:] != b[:-1])) == inside
        margin[j] = float(np.min(np.abs(vals - level)))
    pick = np.where(good, margin, -1.0) if good.any() else margin
    return float(phis[int(np.argmax(pick))])


def decide(values, vdd: float, low: float = S_LOW, high: float = S_HIGH) -> list:
    """1 above `high` vdd, 0 below `low` vdd; anything between is undecided: BenchError."""
    bits = []
    for i, v in enumerate(values):
        if v > high * vdd:
            bits.append(1)
        elif v < low * vdd:
            bits.append(0)
        else:
            raise BenchError(f"undecided level: sample {i} is {v:.4g} V, between {low:g} and {high:g} vdd")
    return bits


def match_model(s: dict, m: list, max_lag: int) -> Result:
    """pass when s[k] == m[k - d + 1] for every sampled cycle k and one lag d in 0..max_lag.

    s: {cycle k: sampled bit}; m: the model's output before any edge (m[0])
    and after each edge j (m[j + 1]).  The least lag that matches is given.
    """
    if not s:
        return Result.error("no sampled cycle to compare")
    if min(s) < max_lag - 1 or max(s) + 1 >= len(m):
        return Result.error(f"samples of cycles {min(s)}..{max(s)} do not fit a model of "
                            f"{len(m) - 1} edges at lags 0..{max_lag}")
    firsts = []
    for d in range(max_lag + 1):
        bad = [k for k in sorted(s) if s[k] != m[k - d + 1]]
        if not bad:
            return Result(PASS, f"matches the model {d} cycle(s) late over {len(s)} cycles", {"lag": float(d)})
        firsts.append(f"lag {d}: cycle {bad[0]} is {s[bad[0]]}, model {m[bad[0] - d + 1]} ({len(bad)} differ)")
    return Result(FAIL, "differs from the model at every lag: " + "; ".join(firsts))
