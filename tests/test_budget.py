"""The dry count of CI's ngspice runs against doc/ci-budget.md (R12)."""
import json

import pytest

from lark_prescaler import budget
from lark_prescaler.characterise import __main__ as char
from lark_prescaler.characterise.grid import GRID
from lark_prescaler.characterise.runner import CharError, bound, check_plan


def test_every_step_within_its_line():
    counted, allowed = budget.count(), budget.lines()
    assert set(counted) == set(allowed), "a counted step has no budget line, or a line no count"
    for step, n in counted.items():
        assert n <= allowed[step], f"{step}: {n} ngspice runs, budget {allowed[step]}"


def test_divider_counts_by_part():
    fm = budget.divider_runs("x -m lark_prescaler.benches.divider lark_tspc_div2 --only fmax")
    pu = budget.divider_runs("x -m lark_prescaler.benches.divider lark_tspc_div23 --mode 1 --only powerup")
    assert pu == 12 and fm > 14
    assert budget.divider_runs("x -m lark_prescaler.benches.divider lark_tspc_div2") == fm + 2


def test_window_counts_by_bench_corner_and_sample():
    fm = {"name": "f", "command": "x -m lark_prescaler.benches.fmin lark_tspc_div23 --mode 1"}
    assert budget.window_bench_runs(fm, "ff_hot", 0) == 6 + 24
    mg = {"name": "m", "command": "x -m lark_prescaler.benches.margin lark_pl_div2"}
    assert budget.window_bench_runs(mg, "tt", 0) == 33
    assert budget.window_bench_runs(mg, "tt", 4) == 3 and budget.window_bench_runs(mg, "ff_hot", 0) == 3
    with pytest.raises(budget.BudgetError):
        budget.window_bench_runs({"name": "n", "command": "x -m lark_prescaler.benches.fmin nokit_div2"}, "tt", 0)


def test_the_capture_bench_is_one_run_a_corner_in_either_configuration():
    cp = {"name": "capture", "command": "x -m lark_prescaler.benches.capture"}
    assert budget.bench_runs(cp) == 1
    assert budget.window_bench_runs(cp, "ss_cold", 0) == 1


@pytest.mark.parametrize("only, runs", [("ramps", 4), ("chain", 1), ("divide", 1), (None, 6)])
def test_edges_counts_by_part(only, runs):
    cmd = "x -m lark_prescaler.benches.edges lark_pl_div2" + (f" --only {only}" if only else "")
    assert budget.window_bench_runs({"name": "e", "command": cmd}, "ss_cold", 0) == runs
    assert budget.window_bench_runs({"name": "e", "command": cmd}, "tt", 7) == runs


def test_edges_part_unknown_is_an_error():
    with pytest.raises(budget.BudgetError, match="unknown part"):
        budget.window_bench_runs({"name": "e", "command": "x -m lark_prescaler.benches.edges lark_pl_div2 --only nokit"},
                                 "tt", 0)


def test_unknown_bench_or_divider_is_an_error():
    with pytest.raises(budget.BudgetError):
        budget.bench_runs({"name": "x", "command": "python -m nokit.bench"})
    with pytest.raises(budget.BudgetError):
        budget.divider_runs("python -m lark_prescaler.benches.divider nokit_div2")


def test_a_line_just_under_the_count_fails(monkeypatch):
    counted = budget.count()
    monkeypatch.setattr(budget, "lines", lambda: {k: v - 1 for k, v in counted.items()})
    with pytest.raises(AssertionError):
        test_every_step_within_its_line()


PLAN = {"tables": 4, "batches": {"a": {"x": 30, "y": 50}, "b": {"z": 20}}}


def test_plan_bound_takes_each_batch_busiest_member():
    assert bound(PLAN) == 4 + 50 + 20
    assert bound({**PLAN, "batches": {"a": {"x": 50, "y": 30}, "b": {"z": 20}}}) == 74


@pytest.mark.parametrize("count, rounds, ok", [
    (74, {"a": 50, "b": 20}, True),
    (75, {"a": 51, "b": 20}, False),            # a batch one round past its busiest member
    (75, {"a": 50, "b": 20}, False),            # a table run more than planned
    (73, {"a": 50, "b": 20}, False),            # ... or one fewer
    (30, {"a": 20, "c": 6}, False),             # a batch the plan does not know
])
def test_runs_against_the_plan(count, rounds, ok):
    if ok:
        check_plan("nokit_cell", PLAN, count, rounds)
    else:
        with pytest.raises(CharError):
            check_plan("nokit_cell", PLAN, count, rounds)


def test_characterise_count_is_every_cell_at_both_corners():
    per_corner = [bound(char.module(c).plan(GRID)) for c in char.CELLS]
    assert budget.characterise_runs() == 2 * sum(per_corner)
    # lark_tspc_div2: four tables and a pulse-width search of 24 probes at
    # each of three transitions (the two members run in lockstep)
    assert per_corner[char.CELLS.index("lark_tspc_div2")] == 4 + 3 * 24


def test_characterise_runs_of_the_last_build_fit_their_plans():
    """The plans against the runs that `make characterise` recorded."""
    for corner in char.CORNERS:
        for cell in char.CELLS:
            path = char.BUILD / corner / f"{cell}.json"
            if not path.is_file():
                pytest.fail(f"{path} is missing: run `make characterise` first")
            rec = json.loads(path.read_text())
            check_plan(cell, char.module(cell).plan(GRID), rec["runs"], rec["rounds"])
