"""Edges bench: ramp conversion, decks, the stages' judge, CK-to-Q, inputs; one real chain."""
from pathlib import Path

import numpy as np
import pytest

from lark_prescaler.benches import edges, spice
from lark_prescaler.benches.divider_cells import divider
from lark_prescaler.benches.divider_deck import LEAD_S, Clock, Setup, chain_deck, divider_deck, vectors
from lark_prescaler.benches.spice import ERROR, FAIL, PASS, BenchError, Result

ROOT = spice.ROOT


def _setup(cell="lark_pl_div2"):
    # lark_pl_div2's states name the flat nets of its extracted netlist
    netlist = spice.extracted_netlist(cell)
    sub = spice.read_subckt(netlist, cell)
    return Setup(divider(cell), (".param vdd=1.2",), 1.2, netlist, sub.pins,
                 frozenset(n.lower() for n in sub.nets), Path("inv.spice"), ("Y", "A", "VDD", "VSS"))


def _kit_setup():
    cdl = spice.pdk_root() / "ihp-sg13g2" / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    sub = spice.read_subckt(cdl, "sg13g2_dfrbp_1")
    return Setup(divider("sg13g2_dfrbp_1"), (".param vdd=1.2",), 1.2, cdl, sub.pins,
                 frozenset(n.lower() for n in sub.nets), Path("inv.spice"), ("Y", "A", "VDD", "VSS"))


# ramps

@pytest.mark.parametrize("ps, full_ps", [(100, 166.667), (200, 333.333), (500, 833.333)])
def test_ramp_20_80_to_the_pwl_0_100(ps, full_ps):
    assert edges.full_ramp(ps * 1e-12) == pytest.approx(full_ps * 1e-12, rel=1e-5)


def test_pwl_crosses_20_and_80_percent_one_ramp_apart():
    pts = edges.ramp_clock(0.5e-9).points()
    (t0, v0), (t1, v1) = pts[1], pts[2]
    assert (t0, v0, v1) == (LEAD_S, 0, 1) and t1 - t0 == pytest.approx(0.5e-9 / 0.6)
    t20, t80 = np.interp([0.2, 0.8], [v0, v1], [t0, t1])
    assert t80 - t20 == pytest.approx(0.5e-9)


@pytest.mark.parametrize("ps", [100, 200, 400, 500])
def test_ramp_runs_step_5_ps_whatever_the_ramp(ps):
    s = _setup()
    d = divider_deck(s, edges.ramp_clock(ps * 1e-12), None, None, "t", driven=False).splitlines()
    tran = next(l for l in d if l.startswith(".tran")).split()
    assert float(tran[1]) == float(tran[4]) == pytest.approx(5e-12)


@pytest.mark.parametrize("bad", [0, -1e-10, float("nan"), float("inf"), "0.5n"])
def test_unusable_ramp_is_an_error(bad):
    with pytest.raises(BenchError, match="ramp"):
        edges.full_ramp(bad)


@pytest.mark.parametrize("ramp, ok", [(1.999e-9, True), (2.001e-9, False)])
def test_ramp_just_past_a_phase_is_refused(ramp, ok):
    # a phase at 250 MHz is 2 ns
    if ok:
        assert Clock(250e6, 10, ramp_time=ramp).ramp == ramp
    else:
        with pytest.raises(BenchError, match="shorter than the ramp"):
            Clock(250e6, 10, ramp_time=ramp)


def test_undriven_deck_puts_the_source_on_ck():
    s = _setup()
    d = divider_deck(s, edges.ramp_clock(0.2e-9), None, None, "t", driven=False).splitlines()
    assert d[d.index("VIN ck 0 PWL(") + 1].startswith("+ 0.000000e+00 0 4.000000e-10 0 7.333333e-10 {vdd}")
    assert not any(l.lower().startswith(("xdrv", "vdrv", ".include inv")) for l in d)
    assert "xdut ck q vdut 0 lark_pl_div2" in d and "xload q ql vload 0 lark_pl_div2" in d
    assert next(l for l in d if l.startswith("wrdata")).split()[2:] == ["v(q)", "v(ck)", "i(vdut)"]
    assert vectors(s.div, False) == ("v(q)", "v(ck)", "i(vdut)")


