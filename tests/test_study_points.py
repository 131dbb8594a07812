"""One real ngspice point of each second method on build/extracted, against its band.

The figures compared against are those of the committed study reports; a
report that lost its row fails here, and so does a missing netlist or tool.
"""
import pytest

from lark_prescaler.benches.spice import FAIL, PASS, ROOT, corner
from lark_prescaler.study import fmax_check as fc
from lark_prescaler.study import min_pulse_width as mp
from lark_prescaler.study import retention_decay as rd
from lark_prescaler.study import retention_decay_check as rc

POINT = fc.Point("lark_tspc_div2", None, "tt")


def _report(rel):
    return (ROOT / rel).read_text()


def test_fmax_second_simulation_within_its_band(tmp_path):
    f_bench = fc.committed_figure(_report(fc.REPORT_REL), POINT)
    low, high = fc.edge_points(f_bench)
    s = fc.setup(POINT)
    at_low, at_high = fc.probe(s, low, tmp_path / "low"), fc.probe(s, high, tmp_path / "high")
    assert at_low.status == PASS, f"second simulation at {fc.BAND[0]:.3f} f_bench: {at_low.detail}"
    assert at_high.status == FAIL, f"second simulation at {fc.BAND[1]:g} f_bench: {at_high.detail}"


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_fmax_second_simulation_catches_a_bench_off_by_two(tmp_path, factor):
    # a bench that reported factor x its figure: one of the band's edge probes turns
    f_wrong = factor * fc.committed_figure(_report(fc.REPORT_REL), POINT)
    low, high = fc.edge_points(f_wrong)
    s = fc.setup(POINT)
    r = fc.probe(s, high, tmp_path / "high") if factor < 1 else fc.probe(s, low, tmp_path / "low")
    assert r.status == (PASS if factor < 1 else FAIL), r.detail


def test_fmax_hand_count_within_its_band(tmp_path):
    f_bench = fc.committed_figure(_report(fc.REPORT_REL), POINT)
    h = fc.hand_count("tt", tmp_path / "fo4")
    ratio, ok = fc.within(f_bench, h["f_hand"], fc.HAND_BAND)
    assert ok, f"f_bench / f_hand = {ratio:.3f}, outside {fc.HAND_BAND[0]:.3f} .. {fc.HAND_BAND[1]:g}"


@pytest.mark.parametrize("share, want", mp.LOOK)
def test_wmin_waveform_look(tmp_path, share, want):
    w = share * mp.committed_wmin(_report(mp.REPORT_REL), "tt")
    netlist, pins, inv = mp.setup()
    r = mp.look(w, corner("tt"), tmp_path / "look", netlist, pins, inv)
    assert mp.look_misses(share, w, want, r) == []


def test_decay_hand_calculation_within_its_band(tmp_path):
    t_sim = rd.committed_tb_flip(_report(rd.REPORT_REL)) - rd.D_TURNS_NS * 1e-9
    copy = rd.make_copy(tmp_path / "work")
    m = rc.hand(copy / "build" / "extracted" / f"{rd.CELL}.spice", tmp_path / "runs")
    assert m["cap_ok"], f"C_s from its parts differs from the whole netlist by {m['diff']:.2%}"
    ratio, ok = rc.agreement(m["t_hand"], t_sim)
    assert ok, f"t_hand / t_sim = {ratio:.3f}, outside 1/{rc.FACTOR:g} .. {rc.FACTOR:g}"
