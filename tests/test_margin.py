"""Margin bench: P and PN waveforms, edges and skews, steps, the margins and
their points; real runs on the stand-in of tests/cases/window."""
import shutil

import numpy as np
import pytest

from lark_prescaler.benches import margin
from lark_prescaler.benches.divider_wave import crossings
from lark_prescaler.benches.spice import ERROR, FAIL, PASS, ROOT, BenchError, corner, corner_header
from lark_prescaler.benches.fmin import WINDOW_LIMITS
from lark_prescaler.study import pulse_window

VDD = 1.2
CASES = ROOT / "tests" / "cases" / "window"


def _edges(**kw):
    base = dict(w_pulse=95e-12, lead=35e-12, trail=42e-12, p_rise=17e-12, p_fall=17e-12,
                pn_fall=23e-12, pn_rise=58e-12, p_top=VDD, pn_bottom=0.3)
    base.update(kw)
    return margin.Edges(**base)


def _sample(pts, t):
    return np.interp(t, [p[0] for p in pts], [p[1] for p in pts])


# waveforms

@pytest.mark.parametrize("w", [5e-12, 20e-12, 60e-12, 300e-12])
def test_p_is_w_wide_at_vdd_2_and_pn_keeps_both_skews(w):
    e = _edges()
    p, pn = margin.waveforms(w, e, VDD)
    t = np.linspace(0, 1e-9, 200001)
    vp, vpn = _sample(p, t), _sample(pn, t)
    up, down = crossings(t, vp, VDD / 2, True), crossings(t, vp, VDD / 2, False)
    assert down[0] - up[0] == pytest.approx(w, abs=1e-14)
    if w - e.trail + e.lead > 0:
        pn_down, pn_up = crossings(t, vpn, VDD / 2, False), crossings(t, vpn, VDD / 2, True)
        assert up[0] - pn_down[0] == pytest.approx(e.lead, abs=1e-14)
        assert down[0] - pn_up[0] == pytest.approx(e.trail, abs=1e-14)


def test_the_edges_keep_their_slope_rail_to_rail():
    e = _edges(p_top=0.8, pn_bottom=0.4)
    p, pn = margin.waveforms(600e-12, e, VDD)
    (_, _), (a0, _), (a1, top), _, _ = p
    assert top == VDD and (a1 - a0) == pytest.approx(e.p_rise / margin.EDGE_SPAN)
    assert min(v for _, v in pn) == 0.0


def test_a_narrow_pulse_is_a_triangle_of_the_same_slopes():
    e = _edges()
    p, _ = margin.waveforms(10e-12, e, VDD)
    assert len(p) == 4 and VDD / 2 < p[2][1] < VDD


def test_a_pulse_whose_edges_never_reach_the_middle_is_flat():
    assert margin.pulse(1e-9, 0.9e-9, 1e10, 1e10, 0.0, 1.0, 0.5) == [(0.0, 0.0)]


@pytest.mark.parametrize("lead, trail, skew", [(35e-12, 42e-12, 35e-12), (-5e-12, 42e-12, 0.0),
                                               (35e-12, -10e-12, 45e-12), (-5e-12, -10e-12, 10e-12)])
def test_the_skew_counts_what_widens_the_open_time(lead, trail, skew):
    assert _edges(lead=lead, trail=trail).skew == pytest.approx(skew)


def test_ideal_edges_have_no_skew_and_rail_to_rail_levels():
    e = margin.ideal(VDD, 20e-12)
    assert e.skew == 0 and e.p_top == VDD and e.pn_bottom == 0
    assert e.p_rise == pytest.approx(4e-12)          # 20% of a 20 ps ramp


# edges on the divider

def _divider_wave(swap=False, top=VDD):
    t = np.linspace(0, margin.DIVIDER_STOP_S, 32001)
    e = _edges(p_top=top, pn_bottom=0.0)
    k = margin.EDGE_SPAN
    p = _sample(margin.pulse(2.5e-9, 2.6e-9, k * top / 17e-12, k * top / 17e-12, 0.0, top, VDD / 2), t)
    pn = VDD - _sample(margin.pulse(2.5e-9 - 35e-12, 2.6e-9 - 42e-12, k * VDD / 23e-12,
                                    k * VDD / 58e-12, 0.0, VDD, VDD / 2), t)
    if swap:
        p, pn = VDD - pn, VDD - p
    return {"time": t, "v(p)": p, "v(pn)": pn}, e