# chain deck

def test_chain_deck_clocks_each_stage_from_the_last():
    d = chain_deck(_setup(), edges.chain_clock(), 3, "t").splitlines()
    for line in ("xdrv2 ck ckm vdrv 0 sg13g2_inv_2", "xs1 ck q1 vdut 0 lark_pl_div2",
                 "xs2 q1 q2 vdut 0 lark_pl_div2", "xs3 q2 q3 vdut 0 lark_pl_div2",
                 "xload q3 ql vload 0 lark_pl_div2", "CFIX q3 0 1e-15"):
        assert line in d
    ics = [l for l in d if l.startswith(".ic")]
    assert len(ics) == 4 and "v(q2)=0" in ics[1] and "v(xs2.xcore_s)=0" in ics[1]
    assert next(l for l in d if l.startswith("wrdata")).split()[2:] == ["v(ck)", "v(q1)", "v(q2)", "v(q3)"]


def test_chain_of_the_reference_shares_one_reset():
    d = chain_deck(_kit_setup(), edges.chain_clock(), 3, "t").splitlines()
    assert not any(l.startswith(".ic") for l in d)
    assert "VRB rb 0 PWL(" in d
    xs2 = next(l for l in d if l.startswith("xs2 ")).split()
    assert "rb" in xs2 and "s2qn" in xs2 and "q1" in xs2


def test_chain_of_a_cell_with_mc_is_refused():
    s = _setup("lark_tspc_div23")
    with pytest.raises(BenchError, match="has MC"):
        chain_deck(s, edges.chain_clock(), 3, "t")
    with pytest.raises(BenchError, match="stage count"):
        chain_deck(_setup(), edges.chain_clock(), 0, "t")


# the stages' judge

def _wave(clock, periods, vdd=1.2, dt=2e-12):
    """v(q1..): square waves of the given periods (in T), rising 0.3 T after a CK rise."""
    t = np.arange(0, clock.stop + dt, dt)
    w = {"time": t, "v(ck)": np.zeros_like(t)}
    for k, p in enumerate(periods, 1):
        first = clock.rise(1) + 0.3 * clock.T
        phase = (t - first) % (p * clock.T)
        v = np.where(phase < p * clock.T / 2, vdd, 0.0)
        v[t < first] = 0.0
        w[f"v(q{k})"] = v
    return w


def test_stages_dividing_by_2_4_8_pass():
    c = edges.chain_clock()
    rs = edges.stage_results(_setup(), _wave(c, (2, 4, 8)), c, 3, Path("x"))
    assert [r.status for r in rs] == [PASS] * 3
    assert [r.values["periods"] for r in rs] == [11, 5, 2]


@pytest.mark.parametrize("off, want", [(0.24, PASS), (0.26, FAIL)])
def test_third_stage_period_just_inside_and_past_the_limit(off, want):
    c = edges.chain_clock()
    rs = edges.stage_results(_setup(), _wave(c, (2, 4, 8 + off)), c, 3, Path("x"))
    assert rs[2].status == want and rs[0].status == rs[1].status == PASS


def test_stage_that_divides_by_the_previous_ratio_fails():
    c = edges.chain_clock()
    rs = edges.stage_results(_setup(), _wave(c, (2, 4, 4)), c, 3, Path("x"))
    assert rs[2].status == FAIL and "extra edge" in rs[2].detail


def test_stage_that_never_toggles_fails():
    c = edges.chain_clock()
    w = _wave(c, (2, 4, 8))
    w["v(q3)"] = np.zeros_like(w["time"])
    assert edges.stage_results(_setup(), w, c, 3, Path("x"))[2].status == FAIL


def test_stage_off_its_start_level_is_an_error():
    c = edges.chain_clock()
    w = _wave(c, (2, 4, 8))
    w["v(q2)"] = np.full_like(w["time"], 1.2)
    r = edges.stage_results(_setup(), w, c, 3, Path("x"))[1]
    assert r.status == ERROR and "start state did not take" in r.detail


