"""Capture bench: the judge of Q against D, the waveform file's reading, its
inputs, and one real run at tt on the extracted cells."""
import shutil

import numpy as np
import pytest

from lark_prescaler.benches import capture
from lark_prescaler.benches.spice import ROOT, BenchError, corner, corner_header

VDD = 1.2
PULSES = capture.PULSES
EXTRACTED = ROOT / "build" / "extracted"


# the judge

@pytest.mark.parametrize("d, share, ones, zeros", [(1, 0.81, 0, 0), (1, 0.79, 1, 0),
                                                   (0, 0.19, 0, 0), (0, 0.21, 0, 1)])
def test_q_just_either_side_of_the_decision_levels(d, share, ones, zeros):
    assert capture.judge((d,), (share * VDD,), VDD) == (ones, zeros)


def test_a_q_of_the_other_rail_is_wrong_on_d_side():
    assert capture.judge((1, 0, 1, 0), (0.0, VDD, VDD, 0.0), VDD) == (1, 1)


def test_d_and_q_of_unequal_length_are_an_error():
    with pytest.raises(ValueError):
        capture.judge((1, 0), (VDD,), VDD)


def _pair(ones=0, zeros=0, pn=(0.0,)):
    return {"d": [1] * len(pn), "wrong_ones": ones, "wrong_zeros": zeros, "pn_bottom_v": list(pn)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_wrong_pair_misses_the_capture_in_either_order(order):
    items = [("ideal", _pair()), ("driven", _pair(zeros=1))]
    out = capture.figures(dict(items[k] for k in order), VDD)
    assert (out["captured"], out["wrong_ones"], out["wrong_zeros"], out["pulses"]) == (0, 0, 1, 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pn_bottom_is_the_shallowest_pulse_in_either_order(order):
    items = [("ideal", _pair(pn=(0.0, 0.3))), ("driven", _pair(pn=(0.6, 0.1)))]
    out = capture.figures(dict(items[k] for k in order), VDD)
    assert out["pn_bottom"] == pytest.approx(0.5) and out["captured"] == 1


def test_the_figures_print_as_name_and_number():
    out = capture.figures({"ideal": _pair(ones=2), "driven": _pair()}, VDD)
    assert capture.printed(out) == ["captured = 0", "wrong_ones = 2", "wrong_zeros = 0", "pulses = 2",
                                    "pn_bottom = 0.0000"]


def test_d_moves_only_on_falling_ck():
    pts = capture.data_input(VDD)
    moves = [t0 for (t0, v0), (_, v1) in zip(pts, pts[1:]) if v0 != v1]
    assert moves == [r + capture.HIGH_S for r in capture.rises()][:-1]
    assert capture.data_bits()[:2] == (1, 0) and PULSES >= 6


# the waveform file

def _wave(folder, q=None, q_before=0.0, bits=None, skip=None, drop=None):
    """A waveform file in the bench's form: q[pair][k] is Q (share of vdd)
    after pulse k, D follows `bits`, and CK of each pair misses pulse `skip`."""
    t = np.arange(0, capture.stop_s() + 5e-12, 5e-12)
    bits = capture.data_bits() if bits is None else bits
    cols = {}
    for pair in capture.PAIRS:
        ck_pts = capture.clock(VDD, False)
        if skip is not None:
            r = capture.rises()[skip]
            ck_pts = [(x, 0.0 if r <= x <= r + capture.HIGH_S + capture.RAMP_S else v) for x, v in ck_pts]
        d_pts, q_pts, p_pts = [(0.0, bits[0] * VDD)], [(0.0, q_before * VDD)], [(0.0, 0.0)]
        levels = q[pair] if q else [float(b) for b in bits]
        prev = q_before
        for k, r in enumerate(capture.rises()):
            if k:
                d_pts += [(r - 1e-9, bits[k - 1] * VDD), (r - 0.96e-9, bits[k] * VDD)]
            q_pts += [(r + 0.1e-9, prev * VDD), (r + 0.14e-9, levels[k] * VDD)]
            p_pts += [(r + 0.05e-9, 0.0), (r + 0.07e-9, VDD), (r + 0.12e-9, VDD), (r + 0.14e-9, 0.0)]
            prev = levels[k]
        p = np.interp(t, *zip(*p_pts))
        cols[pair] = [np.interp(t, *zip(*ck_pts)), np.interp(t, *zip(*d_pts)),
                      np.interp(t, *zip(*q_pts)), p, VDD - p]
    names = [v for pair in capture.PAIRS for v in capture.vectors(pair)]
    data = np.column_stack([t, *[c for pair in capture.PAIRS for c in cols[pair]]])
    if drop:
        i = names.index(drop)
        names.pop(i)
        data = np.delete(data, i + 1, axis=1)
    path = folder / capture.WAVE
    np.savetxt(path, data, header=" ".join(["time", *names]), comments="")
    return path


def test_q_that_follows_d_is_captured(tmp_path):
    out = capture.figures(capture.judged(_wave(tmp_path), VDD, 0), VDD)
    assert (out["captured"], out["wrong_ones"], out["wrong_zeros"], out["pulses"]) == (1, 0, 0, 2 * PULSES)
    assert out["pn_bottom"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("pair, pulse, ones, zeros", [("ideal", 0, 1, 0), ("driven", 0, 1, 0),
                                                      ("ideal", PULSES - 1, 0, 1), ("driven", PULSES - 1, 0, 1)])
def test_a_wrong_pulse_first_or_last_in_either_pair_is_counted(tmp_path, pair, pulse, ones, zeros):
    q = {p: [float(b) for b in capture.data_bits()] for p in capture.PAIRS}
    q[pair][pulse] = 1 - q[pair][pulse]
    pairs = capture.judged(_wave(tmp_path, q), VDD, 0)
    assert (pairs[pair]["wrong_ones"], pairs[pair]["wrong_zeros"]) == (ones, zeros)
    assert capture.figures(pairs, VDD)["captured"] == 0


def test_a_missing_vector_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="header"):
        capture.judged(_wave(tmp_path, drop="v(q_driven)"), VDD, 0)


def test_a_ck_short_of_a_pulse_is_an_error(tmp_path):
    with pytest.raises(BenchError, match=f"{PULSES - 1} times"):
        capture.judged(_wave(tmp_path, skip=3), VDD, 0)


def test_a_d_that_does_not_follow_the_stimulus_is_an_error(tmp_path):
    bits = (1,) * PULSES
    with pytest.raises(BenchError, match="not the stimulus"):
        capture.judged(_wave(tmp_path, q={p: [1.0] * PULSES for p in capture.PAIRS}, bits=bits), VDD, 0)


def test_a_start_state_that_did_not_take_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="did not take"):
        capture.judged(_wave(tmp_path, q_before=0.5), VDD, 0)


# inputs

def _header():
    c = corner("tt", capture.WINDOW_LIMITS)
    return corner_header(c), c.vdd


def test_the_start_state_is_the_cells_configuration_s():
    assert capture.start_levels() == {"s": 0, "qy": 1, "fb": 0, "Q": 0}


@pytest.mark.parametrize("text", ['[[cell]]\nname = "lark_ppcla"\nstart = {s = "high"}\n',
                                  '[[cell]]\nname = "lark_pgen"\n', "[[cell]\n"])
def test_a_garbled_or_missing_start_is_an_error(tmp_path, text):
    conf = tmp_path / "lark.toml"
    conf.write_text(text)
    with pytest.raises(BenchError):
        capture.start_levels(conf)


@pytest.mark.parametrize("start, why", [('{nosuch = "0", Q = "0"}', "no net nosuch"), ('{s = "0"}', "no level of Q")])
def test_a_start_the_latch_cannot_take_is_an_error(tmp_path, start, why):
    conf = tmp_path / "lark.toml"
    conf.write_text(f'[[cell]]\nname = "lark_ppcla"\nstart = {start}\n')
    header, vdd = _header()
    with pytest.raises(BenchError, match=why):
        capture.make_setup(header, vdd, (EXTRACTED / "lark_pgen.spice", EXTRACTED / "lark_ppcla.spice"),
                           EXTRACTED / "sg13g2_inv_1.spice", conf)


def test_a_cell_in_no_netlist_is_an_error():
    header, vdd = _header()
    with pytest.raises(BenchError, match="lark_ppcla is in 0 of the netlists"):
        capture.make_setup(header, vdd, (EXTRACTED / "lark_pgen.spice",), EXTRACTED / "sg13g2_inv_1.spice")


def test_kit_inverter_pins_unlike_the_kit_schematic_are_an_error(tmp_path):
    inv = tmp_path / "sg13g2_inv_1.spice"
    inv.write_text(".subckt sg13g2_inv_1 Y A VDD\n.ends\n")
    header, vdd = _header()
    with pytest.raises(BenchError, match="differ from the schematic"):
        capture.make_setup(header, vdd, (EXTRACTED / "lark_pgen.spice", EXTRACTED / "lark_ppcla.spice"), inv)


def test_a_missing_netlist_exits_one_with_no_figure(tmp_path, capsys):
    for cell in ("lark_pgen", "sg13g2_inv_1"):
        shutil.copy(EXTRACTED / f"{cell}.spice", tmp_path)
    assert capture.main(["--corner", "tt", "--extracted", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "lark_ppcla.spice is missing" in out.err


def test_an_unknown_corner_exits_one_with_no_figure(capsys):
    assert capture.main(["--corner", "nokit"]) == 1
    assert capsys.readouterr().out == ""


def test_a_garbled_corner_row_is_an_error(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n')
    with pytest.raises(BenchError, match="vdd"):
        capture.from_corner("tt", limits=limits)


@pytest.mark.parametrize("env", [{}, {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2 V", "SIGNOFF_HEADER": "h",
                                      "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d"}])
def test_the_bench_without_signoff_s_settings_exits_one(env, capsys):
    assert capture.main([], env=env) == 1
    assert capsys.readouterr().out == ""


def test_extracted_without_a_corner_exits_one(capsys):
    assert capture.main(["--extracted", str(EXTRACTED)], env={}) == 1
    assert "needs --corner" in capsys.readouterr().err


# a real run

def test_a_run_at_tt_is_read_as_its_waveform_shows(tmp_path):
    _, header, vdd, cells, inverter, _ = capture.from_corner("tt")
    out = capture.bench(capture.make_setup(header, vdd, cells, inverter), tmp_path)
    raw = np.loadtxt(tmp_path / "run" / capture.WAVE, skiprows=1)
    names = ["time", *[v for pair in capture.PAIRS for v in capture.vectors(pair)]]
    for pair, r in out["pairs"].items():
        assert r["d"] == list(capture.data_bits())
        assert np.allclose(r["ck_rise_s"], capture.rises(), atol=0.1e-9)
        q = np.interp(np.array(r["ck_rise_s"]) + capture.READ_S, raw[:, 0], raw[:, names.index(f"v(q_{pair})")])
        assert np.allclose(q, r["q_v"])
        assert capture.judge(r["d"], q, vdd) == (r["wrong_ones"], r["wrong_zeros"])
    assert out["pulses"] == 2 * PULSES
    assert out["captured"] == int(out["wrong_ones"] + out["wrong_zeros"] == 0)
