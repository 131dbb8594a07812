"""f_min bench: the stretched clock, each net's hold, the search of each
run's period, the figure; real runs at ff_hot."""
from pathlib import Path

import numpy as np
import pytest

from lark_prescaler.benches import fmin, readers
from lark_prescaler.benches.divider import make_setup
from lark_prescaler.benches.divider_cells import divider
from lark_prescaler.benches.divider_deck import LEAD_S
from lark_prescaler.benches.spice import BenchError
from lark_prescaler.study import fmin_check

VDD = 1.32
CASES = Path(__file__).resolve().parent / "cases" / "fmin"


# the stretched clock

def _durations(c):
    pts = c.points()
    times = [t for t, _ in pts[1::2]]
    return np.diff([0.0] + times)


@pytest.mark.parametrize("phase", ["high", "low"])
def test_the_stretched_phase_lasts_the_stretch(phase):
    c = fmin.StretchClock(1e9, 5, phase=phase, stretch=1e-6)
    assert c.points()[0] == (0.0, 0)
    assert len(c.points()) == 1 + 4 * 5
    lengths = [d for _, d in c.phases()]
    assert lengths[-2 if phase == "high" else -1] == pytest.approx(1e-6)
    assert c.stop == pytest.approx(c.edge + 1e-6 + (0.5e-9 if phase == "high" else 0))
    assert c.tmax == fmin.MAX_STEP_S


@pytest.mark.parametrize("phase, levels", [("high", (1, 0)), ("low", (0, 1))])
def test_the_slow_periods_end_with_the_other_phase_at_their_share(phase, levels):
    c = fmin.StretchClock(1e9, 7, phase=phase, stretch=1e-6, slow=3, period=90e-9, long=2 / 3)
    ph = c.phases()
    stretched = -2 if phase == "high" else -1
    slow = ph[stretched - 6:stretched]
    assert [lv for lv, _ in slow] == list(levels) * 3
    assert [d for _, d in slow] == pytest.approx([60e-9, 30e-9] * 3)
    # before them, whole periods at 1 GHz
    assert [d for _, d in ph[1:stretched - 6]] == pytest.approx([0.5e-9] * len(ph[1:stretched - 6]))
    assert sum(1 for (a, _), (b, _) in zip(ph, ph[1:]) if (a, b) == (0, 1)) == 7
    assert c.edge == pytest.approx(sum(d for _, d in ph[:stretched]) + c.ramp / 2)


@pytest.mark.parametrize("phase, level", [("high", 1), ("low", 0)])
def test_a_run_in_divide_by_3_gives_the_stretched_phase_two_thirds_of_each_slow_period(phase, level):
    c = fmin.stretch_clock(3, 1, phase, 90e-9)
    assert c.slow == 3 * fmin.SLOW_CYCLES and c.cycles == fmin.WARM + c.slow + 2
    slow = c.phases()[-2 - 2 * c.slow:-2] if phase == "high" else c.phases()[-1 - 2 * c.slow:-1]
    assert [d for lv, d in slow if lv == level] == pytest.approx([60e-9] * c.slow)
    assert [d for lv, d in slow if lv != level] == pytest.approx([30e-9] * c.slow)


def test_no_slow_periods_is_the_warm_clock():
    a = fmin.StretchClock(1e9, 5, phase="low", stretch=1e-6)
    b = fmin.StretchClock(1e9, 5, phase="low", stretch=1e-6, slow=2, period=None)
    assert a.points() == b.points() and a.points()[1] == (LEAD_S, 0)


@pytest.mark.parametrize("kwargs, match", [
    ({"stretch": 1e-9}, "stretch"),
    ({"phase": "middle"}, "phase"),
    ({"slow": 5}, "do not fit"),
    ({"slow": 2, "period": 2 * fmin.StretchClock(1e9, 5).ramp * 3 * 0.99, "long": 2 / 3}, "two ramps"),
])
def test_a_clock_that_cannot_be_drawn_is_refused(kwargs, match):
    with pytest.raises(BenchError, match=match):
        fmin.StretchClock(1e9, 5, **{"stretch": 1e-6, **kwargs})