def test_edges_read_back_the_widths_skews_and_edge_times():
    wave, _ = _divider_wave()
    e = margin.edges(wave, ("v(p)", "v(pn)"), VDD)
    assert e.w_pulse == pytest.approx(100e-12, abs=0.1e-12)
    assert e.lead == pytest.approx(35e-12, abs=0.1e-12) and e.trail == pytest.approx(42e-12, abs=0.1e-12)
    assert e.p_rise == pytest.approx(17e-12, abs=0.1e-12) and e.pn_rise == pytest.approx(58e-12, abs=0.1e-12)


def test_p_and_pn_swapped_give_negative_skews():
    wave, _ = _divider_wave(swap=True)
    e = margin.edges(wave, ("v(p)", "v(pn)"), VDD)
    assert e.lead < 0 and e.trail < 0


def test_a_p_that_stays_below_vdd_2_is_no_pulse():
    wave, _ = _divider_wave(top=0.55)
    with pytest.raises(margin.NoPulse, match="never crosses"):
        margin.edges(wave, ("v(p)", "v(pn)"), VDD)


def test_a_runt_p_is_timed_over_the_middle_of_its_reach():
    wave, _ = _divider_wave(top=0.55 * VDD)
    e = margin.edges(wave, ("v(p)", "v(pn)"), VDD)
    # the runt's slope: 20% of 0.55 vdd in 17 ps, so 20% of vdd takes 17 / 0.55 ps
    assert e.p_rise == pytest.approx(17e-12 / 0.55, rel=0.02)
    assert e.p_top == pytest.approx(0.55 * VDD, rel=1e-3)


def test_a_pn_that_never_falls_is_an_error():
    wave, _ = _divider_wave()
    wave["v(pn)"] = np.full_like(wave["v(pn)"], VDD)
    with pytest.raises(BenchError, match="falling crossing"):
        margin.edges(wave, ("v(p)", "v(pn)"), VDD)


# steps

def _step_wave(levels):
    """A step net through the given levels, 100 points each."""
    v = np.repeat(np.array(levels, dtype=float) * VDD, 100)
    return np.arange(len(v)) * 1e-12, v


@pytest.mark.parametrize("levels, start, count", [([0, 1], 0, 1), ([0, 1, 0], 0, 2), ([1, 0, 1, 0], 1, 3),
                                                  ([0, 0.69, 0], 0, 0), ([0, 0.71, 0.29, 0], 0, 2)])
def test_steps_count_moves_across_both_levels(levels, start, count):
    t, v = _step_wave(levels)
    assert margin.steps(t, v, VDD, start, t[-1]) == count


@pytest.mark.parametrize("end, undecided", [(0.21, True), (0.19, False), (0.79, True), (0.81, False)])
def test_an_end_just_inside_the_decided_levels_is_undecided(end, undecided):
    t, v = _step_wave([0, end])
    assert (margin.steps(t, v, VDD, 0, t[-1]) is None) == undecided


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_an_undecided_state_narrows_the_window_in_either_order(order):
    items = [("Q=0", None), ("Q=1", 1)]
    counts = dict(items[k] for k in order)
    assert margin.captured(counts).status == FAIL
    assert margin.raced(counts).status == PASS


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_capture_needs_every_state_and_a_race_any_in_either_order(order):
    items = [("Q=0", 0), ("Q=1", 2)]
    counts = dict(items[k] for k in order)
    assert margin.captured(counts).status == FAIL
    assert margin.raced(counts).status == PASS
    assert margin.captured({"Q=0": 1, "Q=1": 1}).status == PASS
    assert margin.raced({"Q=0": 1, "Q=1": 1}).status == FAIL


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_step_that_falls_back_is_no_capture_in_either_order(order):
    items = [("Q=0", 2), ("Q=1", 1)]
    counts = dict(items[k] for k in order)
    assert margin.captured(counts).status == FAIL
    assert margin.captured({"Q=0": 3, "Q=1": 1}).status == PASS


