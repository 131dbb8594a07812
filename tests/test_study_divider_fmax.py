"""divider_check's f_max hand count: stage delays, f_hand and its band, without ngspice."""
import numpy as np
import pytest

from lark_prescaler.benches.spice import BenchError
from lark_prescaler.study import divider_check as dc

VDD = 1.2
NETLIST = """* extracted
.subckt lark_tspc_div2 CK Q VDD VSS
X4 VDD qb q VDD sg13_lv_pmos w=1.0u l=0.13u
X5 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X6 n1 qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
C1 qb VSS 1e-15
.ends lark_tspc_div2
"""


def test_f_hand_is_one_over_four_stage_delays():
    assert dc.f_hand(50e-12) == pytest.approx(5e9)


@pytest.mark.parametrize("t", [0.0, -50e-12, float("nan"), float("inf")])
def test_f_hand_of_a_garbled_delay_is_an_error(t):
    with pytest.raises(BenchError):
        dc.f_hand(t)


def test_the_hand_band_is_narrower_than_two():
    assert dc.F_FACTOR < 2


@pytest.mark.parametrize("ratio, ok", [(dc.F_FACTOR * 0.9999, True), (dc.F_FACTOR * 1.0001, False),
                                       (1 / dc.F_FACTOR * 1.0001, True), (1 / dc.F_FACTOR * 0.9999, False)])
def test_hand_band_just_past_each_edge(ratio, ok):
    assert dc._agree(ratio * 4e9, 4e9, dc.F_FACTOR)[1] is ok


def test_a_bench_at_half_or_twice_the_hand_figure_misses():
    # today's figure is 1.25 f_hand; half of it or twice the hand figure lies outside
    assert not dc._agree(0.5 * 1.251 * 4e9, 4e9, dc.F_FACTOR)[1]
    assert not dc._agree(2 * 4e9, 4e9, dc.F_FACTOR)[1]


def _fo4_wave(t_fall, t_rise):
    """n2 rises at 200 ps and falls at 700 ps; n3 follows inverted after the delays."""
    t = np.arange(0, 1.1e-9, 1e-12)
    ramp = lambda t0: np.clip((t - t0) / 20e-12 + 0.5, 0, 1)
    n2 = VDD * (ramp(200e-12) - ramp(700e-12))
    n3 = VDD * (1 - ramp(200e-12 + t_fall) + ramp(700e-12 + t_rise))
    return {"time": t, "v(n2)": n2, "v(n3)": n3}


def test_fo4_delays_in_their_own_order():
    fall, rise = dc.t_fo4(_fo4_wave(60e-12, 40e-12), VDD)
    assert fall == pytest.approx(60e-12, abs=1e-12) and rise == pytest.approx(40e-12, abs=1e-12)
    fall, rise = dc.t_fo4(_fo4_wave(40e-12, 60e-12), VDD)
    assert fall == pytest.approx(40e-12, abs=1e-12) and rise == pytest.approx(60e-12, abs=1e-12)


def test_a_stage_that_does_not_switch_back_is_an_error():
    w = _fo4_wave(60e-12, 40e-12)
    w["v(n3)"] = np.where(w["time"] > 400e-12, 0.0, w["v(n3)"])
    with pytest.raises(BenchError, match="exactly once"):
        dc.t_fo4(w, VDD)


def test_output_inverter_is_found_by_gate_qb_and_a_terminal_on_q(tmp_path):
    path = tmp_path / "div2.spice"
    path.write_text(NETLIST)
    (nn, nt, _), (pn, pt, _) = dc._inverter(dc.devices(path))
    assert (nn, pn) == ("X5", "X4") and nt["g"] == pt["g"] == "qb"
    deck = dc.fo4_deck(("* models",), dc.devices(path))
    assert "XN y a 0 0 sg13_lv_nmos w=0.5u l=0.13u" in deck and "XP vdd a y vdd sg13_lv_pmos" in deck


@pytest.mark.parametrize("text", [NETLIST.replace(".ends lark_tspc_div2\n", ""),
                                  NETLIST.replace("lark_tspc_div2", "other"),
                                  NETLIST.replace("X5 q qb", "X5 n2 qb")])
def test_garbled_netlist_is_an_error(tmp_path, text):
    path = tmp_path / "div2.spice"
    path.write_text(text)
    with pytest.raises(BenchError):
        dc._inverter(dc.devices(path))