@pytest.mark.parametrize("results, want, stage", [
    ([Result(PASS), Result(FAIL, "a"), Result(ERROR, "b")], ERROR, "stage 3"),
    ([Result(PASS), Result(ERROR, "b"), Result(FAIL, "a")], ERROR, "stage 2"),
    ([Result(FAIL, "a"), Result(PASS), Result(PASS)], FAIL, "stage 1"),
    ([Result(PASS), Result(PASS), Result(FAIL, "a")], FAIL, "stage 3"),
])
def test_worst_takes_an_error_before_a_fail_in_either_order(results, want, stage):
    r = edges.worst(results)
    assert r.status == want and r.detail.startswith(stage)


def test_no_stage_is_an_error():
    assert edges.worst([]).status == ERROR


# CK to Q

def test_ck_to_q_against_a_hand_number():
    # CK rises every ns from 1 ns; Q moves 0.3 ns and 0.5 ns after alternate rises
    t = np.arange(0, 12e-9, 1e-12)
    ck = np.where((t % 1e-9) >= 0.5e-9, 0.0, 1.2)
    ck[t < 1e-9] = 0.0
    steps = [1.3e-9 + 2e-9 * k for k in range(5)] + [2.5e-9 + 2e-9 * k for k in range(5)]
    q = np.zeros_like(t)
    for s in sorted(steps):
        q = np.where(t >= s, 1.2 - q, q)
    got = edges.ck_to_q(t, ck, q, 1.2, 1e-9, 11e-9)
    assert got == pytest.approx(0.4e-9, abs=2e-12)


def test_ck_to_q_without_an_edge_or_before_ck_is_an_error():
    t = np.arange(0, 4e-9, 1e-12)
    ck = np.where(t >= 2e-9, 1.2, 0.0)
    with pytest.raises(BenchError, match="no output edge"):
        edges.ck_to_q(t, ck, np.zeros_like(t), 1.2, 0, 4e-9)
    with pytest.raises(BenchError, match="before CK's first rise"):
        edges.ck_to_q(t, ck, np.where(t >= 1e-9, 1.2, 0.0), 1.2, 0, 4e-9)


# inputs and what the bench prints

@pytest.mark.parametrize("argv, why", [
    (["nokit_div"], "knows no cell"),
    (["lark_tspc_div23", "--corner", "tt"], "has MC"),
    (["lark_pl_div2", "--corner", "nokit_corner"], "not in limits file"),
    (["lark_pl_div2"], "use --corner"),
])
def test_unusable_command_lines_fail(argv, why, capsys, monkeypatch):
    for k in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert edges.main(argv) == 1
    got = capsys.readouterr()
    assert why in got.err and got.out == ""


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    from lark_prescaler.benches import divider as dv
    monkeypatch.setattr(dv, "extracted_netlist", lambda cell: spice.extracted_netlist(cell, tmp_path))
    assert edges.main(["lark_pl_div2", "--corner", "ss_cold"]) == 1
    assert "make extract" in capsys.readouterr().err


def test_garbled_limits_file_fails(tmp_path, monkeypatch, capsys):
    bad = tmp_path / "limits.toml"
    bad.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = "1.08"\ntemp = -40\n')
    monkeypatch.setattr(edges, "WINDOW_LIMITS", bad)
    assert edges.main(["lark_pl_div2", "--corner", "ss_cold"]) == 1
    assert "vdd '1.08' is not a positive number" in capsys.readouterr().err


def test_signoff_runs_go_under_its_folder(tmp_path):
    (tmp_path / "h.spice").write_text(".lib x mos_tt\n.param vdd=1.2\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(ROOT / "cells" / "lark_pl_div2" / "lark_pl_div2.cdl"),
           "SIGNOFF_DIR": str(tmp_path)}
    assert edges.where(divider("lark_pl_div2"), None, env).folder == tmp_path / "edges"


