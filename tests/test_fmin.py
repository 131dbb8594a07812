"""f_min bench: the stretched clock, each net's hold, the figure; one real run at ff_hot."""
import numpy as np
import pytest

from lark_prescaler.benches import fmin
from lark_prescaler.benches.divider import make_setup
from lark_prescaler.benches.divider_cells import divider
from lark_prescaler.benches.spice import BenchError
from lark_prescaler.study import fmin_check

VDD = 1.32


# --- the stretched clock -------------------------------------------------------

@pytest.mark.parametrize("phase", ["high", "low"])
def test_stretched_phase_lasts_the_stretch(phase):
    c = fmin.StretchClock(1e9, 5, 0.5, phase, 1e-6)
    pts = c.points()
    assert len(pts) == 1 + 4 * 5
    (t_rise, _), _, (t_fall, _), _ = pts[-4:]
    held = t_fall - t_rise
    assert held == pytest.approx(1e-6 if phase == "high" else 0.5e-9)
    assert c.stop > c.edge + 1e-6 - 1e-15
    assert c.tmax == pytest.approx(1e-6 / fmin.STRETCH_STEPS)


def test_a_stretch_no_longer_than_a_period_is_refused():
    with pytest.raises(BenchError, match="stretch"):
        fmin.StretchClock(1e9, 5, 0.5, "high", 1e-9)


def test_an_unknown_phase_is_refused():
    with pytest.raises(BenchError, match="phase"):
        fmin.StretchClock(1e9, 5, 0.5, "middle", 1e-6)


# --- the nets' holds -------------------------------------------------------------

class _Setup:
    def __init__(self, dynamic=("x", "y")):
        self.vdd = VDD
        self.div = type("D", (), {"dynamic": dynamic})()


def _wave(x, y, edges=(1e-9, 2e-9, 3e-9)):
    t = np.linspace(0, 5e-6, 50001)
    ck = np.zeros_like(t)
    for e in edges:
        ck[(t >= e - 1e-12) & (t < e + 0.5e-9)] = VDD
    ck[t >= edges[-1]] = VDD
    return {"time": t, "v(ck)": ck, "v(xdut.x)": x(t), "v(xdut.y)": y(t)}


def _clock():
    return fmin.StretchClock(1e9, 3, 0.5, "high", 2e-6)


def test_a_decaying_net_is_timed_and_a_held_one_is_none():
    t0 = 3e-9
    wave = _wave(lambda t: np.where(t < t0 + 100e-9, VDD, VDD - (t - t0 - 100e-9) * 1e6),
                 lambda t: np.full_like(t, VDD))
    h = fmin.holds(_Setup(), wave, _clock())
    assert h["y"] is None
    # crosses vdd/2 = 0.66 V when (t - t0 - 100 ns) = 0.66 us
    assert h["x"] == pytest.approx(100e-9 + 0.66e-6, rel=1e-3)


def test_a_crossing_before_the_read_is_a_logic_edge_not_a_hold():
    t0 = 3e-9
    # x falls at the edge itself, then holds low
    wave = _wave(lambda t: np.where(t < t0 + 0.1e-9, VDD, 0.0), lambda t: np.full_like(t, VDD))
    assert fmin.holds(_Setup(), wave, _clock())["x"] is None


@pytest.mark.parametrize("offset, error", [(0.1 * VDD - 0.01, True), (0.1 * VDD + 0.01, False)])
def test_a_net_just_inside_the_undecided_band_is_an_error(offset, error):
    wave = _wave(lambda t: np.full_like(t, VDD / 2 + offset), lambda t: np.full_like(t, 0.0))
    if error:
        with pytest.raises(BenchError, match="undecided"):
            fmin.holds(_Setup(), wave, _clock())
    else:
        assert fmin.holds(_Setup(), wave, _clock())["x"] is None


def test_a_missing_clock_edge_is_an_error():
    wave = _wave(lambda t: np.full_like(t, VDD), lambda t: np.full_like(t, VDD), edges=(1e-9, 3e-9))
    with pytest.raises(BenchError, match="2 rising edges"):
        fmin.holds(_Setup(), wave, _clock())


# --- the figure ------------------------------------------------------------------

