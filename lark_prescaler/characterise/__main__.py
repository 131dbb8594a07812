"""python -m lark_prescaler.characterise [--corner tt|ss] [--cells ...] [--jobs N]
                                         [--check-interp]

Characterises the cells at each corner in build/characterise/CORNER/CELL/
(one folder an ngspice run), keeps each cell's figures in
build/characterise/CORNER/CELL.json with the hash of the netlist they came
from, and writes lib/LIBRARY_CORNER.lib from the figures of every cell of
each library: lark, the row cells, and lark_cores, the pulse-clocked cores,
which are no row cells.  A cell left out by --cells is taken from its earlier figures if
they were made from the same netlist and the same complement inverters.  A cell that fails loses its earlier
figures, and a library that is not written is removed from the output
folder.
Prints the ngspice run count and the wall time per cell and corner.  Exits
non-zero on any error.
"""
import argparse
import hashlib
import json
import os
import sys
from pathlib import Path
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from importlib import import_module

from ..benches.spice import ROOT, BenchError, extracted_netlist, load_corners
from . import complement
from .common import context
from .grid import GRID, PULSE_GRID
from .interp import check as interp_check
from .liberty import LibertyError, library
from .toggle import describe
from .runner import CharError, Runner, check_plan

LIBRARIES = {"lark": ("lark_tspc_div2", "lark_tspc_div23", "lark_pgen", "lark_ppcla",
                      "lark_pl_div2"),
             "lark_cores": ("lark_pl_div2_core",)}
CELLS = tuple(c for cells in LIBRARIES.values() for c in cells)
# a library's first grid, whose templates head it (default GRID)
HEAD_GRID = {"lark_cores": PULSE_GRID}
CORNERS = ("tt", "ss")
# cells of their own module; every other cell is characterised from its
# description (toggle)
MODULES = {"lark_tspc_div23": "tspc_div23", "lark_pgen": "pgen", "lark_ppcla": "ppcla"}
BUILD = ROOT / "build" / "characterise"
LIB = ROOT / "lib"


def library_of(cell: str) -> str:
    """The library that holds the cell's Liberty."""
    for name, cells in LIBRARIES.items():
        if cell in cells:
            return name
    raise KeyError(f"no library holds {cell!r}")


def module(cell: str):
    if cell in MODULES:
        return import_module(f".{MODULES[cell]}", __package__)
    return describe(cell)


def netlist_hash(cell: str) -> str:
    return hashlib.sha256(extracted_netlist(cell).read_bytes()).hexdigest()


def fixture_sizes(fixtures: dict) -> dict:
    """pin -> [generator, MNC w, MPC w, l] of each complement inverter, as the figures keep them."""
    return {pin: [f.generator, f.wn, f.wp, f.l] for pin, f in sorted(fixtures.items())}


def current_fixtures(cell: str) -> dict:
    m = module(cell)
    return fixture_sizes(complement.inverters(cell, getattr(m, "COMPLEMENTS", None), m.INPUTS))


def characterise(cell: str, corner: str, jobs: int, check_interp: bool, slots=None) -> dict:
    m = module(cell)
    # the figures of an earlier run go first: a run that fails leaves none behind
    (BUILD / corner / f"{cell}.json").unlink(missing_ok=True)
    runner = Runner(BUILD / corner / cell, jobs, slots)
    runner.clear()
    ctx = context(cell, corner, m.INPUTS, m.OUTPUTS, runner, m.LIBERTY.get("grid", GRID),
                  complements=getattr(m, "COMPLEMENTS", None))
    t = time.monotonic()
    result = m.characterise(ctx)
    result["runs"] = runner.count
    result["rounds"] = dict(runner.rounds)
    check_plan(cell, m.plan(ctx.grid), runner.count, runner.rounds)
    result["wall_s"] = round(time.monotonic() - t, 2)
    result["ngspice_s"] = round(runner.cpu_s, 2)
    result["netlist_sha256"] = netlist_hash(cell)
    result["fixtures"] = fixture_sizes(ctx.fixtures)
    result["grid"] = {"transitions": ctx.grid.transitions, "loads": ctx.grid.loads,
                      "constraint": ctx.grid.constraint}
    print(f"{cell} {corner}: {result['runs']} ngspice runs, wall {result['wall_s']:.1f} s "
          f"(sharing {jobs} jobs with the other cells), ngspice {result['ngspice_s']:.1f} s "
          "(the runs' own times added up)", flush=True)
    if check_interp and hasattr(m, "delay_tables"):
        n0, t0 = runner.count, time.monotonic()
        arcs = {f"{a['related_pin']}->{a['pin']}": a for a in result["arcs"]}
        rows = interp_check(ctx, m, arcs, result)
        result["interp"] = interp_summary(rows)
        worst, ok = result["interp"]["worst"], result["interp"]["pass"]
        print(f"{cell} {corner}: interpolation check {'passed' if ok else 'FAILED'}, "
              f"{len(rows)} mid-points in {runner.count - n0} runs, "
              f"{time.monotonic() - t0:.1f} s; worst {worst[0]} {worst[1]} at {worst[2]:g} ns, "
              f"{worst[3]:g} pF: ngspice {worst[4] * 1e3:.2f} ps, interpolated "
              f"{worst[5] * 1e3:.2f} ps, {worst[6]:.0%} of the 5%-or-2-ps bound", flush=True)
    return result


