"""f_max second methods: bands, the bench's printed figure, the deck and the judge, without ngspice."""
from pathlib import Path

import numpy as np
import pytest

from lark_prescaler.benches.spice import ERROR, FAIL, PASS, BenchError
from lark_prescaler.study import fmax_check as fc
from lark_prescaler.study.committed import figure

VDD = 1.2


# bands

@pytest.mark.parametrize("band", [fc.BAND, fc.HAND_BAND])
@pytest.mark.parametrize("ratio, ok", [(0.9999, True), (1.0001, False)])
def test_just_past_the_upper_edge(band, ratio, ok):
    assert fc.within(ratio * band[1] * 1e9, 1e9, band)[1] is ok


@pytest.mark.parametrize("band", [fc.BAND, fc.HAND_BAND])
@pytest.mark.parametrize("ratio, ok", [(1.0001, True), (0.9999, False)])
def test_just_past_the_lower_edge(band, ratio, ok):
    assert fc.within(ratio * band[0] * 1e9, 1e9, band)[1] is ok


@pytest.mark.parametrize("expected", [1.0, 1.3, 1.45])
def test_a_bench_at_half_or_twice_the_true_figure_misses(expected):
    # expected: f_second / f_bench of a right bench, anywhere the stimuli put it
    assert not fc.within(expected * 2e9, 1e9, fc.BAND)[1]
    assert not fc.within(expected * 0.5e9, 1e9, fc.BAND)[1]


@pytest.mark.parametrize("band", [fc.BAND, fc.HAND_BAND])
def test_a_factor_of_two_misses_both_ways(band):
    assert not fc.within(2e9, 1e9, band)[1] and not fc.within(1e9, 2e9, band)[1]


def test_unequal_figures_in_both_orders():
    assert fc.within(5.4e9, 5.0e9, fc.BAND) == pytest.approx((1.08, True))
    assert fc.within(5.0e9, 5.4e9, fc.BAND) == pytest.approx((1 / 1.08, True))
    assert not fc.within(5.0e9, 5.6e9, fc.BAND)[1] and fc.within(5.6e9, 5.0e9, fc.BAND)[1]


@pytest.mark.parametrize("a, b, band", [(0.0, 1e9, fc.BAND), (-1e9, 1e9, fc.BAND), (1e9, None, fc.BAND),
                                        (1e9, float("nan"), fc.BAND), (True, 1e9, fc.BAND),
                                        ("5e9", 1e9, fc.BAND), (1e9, 1e9, (1.0, 1.0)), (1e9, 1e9, (1.1, 1.6)),
                                        (1e9, 1e9, (0.5, 0.9)), (1e9, 1e9, 1.25), (1e9, 1e9, (0.8,))])
def test_garbled_comparison_is_an_error(a, b, band):
    with pytest.raises(BenchError):
        fc.within(a, b, band)


def test_edge_points_decide_the_band():
    lo, hi = fc.edge_points(5e9)
    assert lo == pytest.approx(5e9 / 1.1) and hi == pytest.approx(8e9)


# the bench's figure

def test_bench_figure():
    assert fc.bench_figure("function = 1\nfmax_ghz = 5.3987\necyc_2g_fj = 19.7\n", 0) == pytest.approx(5.3987e9)


@pytest.mark.parametrize("out, rc", [
    ("fmax_ghz = 5.3987\n", 1),                       # the bench failed: no figure
    ("function = 1\n", 0),                            # no figure printed
    ("fmax_ghz = 5.3987\nfmax_ghz = 5.1\n", 0),
    ("fmax_ghz = 5.3x87\n", 0),
    ("fmax_ghz = -5.3987\n", 0),
    ("fmax_ghz = nan\n", 0),
    ("", 0),
])
def test_bench_figure_garbled_or_failed_is_an_error(out, rc):
    with pytest.raises(BenchError):
        fc.bench_figure(out, rc, "divider: error: f_max: the probe fails at 0.5 GHz")


TABLE = """| cell | MC | corner | f_max, bench (GHz) | f_max, second (GHz) | second / bench | result |
|---|---|---|---|---|---|---|
| lark_tspc_div2 | - | tt | 5.3987 | 5.61 | 1.039 | pass |
| lark_tspc_div23 | 1 | tt | 3.5192 | 3.7 | 1.051 | pass |
"""


def test_committed_figure():
    assert fc.committed_figure(TABLE, fc.Point("lark_tspc_div2", None, "tt")) == pytest.approx(5.3987e9)
    assert fc.committed_figure(TABLE, fc.Point("lark_tspc_div23", 1, "tt")) == pytest.approx(3.5192e9)


@pytest.mark.parametrize("text", ["", TABLE.replace("5.3987", "error"), TABLE.replace("| - | tt", "| - | ss"),
                                  TABLE + "| lark_tspc_div2 | - | tt | 5.1 | 5.2 | 1.0 | pass |\n",
                                  TABLE.replace("f_max, bench (GHz)", "f_max (GHz)"),
                                  TABLE.replace("5.3987", "-5.3987")])
def test_committed_figure_missing_or_garbled_is_an_error(text):
    with pytest.raises(BenchError):
        fc.committed_figure(text, fc.Point("lark_tspc_div2", None, "tt"))


def test_committed_reader_takes_its_own_column():
    text = "| corner | a | b |\n|---|---|---|\n| tt | 1.5 | 2.5 |\n\n| corner | run |\n|---|---|\n| tt | x |\n"
    assert figure(text, "r", ("tt",), "b") == 2.5 and figure(text, "r", ("tt",), "a") == 1.5


