"""Constraint searches: bracketed bisection, the bracket taken from the
neighbouring grid point's figure.

The first point of a table is searched over a first bracket; each further
point over the neighbour's figure +- span.  A bracket whose low end already
passes, or whose high end still fails, is moved that way and searched again,
its width doubled at each move (at most MAX_MOVES times, never past the
whole range): the bench framework's bisection refuses a result at either
end.  Probes are remembered by x, so a moved bracket does not run its shared
end twice.

Setup and hold of one data edge are one experiment read two ways: the data
pin moves at x before the clock edge (setup) or at h = -x after it (hold),
the same waveforms.  The setup search ends with a failing probe just below
its figure; where that probe kept the old value cleanly (decided), it is
the hold's passing end at -x, and the setup figure's probe (the new value
caught) the hold's failing end: the hold is bracketed to the same
resolution with no probe of its own.  Where the old value was not kept
cleanly there (an undecided output, or copies of different histories that
flip at different times), the hold is bisected between the setup's probe
and the nearest probe that kept it in every copy, reusing every probe
already run.
"""
from dataclasses import dataclass

from ..benches.bisect import bisect
from ..benches.spice import ERROR, FAIL, PASS, Result
from .runner import CharError

MAX_MOVES = 6
PREDICTED_SHARE = 0.05      # bracket half width around a predicted figure
RES_SHARE = 0.02            # a point with a neighbour: resolution 2% of its figure, if coarser


@dataclass(frozen=True)
class Found:
    x: float                # least passing x probed
    below: float            # greatest failing x probed (x - below <= resolution)
    below_result: Result    # what that probe saw
    probes: int             # probes run


def search(probe, whole: tuple, resolution: float, max_probes: int,
           near: float | None = None, span: float | None = None,
           first: tuple | None = None, known: dict | None = None) -> Found:
    """The least passing x.  probe(x) -> Result; x in any unit.  At most
    max_probes probes run in all, the moved brackets' included, so that a
    table's searches bound its ngspice runs (lark_prescaler.budget).

    whole: the range no bracket leaves; first: the bracket without a
    neighbour (default: whole); near, span: the neighbour's figure and the
    half width of the bracket around it; known: x -> Result of probes
    already run."""
    lo_all, hi_all = whole
    if not lo_all < hi_all:
        raise CharError(f"search range {whole} is empty")
    cache = {round(x, 9): r for x, r in (known or {}).items()}
    trace = []

    def cached(x):
        key = round(x, 9)
        if key not in cache:
            if len(trace) >= max_probes:
                raise CharError(f"search used its {max_probes} probes, moved brackets "
                                "included, and found no edge; probes "
                                + ", ".join(f"{x:g}: {st}" for x, st in trace))
            r = probe(x)
            if not isinstance(r, Result):
                raise CharError(f"probe({x:g}) gave {r!r}, not a Result")
            cache[key] = r
            trace.append((x, r.status))
        return cache[key]

    if near is None:
        lo, hi = first or whole
        lo, hi = max(lo_all, lo), min(hi_all, hi)
        if not lo < hi:
            raise CharError(f"first bracket {first} lies outside the range {whole}")
    else:
        if not (span and span > 0):
            raise CharError("a bracket from a neighbour needs a positive span")
        lo, hi = max(lo_all, near - span), min(hi_all, near + span)
        if not lo < hi:
            raise CharError(f"neighbour's figure {near:g} lies outside the range {whole}")
    for _ in range(MAX_MOVES + 1):
        s = bisect(cached, lo, hi, resolution, max_probes)
        if s.result.status == PASS:
            below = max(x for x, st in s.trace if st == FAIL)
            return Found(s.x, below, cache[round(below, 9)], len(trace))
        at_lo = cache.get(round(lo, 9))
        at_hi = cache.get(round(hi, 9))
        width = 2 * (hi - lo)
        if at_lo is not None and at_lo.status == PASS and lo > lo_all:
            lo, hi = max(lo_all, lo - width), lo
        elif at_hi is not None and at_hi.status == FAIL and hi < hi_all \
                and at_lo is not None and at_lo.status == FAIL:
            lo, hi = hi, min(hi_all, hi + width)
        else:
            seen = ", ".join(f"{x:g}: {st}" for x, st in trace)
            errs = [r.detail for r in cache.values() if r.status == ERROR]
            why = s.result.detail + (f" ({errs[0]})" if errs and errs[0] not in s.result.detail else "")
            raise CharError(f"search over [{lo:g}, {hi:g}]: {why}; probes {seen}")
    raise CharError(f"bracket moved {MAX_MOVES} times and holds no edge; probes "
                    + ", ".join(f"{x:g}: {st}" for x, st in trace))


