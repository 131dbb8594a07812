"""Dry count of CI's ngspice runs, for the lines of doc/ci-budget.md."""
import re
import tomllib
from pathlib import Path

from .benches import divider as dv
from .benches import capture, edges, fmin, margin
from .benches.divider_cells import CELLS as DIVIDERS
from .characterise import __main__ as char
from .characterise import pgen_check
from .characterise.grid import GRID
from .characterise.runner import bound

ROOT = Path(__file__).resolve().parents[1]
CONF = ROOT / "signoff" / "lark.toml"
LIMITS = ROOT / "signoff" / "lark.limits.toml"
DOC = ROOT / "doc" / "ci-budget.md"
WINDOW = ROOT / "signoff" / "lark_window.toml"
WINDOW_LIMITS = ROOT / "signoff" / "lark_window.limits.toml"


class BudgetError(ValueError):
    pass


def divider_runs(command: str) -> int:
    """At most this many ngspice runs for one corner of a divider bench command."""
    words = command.split()
    cell = next((w for w in words if w in DIVIDERS), None)
    if cell is None:
        raise BudgetError(f"divider bench command names no known divider: {command}")
    only = words[words.index("--only") + 1] if "--only" in words else None
    div = DIVIDERS[cell]
    patterns = 3 if div.mode else 1                 # MC = 0, 1, toggling
    powerup = len(div.states) * patterns
    # bisection, re-checks, E_cyc at two rates with a driver run each, C_in
    fmax = dv.MAX_PROBES + len(dv.CHECKS) + 2 * 2 + 1
    return {"powerup": powerup, "fmax": fmax, None: fmax + powerup}[only]


def bench_runs(bench: dict) -> int:
    """ngspice runs of one [[bench]] at one corner."""
    if "deck" in bench:
        return 1
    cmd = bench.get("command", "")
    if "lark_prescaler.benches.divider" in cmd:
        return divider_runs(cmd)
    if "lark_prescaler.characterise.pgen_check" in cmd:
        return pgen_check.RUNS
    if "lark_prescaler.benches.capture" in cmd:
        return capture.RUNS
    raise BudgetError(f"bench {bench.get('name')}: no count for its command {cmd!r}")


def count() -> dict:
    """{'signoff spec': n, 'signoff faults': n}: ngspice runs at most."""
    conf = tomllib.loads(CONF.read_text())
    lim = tomllib.loads(LIMITS.read_text())
    corners = [c["name"] for c in lim.get("corner", [])]
    benches = {b["name"]: b for b in conf.get("bench", [])}
    rows = lim.get("spec", [])
    used = {r["figure"].split(".")[0] for r in rows}
    spec = 0
    for name in used:
        if name not in benches:
            raise BudgetError(f"a row uses bench {name}, which signoff/lark.toml does not define")
        spec += bench_runs(benches[name]) * len(corners)
    faults = 0
    by_row = {r["name"]: r for r in rows}
    for f in conf.get("fault", []):
        fails = f.get("fails", "")
        if fails.startswith("spec:"):
            row = by_row.get(fails[5:])
            if row is None:
                raise BudgetError(f"fault {f.get('name')} fails unknown row {fails}")
            n = len(row.get("corners", corners))
            faults += bench_runs(benches[row["figure"].split(".")[0]]) * n
    return {"signoff spec": spec, "signoff faults": faults, "characterise": characterise_runs(),
            "signoff window spec": window_count()}


def window_bench_runs(bench: dict, corner: str, sample: int) -> int:
    """ngspice runs of one [[bench]] of the window configuration at one corner and sample (0: none)."""
    words = bench.get("command", "").split()
    if "lark_prescaler.benches.fmin" in words:
        cell = next((w for w in words if w in DIVIDERS), None)
        if cell is None:
            raise BudgetError(f"f_min bench command names no known divider: {bench['command']}")
        mode = int(words[words.index("--mode") + 1]) if "--mode" in words else None
        # a run for each phase and position, then the searches of the runs' periods
        return len(fmin.PHASES) * DIVIDERS[cell].ratio(mode) + fmin.MAX_SEARCH
    if "lark_prescaler.benches.margin" in words:
        # the divider's run, then both bisections or the two margin points
        if corner in margin.BISECTED and not sample:
            return 1 + 2 * margin.MAX_PROBES
        return 3
    if "lark_prescaler.benches.capture" in words:
        return capture.RUNS
    if "lark_prescaler.benches.edges" in words:
        # a run a ramp and one at the Liberty's limit where it is no such
        # ramp, one for the chain, one for the probe at 1 GHz
        runs = {"ramps": len(edges.RAMPS_PS) + 1, "chain": 1, "divide": 1}
        only = words[words.index("--only") + 1] if "--only" in words else None
        if only is not None and only not in runs:
            raise BudgetError(f"edges bench command has an unknown part {only!r}: {bench['command']}")
        return runs[only] if only else sum(runs.values())
    raise BudgetError(f"bench {bench.get('name')}: no count for its command {bench.get('command')!r}")


def window_count() -> int:
    """ngspice runs of the window configuration's rows at most: each bench once
    at each corner and sample that one of its rows asks for."""
    conf = tomllib.loads(WINDOW.read_text())
    lim = tomllib.loads(WINDOW_LIMITS.read_text())
    corners = [c["name"] for c in lim.get("corner", [])]
    benches = {b["name"]: b for b in conf.get("bench", [])}
    need = {}
    for row in lim.get("spec", []):
        name = row["figure"].split(".")[0]
        if name not in benches:
            raise BudgetError(f"row {row['name']} uses bench {name}, which {WINDOW.name} does not define")
        samples = range(1, row["samples"] + 1) if row.get("samples") else (0,)
        need.setdefault(name, set()).update((c, k) for c in row.get("corners", corners) for k in samples)
    return sum(window_bench_runs(benches[name], c, k) for name, points in need.items() for c, k in points)


def characterise_runs() -> int:
    """ngspice runs of `make characterise` at most: every cell's plan at tt and ss."""
    return len(char.CORNERS) * sum(bound(m.plan(m.LIBERTY.get("grid", GRID)))
                                   for m in map(char.module, char.CELLS))


def lines() -> dict:
    """{'step': limit} from the `ngspice runs` table of doc/ci-budget.md."""
    text = DOC.read_text()
    m = re.search(r"^\| ngspice runs of \| at most \|\n\|[-| ]+\|\n((?:\|.*\|\n)+)", text, re.M)
    if not m:
        raise BudgetError(f"{DOC.name} has no `ngspice runs of | at most` table")
    out = {}
    for line in m.group(1).splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != 2 or not cells[1].isdigit():
            raise BudgetError(f"{DOC.name}: unreadable budget line {line!r}")
        out[cells[0]] = int(cells[1])
    return out