def _run(position, phase, **times):
    return fmin.Hold(position, phase, None, times)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_figure_takes_the_shortest_hold_in_either_order(order):
    runs = [_run(0, "high", x=300e-9, y=None), _run(1, "low", x=None, y=50e-9)]
    fig = fmin.figure([runs[k] for k in order], 2)
    assert fig["hold_ns"] == pytest.approx(50.0)
    assert fig["fmin_mhz"] == pytest.approx(0.5 / 50e-9 / 1e6)
    assert fig["set_by"].startswith("y, low phase") and not fig["bounded"]


def test_divide_by_three_counts_the_long_phase_of_a_one_to_two_duty():
    fig = fmin.figure([_run(0, "high", x=60e-9)], 3)
    assert fig["fmin_mhz"] == pytest.approx((2 / 3) / 60e-9 / 1e6)
    assert fmin.share(2) == 0.5


def test_no_crossing_bounds_the_figure_by_the_stretch():
    fig = fmin.figure([_run(0, "high", x=None), _run(0, "low", x=None)], 2)
    assert fig["bounded"] and fig["hold_ns"] == pytest.approx(fmin.STRETCH_S * 1e9)


def test_no_run_is_an_error():
    with pytest.raises(BenchError, match="no stretched run"):
        fmin.figure([], 2)


# --- inputs -----------------------------------------------------------------------

def test_precharge_comes_from_the_cells_configuration():
    assert fmin.precharge("lark_tspc_div2") == "!CK"
    with pytest.raises(BenchError, match="no precharge"):
        fmin.precharge("lark_ppcla")


def test_a_missing_or_garbled_configuration_is_an_error(tmp_path):
    with pytest.raises(BenchError):
        fmin.precharge("lark_tspc_div2", tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[cell]\nname = \n")
    with pytest.raises(BenchError):
        fmin.precharge("lark_tspc_div2", bad)


def test_command_line_errors_exit_one(capsys):
    assert fmin.main(["lark_tspc_div2", "--mode", "1", "--corner", "ff_hot"]) == 1
    assert fmin.main(["lark_tspc_div23", "--corner", "ff_hot"]) == 1
    assert fmin.main(["lark_tspc_div2", "--corner", "nokit"]) == 1
    assert fmin.main(["lark_ppcla", "--corner", "ff_hot"]) == 1
    assert "fmin_mhz" not in capsys.readouterr().out


def test_the_check_runs_the_long_phase_that_set_the_figure():
    assert fmin_check.high_share({"share": 0.5, "set_by": "x, low phase after edge 5"}, 2) == 0.5
    assert fmin_check.high_share({"share": 2 / 3, "set_by": "x2, high phase after edge 5"}, 3) == 2 / 3
    assert fmin_check.high_share({"share": 2 / 3, "set_by": "qb2, low phase after edge 7"}, 3) == \
        pytest.approx(1 / 3)


# --- one real run -------------------------------------------------------------------

def test_one_stretched_low_phase_of_lark_tspc_div2_at_ff_hot(tmp_path):
    div = divider("lark_tspc_div2")
    s = make_setup(div, fmin.where_window(div, "ff_hot", None))
    h = fmin.one_run(s, None, 0, "low", tmp_path / "run")
    # qb floats low while CK is low and leaks up; x follows it through stage 1
    assert h.state == "qb=0"
    assert h.times["y"] is None
    assert 200e-9 < h.times["x"] < h.times["qb"] < 400e-9


def test_the_committed_figure_of_lark_tspc_div23_in_divide_by_3_holds_at_1_1_and_not_at_0_9(tmp_path):
    from dataclasses import replace
    from lark_prescaler.benches import divider as dv
    from lark_prescaler.study import committed
    text = (fmin.ROOT / fmin_check.REPORT_REL).read_text()
    key = ("lark_tspc_div23", "1")
    f_min = committed.figure(text, fmin_check.REPORT_REL, key, "f_min (MHz)") * 1e6
    high = committed.figure(text, fmin_check.REPORT_REL, key, "CK high share")
    div = divider("lark_tspc_div23")
    s = make_setup(div, fmin.where_window(div, "ff_hot", 1))
    s = replace(s, header=s.header + (fmin.OPTIONS,))
    assert dv.probe(s, 1.1 * f_min, tmp_path / "above", 1, high).result.status == "pass"
    assert dv.probe(s, 0.9 * f_min, tmp_path / "below", 1, high).result.status == "fail"