# the stimulus and the deck

def test_clock_has_15_ps_ramps():
    pts = fc.clock_points(5e9, 2)
    assert pts[1:5] == [(fc.LEAD_S, 0), (fc.LEAD_S + 15e-12, 1), (fc.LEAD_S + 100e-12, 1),
                        (fc.LEAD_S + 115e-12, 0)]
    assert fc.rise(5e9, 1) == pytest.approx(fc.LEAD_S + 200e-12 + 7.5e-12)


@pytest.mark.parametrize("f, ok", [(1 / 30.01e-12, True), (1 / 29.99e-12, False)])
def test_half_period_just_past_the_ramp(f, ok):
    if ok:
        fc.clock_points(f, 2)
    else:
        with pytest.raises(BenchError):
            fc.clock_points(f, 2)


@pytest.mark.parametrize("f", [0, -1e9, float("inf"), None])
def test_garbled_rate_is_an_error(f):
    with pytest.raises(BenchError):
        fc.clock_points(f)


def _setup(cell, mode, pins, nets):
    return fc.Setup(fc.Point(cell, mode, "tt"), VDD, ("* models",), Path("cell.spice"), pins,
                    frozenset(n.lower() for n in nets))


def test_deck_has_no_driver_and_3_ff_on_q():
    s = _setup("lark_tspc_div2", None, ("CK", "Q", "VDD", "VSS"), ("CK", "Q", "VDD", "VSS", "qb", "x", "y"))
    d = fc.deck(s, 5e9)
    assert "xdut ck q vdd 0 lark_tspc_div2" in d and "CLOAD q 0 3e-15" in d
    assert "sg13g2_inv_2" not in d and "xload" not in d.lower()
    assert ".ic v(xdut.qb)={vdd} v(q)=0 v(xdut.x)=0 v(xdut.y)={vdd}" in d


def test_deck_of_the_2_3_divider_holds_mc():
    pins = ("CK", "MC", "Q", "VDD", "VSS")
    s = _setup("lark_tspc_div23", 1, pins, pins + ("qb1", "qb2", "d1", "x1", "y1", "x2", "y2"))
    d = fc.deck(s, 3e9)
    assert "VMC mc 0 {vdd}" in d and "wrdata wave.txt v(q) v(xdut.qb1)" in d


def test_deck_of_the_reference_resets_and_ties_q_n_to_d():
    pins = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
    d = fc.deck(_setup("sg13g2_dfrbp_1", None, pins, pins), 2e9)
    assert "xdut q qn ck qn rb vdd 0 sg13g2_dfrbp_1" in d and "VRB rb 0 PWL(" in d and ".ic" not in d


def test_deck_with_a_state_net_missing_is_an_error():
    s = _setup("lark_tspc_div2", None, ("CK", "Q", "VDD", "VSS"), ("CK", "Q", "VDD", "VSS", "qb", "x"))
    with pytest.raises(BenchError, match="net y"):
        fc.deck(s, 5e9)


# judging a waveform

def _wave(f, n=2, start=0, runt=None, drop=None):
    """Q as a clean divide-by-n square wave, toggling 20 ps after each CK edge."""
    T = 1 / f
    t = np.arange(0, fc.stop(f) + 1e-12, 1e-12)
    k = np.floor((t - fc.rise(f, 0) - 20e-12) / T)
    cyc = np.where(k >= 0, k + 1, 0)
    high = (cyc % n >= n / 2) if start == 0 else (cyc % n < n / 2)
    q = np.where(high, VDD, 0.0)
    if runt is not None:
        window = (t > fc.rise(f, runt) + 20e-12) & (t < fc.rise(f, runt + 2) + 20e-12)
        q[window] = np.minimum(q[window], 0.7)
    if drop is not None:
        q[(t > fc.rise(f, drop)) & (t < fc.rise(f, drop + 4))] = VDD if start == 0 else 0.0
    return {"time": t, "v(q)": q}


S2 = _setup("lark_tspc_div2", None, ("CK", "Q", "VDD", "VSS"), ("CK", "Q", "VDD", "VSS", "qb", "x", "y"))


def test_clean_division_passes():
    # start state qb = 1: Q = 0 before the first edge
    assert fc.judge(S2, 5e9, _wave(5e9)).status == PASS


def test_a_missing_period_fails():
    assert fc.judge(S2, 5e9, _wave(5e9, drop=40)).status == FAIL


def test_a_runt_fails():
    r = fc.judge(S2, 5e9, _wave(5e9, runt=41))
    assert r.status == FAIL and "decided" in r.detail


def test_wrong_start_level_is_an_error():
    assert fc.judge(S2, 5e9, _wave(5e9, start=1)).status == ERROR


def test_division_by_the_wrong_ratio_fails():
    assert fc.judge(S2, 5e9, _wave(5e9, n=3)).status == FAIL


def test_a_watched_inner_net_that_stops_fails():
    pins = ("CK", "MC", "Q", "VDD", "VSS")
    s = _setup("lark_tspc_div23", 0, pins, pins + ("qb1", "qb2", "x1", "y1", "x2", "y2"))
    w = _wave(5e9)
    good = fc.judge(s, 5e9, dict(w, **{"v(xdut.qb1)": w["v(q)"]}))
    bad = fc.judge(s, 5e9, dict(w, **{"v(xdut.qb1)": np.zeros_like(w["v(q)"])}))
    assert good.status == PASS and bad.status == FAIL and "qb1" in bad.detail
