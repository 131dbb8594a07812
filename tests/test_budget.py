"""The dry count of CI's ngspice runs against doc/ci-budget.md (R12)."""
import pytest

from lark_prescaler import budget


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