def interp_summary(rows) -> dict:
    """The mid-point rows' count, the worst row (greatest share of its bound)
    and whether it lies within the bound."""
    if not rows:
        raise CharError("the interpolation check compared no mid-point")
    worst = max(rows, key=lambda r: r[-1])
    return {"points": len(rows), "worst": list(worst), "pass": worst[-1] <= 1.0}


def write_library(corner, cells_done: dict, out=None, failed=()) -> list:
    """Write lib/LIBRARY_CORNER.lib of each library whose cells all have
    figures of their current netlists and none failed in this run; the
    reasons a library was not written otherwise.  A library that is not
    written is removed: none from an earlier run stays to look like this
    run's."""
    out = Path(out) if out else LIB
    why = []
    for name, cells in LIBRARIES.items():
        if not cells:
            continue
        target = out / f"{name}_{corner.name}.lib"
        try:
            missing = _write_library(corner, name, cells, cells_done, target, failed)
        except LibertyError as exc:
            target.unlink(missing_ok=True)
            missing = [str(exc)]
        if missing:
            target.unlink(missing_ok=True)
        why += [f"lib/{target.name} not written: {w}" for w in missing]
    return why


def _write_library(corner, name, cells, cells_done: dict, target: Path, failed) -> list:
    missing, pairs = [], []
    for cell in cells:
        path = BUILD / corner.name / f"{cell}.json"
        if cell in failed:
            missing.append(f"{cell}: failed in this run")
            continue
        if cell in cells_done:
            result = cells_done[cell]
        elif path.is_file():
            try:
                result = json.loads(path.read_text())
            except json.JSONDecodeError as exc:
                missing.append(f"{cell}: {path.name} is not valid JSON ({exc})")
                continue
            try:
                current = netlist_hash(cell)
                inverters = current_fixtures(cell)
            except (BenchError, CharError) as exc:
                missing.append(f"{cell}: {exc}")
                continue
            if result.get("netlist_sha256") != current:
                missing.append(f"{cell}: figures in {path.name} come from another netlist; "
                               "characterise it again")
                continue
            if result.get("fixtures", {}) != inverters:
                missing.append(f"{cell}: figures in {path.name} come from another complement "
                               "inverter; characterise it again")
                continue
            print(f"{cell} {corner.name}: figures of an earlier run (same netlist)")
        else:
            missing.append(f"{cell}: not characterised at {corner.name}")
            continue
        pairs.append((result, module(cell).LIBERTY))
    if missing:
        return missing
    text = library(f"{name}_{corner.name}", corner, pairs, HEAD_GRID.get(name, GRID))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return []


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.characterise",
                                 description="Liberty of the lark-prescaler cells from ngspice.")
    ap.add_argument("--corner", choices=CORNERS, help="one corner (default: both)")
    ap.add_argument("--cells", nargs="+", choices=CELLS, metavar="CELL",
                    help=f"cells to characterise (default: all: {' '.join(CELLS)})")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="ngspice processes at once (default: the number of cores)")
    ap.add_argument("--out", help="folder of the written libraries (default: lib/); "
                                  "CI writes build/lib and compares it with lib/")
    ap.add_argument("--check-interp", action="store_true",
                    help="also simulate the delay tables' mid-points and report the worst "
                         "interpolation error")
    a = ap.parse_args(argv)
    if a.jobs < 1:
        ap.error("--jobs must be at least 1")
    try:
        corners = load_corners()
    except BenchError as exc:
        print(f"characterise: error: {exc}", file=sys.stderr)
        return 1
    names = [a.corner] if a.corner else list(CORNERS)
    errors = []
    for name in names:
        if name not in corners:
            errors.append(f"corner {name} is not in the limits file")
    names = [n for n in names if n in corners]
    # Every cell at every corner at once: the long constraint chains of one
    # cell leave cores that the others use; `jobs` slots bound the ngspice
    # processes of all of them together.
    slots = threading.BoundedSemaphore(a.jobs)
    pairs = [(n, cell) for n in names for cell in (a.cells or CELLS)]
    t0 = time.monotonic()
    done = {n: {} for n in names}
    failed = {n: set() for n in names}
    with ThreadPoolExecutor(max_workers=len(pairs)) as pool:
        futures = {p: pool.submit(characterise, p[1], p[0], a.jobs, a.check_interp, slots)
                   for p in pairs}
        for (name, cell), fut in futures.items():
            try:
                result = fut.result()
            except (CharError, BenchError, LibertyError) as exc:
                errors.append(f"{cell} {name}: {exc}")
                failed[name].add(cell)
                print(f"{cell} {name}: error: {exc}", file=sys.stderr, flush=True)
                continue
            done[name][cell] = result
            path = BUILD / name / f"{cell}.json"
            path.write_text(json.dumps(result, indent=1) + "\n")
            if not result.get("interp", {}).get("pass", True):
                errors.append(f"{cell} {name}: linear interpolation between grid points is "
                              "off by more than 5% or 2 ps: the grid needs more points")
    print(f"all: {sum(r['runs'] for d in done.values() for r in d.values())} ngspice runs, "
          f"wall {time.monotonic() - t0:.1f} s on {a.jobs} jobs")
    for name in names:
        errors += write_library(corners[name], done[name], a.out, failed[name])
    for e in errors:
        print(f"characterise: error: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