class _Core:
    """Canned step counts by width, in the bench's Core's shape."""

    def __init__(self, rule):
        self.rule, self.trace = rule, []

    def counts(self, w, tag):
        c = self.rule(w)
        self.trace.append((tag, w, c))
        return c

    def probe(self, judge, tag):
        return lambda w: judge(self.counts(w, tag))


def test_the_window_takes_w_min_below_the_widest_pulse_that_did_not_race():
    # Q=0 falls back between 170 and 190 ps, captures from 190 ps, races from 380 ps
    def rule(w):
        w *= 1e12
        q0 = 0 if w < 170 else 2 if w < 190 else 1 if w < 380 else 2
        q1 = 0 if w < 100 else 1 if w < 400 else 3
        return {"Q=0": q0, "Q=1": q1}
    w_min, w_race = margin.window(_Core(rule))
    assert 190e-12 <= w_min < 190.5e-12
    assert 380e-12 <= w_race < 380.5e-12


def test_no_capturing_width_below_the_race_is_an_empty_window():
    rule = lambda w: {"Q=0": 0 if w < 200e-12 else 2, "Q=1": 1 if w > 50e-12 else 0}
    with pytest.raises(margin.NoWindow, match="empty"):
        margin.window(_Core(rule))


# margins and their points

def test_margins_count_the_skew_once():
    e = _edges(w_pulse=100e-12, lead=30e-12, trail=40e-12)
    m = margin.margins(e, 70e-12, 200e-12)
    assert m["m_low"] == pytest.approx(130 / 100)
    assert m["m_high"] == pytest.approx(230 / 130)


@pytest.mark.parametrize("w_min, ok", [(74e-12, True), (74.2e-12, False)])
def test_the_low_margin_just_either_side_of_its_bound(w_min, ok):
    e = _edges(w_pulse=100e-12, lead=30e-12, trail=40e-12)
    # (100 + 30) / 1.25 - 30 = 74 ps
    assert (margin.margins(e, w_min, 1e-9)["m_low"] >= margin.MARGIN) == ok


@pytest.mark.parametrize("w_race, ok", [(132.5e-12, True), (132.3e-12, False)])
def test_the_high_margin_just_either_side_of_its_bound(w_race, ok):
    e = _edges(w_pulse=100e-12, lead=30e-12, trail=40e-12)
    # 1.25 (100 + 30) - 30 = 132.5 ps
    assert (margin.margins(e, 10e-12, w_race)["m_high"] >= margin.MARGIN - 1e-12) == ok


def test_the_margin_points_are_the_bounds_widths():
    e = _edges(w_pulse=100e-12, lead=30e-12, trail=40e-12)
    low, high = margin.points(e)
    assert low == pytest.approx(74e-12) and high == pytest.approx(132.5e-12)


def test_a_low_point_below_zero_is_a_p_that_stays_under_vdd_2():
    e = _edges(w_pulse=20e-12, lead=100e-12)
    low, _ = margin.points(e)
    assert low == pytest.approx(120e-12 / 1.25 - 100e-12)
    p, _ = margin.waveforms(low, e, VDD)
    assert max(v for _, v in p) < VDD / 2


def test_no_pulse_prints_a_missed_low_margin_and_no_high_one():
    out = {"edges": None, "p_top": 0.45, "mode": "bisect", "m_low": 0.0, "m_low_ok": 0, "trace": []}
    lines = margin.printed(out)
    assert "m_low = 0.0000" in lines and "m_low_ok = 0" in lines
    assert not any(l.startswith(("m_high", "skew")) for l in lines)


# set-up

def _standin_setup(name="tt"):
    c = corner(name, WINDOW_LIMITS)
    nets = (ROOT / "build" / "extracted" / "lark_pgen.spice", CASES / "standin_pl_div2.spice",
            CASES / "standin_pl_div2_core.spice")
    return margin.make_setup(pulse_window.STANDIN, corner_header(c), c.vdd, nets,
                             CASES / "standin_pl_div2.spice", CASES / "standin_pl_div2_core.spice")


