"""Minimum pulse width: the waveform look and the committed figure, without ngspice.

The probe's levels and pulse edges are tested in test_benches.py."""
import numpy as np
import pytest

from lark_prescaler.benches.spice import ERROR, FAIL, PASS, BenchError, Result
from lark_prescaler.characterise.complement import Inverter
from lark_prescaler.study import min_pulse_width as mp

VDD = 1.2
INVERTER = Inverter("PN", "P", "lark_pgen", 0.4, 0.6, 0.13)


# the look: pulse widths on the waveform

def _pulses(t, spans, low_first=True):
    v = np.zeros_like(t)
    for a, b in spans:
        v += np.clip((t - a) / 20e-12 + 0.5, 0, 1) - np.clip((t - b) / 20e-12 + 0.5, 0, 1)
    return VDD * (v if low_first else 1 - v)


T = np.arange(0, 2.2e-9, 1e-12)
SPANS = [(100e-12, 400e-12), (1000e-12, 1060e-12)]


def test_widths_of_high_and_low_pulses():
    assert mp.widths(T, _pulses(T, SPANS), VDD, True) == pytest.approx([300e-12, 60e-12], abs=1e-13)
    assert mp.widths(T, _pulses(T, SPANS, False), VDD, False) == pytest.approx([300e-12, 60e-12], abs=1e-13)


def test_unpaired_edges_are_an_error():
    v = _pulses(T, SPANS)
    v[T > 1030e-12] = VDD                 # the second pulse never falls
    with pytest.raises(BenchError, match="do not pair"):
        mp.widths(T, v, VDD, True)


def _look(qa_end, qb_end, qa_before=0.0, qb_before=VDD, spans=SPANS, pn_spans=None):
    # Q changes 100 ps after the test pulse starts, else holds its written level;
    # PN one inverter delay late by default
    turn = T > 1100e-12
    late = pn_spans or [(a + 30e-12, b + 25e-12) for a, b in spans]
    return {"time": T, "v(p)": _pulses(T, spans), "v(pn_a)": _pulses(T, late, False),
            "v(pn_b)": _pulses(T, late, False),
            "v(qa)": np.where(turn, qa_end, qa_before), "v(qb)": np.where(turn, qb_end, qb_before)}


READ = 2.0e-9


def test_look_captured():
    r = mp.judge_look(_look(VDD, 0.0), VDD, READ)
    assert r.status == PASS and r.values["w_p"] == pytest.approx(60e-12, abs=1e-13)
    assert r.values["w_pn_a"] == r.values["w_pn_b"] == pytest.approx(55e-12, abs=1e-13)


@pytest.mark.parametrize("qa, qb", [(0.0, 0.0), (VDD, VDD), (0.0, VDD)])
def test_look_not_captured(qa, qb):
    assert mp.judge_look(_look(qa, qb), VDD, READ).status == FAIL


def test_look_undecided_is_an_error():
    assert mp.judge_look(_look(0.5 * VDD, 0.0), VDD, READ).status == ERROR


def test_look_whose_write_did_not_take_is_an_error():
    r = mp.judge_look(_look(VDD, 0.0, qa_before=VDD), VDD, READ)
    assert r.status == ERROR and "old state" in r.detail


def test_look_with_one_pulse_is_an_error():
    assert mp.judge_look(_look(VDD, 0.0, spans=SPANS[1:]), VDD, READ).status == ERROR


def test_look_with_one_pn_pulse_is_an_error():
    wave = _look(VDD, 0.0)
    wave["v(pn_b)"] = _pulses(T, SPANS[1:], False)
    r = mp.judge_look(wave, VDD, READ)
    assert r.status == ERROR and "PN of A 2 and of B 1" in r.detail


def _result(status, w_p, w_pn):
    return Result(status, "seen", {"w_p": w_p * 1e-12, "w_pn_a": w_pn * 1e-12, "w_pn_b": w_pn * 1e-12,
                                   "qa": 0.0, "qb": 0.0})


