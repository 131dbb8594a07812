"""Bracketed bisection over a monotone probe: fail below a threshold, pass above.

The probe at the low end must fail and the one at the high end must pass: a
result at either end of the bracket is an error, never a figure (review
finding R9).  Any error probe stops the search.  The search is bounded by a
probe count, not by time.
"""
from dataclasses import dataclass

from .spice import ERROR, FAIL, PASS, Result


@dataclass(frozen=True)
class Search:
    result: Result              # pass: x is the figure; error: why there is none
    x: float | None             # least passing x probed; None unless result passed
    probes: int
    trace: tuple                # (x, status) of every probe, in order


def bisect(probe, lo: float, hi: float, resolution: float, max_probes: int, label=None) -> Search:
    """Least passing x in [lo, hi], to within `resolution`, in at most `max_probes` probes.

    label(x) names a probe point in the messages, in the caller's unit (a
    search over ln(1/f) names its points in GHz).
    """
    name = label or (lambda x: f"{x:g}")
    if not lo < hi:
        raise ValueError(f"bracket [{lo}, {hi}] is empty")
    if not resolution > 0:
        raise ValueError(f"resolution {resolution} is not positive")
    if max_probes < 2:
        raise ValueError("a bracketed search needs at least the two end probes")
    trace = []

    def ask(x):
        r = probe(x)
        if not isinstance(r, Result):
            raise TypeError(f"probe({x}) returned {r!r}, not a Result")
        trace.append((x, r.status))
        return r

    def stop(why):
        return Search(Result.error(why), None, len(trace), tuple(trace))

    r = ask(lo)
    if r.status == ERROR:
        return stop(f"probe at the low end {name(lo)}: {r.detail}")
    if r.status == PASS:
        return stop(f"probe passes at the low end {name(lo)}: a result at either end of the bracket is an error")
    r = ask(hi)
    if r.status == ERROR:
        return stop(f"probe at the high end {name(hi)}: {r.detail}")
    if r.status == FAIL:
        return stop(f"probe fails at the high end {name(hi)}: a result at either end of the bracket is an error")
    while hi - lo > resolution:
        if len(trace) >= max_probes:
            return stop(f"{max_probes} probes used and the bracket [{name(lo)}, {name(hi)}] "
                        f"is still wider than {resolution:g}")
        mid = 0.5 * (lo + hi)
        r = ask(mid)
        if r.status == ERROR:
            return stop(f"probe at {name(mid)}: {r.detail}")
        if r.status == PASS:
            hi = mid
        else:
            lo = mid
    return Search(Result(PASS, f"fails at {name(lo)}, passes at {name(hi)}"), hi, len(trace), tuple(trace))
