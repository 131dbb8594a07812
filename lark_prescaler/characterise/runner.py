"""ngspice runs of one cell at one corner: a new folder a run, a count, the time.

Each run goes through the bench framework's `run` (one thread, `set
num_threads=1`, its own folder).  Tasks of a cell run on up to `jobs` worker
threads; a semaphore lets at most `jobs` ngspice processes run at once,
however the tasks nest.  A task that meets an error raises
CharError; the cell then has no Liberty figures.
"""
import re
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..benches.spice import PASS, run


class CharError(RuntimeError):
    """A characterisation step that gave no figure: the reason, never a number."""


class Runner:
    def __init__(self, folder, jobs: int, slots=None):
        """slots: a semaphore shared by the runners of cells characterised at
        the same time (default: this runner's own, of `jobs` slots)."""
        if not isinstance(jobs, int) or jobs < 1:
            raise CharError(f"jobs {jobs!r} is not a positive whole number")
        self.folder = Path(folder)
        self.jobs = jobs
        self.count = 0
        self.cpu_s = 0.0                # sum of the runs' own times
        self.rounds = {}                # lockstep batch -> rounds run
        self._lock = threading.Lock()
        self._slots = slots or threading.BoundedSemaphore(jobs)   # ngspice processes at once
        self._names = set()

    def clear(self) -> None:
        """Empty the cell's folder: no run of an older characterisation stays."""
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)

    def run(self, deck: str, name: str, measures):
        """One ngspice run in folder NAME (new); the Result of the bench framework."""
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
            raise CharError(f"run name {name!r} is not a plain folder name")
        with self._lock:
            if name in self._names:
                raise CharError(f"run name {name} used twice: one folder a run")
            self._names.add(name)
            self.count += 1
        with self._slots:
            t = time.monotonic()
            r = run(deck, self.folder / name, measures)
            with self._lock:
                self.cpu_s += time.monotonic() - t
        return r

    def values(self, deck: str, name: str, measures) -> dict:
        """The measures of a run that must pass; CharError with the reason otherwise."""
        r = self.run(deck, name, measures)
        if r.status != PASS:
            raise CharError(f"run {name}: {r.detail}")
        return r.values

    def map(self, tasks: dict) -> dict:
        """Run named tasks (callables of no argument) on the workers; every
        task's value, or CharError naming each task that failed."""
        out, errors = {}, []
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {k: pool.submit(f) for k, f in tasks.items()}
            for k, fut in futures.items():
                try:
                    out[k] = fut.result()
                except CharError as exc:
                    errors.append(f"{k}: {exc}")
        if errors:
            raise CharError("; ".join(errors))
        return out


def bound(plan: dict) -> int:
    """The most ngspice runs of a cell's plan: its tables, and for each lockstep
    batch its busiest member's probes (every round holds every member still
    searching, so a batch runs as many rounds as its longest search chain)."""
    return plan["tables"] + sum(max(m.values()) for m in plan["batches"].values())


def check_plan(cell: str, plan: dict, count: int, rounds: dict) -> None:
    """The runs a cell made fit its plan: the planned table runs exactly, each
    batch within its busiest member's probes.  CharError otherwise."""
    tables = count - sum(rounds.values())
    if tables != plan["tables"]:
        raise CharError(f"{cell}: {tables} table runs, its plan says {plan['tables']}: "
                        "the dry count (lark_prescaler.budget) no longer holds")
    for name, n in sorted(rounds.items()):
        if name not in plan["batches"]:
            raise CharError(f"{cell}: lockstep batch {name} is not in its plan")
        most = max(plan["batches"][name].values())
        if n > most:
            raise CharError(f"{cell}: batch {name} ran {n} rounds, more than its plan's {most}")
