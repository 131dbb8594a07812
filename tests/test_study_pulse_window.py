"""Pulse-window study: its corners, the pulse train's judge and the report."""
import tomllib
from dataclasses import asdict

import numpy as np
import pytest

from lark_prescaler.benches import margin
from lark_prescaler.benches.fmin import WINDOW_LIMITS
from lark_prescaler.benches.spice import ERROR, PASS, BenchError, Result
from lark_prescaler.study import committed
from lark_prescaler.study import pulse_window as pw

VDD = 1.2


# corners

def test_the_corners_are_the_window_configurations_in_its_order():
    names = [c["name"] for c in tomllib.loads(WINDOW_LIMITS.read_text())["corner"]]
    assert pw.corners() == tuple(names)
    assert set(margin.BISECTED) < set(names)


def test_a_limits_file_without_corners_is_an_error(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(BenchError, match="no \\[\\[corner\\]\\] rows"):
        pw.corners(path)


def test_a_missing_limits_file_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        pw.corners(tmp_path / "nofile.toml")


def test_a_garbled_limits_file_is_an_error(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = \n")
    with pytest.raises(BenchError, match="not valid TOML"):
        pw.corners(path)


# the pulse train

@pytest.mark.parametrize("counts, want", [
    ([1, 1, 1, 1], "one step"),
    ([1, 1, 1, 2], "races"), ([2, 1, 1, 1], "races"),
    ([1, 1, 1, 0], "misses"), ([0, 1, 1, 1], "misses"),
    ([0, 2, 1, 1], "races"), ([2, 0, 1, 1], "races"),
])
def test_a_train_is_seen_as_one_step_a_race_or_a_miss(counts, want):
    assert pw.seen(counts) == want


def _q(t, steps, top=VDD):
    """Q from 0, moving rail to rail in 10 ps at each step time."""
    q, level = np.zeros_like(t), 0.0
    for at in steps:
        level = top - level
        q = np.where(t >= at, level, q)
    return q


def test_toggles_count_moves_across_both_levels():
    t = np.linspace(0, 1e-9, 2001)
    assert pw.toggles(t, _q(t, [0.2e-9, 0.6e-9]), VDD, 0, 1e-9) == 2
    assert pw.toggles(t, _q(t, [0.2e-9, 0.6e-9]), VDD, 0, 0.4e-9) == 1


@pytest.mark.parametrize("off, count", [(-1e-3, 0), (1e-3, 1)])
def test_a_rise_just_either_side_of_the_upper_level(off, count):
    t = np.linspace(0, 1e-9, 2001)
    q = _q(t, [0.2e-9], top=margin.HYSTERESIS[1] * VDD + off)
    assert pw.toggles(t, q, VDD, 0, 1e-9) == count


@pytest.mark.parametrize("off, count", [(1e-3, 0), (-1e-3, 1)])
def test_a_fall_just_either_side_of_the_lower_level(off, count):
    t = np.linspace(0, 1e-9, 2001)
    q = np.where(t >= 0.2e-9, margin.HYSTERESIS[0] * VDD + off, VDD)
    assert pw.toggles(t, q, VDD, 0, 1e-9) == count


def test_q_undecided_before_a_pulse_is_an_error():
    t = np.linspace(0, 1e-9, 2001)
    with pytest.raises(BenchError, match="undecided"):
        pw.toggles(t, np.full_like(t, 0.5 * VDD), VDD, 0, 1e-9)


def test_a_window_with_no_time_point_is_an_error():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError, match="no time point"):
        pw.toggles(t, np.zeros_like(t), VDD, 2e-9, 3e-9)


def _train(w, pulses=pw.PULSES, steps_each=1):
    """P of `pulses` pulses of width w at vdd/2 (2 ps edges) and Q stepping
    `steps_each` times 50 ps after each."""
    stop = pw.LEAD_S + margin.PULSE_AT_S + pw.PULSES * pw.GAP_S
    t = np.arange(0, stop, 0.25e-12)
    p, steps = np.zeros_like(t), []
    for k in range(pulses):
        up = pw.LEAD_S + margin.PULSE_AT_S + k * pw.GAP_S
        p = np.maximum(p, np.clip(np.minimum(t - up + 1e-12, up + w + 1e-12 - t) / 2e-12, 0, 1) * VDD)
        steps += [up + w + 50e-12 + 100e-12 * i for i in range(steps_each)]
    return {"time": t, "v(p)": p, "v(q)": _q(t, steps)}


def test_a_train_of_the_asked_width_passes_with_its_steps():
    r = pw.judge_train(_train(100e-12), VDD, 100e-12)
    assert r.status == PASS and r.values["counts"] == [1] * pw.PULSES
    assert r.values["width"] == pytest.approx(100e-12, abs=1e-14)


def test_a_racing_train_counts_two_steps_a_pulse():
    r = pw.judge_train(_train(100e-12, steps_each=2), VDD, 100e-12)
    assert r.values["counts"] == [2] * pw.PULSES and pw.seen(r.values["counts"]) == "races"


@pytest.mark.parametrize("off, status", [(0.9 * pw.WIDTH_TOL_S, PASS), (1.1 * pw.WIDTH_TOL_S, ERROR),
                                         (-0.9 * pw.WIDTH_TOL_S, PASS), (-1.1 * pw.WIDTH_TOL_S, ERROR)])
def test_p_width_just_either_side_of_its_tolerance(off, status):
    assert pw.judge_train(_train(100e-12 + off), VDD, 100e-12).status == status


def test_a_train_short_of_a_pulse_is_an_error():
    r = pw.judge_train(_train(100e-12, pulses=pw.PULSES - 1), VDD, 100e-12)
    assert r.status == ERROR and "expected" in r.detail


# the report

def _row(name, w_pulse, lead, trail, w_min, w_race):
    e = margin.Edges(w_pulse, lead, trail, 10e-12, 10e-12, 10e-12, 10e-12, VDD, 0.0)
    out = {"edges": asdict(e), "skew": e.skew, "mode": "bisect", "w_min": w_min, "w_race": w_race,
           **margin.margins(e, w_min, w_race)}
    return {"corner": name, "out": out, "thesis": 80e-12, "looks": []}


def _report(rows):
    return pw.report(rows, pw.STANDIN, False, "0000000", [], "2026-01-01 00:00", "ngspice-45",
                     {"tt": "52.00"})


def test_the_report_has_one_figures_row_a_corner_with_both_margins():
    rows = [_row("tt", 200e-12, 40e-12, 50e-12, 120e-12, 280e-12),
            _row("ff_hot", 180e-12, 30e-12, 40e-12, 100e-12, 260e-12)]
    text = _report(rows)
    for row in rows:
        for key in ("m_low", "m_high"):
            got = committed.figure(text, "report", (row["corner"],), key)
            assert got == pytest.approx(row["out"][key], abs=6e-4)
    assert "| tt | 80.00 | 52.00 |" in text
    assert "| ff_hot | 80.00 | not run |" in text


@pytest.mark.parametrize("w_min, w_race, marked", [
    (119e-12, 350e-12, []),
    (200e-12, 350e-12, ["m_low"]),
    (119e-12, 250e-12, ["m_high"]),
])
def test_a_margin_below_its_bound_is_marked(w_min, w_race, marked):
    # with s = 40 ps: m_low = 240 / (w_min + 40), m_high = (w_race + 40) / 240
    row = _row("tt", 200e-12, 40e-12, 50e-12, w_min, w_race)
    line = [l for l in _report([row]).splitlines() if l.startswith("| tt | 200.00")][0]
    assert line.count("(below 1.25)") == len(marked)
    for key in marked:
        assert row["out"][key] < margin.MARGIN


def test_a_margin_just_at_its_bound_is_not_marked():
    assert pw.margin_cell(margin.MARGIN) == "1.250"
    assert pw.margin_cell(margin.MARGIN - 1e-6) == "1.250 (below 1.25)"


def test_an_empty_window_no_pulse_and_errors_are_rows_of_their_own():
    empty = _row("sf_hot", 200e-12, 40e-12, 50e-12, 1e-12, 1e-12)
    del empty["out"]["w_min"], empty["out"]["w_race"]
    empty["out"].update(m_low=0.0, m_high=0.0)
    nopulse = {"corner": "ss_cold", "out": {"edges": None, "p_top": 0.45, "m_low": 0.0}, "thesis": 90e-12}
    broken = {"corner": "fs_cold", "error": "no netlist"}
    thesis = _row("ff_hot", 180e-12, 30e-12, 40e-12, 100e-12, 260e-12)
    del thesis["thesis"]
    thesis["thesis_error"] = "the window is empty"
    text = _report([empty, nopulse, broken, thesis])
    assert "| sf_hot | 200.00 | 40.00 | 50.00 | 40.00 | empty window | empty window | 0.000 (below 1.25) |" in text
    assert "| ss_cold | 0 (P peaks at 0.450 V) |" in text
    assert "| fs_cold | error: no netlist |" in text
    assert "| ff_hot | error: the window is empty | not run |" in text


def test_a_train_that_missed_is_marked_in_the_report():
    row = _row("tt", 200e-12, 40e-12, 50e-12, 120e-12, 280e-12)
    row["looks"] = [("w_min", 0.9, 108e-12, "misses", "one step", Result(PASS, "", {"counts": [1, 1, 1, 1]})),
                    ("w_race", 1.1, 308e-12, "races", "races", Result(PASS, "", {"counts": [1, 2, 2, 2]}))]
    text = _report([row])
    assert "| tt | w_min | 0.9 | 108.00 | misses | one step (miss) | [1, 1, 1, 1] |" in text
    assert "| tt | w_race | 1.1 | 308.00 | races | races | [1, 2, 2, 2] |" in text
