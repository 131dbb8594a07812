"""How long lark_ppcla's storage node holds without its feedback pass gate.

Run as `python -m lark_prescaler.study.retention_decay`.  The planted fault
tests/faults/ppcla_feedback_removed.patch is applied to a copy of the tree in
build/studies/retention_decay/copy; the copy's lark_ppcla is built and
extracted by `signoff extract`, and benches/ppcla_decay.sp runs on it at ss
(the slowest corner of the cells configuration; leakage at 125 C is what
empties a floating node).  The report gives the decay time, the time from D
turning against the stored value until an output crosses vdd/2, and its ratio
to the retention row's hold (the design reference, section 9, asks for ten
times at least).
"""
import datetime
import math
import shutil
import subprocess
import sys
from pathlib import Path

from ..benches.spice import (PASS, BenchError, corner, corner_header, run)
from . import committed
from .min_pulse_width import ngspice_version, tree_state

ROOT = Path(__file__).resolve().parents[2]
CELL = "lark_ppcla"
PATCH = "tests/faults/ppcla_feedback_removed.patch"
DECK = "benches/ppcla_decay.sp"
WORK = ROOT / "build" / "studies" / "retention_decay"
REPORT_REL = "reports/studies/retention_decay.md"
RETENTION = "benches/ppcla_retention.sp"
D_TURNS_NS = 1.02           # both decks turn D against the stored value here
RATIO_MIN = 10.0            # the hold is at least ten decay times
CORNER = "ss"


def _sh(cmd, cwd):
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"`{' '.join(cmd)}` failed in {cwd.name}: {(r.stderr or r.stdout).strip()[-400:]}")


def make_copy(work: Path = WORK) -> Path:
    """A copy of the tracked tree with the fault applied and lark_ppcla rebuilt."""
    if shutil.which("signoff") is None:
        raise BenchError("signoff is not on the PATH: the copy cannot be extracted")
    copy = work / "copy"
    if work.exists():
        shutil.rmtree(work)
    copy.mkdir(parents=True)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    for f in files:
        (copy / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, copy / f)
    _sh(["patch", "-p1", "-s", "-i", str(ROOT / PATCH)], copy)
    _sh([sys.executable, "-m", "lark_prescaler.build", CELL], copy)
    _sh(["make", "--no-print-directory", f"view-{CELL}", f"PY={sys.executable}"], copy)
    _sh(["signoff", "extract", "signoff/lark.toml", CELL], copy)
    return copy


def hold_ns(text: str) -> float:
    """The retention row's hold: its deck's stop time less the time D turns."""
    tran = [l.split() for l in text.splitlines() if l.split()[:1] and l.split()[0].lower() == ".tran"]
    if len(tran) != 1 or len(tran[0]) < 3 or not tran[0][2].lower().endswith("u"):
        raise BenchError(f"{RETENTION} has no single .tran line with a stop time in us")
    try:
        stop_ns = float(tran[0][2][:-1]) * 1000.0
    except ValueError:
        raise BenchError(f"{RETENTION}: .tran stop time {tran[0][2]!r} is not a number") from None
    if not (math.isfinite(stop_ns) and stop_ns > D_TURNS_NS):
        raise BenchError(f"{RETENTION}: .tran stops at {stop_ns:g} ns, not after D turns at {D_TURNS_NS:g} ns")
    return stop_ns - D_TURNS_NS


def decay_ns(ta_flip: float, tb_flip: float) -> float:
    """The sooner of the two outputs' crossings, from D turning (ns)."""
    for name, t in (("ta_flip", ta_flip), ("tb_flip", tb_flip)):
        if isinstance(t, bool) or not isinstance(t, (int, float)) or not math.isfinite(t):
            raise BenchError(f"{name} {t!r} is not a number")
        if t * 1e9 <= D_TURNS_NS:
            raise BenchError(f"{name} {t!r} s is not after D turns at {D_TURNS_NS:g} ns")
    return min(ta_flip, tb_flip) * 1e9 - D_TURNS_NS


def holds(hold: float, decay: float) -> tuple:
    """(hold / decay, at least RATIO_MIN)."""
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0
               for x in (hold, decay)):
        raise BenchError(f"hold {hold!r} ns and decay {decay!r} ns must both be positive")
    ratio = hold / decay
    return ratio, ratio >= RATIO_MIN


def committed_tb_flip(text: str) -> float:
    """The stored-0 output's crossing (s) in the committed report."""
    return committed.figure(text, REPORT_REL, ("output that holds 0 crosses vdd/2",), "value") * 1e-9


def main() -> int:
    try:
        hold = hold_ns((ROOT / RETENTION).read_text())
        copy = make_copy()
        c = corner(CORNER)
        netlist = copy / "build" / "extracted" / f"{CELL}.spice"
        body = (ROOT / DECK).read_text().splitlines()
        deck = [body[0], *corner_header(c), f".include {netlist}", *body[1:]]
        r = run("\n".join(deck) + "\n", WORK / "run", ["ta_flip", "tb_flip"])
        if r.status != PASS:
            raise BenchError(r.detail)
        decay = decay_ns(r.values["ta_flip"], r.values["tb_flip"])
        ratio, ok = holds(hold, decay)
        head, dirty = tree_state(REPORT_REL)
        version = ngspice_version()
    except BenchError as exc:
        print(f"retention_decay: {exc}", file=sys.stderr)
        return 1
    when = datetime.date.today().isoformat()
    state = "a clean tree" if not dirty else f"uncommitted changes in {', '.join(dirty)}"
    text = f"""# lark_ppcla: decay of the storage node without feedback

Written by `python -m lark_prescaler.study.retention_decay`, {when}, on commit
{head} ({state}), {version}.

## 1. What was run

1. A copy of the tracked tree with the planted fault "the latch feedback pass
   gate removed" ({PATCH}) applied; its lark_ppcla rebuilt and extracted by
   `signoff extract` in the copy.
2. Deck: {DECK}, the drive of the retention row: a 300 ps pulse stores 1 in
   one latch and 0 in the other; P then stays 0 and each D turns against the
   stored value at 1.02 ns. Maximum step 2 ns in the hold.
3. Corner: {c.name} (mos_{c.process}, {c.vdd:.2f} V, {c.temp:g} C), the
   leakiest corner of the cells configuration.

## 2. Figures

| figure | value | unit |
|---|---|---|
| output that holds 1 crosses vdd/2 | {(r.values['ta_flip'] * 1e9):.1f} | ns |
| output that holds 0 crosses vdd/2 | {(r.values['tb_flip'] * 1e9):.1f} | ns |
| decay time (the sooner, from D turning) | {decay:.1f} | ns |
| retention row's hold / decay time | {ratio:.0f} | - |

The retention row holds for {hold / 1000:.0f} us ({RETENTION}), {ratio:.0f} times this decay
time; at least {RATIO_MIN:.0f} are asked.

Not run: other corners (the window corners ff_hot and ss_cold come with the
window configuration), mismatch samples.
"""
    (ROOT / REPORT_REL).write_text(text)
    print(text)
    if not ok:
        print(f"retention_decay: hold is only {ratio:.1f} decay times", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