def test_a_slow_phase_just_over_two_ramps_is_drawn():
    ramp = fmin.StretchClock(1e9, 5).ramp
    fmin.StretchClock(1e9, 5, stretch=1e-6, slow=2, period=2 * ramp * 3 * 1.01, long=2 / 3)


# the nets' holds

class _Div:
    dynamic = ("x",)
    out = "Y"
    clock = "CK"


class _Setup:
    vdd = VDD
    pins = ("CK", "A", "Y", "VDD", "VSS")
    div = _Div()


def _stages():
    return readers.stages(CASES / "two_stage.spice", "two_stage", _Setup.pins, ("VDD", "VSS"), "CK")


def _wave(x, y, edges=(1e-9, 2e-9, 3e-9)):
    t = np.linspace(0, 5e-6, 50001)
    ck = np.zeros_like(t)
    for e in edges:
        ck[(t >= e - 1e-12) & (t < e + 0.5e-9)] = VDD
    ck[t >= edges[-1]] = VDD
    return {"time": t, "v(ck)": ck, "v(xdut.x)": x(t), "v(q)": y(t)}


def _clock():
    return fmin.StretchClock(1e9, 3, phase="high", stretch=2e-6)


T0 = 3e-9


def _fall(at_s):
    return lambda t: np.where(t < T0 + at_s, VDD, VDD - (t - T0 - at_s) * 1e6)


def _rise(at_s):
    return lambda t: np.where(t < T0 + at_s, 0.0, np.minimum(VDD, (t - T0 - at_s) * 1e6))


def test_a_read_net_is_timed_to_its_crossing():
    # y stays high, so x still feeds it: x is read
    times, unread, undecided = fmin.holds(_Setup, _wave(_rise(100e-9), lambda t: np.full_like(t, VDD)),
                                          _clock(), _stages())
    assert times["x"] == pytest.approx(100e-9 + 0.66e-6, rel=1e-3)
    assert unread == {} and undecided == ()


def test_a_crossing_before_the_read_is_a_logic_edge_not_a_hold():
    wave = _wave(lambda t: np.where(t < T0 + 0.1e-9, 0.0, VDD), lambda t: np.full_like(t, VDD))
    assert fmin.holds(_Setup, wave, _clock(), _stages())[0]["x"] is None


def test_an_undecided_net_that_no_stage_reads_sets_no_hold():
    # y has fallen: x's level decides nothing while CK is high
    wave = _wave(lambda t: np.full_like(t, 0.745), lambda t: np.zeros_like(t))
    times, unread, undecided = fmin.holds(_Setup, wave, _clock(), _stages())
    assert times["x"] is None and unread == {"x": ("y",)} and undecided == ()


def test_an_undecided_net_that_a_stage_reads_is_an_error_or_a_hold_of_zero():
    wave = _wave(lambda t: np.full_like(t, 0.745), lambda t: np.full_like(t, VDD))
    with pytest.raises(BenchError, match="undecided"):
        fmin.holds(_Setup, wave, _clock(), _stages())
    times, _, undecided = fmin.holds(_Setup, wave, _clock(), _stages(), strict=False)
    assert times["x"] == 0.0 and undecided == ("x",)