def test_an_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(edges, "ramp", lambda s, ps, folder: Result(PASS) if ps != 200 else
                        Result.error("ngspice is not on the PATH"))
    monkeypatch.setattr(edges, "chain", lambda s, folder: (Result(FAIL, "stage 2: x"), [Result(PASS), Result(FAIL, "x")]))
    monkeypatch.setattr(edges, "divide", lambda s, folder: Result(PASS, "", {"delay_ps": 400.0}))
    figures, errors = edges.bench(_setup(), tmp_path, edges.PARTS, 2, 500)
    assert errors == ["divides_ramp_200: ngspice is not on the PATH"]
    assert figures == {"ramp_max_ps": 500, "divides_ramp_100": 1, "divides_ramp_500": 1,
                       "divides_ramp_max": 1, "divides_chain": 0, "divides_1g": 1, "delay_1g_ps": 400.0}


def test_the_liberty_limit_is_one_more_ramp_unless_it_is_one_of_the_three(tmp_path, monkeypatch):
    called = []
    monkeypatch.setattr(edges, "ramp", lambda s, ps, folder: called.append(ps) or Result(FAIL if ps == 400 else PASS))
    figures, errors = edges.bench(_setup(), tmp_path, ("ramps",), 1, 400)
    assert sorted(called) == [100, 200, 400, 500] and not errors
    assert figures["divides_ramp_max"] == 0 and figures["divides_ramp_500"] == 1 and figures["ramp_max_ps"] == 400
    called.clear()
    edges.bench(_setup(), tmp_path, ("ramps",), 1, 500)
    assert sorted(called) == [100, 200, 500]


def test_ramps_without_the_liberty_limit_are_refused(tmp_path):
    with pytest.raises(BenchError, match="largest CK transition"):
        edges.bench(_setup(), tmp_path, ("ramps",), 1)


def _lib(path, value):
    attr = "" if value is None else f"      max_transition : {value};\n"
    path.write_text("library (x) {\n  cell (lark_tspc_div2) {\n    area : 1;\n    pin (CK) {\n"
                    f"      direction : input;\n{attr}    }}\n  }}\n}}\n")
    return path


@pytest.mark.parametrize("tt, ss", [(0.4, 0.5), (0.5, 0.4)])
def test_the_limit_is_the_greater_of_the_two_libraries_in_either_order(tmp_path, tt, ss):
    libs = (_lib(tmp_path / "tt.lib", tt), _lib(tmp_path / "ss.lib", ss))
    assert edges.max_transition_ps("lark_tspc_div2", "CK", libs) == 500


@pytest.mark.parametrize("value", [None, "x", 0])
def test_a_missing_garbled_or_nil_limit_is_an_error(tmp_path, value):
    libs = (_lib(tmp_path / "tt.lib", 0.4), _lib(tmp_path / "ss.lib", value))
    with pytest.raises(BenchError, match="max_transition"):
        edges.max_transition_ps("lark_tspc_div2", "CK", libs)


def test_a_library_without_the_cell_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="max_transition of lark_pl_div2"):
        edges.max_transition_ps("lark_pl_div2", "CK", (_lib(tmp_path / "tt.lib", 0.4),))


def test_the_committed_libraries_give_each_divider_its_limit():
    assert edges.max_transition_ps("lark_pl_div2", "CK") == 500


def test_only_the_part_asked_for_runs(tmp_path, monkeypatch):
    called = []
    monkeypatch.setattr(edges, "ramp", lambda s, ps, folder: called.append(ps) or Result(PASS))
    monkeypatch.setattr(edges, "divide", lambda s, folder: called.append("divide") or Result(FAIL, "x"))
    figures, errors = edges.bench(_setup(), tmp_path, ("divide",), 1)
    assert called == ["divide"] and figures == {"divides_1g": 0} and not errors


# one real run

def test_chain_of_three_pl_div2_at_tt(tmp_path):
    div = divider("lark_pl_div2")
    try:
        s = edges.dv.make_setup(div, edges.where(div, "tt", {}))
    except BenchError as exc:
        pytest.fail(str(exc))
    r, stages = edges.chain(s, tmp_path / "chain")
    assert r.status == PASS, r.detail
    assert [st.values["periods"] for st in stages] == [11, 5, 2]