def test_a_cell_in_no_netlist_is_an_error():
    c = corner("tt", WINDOW_LIMITS)
    with pytest.raises(BenchError, match="in 0 of the netlists"):
        margin.make_setup(pulse_window.STANDIN, corner_header(c), c.vdd, (CASES / "standin_pl_div2.spice",),
                          CASES / "standin_pl_div2.spice", CASES / "standin_pl_div2_core.spice")


def test_a_state_net_the_core_lacks_is_an_error():
    from dataclasses import replace
    c = corner("tt", WINDOW_LIMITS)
    cell = replace(pulse_window.STANDIN, levels={"Q=0": {"nosuch": 0}})
    with pytest.raises(BenchError, match="no net nosuch"):
        margin.make_setup(cell, corner_header(c), c.vdd,
                          (ROOT / "build" / "extracted" / "lark_pgen.spice", CASES / "standin_pl_div2.spice",
                           CASES / "standin_pl_div2_core.spice"),
                          CASES / "standin_pl_div2.spice", CASES / "standin_pl_div2_core.spice")


def test_pins_unlike_the_schematic_are_an_error(tmp_path):
    other = tmp_path / "core.cdl"
    other.write_text(".SUBCKT standin_pl_div2_core P PN Q QB VDD VSS\n.ENDS\n")
    c = corner("tt", WINDOW_LIMITS)
    with pytest.raises(BenchError, match="differ from the schematic"):
        margin.make_setup(pulse_window.STANDIN, corner_header(c), c.vdd,
                          (ROOT / "build" / "extracted" / "lark_pgen.spice", CASES / "standin_pl_div2.spice",
                           CASES / "standin_pl_div2_core.spice"),
                          CASES / "standin_pl_div2.spice", other)


def test_a_truncated_core_netlist_is_an_error(tmp_path):
    cut = tmp_path / "core.spice"
    cut.write_text("\n".join((CASES / "standin_pl_div2_core.spice").read_text().splitlines()[:-1]) + "\n")
    c = corner("tt", WINDOW_LIMITS)
    with pytest.raises(BenchError):
        margin.make_setup(pulse_window.STANDIN, corner_header(c), c.vdd,
                          (ROOT / "build" / "extracted" / "lark_pgen.spice", CASES / "standin_pl_div2.spice", cut),
                          CASES / "standin_pl_div2.spice", cut)


def test_the_bench_without_signoff_or_a_corner_exits_one(capsys):
    assert margin.main(["lark_pl_div2"], env={}) == 1
    assert "m_low" not in capsys.readouterr().out


# real runs on the stand-in

def test_the_stand_in_divider_gives_pn_trailing_p_at_tt(tmp_path):
    e = margin.measure(_standin_setup(), tmp_path / "divider")
    assert 60e-12 < e.w_pulse < 250e-12
    assert -60e-12 < e.lead < -10e-12 and -60e-12 < e.trail < -10e-12
    assert e.skew == pytest.approx(-e.trail)


@pytest.fixture(scope="module")
def standin_bisected(tmp_path_factory):
    """The stand-in's window, both edges bisected at tt, once for the tests below."""
    return margin.bench(_standin_setup(), tmp_path_factory.mktemp("standin") / "bench", "bisect")


def test_each_window_edge_of_the_stand_in_beside_a_pulse_train(tmp_path, standin_bisected):
    s, out = _standin_setup(), standin_bisected
    assert out["w_min"] < out["w_race"]
    e = margin.Edges(**out["edges"])
    for edge, share, want in pulse_window.LOOKS:
        r = pulse_window.train(s, share * out[edge], e, tmp_path / f"{edge}_{share:g}")
        assert r.status == PASS, r.detail
        assert pulse_window.seen(r.values["counts"]) == want, (edge, share, r.detail)


def test_the_probes_at_the_margin_points_agree_with_the_bisected_margins(tmp_path, standin_bisected):
    bisected = standin_bisected
    out = margin.bench(_standin_setup(), tmp_path / "probe", "probe")
    assert out["m_low_ok"] == int(bisected["m_low"] >= margin.MARGIN)
    assert out["m_high_ok"] == int(bisected["m_high"] >= margin.MARGIN)