@pytest.mark.parametrize("x_at, y_at", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_an_unread_net_counts_from_the_crossing_that_wakes_it(x_at, y_at):
    # y leaks up from 0 and x from 0; x counts from y's crossing on, in either order
    times, unread, _ = fmin.holds(_Setup, _wave(_rise(x_at), _rise(y_at)), _clock(), _stages())
    assert unread == {"x": ("y",)}
    assert times["x"] == pytest.approx(max(x_at, y_at) + 0.66e-6, rel=1e-3)


def test_an_undecided_unread_net_counts_from_the_crossing_that_wakes_it():
    wave = _wave(lambda t: np.full_like(t, 0.745), _rise(200e-9))
    assert fmin.holds(_Setup, wave, _clock(), _stages())[0]["x"] == pytest.approx(200e-9 + 0.66e-6, rel=1e-3)


@pytest.mark.parametrize("fall_s, want", [(0.28e-9, None), (0.32e-9, 0.32e-9)])
def test_a_fall_just_before_the_read_is_a_logic_edge_and_just_after_it_a_hold(fall_s, want):
    t = np.linspace(0, 20e-9, 20001)
    ck = np.where(((t > 1e-9) & (t < 1.5e-9)) | ((t > 2e-9) & (t < 2.5e-9)) | (t > 3e-9), VDD, 0.0)
    x = np.where(t < 3e-9 + fall_s, VDD, 0.0)
    wave = {"time": t, "v(ck)": ck, "v(xdut.x)": x, "v(q)": np.full_like(t, VDD)}
    got = fmin.holds(_Setup, wave, _clock(), _stages())[0]["x"]
    assert got == want if want is None else got == pytest.approx(want, abs=2e-12)


def _two_outputs():
    # x pulls y and z down through CK's foot; both precharged while CK is low and
    # read by the ports OY and OZ
    ts = [readers.Transistor(f"MP{o}", "p", o, "ck", "vdd") for o in "yz"]
    ts += [readers.Transistor(f"MN{o}", "n", o, "x", f"f{o}") for o in "yz"]
    ts += [readers.Transistor(f"MF{o}", "n", f"f{o}", "ck", "vss") for o in "yz"]
    ts += [readers.Transistor("MPX", "p", "x", "a", "vdd"), readers.Transistor("MNX", "n", "x", "a", "vss")]
    ts += [readers.Transistor(f"MI{o}", "n", f"o{o}", o, "vss") for o in "yz"]
    return readers.Stages(ts, ("CK", "A", "OY", "OZ", "VDD", "VSS"), ("VDD", "VSS"), "CK")


@pytest.mark.parametrize("y_at, z_at", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_an_unread_net_wakes_at_the_first_of_its_outputs_to_cross(y_at, z_at):
    wave = _wave(lambda t: np.full_like(t, 0.745), _rise(0))
    wave["v(xdut.y)"], wave["v(xdut.z)"] = _rise(y_at)(wave["time"]), _rise(z_at)(wave["time"])

    class Div(_Div):
        out = "Q"

    class Setup(_Setup):
        pins = ("CK", "A", "Q", "VDD", "VSS")
        div = Div()
    times, unread, _ = fmin.holds(Setup, wave, _clock(), _two_outputs())
    assert unread == {"x": ("y", "z")}
    assert times["x"] == pytest.approx(min(y_at, z_at) + 0.66e-6, rel=1e-3)


@pytest.mark.parametrize("offset, error", [(0.1 * VDD - 0.01, True), (0.1 * VDD + 0.01, False)])
def test_a_read_net_just_inside_the_undecided_band_is_an_error(offset, error):
    wave = _wave(lambda t: np.full_like(t, VDD / 2 + offset), lambda t: np.full_like(t, VDD))
    if error:
        with pytest.raises(BenchError, match="undecided"):
            fmin.holds(_Setup, wave, _clock(), _stages())
    else:
        assert fmin.holds(_Setup, wave, _clock(), _stages())[0]["x"] is None


def test_a_missing_clock_edge_is_an_error():
    wave = _wave(lambda t: np.full_like(t, VDD), lambda t: np.full_like(t, VDD), edges=(1e-9, 3e-9))
    with pytest.raises(BenchError, match="2 rising edges"):
        fmin.holds(_Setup, wave, _clock(), _stages())


def test_a_run_without_an_output_the_rule_needs_is_an_error():
    wave = _wave(lambda t: np.full_like(t, VDD), lambda t: np.full_like(t, VDD))
    del wave["v(q)"]
    with pytest.raises(BenchError, match="wrote no v\\(q\\)"):
        fmin.holds(_Setup, wave, _clock(), _stages())


@pytest.mark.parametrize("times", [{"x": 300e-9, "qb": 200e-9, "y": None}, {"qb": 200e-9, "x": 300e-9, "y": None}])
def test_a_run_is_set_by_its_first_crossing_in_either_order(times):
    assert fmin.Hold(0, "low", 9, "qb=0", times).shortest() == (200e-9, "qb")
    assert fmin.Hold(0, "low", 9, "qb=0", {"y": None}).shortest() == (None, None)


# the search of one run's period

def _hold(h_of_T, reach=2e-6):
    calls = []

    def hold(T):
        calls.append(T)
        return h_of_T(T), "x", reach
    return hold, calls


def _linear(T, a=300e-9, slope=0.8):
    # the hold shortens as the slow cycles' other phase lengthens
    return a - slope * 0.5 * T


def test_the_search_brackets_the_period_whose_phase_the_run_just_holds():
    hold, calls = _hold(_linear)
    p = fmin.fixed_point(hold, 0.5, (1e-9, _linear(1e-9), "x", 2e-6), 1e-6, 4e-6, 24)
    t_star = 300e-9 / (0.5 + 0.8 * 0.5)
    assert p.lo <= t_star <= p.hi <= p.lo * (1 + fmin.RESOLUTION)
    assert p.lo in calls and not p.pruned and p.net == "x"


def test_a_sudden_failure_is_found_by_steps_down_then_halving():
    cliff = 304.5e-9
    hold, calls = _hold(lambda T: 0.0 if T > cliff else 400e-9)
    p = fmin.fixed_point(hold, 0.5, (1e-9, 251e-9, "x", 2e-6), 364.67e-9, 4e-6, 24)
    assert p.lo <= cliff <= p.hi <= p.lo * (1 + fmin.RESOLUTION)
    assert calls[1] == pytest.approx(364.67e-9 / 1.08)


def test_the_search_stops_at_a_cap_that_another_run_set():
    hold, calls = _hold(_linear)
    p = fmin.fixed_point(hold, 0.5, (1e-9, _linear(1e-9), "x", 2e-6), 200e-9, 4e-6, 24)
    assert p.pruned and p.lo == pytest.approx(200e-9) and calls == [pytest.approx(200e-9)]


def _needed():
    hold, calls = _hold(_linear)
    fmin.fixed_point(hold, 0.5, (1e-9, _linear(1e-9), "x", 2e-6), 1e-6, 4e-6, 24)
    return len(calls)


def test_a_budget_of_the_runs_needed_suffices_and_one_less_is_an_error():
    need = _needed()
    hold, _ = _hold(_linear)
    fmin.fixed_point(hold, 0.5, (1e-9, _linear(1e-9), "x", 2e-6), 1e-6, 4e-6, need)
    hold, _ = _hold(_linear)
    with pytest.raises(BenchError, match="search runs used"):
        fmin.fixed_point(hold, 0.5, (1e-9, _linear(1e-9), "x", 2e-6), 1e-6, 4e-6, need - 1)


def test_a_stretch_shorter_than_the_phase_it_must_show_is_an_error():
    hold, _ = _hold(lambda T: None, reach=100e-9)
    with pytest.raises(BenchError, match="cannot show a phase"):
        fmin.fixed_point(hold, 0.5, (1e-9, 150e-9, "x", 2e-6), 1e-6, 4e-6, 24)


def test_a_run_that_never_crosses_is_bounded_by_the_stretch():
    hold, _ = _hold(lambda T: None)
    limit = 2e-6 / 0.5
    p = fmin.fixed_point(hold, 0.5, (1e-9, None, None, 2e-6), limit, limit, 24)
    assert p.lo == pytest.approx(limit) and p.net is None


@pytest.mark.parametrize("lo, top, guess, down, want", [
    (100e-9, 200e-9, 150e-9, 0, 150e-9),          # a guess inside is taken
    (100e-9, 200e-9, 100.1e-9, 0, 100e-9 * 1.009),  # kept a step above lo
    (100e-9, 200e-9, 199.9e-9, 0, 200e-9 / 1.009),  # and below the top
    (100e-9, 200e-9, 250e-9, 0, (100e-9 * 200e-9) ** 0.5),  # outside: the middle
    (100e-9, 200e-9, 150e-9, 3, 200e-9 / 1.32),     # three failed guesses: a step down
    (100e-9, 200e-9, None, 1, 200e-9 / 1.08),
    (190e-9, 200e-9, None, 2, (190e-9 * 200e-9) ** 0.5),  # a step down never below the middle
])
def test_the_next_period(lo, top, guess, down, want):
    assert fmin.next_period(lo, top, guess, down) == pytest.approx(want)


# the figure

def _run(phase, edge, lo, net="x"):
    h = fmin.Hold(0, phase, edge, "s", {})
    return h, fmin.Point(lo, lo * 1.005, net, (), False)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_figure_takes_the_shortest_period_in_either_order(order):
    runs = [_run("high", 9, 400e-9, "qb"), _run("low", 10, 300e-9, "y")]
    fig = fmin.figure([runs[k] for k in order], 2)
    assert fig["fmin_mhz"] == pytest.approx(1 / 300e-9 / 1e6)
    assert fig["hold_ns"] == pytest.approx(150.0)
    assert fig["set_by"] == "y, low phase after edge 10" and not fig["bounded"]


def test_divide_by_three_counts_the_long_phase_of_a_one_to_two_duty():
    fig = fmin.figure([_run("high", 11, 90e-9)], 3)
    assert fig["hold_ns"] == pytest.approx(60.0) and fig["share"] == pytest.approx(2 / 3)
    assert fmin.share(2) == 0.5 and fmin.slow_periods(3) == 3 * fmin.SLOW_CYCLES


def test_no_crossing_bounds_the_figure_by_the_stretch():
    fig = fmin.figure([_run("high", 9, fmin.STRETCH_S / 0.5, None)], 2)
    assert fig["bounded"] and fig["hold_ns"] == pytest.approx(fmin.STRETCH_S * 1e9)


def test_no_run_is_an_error():
    with pytest.raises(BenchError, match="no stretched run"):
        fmin.figure([], 2)


# inputs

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
    assert fmin_check.high_share({"share": 0.5, "set_by": "x, low phase after edge 9"}, 2) == 0.5
    assert fmin_check.high_share({"share": 2 / 3, "set_by": "x2, high phase after edge 11"}, 3) == 2 / 3
    assert fmin_check.high_share({"share": 2 / 3, "set_by": "qb1 undecided at the read, low phase after edge 11"},
                                 3) == pytest.approx(1 / 3)


# real runs at ff_hot

def _setup(cell, mode):
    div = divider(cell)
    return make_setup(div, fmin.where_window(div, "ff_hot", mode))


def test_one_stretched_low_phase_of_lark_tspc_div2_at_ff_hot(tmp_path):
    h = fmin.one_run(_setup("lark_tspc_div2", None), None, 0, "low", tmp_path / "run")
    # qb floats low while CK is low and leaks up; x follows it through stage 1
    assert h.state == "qb=0" and h.edge == fmin.WARM + 2 * fmin.SLOW_CYCLES + 1
    assert h.times["y"] is None
    assert 200e-9 < h.times["x"] < h.times["qb"] < 400e-9


def test_slow_cycles_before_the_stretch_shorten_the_hold_of_lark_tspc_div2(tmp_path):
    # a long high phase lets y sag, so qb starts the low phase partly driven
    s = _setup("lark_tspc_div2", None)
    warm = fmin.one_run(s, None, 0, "low", tmp_path / "warm", stretch=400e-9)
    slow = fmin.one_run(s, None, 0, "low", tmp_path / "slow", period=360e-9, stretch=400e-9)
    assert slow.state == warm.state == "qb=0"
    assert slow.times["x"] < 0.8 * warm.times["x"]


def test_x2_of_lark_tspc_div23_sharing_charge_after_y2_fell_sets_no_hold(tmp_path):
    # MC = 1: while CK is high and Q2 falls, x2 shares its charge with d2
    h = fmin.one_run(_setup("lark_tspc_div23", 1), 1, 0, "high", tmp_path / "run", stretch=100e-9)
    assert h.unread["x2"] == ("y2",)
    assert h.times["x2"] is None or h.times["x2"] >= (h.times["y2"] or 0)


def test_the_committed_figure_of_lark_tspc_div23_in_divide_by_3_holds_at_1_1_and_not_at_0_9(tmp_path):
    from dataclasses import replace
    from lark_prescaler.benches import divider as dv
    from lark_prescaler.study import committed
    text = (fmin.ROOT / fmin_check.REPORT_REL).read_text()
    key = ("lark_tspc_div23", "1")
    f_min = committed.figure(text, fmin_check.REPORT_REL, key, "f_min (MHz)") * 1e6
    high = committed.figure(text, fmin_check.REPORT_REL, key, "CK high share")
    s = _setup("lark_tspc_div23", 1)
    s = replace(s, header=s.header + (fmin.OPTIONS,))
    assert dv.probe(s, 1.1 * f_min, tmp_path / "above", 1, high, fmin.MAX_STEP_S).result.status == "pass"
    assert dv.probe(s, 0.9 * f_min, tmp_path / "below", 1, high, fmin.MAX_STEP_S).result.status == "fail"


def test_the_log_names_what_leaves_a_net_unread_or_that_nothing_reads_it():
    h = fmin.Hold(0, "high", 9, "00", {"x2": None, "qb1": None, "y2": 2e-9},
                  unread={"x2": ("y2",), "qb1": ()})
    assert fmin.described(h) == ("x2 held (unread while y2 keep their levels), "
                                 "qb1 held (no stage reads it), y2 2.000 ns")


class _ModeDiv:
    cell = "nokit_div23"
    out = "Q"
    clock = "CK"
    states = ("00", "01", "10", "11")

    @staticmethod
    def levels(state, mc):
        q1, q2 = int(state[0]), int(state[1])
        return {"qb1": 1 - q1, "Q": q2, "x2": q2 | (mc & q1)}


class _ModeSetup:
    vdd = VDD
    pins = ("CK", "MC", "Q", "VDD", "VSS")
    div = _ModeDiv()


def _levels_wave(**volts):
    t = np.linspace(0, 1e-9, 11)
    return {"time": t, **{k: np.full_like(t, v) for k, v in volts.items()}}


@pytest.mark.parametrize("qb1, state", [(VDD, "00"), (0.0, "10")])
def test_the_state_reads_every_net_where_each_is_read(qb1, state):
    wave = _levels_wave(**{"v(xdut.qb1)": qb1, "v(q)": 0.0, "v(xdut.x2)": 0.0})
    assert fmin.state_at(_ModeSetup, wave, 0.5e-9, 0) == state


@pytest.mark.parametrize("qb1", [VDD, 0.0, VDD / 2])
def test_states_that_differ_only_in_a_net_no_stage_reads_are_one(qb1):
    wave = _levels_wave(**{"v(xdut.qb1)": qb1, "v(q)": 0.0, "v(xdut.x2)": 0.0})
    assert fmin.state_at(_ModeSetup, wave, 0.5e-9, 0, frozenset({"qb1"})) == "00"


def test_a_wave_without_a_read_net_of_the_state_is_an_error():
    wave = _levels_wave(**{"v(xdut.qb1)": VDD, "v(q)": 0.0})
    with pytest.raises(BenchError, match="no v\\(xdut.x2\\)"):
        fmin.state_at(_ModeSetup, wave, 0.5e-9, 0, frozenset({"qb1"}))


def test_nets_between_states_are_no_state_and_a_missing_net_is_another_error():
    wave = _levels_wave(**{"v(xdut.qb1)": VDD, "v(q)": 0.0, "v(xdut.x2)": VDD})
    with pytest.raises(fmin.NoState):
        fmin.state_at(_ModeSetup, wave, 0.5e-9, 0)
    del wave["v(xdut.x2)"]
    with pytest.raises(BenchError) as info:
        fmin.state_at(_ModeSetup, wave, 0.5e-9, 0)
    assert not isinstance(info.value, fmin.NoState)
