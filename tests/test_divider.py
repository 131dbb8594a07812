"""Divider bench: phase-free compare, model compare, bracket, inputs, E_cyc; one real probe."""
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lark_prescaler.benches import divider as dv
from lark_prescaler.benches import spice
from lark_prescaler.benches.divider_cells import CELLS, divider
from lark_prescaler.benches.divider_compare import (decide, full_swing, least_periods,
                                                    match_model, phase_free, sample_phase)
from lark_prescaler.benches.divider_deck import (EDGE_POINTS, VECTORS, Clock, Setup, divider_deck, driver_deck,
                                                 ic_line)
from lark_prescaler.benches.divider_energy import c_in, charge, ck_charge, e_cyc
from lark_prescaler.benches.divider_model import run_model
from lark_prescaler.benches.divider_wave import read
from lark_prescaler.benches.spice import ERROR, FAIL, PASS, BenchError, Result
from lark_prescaler.study import divider_check as dc

ROOT = spice.ROOT
T = 200e-12
T0 = 1e-9                     # window start
T1 = T0 + 64 * T              # window end


def _edges(n=2, first=0.3, count=None):
    """Rising edges every n T from T0 + first T, up to the window's end."""
    ks = range(count if count is not None else int((64 - first) // n) + 1)
    return [T0 + (first + n * k) * T for k in ks]


# phase-free compare

def test_least_periods():
    assert least_periods(64, 2) == 31 and least_periods(64, 3) == 20


@pytest.mark.parametrize("n", [2, 3])
def test_clean_output_passes(n):
    r = phase_free(_edges(n), T0, T1, T, n, 64)
    assert r.status == PASS and r.values["worst_dev_t"] < 1e-9


@pytest.mark.parametrize("off, want", [(0.2499, PASS), (0.2501, FAIL)])
def test_period_off_by_about_a_quarter(off, want):
    e = _edges()
    e[10] += off * T            # period 10 is 2 T + off, period 11 is 2 T - off
    assert phase_free(e, T0, T1, T, 2, 64).status == want


def test_one_missing_edge_fails():
    e = _edges()
    del e[12]
    r = phase_free(e, T0, T1, T, 2, 64)
    assert r.status == FAIL and "missing" in r.detail


def test_missing_edge_at_the_end_fails_by_count_or_tail():
    e = _edges(2)
    assert phase_free(e[:-1], T0, T1, T, 2, 64).status == FAIL       # 30 periods < 31
    e3 = _edges(3, first=0.1)                                        # 22 edges, 21 periods
    assert phase_free(e3, T0, T1, T, 3, 64).status == PASS
    r = phase_free(e3[:-1], T0, T1, T, 3, 64)                        # 20 periods, 3.9 T tail
    assert r.status == FAIL and "last rising" in r.detail


def test_late_first_edge_and_no_edge_fail():
    assert phase_free(_edges(first=2.3), T0, T1, T, 2, 64).status == FAIL
    assert phase_free([], T0, T1, T, 2, 64).status == FAIL


@pytest.mark.parametrize("first, last", [(0.3, 0.4), (0.4, 0.3)])
def test_worst_period_is_named_in_either_order(first, last):
    e = _edges()
    e[0] += first * T           # first period 2 T - first
    e[-1] -= last * T           # last period 2 T - last
    r = phase_free(e, T0, T1, T, 2, 64)
    assert r.status == FAIL and "is 1.600 T" in r.detail


def test_unusable_input_is_an_error():
    assert phase_free(_edges(), T0, T1, 0.0, 2, 64).status == ERROR
    assert phase_free(_edges(), T1, T0, T, 2, 64).status == ERROR


# levels and samples

def _square(lows, highs, dt=1e-12):
    """A waveform of periods 2 T from T0: low for 0.5 T, then high, at levels taken in turn."""
    t = np.arange(0, T1 + 4 * T, dt)
    v = np.full_like(t, highs[0])
    k = ((t - T0) // (2 * T)).astype(int)
    low = (t >= T0) & (((t - T0) % (2 * T)) < 0.5 * T)
    for i in range(len(highs)):
        v[~low & (t >= T0) & (k % len(highs) == i)] = highs[i]
    for i in range(len(lows)):
        v[low & (k % len(lows) == i)] = lows[i]
    return t, v


@pytest.mark.parametrize("lows", [(0.0, 0.15), (0.15, 0.0)])
def test_full_swing_names_the_shallowest_low_in_either_order(lows):
    t, v = _square(lows, (1.2,))
    edges = [T0 + (0.5 + 2 * k) * T for k in range(31)]
    r = full_swing(t, v, edges, 1.2)
    assert r.status == FAIL and "0.150 V" in r.detail


@pytest.mark.parametrize("low, want", [(0.119, PASS), (0.121, FAIL)])
def test_full_swing_limit(low, want):
    t, v = _square((low,), (1.2,))
    edges = [T0 + (0.5 + 2 * k) * T for k in range(31)]
    assert full_swing(t, v, edges, 1.2).status == want


@pytest.mark.parametrize("highs", [(1.2, 1.05), (1.05, 1.2)])
def test_full_swing_names_the_lowest_high_in_either_order(highs):
    t, v = _square((0.0,), highs)
    edges = [T0 + (0.5 + 2 * k) * T for k in range(31)]
    r = full_swing(t, v, edges, 1.2)
    assert r.status == FAIL and "1.050 V" in r.detail


@pytest.mark.parametrize("high, want", [(1.081, PASS), (1.079, FAIL)])
def test_full_swing_high_limit(high, want):
    # 0.9 vdd = 1.08 V; the swing's low is 0 V, so only the high level decides
    t, v = _square((0.0,), (high,))
    edges = [T0 + (0.5 + 2 * k) * T for k in range(31)]
    r = full_swing(t, v, edges, 1.2)
    assert r.status == want, r.detail


@pytest.mark.parametrize("v, bit", [(0.359, 0), (0.841, 1)])
def test_decide_just_inside(v, bit):
    assert decide([v], 1.2) == [bit]


@pytest.mark.parametrize("v", [0.361, 0.839])
def test_decide_just_outside_is_undecided(v):
    with pytest.raises(BenchError, match="undecided"):
        decide([v], 1.2)


def test_sample_phase_sees_a_short_low_pulse():
    # High for 1.8 T, low for 0.2 T: rise and fall delays differ by more than T.
    t = np.arange(0, 40 * T, 1e-12)
    v = np.where(((t - 0.33 * T) % (2 * T)) < 0.2 * T, 0.0, 1.2)
    ks = range(2, 36)
    phi = sample_phase(t, v, 0.6, 0.0, T, ks)
    assert 0.33 < phi < 0.53
    bits = decide(np.interp([(k + phi) * T for k in ks], t, v), 1.2)
    assert all(a != b for a, b in zip(bits, bits[1:]))


# model compare

DIV3 = [0] + [(0, 1, 0)[(j + 1) % 3] for j in range(30)]     # before the first edge, then after each
# A model output with no period (MC toggling), so that each lag is told apart.
ODD = [int(b) for b in np.random.default_rng(7).integers(0, 2, 41)]


def test_match_finds_the_lag():
    s = {k: DIV3[k] for k in range(3, 30)}                       # one cycle late: m[k - 1 + 1]
    r = match_model(s, DIV3, 3)
    assert r.status == PASS and r.values["lag"] == 1.0


def test_inverted_div3_output_fails_at_every_lag():
    s = {k: 1 - DIV3[k + 1] for k in range(3, 30)}
    r = match_model(s, DIV3, 3)
    assert r.status == FAIL and "every lag" in r.detail


@pytest.mark.parametrize("late, want", [(3, PASS), (4, FAIL)])
def test_lag_just_past_n_fails(late, want):
    s = {k: ODD[k + 1 - late] for k in range(4, 40)}
    r = match_model(s, ODD, 3)
    assert r.status == want and (want == FAIL or r.values["lag"] == late)


def test_samples_past_the_model_are_an_error():
    assert match_model({k: 0 for k in range(3, 40)}, DIV3, 3).status == ERROR
    assert match_model({}, DIV3, 3).status == ERROR


# function models under Icarus

def test_div2_model_from_start_and_from_qb0(tmp_path):
    m = CELLS["lark_tspc_div2"].model
    assert run_model(m, 4, None, None, tmp_path / "a") == [0, 1, 0, 1, 0]
    assert run_model(m, 4, None, "qb=0", tmp_path / "b") == [1, 0, 1, 0, 1]


def test_reference_model_toggles(tmp_path):
    assert run_model(CELLS["sg13g2_dfrbp_1"].model, 3, None, None, tmp_path) == [0, 1, 0, 1]


def test_div23_model_modes(tmp_path):
    m = CELLS["lark_tspc_div23"].model
    assert run_model(m, 6, (1,) * 6, None, tmp_path / "a") == [0, 1, 0, 0, 1, 0, 0]
    assert run_model(m, 4, (0,) * 4, "11", tmp_path / "b") == [1, 0, 1, 0, 1]


def test_garbled_model_is_an_error(tmp_path):
    from lark_prescaler.benches.divider_cells import Model
    bad = tmp_path / "bad.v"
    bad.write_text("module lark_tspc_div2 (CK, Q); input CK; output Q; assign Q = ; endmodule\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        run_model(Model(str(bad), "lark_tspc_div2", "CK", "Q"), 4, None, None, tmp_path / "run")
    with pytest.raises(BenchError, match="missing"):
        run_model(Model(str(tmp_path / "none.v"), "x", "CK", "Q"), 4, None, None, tmp_path / "run2")


def test_model_with_x_output_is_an_error(tmp_path):
    from lark_prescaler.benches.divider_cells import Model
    src = tmp_path / "x.v"
    src.write_text("module xdiv (CK, Q); input CK; output Q; reg q; always @(posedge CK) q <= ~q;"
                   " assign Q = q; endmodule\n")
    with pytest.raises(BenchError, match="not 0 or 1"):
        run_model(Model(str(src), "xdiv", "CK", "Q"), 3, None, None, tmp_path / "run")


def test_missing_icarus_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog"):
        run_model(CELLS["lark_tspc_div2"].model, 4, None, None, tmp_path / "run")


# waveform file

def _wave(path, rows, head="time v(q) v(ck) i(vdut) i(vdrv)"):
    path.write_text(head + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in rows) + "\n")
    return path


def test_waveform_reads_back(tmp_path):
    w = read(_wave(tmp_path / "w", [(0, 0, 0, 0, 0), (1e-9, 1.2, 0, -1e-4, -2e-4)]), VECTORS, 1e-9)
    assert list(w["v(q)"]) == [0, 1.2]


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    ("time v(q) v(ck) i(vdut)\n0 0 0 0\n1e-9 0 0 0\n", "header"),
    ("time v(q) v(ck) i(vdut) i(vdrv)\n0 0 0 0 0\n1e-9 0 0 0\n", "columns"),          # cut mid-row
    ("time v(q) v(ck) i(vdut) i(vdrv)\n0 0 0 0 0\n1e-9 0 zz 0 0\n", "not numbers"),
    ("time v(q) v(ck) i(vdut) i(vdrv)\n0 0 0 0 0\n0 0 0 0 0\n1e-9 0 0 0 0\n", "does not increase"),
    ("time v(q) v(ck) i(vdut) i(vdrv)\n0 0 0 0 0\n0.5e-9 0 0 0 0\n", "before the stop"),  # run stopped early
])
def test_garbled_or_truncated_waveform_is_an_error(tmp_path, text, why):
    (tmp_path / "w").write_text(text)
    with pytest.raises(BenchError, match=why):
        read(tmp_path / "w", VECTORS, 1e-9)


def test_missing_waveform_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read(tmp_path / "none", VECTORS, 1e-9)


# decks, pins and set-up

CDL = ROOT / "cells" / "lark_tspc_div2" / "lark_tspc_div2.cdl"


def _setup(netlist=CDL, cell="lark_tspc_div2"):
    sub = spice.read_subckt(netlist, cell)
    return Setup(divider(cell), (".param vdd=1.2",), 1.2, Path(netlist), sub.pins,
                 frozenset(n.lower() for n in sub.nets), Path("inv.spice"), ("Y", "A", "VDD", "VSS"))


def test_deck_has_separate_supplies_ic_and_a_scaled_step():
    c = Clock(2e9, 80)
    d = divider_deck(_setup(), c, None, None, "t")
    for line in ("VDRV vdrv 0 {vdd}", "VDUT vdut 0 {vdd}", "VLOAD vload 0 {vdd}",
                 "xdut ck q vdut 0 lark_tspc_div2", "xload q ql vload 0 lark_tspc_div2",
                 "xdrv1 ckm in vdrv 0 sg13g2_inv_2", "xdrv2 ck ckm vdrv 0 sg13g2_inv_2",
                 ".ic v(xdut.qb)={vdd} v(q)=0 v(xdut.x)=0 v(xdut.y)={vdd}"):
        assert line in d.splitlines()
    tran = next(l for l in d.splitlines() if l.startswith(".tran")).split()
    assert float(tran[4]) == pytest.approx(c.T / 40) and float(tran[2]) == pytest.approx(c.stop)


def test_permuted_pins_map_by_name(tmp_path):
    text = CDL.read_text().replace(".SUBCKT lark_tspc_div2 CK Q VDD VSS", ".SUBCKT lark_tspc_div2 VSS Q\n+ VDD CK")
    (tmp_path / "n.spice").write_text(text)
    pins = spice.wrapper_pins(tmp_path / "n.spice", CDL, "lark_tspc_div2")
    s = _setup(tmp_path / "n.spice")
    assert pins == ("VSS", "Q", "VDD", "CK") == s.pins
    d = divider_deck(s, Clock(2e9, 20), None, None, "t").splitlines()
    assert "xdut 0 q vdut ck lark_tspc_div2" in d and "xload 0 ql vload q lark_tspc_div2" in d


def test_truncated_netlist_is_an_error(tmp_path):
    text = CDL.read_text()
    (tmp_path / "n.spice").write_text(text[:text.index(".ENDS")])
    w = dv.Where("tt", 1.2, (), tmp_path / "n.spice", tmp_path / "runs")
    with pytest.raises(BenchError, match="truncated"):
        dv.make_setup(divider("lark_tspc_div2"), w)


def test_ic_on_a_net_the_netlist_lacks_is_an_error():
    s = _setup()
    with pytest.raises(BenchError, match="not in"):
        ic_line(s, "xdut", {"CK": "ck", "Q": "q", "VDD": "vdut", "VSS": "0"}, {"zz": 1})


def test_div23_mc_changes_at_the_fall_before_its_edge():
    c = Clock(1e9, 4)
    pts = c.mc_points((0, 0, 1, 1))
    fall1 = c.rise(1) - c.ramp / 2 + c.T / 2      # the source starts to fall in cycle 1
    assert [v for _, v in pts] == [0, 0, 1]
    assert pts[1][0] == pytest.approx(fall1) and pts[2][0] == pytest.approx(fall1 + c.ramp)
    assert pts[2][0] < c.rise(2) - c.ramp / 2     # settled before edge 2


@pytest.mark.parametrize("f", [0, -1e9, float("nan")])
def test_unusable_rate_is_an_error(f):
    r = dv.probe(_setup(), f, Path("unused"))
    assert r.result.status == ERROR


def test_reference_without_its_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(dv, "extracted_netlist", lambda cell: spice.extracted_netlist(cell, tmp_path))
    assert dv.main(["sg13g2_dfrbp_1", "--corner", "tt"]) == 1
    assert "make extract" in capsys.readouterr().err


def test_signoff_reference_reads_build_extracted(tmp_path, monkeypatch):
    monkeypatch.setattr(dv, "extracted_netlist", lambda cell: spice.extracted_netlist(cell, tmp_path))
    kit = spice.pdk_root() / "ihp-sg13g2" / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    (tmp_path / "h.spice").write_text(".lib x mos_tt\n.param vdd=1.2\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(kit), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(BenchError, match="make extract"):
        dv.where_signoff(divider("sg13g2_dfrbp_1"), env)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(kit, tmp_path / "build" / "extracted" / "sg13g2_dfrbp_1.spice")
    w = dv.where_signoff(divider("sg13g2_dfrbp_1"), env)
    assert w.netlist == tmp_path / "build" / "extracted" / "sg13g2_dfrbp_1.spice"
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        dv.where_signoff(divider("sg13g2_dfrbp_1"), {k: v for k, v in env.items() if k != "SIGNOFF_NETLIST"})


@pytest.mark.parametrize("argv, why", [
    (["nokit_div"], "knows no cell"),
    (["lark_tspc_div23", "--corner", "tt"], "--mode"),
    (["lark_tspc_div2", "--mode", "1", "--corner", "tt"], "no MC"),
    (["lark_tspc_div2"], "use --corner"),
])
def test_unusable_command_lines_fail(argv, why, capsys, monkeypatch):
    for k in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert dv.main(argv) == 1
    assert why in capsys.readouterr().err


# the bracket, with fake probes

def _bench(monkeypatch, threshold, tmp_path, bad_share=None):
    """A Bench whose probe passes at and below `threshold` Hz (fails at bad_share f_max too)."""
    def probe(s, f, folder, mc=None):
        ok = f <= threshold * (1 + 1e-12)
        if bad_share and abs(f / threshold - bad_share) < 0.02:
            ok = False
        return dv.Run(Result(PASS if ok else FAIL, "fake"), f, Path(folder))
    monkeypatch.setattr(dv, "probe", probe)
    return dv.Bench(_setup(), None, tmp_path, 2)


def test_bracket_finds_the_threshold(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    b = _bench(monkeypatch, 5.0e9, tmp_path)
    with ThreadPoolExecutor(2) as pool:
        fmax, runs = b.fmax(pool)
    assert not b.errors and 5.0e9 / 1.01 <= fmax <= 5.0e9
    assert sorted(runs) == [0.25, 0.5, 0.75, 1.0]


@pytest.mark.parametrize("threshold, why", [(100e9, "passes at 40 GHz"), (0.4e9, "fails at 0.5 GHz")])
def test_result_at_either_end_of_the_bracket_is_an_error(monkeypatch, tmp_path, threshold, why):
    from concurrent.futures import ThreadPoolExecutor
    b = _bench(monkeypatch, threshold, tmp_path)
    with ThreadPoolExecutor(2) as pool:
        fmax, runs = b.fmax(pool)
    assert fmax is None and runs == {} and why in b.errors[0]


def test_failed_recheck_is_an_error(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    b = _bench(monkeypatch, 5.0e9, tmp_path, bad_share=0.5)
    with ThreadPoolExecutor(2) as pool:
        b.fmax(pool)
    assert any("re-check at 0.5" in e for e in b.errors)


# E_cyc arithmetic

def test_charge_of_a_constant_current():
    t = np.array([0.0, 0.3e-9, 1.0e-9, 2.0e-9])
    assert charge(t, np.full(4, -1e-3), 0.5e-9, 1.5e-9) == pytest.approx(1e-12)
    with pytest.raises(BenchError):
        charge(t, np.full(4, -1e-3), 0.5e-9, 2.5e-9)


def test_c_in_and_its_signs():
    assert c_in(-7.2e-15, 7.4e-15, 1.2) == pytest.approx(6.0e-15)
    with pytest.raises(BenchError):
        c_in(7.2e-15, -7.4e-15, 1.2)        # swapped sense


def test_e_cyc_against_a_hand_number():
    # 1.3 pC from VDUT and 0.5 pC into CK at 1.2 V over 64 cycles, 32 rises into 7 fF:
    # (2.16 pJ - 32 x 10.08 fJ) / 64
    assert e_cyc(1.3e-12, 0.5e-12, 1.2, 32, 7e-15, 64) == pytest.approx((2.16e-12 - 32 * 10.08e-15) / 64)


def test_e_cyc_counts_the_ck_input_once():
    base = e_cyc(1.3e-12, 0.0, 1.2, 32, 7e-15, 64)
    assert e_cyc(1.3e-12, 0.5e-12, 1.2, 32, 7e-15, 64) - base == pytest.approx(0.5e-12 * 1.2 / 64)


@pytest.mark.parametrize("q_dut, q_ck", [(-1e-15, 0.5e-12), (1.3e-12, -1e-15)])
def test_negative_charge_is_refused(q_dut, q_ck):
    with pytest.raises(BenchError, match="negative charge"):
        e_cyc(q_dut, q_ck, 1.2, 32, 7e-15, 64)


@pytest.mark.parametrize("c_load, ok", [(0.999e-15, True), (1.001e-15, False)])
def test_load_just_past_the_charge_is_refused(c_load, ok):
    # drawn: 38.4 fC x 1.2 V = 46.08 fJ; load: 32 x C_load x 1.44 V^2, equal at 1 fF
    if ok:
        assert e_cyc(30e-15, 8.4e-15, 1.2, 32, c_load, 64) > 0
    else:
        with pytest.raises(BenchError, match="exceeds"):
            e_cyc(30e-15, 8.4e-15, 1.2, 32, c_load, 64)


@pytest.mark.parametrize("q_with, q_alone, want", [(1.56e-12, 1.03e-12, 0.53e-12), (1.03e-12, 1.03e-12, 0.0)])
def test_ck_charge_is_the_driver_difference(q_with, q_alone, want):
    assert ck_charge(q_with, q_alone) == pytest.approx(want, abs=1e-18)


def test_ck_charge_taken_the_wrong_way_round_is_refused():
    with pytest.raises(BenchError, match="runs swapped"):
        ck_charge(1.03e-12, 1.56e-12)
    with pytest.raises(BenchError, match="takes charge back"):
        ck_charge(-1e-15, 1.03e-12)


def _fake_run(tmp_path, c, i_dut, i_drv):
    t = np.linspace(0, c.stop, 20001)
    v = np.where(((t - c.rise(0) - 0.3 * c.T) % (2 * c.T)) < c.T, 1.2, 0.0)
    v[t < c.rise(0) + 0.3 * c.T] = 0.0
    return dv.Run(Result(PASS, "fake"), c.f, tmp_path, c,
                  {"time": t, "v(q)": v, "i(vdut)": np.full_like(t, i_dut), "i(vdrv)": np.full_like(t, i_drv)})


def test_bench_energy_counts_rises_and_charge(tmp_path):
    c = Clock(2e9, 80)
    run = _fake_run(tmp_path, c, -20e-6, -30e-6)
    b = dv.Bench(_setup(), None, tmp_path, 1)
    q_alone = 20e-6 * 64 * c.T                            # 0.64 pC, the driver alone
    e = b.energy(run, 7e-15, q_alone)
    q, q_ck = 20e-6 * 64 * c.T, 10e-6 * 64 * c.T          # 0.64 pC, 0.32 pC
    assert run.extra["rises"] == 32
    assert run.extra["q_ck"] == pytest.approx(q_ck, rel=1e-6)
    assert e == pytest.approx(((q + q_ck) * 1.2 - 32 * 7e-15 * 1.44) / 64, rel=1e-6)
    with pytest.raises(BenchError, match="gave fail"):
        b.energy(dv.Run(Result(FAIL, "x"), c.f, tmp_path), 7e-15, q_alone)


def test_bench_energy_refuses_a_driver_run_that_draws_more_alone(tmp_path):
    c = Clock(2e9, 80)
    b = dv.Bench(_setup(), None, tmp_path, 1)
    with pytest.raises(BenchError, match="runs swapped"):
        b.energy(_fake_run(tmp_path, c, -20e-6, -30e-6), 7e-15, 40e-6 * 64 * c.T)


def test_driver_deck_has_the_clock_and_driver_and_no_cell():
    c = Clock(2e9, 80)
    s = _setup()
    d = driver_deck(s, c, "t").splitlines()
    full = divider_deck(s, c, None, None, "t").splitlines()
    assert "xdrv2 ck ckm vdrv 0 sg13g2_inv_2" in d and "VDRV vdrv 0 {vdd}" in d
    assert not any(l.lower().startswith(("xdut", "xload", "vdut", "cfix")) for l in d)
    pwl = [l for l in d if l.startswith(("VIN", "+"))]
    assert pwl == [l for l in full if l.startswith(("VIN", "+"))][:len(pwl)]
    assert next(l for l in d if l.startswith(".tran")) == next(l for l in full if l.startswith(".tran"))
    assert "i(vdrv)" in next(l for l in full if l.startswith("wrdata"))


def test_clock_count_bounds_a_run_by_its_steps():
    c = Clock(2e9, 80)
    assert c.count == int(4 * c.stop / c.tmax) + EDGE_POINTS * 80
    assert 3 * c.stop / c.tmax < c.count < 5 * c.stop / c.tmax + EDGE_POINTS * 80


# E_cyc second method (study.divider_check)

CAPS = {"q": (0.5e-15, 1.5e-15), "qb": (3e-15, 5e-15), "ck": (2e-15, 4e-15)}
HALF = {"q": 0.5, "qb": 0.5}


def test_e_hand_against_a_hand_number():
    # C_CK 6 fF, C_load 7 fF; C_sw = (2 + 7) 0.5 + 8 x 0.5 = 8.5 fF
    h = dc.e_hand(CAPS, HALF, 1.2, 1e-15)
    assert h["c_ck"] == pytest.approx(6e-15) and h["c_load"] == pytest.approx(7e-15)
    assert h["c_sw"] == pytest.approx(8.5e-15)
    assert h["e_load"] == pytest.approx(7e-15 * 0.5 * 1.44)
    # the load goes on and off again: (0.5 x 2 fF + 0.5 x 8 fF + 6 fF) 1.44 V^2
    assert h["e_hand"] == pytest.approx(11e-15 * 1.44)


def test_e_hand_needs_the_clock_and_output_nets():
    with pytest.raises(BenchError, match="clock net"):
        dc.e_hand({k: v for k, v in CAPS.items() if k != "ck"}, HALF, 1.2, 1e-15)
    with pytest.raises(BenchError, match="output net"):
        dc.e_hand({k: v for k, v in CAPS.items() if k != "q"}, HALF, 1.2, 1e-15)
    with pytest.raises(BenchError, match="toggle count"):
        dc.e_hand(CAPS, {"qb": 0.5}, 1.2, 1e-15)
    with pytest.raises(BenchError, match="no capacitance"):
        dc.e_hand(CAPS, {**HALF, "y": 0.5}, 1.2, 1e-15)


@pytest.mark.parametrize("ratio, ok", [(0.949, False), (0.951, True), (1.349, True), (1.351, False)])
def test_e_agree_just_inside_and_past_each_end(ratio, ok):
    assert dc.E_BAND == (0.95, 1.35)
    got, agrees = dc.e_agree(ratio * 20e-15, 20e-15)
    assert got == pytest.approx(ratio) and agrees == ok


@pytest.mark.parametrize("a, b", [(float("nan"), 20e-15), (20e-15, 0.0), (-1e-15, 20e-15), (20e-15, float("inf"))])
def test_e_agree_refuses_unusable_figures(a, b):
    with pytest.raises(BenchError):
        dc.e_agree(a, b)


# lark_tspc_div2 at tt, 2 GHz: the charges of the bench's run and the hand terms of the
# divider_check study run on 18d2d8d (2026-12-20 05:22 UTC)
RUN = {"q": 1329.936e-15, "q_drv": 1560.740e-15, "q_alone": 1030.400e-15, "rises": 32,
       "c_load": 7.2692e-15, "vdd": 1.2, "cycles": 64}
HAND = {"e_sw": 21.804e-15, "e_ck": 8.530e-15, "e_load": 4.985e-15, "e_hand": 25.349e-15}


def _bench_terms(q_ck, c_load):
    r = RUN
    return dc.bench_terms(r["q"], q_ck, r["rises"], c_load, r["vdd"], r["cycles"])


def test_the_run_agrees_with_the_hand_terms():
    r = RUN
    q_ck = ck_charge(r["q_drv"], r["q_alone"])
    bench = _bench_terms(q_ck, r["c_load"])
    assert bench["total"] == pytest.approx(
        e_cyc(r["q"], q_ck, r["vdd"], r["rises"], r["c_load"], r["cycles"]), rel=1e-12)
    assert all(ok for _, ok in dc.e_compare(bench, HAND).values())


def test_driver_difference_the_wrong_way_round_misses():
    r = RUN
    with pytest.raises(BenchError, match="runs swapped"):
        ck_charge(r["q_alone"], r["q_drv"])
    wrong = _bench_terms(r["q_alone"] - r["q_drv"], r["c_load"])
    ratio, ok = dc.e_agree(wrong["total"], HAND["e_hand"])
    assert not ok and ratio < 0.5
    with pytest.raises(BenchError, match="not a positive number"):
        dc.e_compare(wrong, HAND)


def test_load_taken_off_twice_misses():
    r = RUN
    wrong = _bench_terms(r["q_drv"] - r["q_alone"], 2 * r["c_load"])
    got = dc.e_compare(wrong, HAND)
    assert not got["supply"][1] and got["supply"][0] < 0.9


def test_load_left_on_misses():
    r = RUN
    wrong = _bench_terms(r["q_drv"] - r["q_alone"], 0.0)
    got = dc.e_compare(wrong, HAND)
    assert not got["supply"][1] and got["supply"][0] > 1.4


# what the bench prints

def test_figures_are_printed_only_without_errors(tmp_path, capsys):
    b = dv.Bench(_setup(), None, tmp_path, 1)
    b.figures = {"fmax_ghz": 5.4, "ecyc_total_2g_fj": 29.6}
    assert dv.report(b) == 0
    out = capsys.readouterr().out
    assert "fmax_ghz = 5.4000" in out and "ecyc_total_2g_fj = 29.6000" in out
    b.errors = ["E_cyc at 0.9 f_max: driver run failed"]
    assert dv.report(b) == 1
    got = capsys.readouterr()
    assert got.out == "" and "driver run failed" in got.err


def test_missing_ngspice_is_named_before_any_probe(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert dv.main(["lark_tspc_div2", "--corner", "tt"]) == 1
    err = capsys.readouterr().err
    assert "ngspice is not on the PATH" in err and "-24.4" not in err


def test_search_error_names_the_rate_in_ghz(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    def probe(s, f, folder, mc=None):
        return dv.Run(Result.error("ngspice is not on the PATH"), f, Path(folder))
    monkeypatch.setattr(dv, "probe", probe)
    b = dv.Bench(_setup(), None, tmp_path, 2)
    with ThreadPoolExecutor(2) as pool:
        fmax, _ = b.fmax(pool)
    assert fmax is None
    assert "probe at the low end 40 GHz: ngspice is not on the PATH" in b.errors[0]
    assert "-24.4" not in b.errors[0]


# one real probe

def test_probe_div2_at_1ghz_tt(tmp_path):
    div = divider("lark_tspc_div2")
    try:
        w = dv.where_corner(div, "tt", None)
        s = dv.make_setup(div, w)
    except BenchError as exc:
        pytest.fail(str(exc))
    r = dv.probe(s, 1e9, tmp_path / "probe")
    assert r.result.status == PASS, r.result.detail
    assert r.result.values["periods"] == 31


# lark_pl_div2's description, from its cell module
def test_pl_div2_states_come_from_its_cell_module():
    d = divider("lark_pl_div2")
    assert d.states == ("Q=0", "Q=1") and d.start == "Q=0" and d.ratio(None) == 2
    assert d.levels("Q=0", None) == {"CKB": 1, "CKI": 0, "CKD": 1, "nand": 1, "P": 0, "PN": 1, "xcore_s": 0,
                                     "xcore_qy": 1, "xcore_fb": 0, "xcore_db": 0, "xcore_D": 1, "Q": 0}
    assert d.levels("Q=1", None)["xcore_s"] == 1 and d.levels("Q=1", None)["xcore_D"] == 0


def test_pl_div2_state_past_its_list_is_refused():
    with pytest.raises(BenchError, match=r"lark_pl_div2 has no state 'Q=2'; known: Q=0, Q=1"):
        divider("lark_pl_div2").levels("Q=2", None)


def test_pl_div2_start_is_the_start_nets_of_the_cells_configuration():
    conf = tomllib.loads((ROOT / "signoff" / "lark.toml").read_text())
    start = next(c["start"] for c in conf["cell"] if c["name"] == "lark_pl_div2")
    levels = divider("lark_pl_div2").levels("Q=0", None)
    assert {k.lower(): (1 if v == "vdd" else 0) for k, v in start.items()} == \
        {k.lower(): v for k, v in levels.items()}


# the f_max that signoff's searches start around (reports/fmax.toml)

def _table(tmp_path, text):
    path = tmp_path / "fmax.toml"
    path.write_text(text)
    return path


def test_the_recorded_fmax_is_read_by_cell_mode_and_corner(tmp_path):
    path = _table(tmp_path, "[lark_tspc_div2]\ntt = 5.5\nss = 3.3\n[lark_tspc_div23.mc1]\ntt = 4.2\n")
    assert dv.recorded_fmax(path, divider("lark_tspc_div2"), None, "ss") == pytest.approx(3.3e9)
    assert dv.recorded_fmax(path, divider("lark_tspc_div23"), 1, "tt") == pytest.approx(4.2e9)
    assert dv.recorded_fmax(path, divider("lark_tspc_div23"), 0, "tt") is None
    assert dv.recorded_fmax(path, divider("lark_pl_div2"), None, "tt") is None
    assert dv.recorded_fmax(path, divider("lark_tspc_div2"), None, "ss_cold") is None


@pytest.mark.parametrize("text, says", [("[lark_tspc_div2]\ntt = \"fast\"\n", "is not a rate"),
                                        ("[lark_tspc_div2]\ntt = 40.0\n", "is not a rate"),
                                        ("[lark_tspc_div2]\ntt = 0.5\n", "is not a rate"),
                                        ("lark_tspc_div2 = 5.5\n", "not a table of corners"),
                                        ("[lark_tspc_div2\ntt = 5.5\n", "not valid TOML")])
def test_a_garbled_recorded_fmax_is_an_error(tmp_path, text, says):
    with pytest.raises(BenchError, match=says):
        dv.recorded_fmax(_table(tmp_path, text), divider("lark_tspc_div2"), None, "tt")


def test_a_missing_recorded_fmax_file_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        dv.recorded_fmax(tmp_path / "nosuch.toml", divider("lark_tspc_div2"), None, "tt")


def test_the_committed_table_holds_every_divider_of_the_cells_configuration():
    path = ROOT / "reports" / "fmax.toml"
    for cell, mode in (("lark_tspc_div2", None), ("lark_tspc_div23", 0), ("lark_tspc_div23", 1),
                       ("lark_pl_div2", None), ("sg13g2_dfrbp_1", None)):
        for corner in ("tt", "ss"):
            assert dv.recorded_fmax(path, divider(cell), mode, corner) is not None