def test_look_misses_capture_in_each_sense():
    assert mp.look_misses(0.8, 50.0, FAIL, _result(FAIL, 50.0, 50.0)) == []
    assert len(mp.look_misses(0.8, 50.0, FAIL, _result(PASS, 50.0, 50.0))) == 1
    assert len(mp.look_misses(1.2, 50.0, PASS, _result(FAIL, 50.0, 50.0))) == 1


@pytest.mark.parametrize("w_p, w_pn, misses", [
    (50.0 + 0.99 * mp.WIDTH_TOL_PS, 50.0, 0), (50.0 + 1.01 * mp.WIDTH_TOL_PS, 50.0, 1),
    (50.0 - 1.01 * mp.WIDTH_TOL_PS, 50.0, 1), (50.0 - 0.99 * mp.WIDTH_TOL_PS, 50.0, 0),
    (70.0, 50.0, 1),                      # a width defined on the flat top, not at vdd/2
    (50.0, 44.0, 0),                      # PN's width is the inverter's: reported only
])
def test_look_width_just_past_the_tolerance(w_p, w_pn, misses):
    assert len(mp.look_misses(1.2, 50.0, PASS, _result(PASS, w_p, w_pn))) == misses


def test_look_error_is_a_miss():
    assert mp.look_misses(1.2, 50.0, PASS, Result.error("ngspice exit status 1"))


def test_look_deck_centres_the_edges_and_writes_first():
    deck = mp.look_deck(50.0, mp.corner("tt"), "cell.spice", ("D", "P", "PN", "Q", "VDD", "VSS"), INVERTER)
    assert ("VP p 0 PWL(0.0000p 0 90.0000p 0 110.0000p {vdd} 390.0000p {vdd} 410.0000p 0 "
            "990.0000p 0 1010.0000p {vdd} 1040.0000p {vdd} 1060.0000p 0)") in deck
    assert "VDA da 0 PWL(0 0 700.0000p 0 720.0000p {vdd})" in deck and ".ic" not in deck


@pytest.mark.parametrize("make", [
    lambda: mp.deck(50.0, mp.corner("tt"), "cell.spice", ("D", "P", "PN", "Q", "VDD", "VSS"), INVERTER),
    lambda: mp.look_deck(50.0, mp.corner("tt"), "cell.spice", ("D", "P", "PN", "Q", "VDD", "VSS"), INVERTER),
])
def test_each_instance_takes_pn_from_its_own_inverter_on_p(make):
    lines = make().splitlines()
    assert not [l for l in lines if l.upper().startswith("VPN ")]       # no ideal PN source
    for k in ("a", "b"):
        assert f"x{k} d{k} p pn_{k} q{k} vdd 0 lark_ppcla" in lines
        assert f"Epn_{k} pn_{k}_gate 0 p 0 1" in lines
        assert f"Vpn_{k} pn_{k} pn_{k}_drive 0" in lines
        assert (f"XMNCpn_{k} pn_{k}_drive pn_{k}_gate 0 0 sg13_lv_nmos w=0.400u l=0.130u ng=1 m=1"
                in lines)
        assert (f"XMPCpn_{k} pn_{k}_drive pn_{k}_gate vfixture vfixture sg13_lv_pmos "
                "w=0.600u l=0.130u ng=1 m=1") in lines


# the committed figure

REPORT = """| corner | w_min (ps, width at vdd/2) | probes | 0.95 w_min | 1.05 w_min |
|---|---|---|---|---|
| tt | 52.27 | 12 | 49.65 ps: fail | 54.88 ps: pass |

| corner | run | w (ps) | Qa (V) | Qb (V) | result |
|---|---|---|---|---|---|
| tt | w_min | 52.27 | 1.200 | 0.000 | pass |
"""


def test_committed_wmin():
    assert mp.committed_wmin(REPORT, "tt") == 52.27


@pytest.mark.parametrize("text", ["", REPORT.replace("| tt | 52.27 | 12", "| tt | error | 12"),
                                  REPORT.replace("| tt | 52.27 | 12", "| ss | 79.88 | 12")])
def test_committed_wmin_missing_or_garbled_is_an_error(text):
    with pytest.raises(BenchError):
        mp.committed_wmin(text, "tt")