def classify(levels: dict, want: dict, vdd: float, high=0.9, low=0.1) -> Result:
    """pass: every read at its wanted level; fail: one missed or undecided.

    An output between low and high x vdd is undecided, and an undecided
    output is not a working cell: fail, with the reason.
    """
    bad = []
    for name, v in levels.items():
        lv = 1 if v > high * vdd else 0 if v < low * vdd else None
        if lv != want[name]:
            bad.append(f"{name} = {v:.3g} V (want {want[name]})" if lv is not None
                       else f"{name} = {v:.3g} V undecided")
    if bad:
        return Result(FAIL, "; ".join(bad), dict(levels))
    return Result(PASS, "every read at its level", dict(levels))


def chain(axes, probe_for, resolution: float, max_probes: int, whole: tuple,
          first: tuple, span_share: float, span_min: float, log=None) -> list:
    """A constraint table searched point by point; figures in the probe's unit.

    axes: one index (1-D) or two (rows, columns).  probe_for(*index values)
    gives the probe of that point.  Each point's bracket comes from its
    neighbouring grid points: the point before it in its row (the row
    above's first for a row's first point), +- span_share of it (at least
    span_min); where the points to the left, above and above-left are all
    known, from left + above - above-left (the two transitions' effects
    add: to about 1 ps for lark_tspc_div23's MC, to 80 ps at lark_ppcla's
    slowest corner of the table, where the bracket moves), +- PREDICTED_SHARE
    of it (at least span_min / 2).  log, if given, gets (index values, near,
    span, figure, probes run) of each point.  The resolution is `resolution`,
    or RES_SHARE of the neighbour's figure where that is coarser.
    """
    def one(vals, near, span):
        res = resolution if near is None else max(resolution, RES_SHARE * abs(near))
        f = search(probe_for(*vals), whole, res, max_probes, near, span, first)
        if log is not None:
            log.append((vals, near, span, f.x, f.probes))
        return f.x

    def span_of(near, share):
        return max(span_min, share * abs(near))

    if len(axes) == 1:
        out, near = [], None
        for v in axes[0]:
            near = one((v,), near, None if near is None else span_of(near, span_share))
            out.append(near)
        return out
    rows = []
    for i, a in enumerate(axes[0]):
        row = []
        for j, b in enumerate(axes[1]):
            if i and j:
                near = row[j - 1] + rows[i - 1][j] - rows[i - 1][j - 1]
                span = max(span_min / 2, PREDICTED_SHARE * abs(near))
            elif j:
                near, span = row[j - 1], span_of(row[j - 1], span_share)
            elif i:
                near, span = rows[i - 1][0], span_of(rows[i - 1][0], span_share)
            else:
                near, span = None, None
            row.append(one((a, b), near, span))
        rows.append(row)
    return rows


def setup_hold_chain(axes, probe_for, holds, resolution: float, max_probes: int,
                     whole: tuple, first: tuple, span_share: float, span_min: float,
                     log=None) -> tuple:
    """(setup table, hold table) of one data edge, in the probe's unit.

    probe_for(a, b) gives the setup probe of a point (x: the data edge this
    long before the clock's); holds(a, b, x, result) says whether that
    probe's outcome keeps the old value, that is passes as a hold probe at
    -x.  The setup table is searched as `chain` does; each hold comes from
    the probes already run where they bracket it (see the module's text).
    """
    found = {}

    def remembered(a, b):
        p = probe_for(a, b)
        mine = found.setdefault((a, b), {})

        def probe(x):
            key = round(x, 9)
            if key not in mine:
                mine[key] = p(x)
            return mine[key]
        return probe

    setup = chain(axes, remembered, resolution, max_probes, whole, first,
                  span_share, span_min, log)
    hold = []
    for i, a in enumerate(axes[0]):
        row = []
        for j, b in enumerate(axes[1]):
            x = setup[i][j]
            res = max(resolution, RES_SHARE * abs(x))
            probe = remembered(a, b)

            def hold_probe(h, a=a, b=b, probe=probe):
                r = probe(-h)
                if r.status == ERROR:
                    return r
                return Result(PASS if holds(a, b, -h, r) else FAIL, r.detail, r.values)
            # the setup's probe caught the new value: there the hold fails.
            # The nearest probe below it that kept the old value cleanly is
            # the hold's passing end; bisect between them if they are apart
            kept = [k for k, r in found[(a, b)].items()
                    if k < x and r.status == FAIL and holds(a, b, k, r)]
            bracket = (-x, -max(kept)) if kept else (-x, -x + 2 * span_min)
            f = search(hold_probe, whole, res, max_probes, first=bracket)
            if log is not None:
                log.append(((a, b, "hold"), -x, None, f.x, f.probes))
            row.append(f.x)
        hold.append(row)
    return setup, hold
