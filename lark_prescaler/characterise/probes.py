"""Probes of several constraint searches, run in lockstep: one ngspice
process a round.

A probe deck simulates a few nanoseconds; starting ngspice with the kit's
models costs more than that.  So the searches of a cell (setup, hold, pulse
width; each a chain of bracketed bisections, one thread each) hand their
probes to one Lockstep.  When every search still running has handed in its
next probe, the round runs them all as separate copies of the cell, each
with its own input sources, in one transient; each search gets its own
pass, fail or error back and its bisection goes on.  The bisection itself
is the bench framework's, unchanged.
"""
import threading
from dataclasses import dataclass
from functools import partial

from ..benches.spice import ERROR, BenchError, Result
from .decks import probe_deck
from .runner import CharError
from .search import classify, setup_hold_chain


@dataclass(frozen=True)
class ProbeSpec:
    """One probe: copies of the cell (name -> (.ic state, input waves)), the
    levels read (name, copy, output, time s) and the level each must have."""
    copies: dict
    reads: tuple
    want: dict
    stop_s: float


class Lockstep:
    def __init__(self, ctx, name: str, members):
        self.ctx = ctx
        self.name = name
        self.active = set(members)
        self.pending = {}
        self.results = {}
        self.rounds = 0
        self.cond = threading.Condition()

    def probe(self, member: str, spec: ProbeSpec) -> Result:
        with self.cond:
            if member not in self.active:
                raise RuntimeError(f"{member} probes after leaving {self.name}")
            self.pending[member] = spec
            self._maybe_run()
            while member not in self.results:
                self.cond.wait()
            return self.results.pop(member)

    def leave(self, member: str) -> None:
        with self.cond:
            self.active.discard(member)
            self._maybe_run()

    def _maybe_run(self):
        """Run the round once every active member has a probe in (lock held)."""
        if not self.pending or set(self.pending) != self.active:
            return
        specs, self.pending = self.pending, {}
        self.rounds += 1
        self.ctx.runner.rounds[self.name] = self.rounds
        try:
            out = self._round(specs)
        except BenchError as exc:
            out = {m: Result.error(f"round {self.rounds} of {self.name}: {exc}") for m in specs}
        self.results.update(out)
        self.cond.notify_all()

    def _round(self, specs: dict) -> dict:
        ctx = self.ctx
        copies, reads, names = {}, [], {}
        for i, (m, spec) in enumerate(sorted(specs.items())):
            for sub, copy in spec.copies.items():
                copies[f"m{i}{sub}"] = copy
            for rname, sub, o, t in spec.reads:
                full = f"m{i}{sub}_{rname}"
                reads.append((full, f"m{i}{sub}", o, t))
                names.setdefault(m, {})[full] = rname
        stop = max(s.stop_s for s in specs.values())
        deck = probe_deck(f"{ctx.cell} {self.name}, round {self.rounds}: " + ", ".join(sorted(specs)),
                          ctx.cell, ctx.corner, ctx.netlist, ctx.pins, ctx.inputs, ctx.outputs,
                          ctx.grid.loads[0], copies, reads, stop, ctx.fixtures)
        r = ctx.runner.run(deck, f"{self.name}_{self.rounds:03d}", [x[0] for x in reads])
        out = {}
        for m, spec in specs.items():
            if r.status == ERROR:
                out[m] = Result.error(f"run {self.name}_{self.rounds:03d}: {r.detail}")
                continue
            levels = {names[m][full]: r.values[full.lower()] for full in names[m]}
            out[m] = classify(levels, spec.want, ctx.corner.vdd)
        return out


def member_probe(batch: Lockstep, member: str, make_spec):
    """A probe function for the bisection: x -> Result, through the batch.
    make_spec(x) -> ProbeSpec; a spec it cannot build is that probe's error."""
    def probe(x):
        try:
            spec = make_spec(x)
        except BenchError as exc:
            return Result.error(str(exc))
        return batch.probe(member, spec)
    return probe


def run_members(batch: Lockstep, jobs: dict) -> dict:
    """Run each member's job (a callable) on its own thread; each leaves the
    batch when its job ends, so the others' rounds go on without it."""
    out, errors, crashes = {}, {}, {}

    def work(m, f):
        try:
            out[m] = f()
        except CharError as exc:
            errors[m] = str(exc)
        except Exception as exc:        # a fault of the code: raised again below
            crashes[m] = exc
        finally:
            batch.leave(m)

    threads = [threading.Thread(target=work, args=(m, f), name=f"{batch.name}:{m}")
               for m, f in jobs.items()]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if crashes:
        raise sorted(crashes.items())[0][1]
    if errors:
        raise CharError("; ".join(f"{m}: {e}" for m, e in sorted(errors.items())))
    return out


def setup_hold_tables(batch: Lockstep, member: str, spec_for, axes, vdd: float,
                      **search_args):
    """Setup and hold tables (ns) of one data edge from one search a point.

    spec_for(kind, a, b, x_ps) -> ProbeSpec, kind "setup" or "hold"; the
    setup probe at x and the hold probe at -x must be the same waveforms,
    wanting the new and the old value.  search_args: those of
    search.setup_hold_chain after the probe and the holds test."""
    def probe_for(a, b):
        return member_probe(batch, member, partial(spec_for, "setup", a, b))

    def holds(a, b, x, result):
        s, h = spec_for("setup", a, b, x), spec_for("hold", a, b, -x)
        if s.copies != h.copies or s.reads != h.reads:
            raise CharError(f"setup at {x:g} and hold at {-x:g} are not the same waveforms")
        return bool(result.values) and classify(result.values, h.want, vdd).status == "pass"

    setup, hold = setup_hold_chain(axes, probe_for, holds, **search_args)
    return ([[v * 1e-3 for v in row] for row in setup],
            [[v * 1e-3 for v in row] for row in hold])
