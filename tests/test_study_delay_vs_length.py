import json
import math
import shutil
import xml.etree.ElementTree as ET

import pytest

from lark_prescaler import cells, sizingfile
from lark_prescaler.benches.spice import ROOT, BenchError, corner
from lark_prescaler.study import committed
from lark_prescaler.study import delay_vs_length as d

VDD = 1.2


def _values(**over):
    v = {"t_fall": 60e-12, "t_rise": 140e-12, "v_high_1": VDD, "v_low": 0.0, "v_high_2": VDD}
    v.update(over)
    return v


# lengths and the swept circuit

def test_lengths_are_multiples_of_the_minimum_and_the_drawn_one():
    assert d.lengths(0.25, 3) == [0.13, 0.25, 0.26, 0.39]
    assert d.lengths(0.26, 3) == [0.13, 0.26, 0.39]


@pytest.mark.parametrize("steps", [1, 0, 2.5, True, None])
def test_garbled_step_count_is_refused(steps):
    with pytest.raises(ValueError):
        d.lengths(0.25, steps)


def test_only_the_delay_inverter_length_changes():
    cell, sizing = d.start()
    base = cell.circuit(sizing).devices
    dev = d.swept(cell, sizing, 0.52)
    for name, dv in dev.items():
        want = 0.52 if name.startswith(d.DELAY_DEVICES) else base[name].l
        assert dv.l == pytest.approx(want)
        assert (dv.d, dv.g, dv.s, dv.w) == (base[name].d, base[name].g, base[name].s, base[name].w)
    assert sizing["delay"]["l"] == 0.30, "the start sizing was changed in place"


@pytest.mark.parametrize("l", [0.13, 2.0])
def test_length_at_each_limit_is_taken(l):
    cell, sizing = d.start()
    d.swept(cell, sizing, l)


@pytest.mark.parametrize("l", [0.125, 2.005, 0.132])
def test_length_just_past_each_limit_or_off_grid_is_refused(l):
    cell, sizing = d.start()
    with pytest.raises(BenchError):
        d.swept(cell, sizing, l)


def _root_with_sizing(tmp_path, text):
    path = tmp_path / "cells" / d.CELL / "sizing.toml"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def test_missing_delay_table_in_the_sizing_file_fails(tmp_path):
    text = (ROOT / "cells" / d.CELL / "sizing.toml").read_text()
    cut = text[:text.index("[delay]")] + text[text.index("[w]"):]
    with pytest.raises(BenchError, match="delay"):
        d.start(_root_with_sizing(tmp_path, cut))


def test_garbled_sizing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="not valid TOML"):
        d.start(_root_with_sizing(tmp_path, "cell = \"lark_pgen\"\nl = 0.13\n[delay\n"))


def test_subckt_lines_are_kit_device_instances():
    cell, sizing = d.start()
    lines = d.subckt(cell, d.swept(cell, sizing, 0.39))
    assert lines[0] == ".subckt lark_pgen CK P PN VDD VSS" and lines[-1] == ".ends lark_pgen"
    assert "XMND1 CKD CK nd1 VSS sg13_lv_nmos w=0.300u l=0.390u ng=1 m=1" in lines
    assert "XMNB na CKD VSS VSS sg13_lv_nmos w=0.920u l=0.130u ng=1 m=1" in lines


def test_ck_rises_first_and_alternates():
    words = d.ck_source().split("PWL(")[1].rstrip(")").split()
    pts = list(zip(words[::2], words[1::2]))
    assert pts[0] == ("0", "0")
    levels = [v for _, v in pts[1:]]
    assert levels == ["0", "{vdd}", "{vdd}", "0", "0", "{vdd}", "{vdd}", "0"]


def test_delay_length_is_set_in_the_delay_table_only(tmp_path):
    text = (ROOT / "cells" / d.CELL / "sizing.toml").read_text()
    path = tmp_path / "sizing.toml"
    path.write_text(d.set_delay_l(text, 0.78))
    got = sizingfile.load(path, cells.get(d.CELL))
    assert got["delay"]["l"] == pytest.approx(0.78)
    assert got["l"] == pytest.approx(0.13) and got["w"] == sizingfile.load(
        ROOT / "cells" / d.CELL / "sizing.toml", cells.get(d.CELL))["w"]


@pytest.mark.parametrize("text", ["cell = \"lark_pgen\"\nl = 0.13\n[w]\nMND = 0.3\n",
                                  "[delay]\ndepth = 2\n[w]\nl = 0.3\n", ""])
def test_sizing_text_without_a_delay_length_is_refused(text):
    with pytest.raises(BenchError, match="no l line"):
        d.set_delay_l(text, 0.78)


def _report(drc="pass", lvs="pass", port="pass", drop=None):
    checks = {"drc": {"status": "error", "items": [
                  {"name": "lark_pgen", "status": drc, "text": "no violation"},
                  {"name": "lark_ppcla", "status": "error", "text": "no file"}]},
              "lvs": {"status": "pass", "items": [
                  {"name": "lark_pgen", "status": lvs, "text": "10 devices and 5 ports match"},
                  {"name": "lark_pgen/port_order", "status": port, "text": "as the LEF's pins"}]}}
    if drop:
        del checks[drop]
    return json.dumps({"verdict": "FAIL", "checks": checks})


def test_gates_pass_on_the_cells_own_items_only():
    assert d.gate_problems(_report()) == []


@pytest.mark.parametrize("over", [{"drc": "fail"}, {"lvs": "error"}, {"port": "fail"}])
def test_a_failing_item_of_the_cell_is_a_problem(over):
    assert len(d.gate_problems(_report(**over))) == 1


@pytest.mark.parametrize("drop", ["drc", "lvs"])
def test_a_missing_check_is_a_problem(drop):
    assert d.gate_problems(_report(drop=drop)) == [f"signoff's report has no {drop} check"]


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"verdict": "PASS"})])
def test_a_missing_or_garbled_report_is_a_problem(text):
    assert d.gate_problems(text) != []


def test_a_report_without_an_item_for_the_cell_is_a_problem():
    text = _report().replace('"lark_pgen"', '"lark_other"').replace('"lark_pgen/port_order"', '"x"')
    assert any("no item for lark_pgen" in p for p in d.gate_problems(text))


# the bench's figures

def test_settled_run_gives_both_delays():
    assert d.delays(_values(), VDD) == {"t_fall": 60e-12, "t_rise": 140e-12}


@pytest.mark.parametrize("name", ["v_high_1", "v_high_2"])
def test_high_level_just_past_its_limit_is_an_error(name):
    limit = (1 - d.SETTLED) * VDD
    d.delays(_values(**{name: limit + 1e-6}), VDD)
    with pytest.raises(BenchError, match="did not settle"):
        d.delays(_values(**{name: limit - 1e-6}), VDD)


def test_low_level_just_past_its_limit_is_an_error():
    limit = d.SETTLED * VDD
    d.delays(_values(v_low=limit - 1e-6), VDD)
    with pytest.raises(BenchError, match="did not settle"):
        d.delays(_values(v_low=limit + 1e-6), VDD)


@pytest.mark.parametrize("over", [{"t_fall": 0.0}, {"t_rise": -1e-12}, {"t_fall": math.nan},
                                  {"v_low": "0.0"}, {"t_rise": True}])
def test_garbled_or_non_positive_measure_is_an_error(over):
    with pytest.raises(BenchError):
        d.delays(_values(**over), VDD)


def test_missing_measure_is_an_error():
    v = _values()
    del v["t_rise"]
    with pytest.raises(BenchError, match="missing measure"):
        d.delays(v, VDD)


# checks on the figures

def test_rising_delays_pass():
    assert d.rises([0.13, 0.26, 0.39], [50e-12, 70e-12, 90e-12]) == []


@pytest.mark.parametrize("ts", [[70e-12, 50e-12, 90e-12], [50e-12, 90e-12, 70e-12],
                                [50e-12, 50e-12, 90e-12]])
def test_a_delay_that_falls_or_stays_is_found_wherever_it_is(ts):
    assert len(d.rises([0.13, 0.26, 0.39], ts)) == 1


def test_unequal_delays_in_both_orders():
    assert d.rises([0.13, 0.26], [50e-12, 60e-12]) == []
    assert d.rises([0.13, 0.26], [60e-12, 50e-12]) != []


@pytest.mark.parametrize("ls, ts", [([0.13], [1e-12]), ([0.13, 0.26], [1e-12]),
                                    ([0.26, 0.13], [1e-12, 2e-12]), ([0.13, 0.26], [0.0, 1e-12]),
                                    ([0.13, 0.26], [math.nan, 1e-12]), (None, None)])
def test_garbled_sweep_is_an_error(ls, ts):
    with pytest.raises(ValueError):
        d.rises(ls, ts)


@pytest.mark.parametrize("ratio, ok", [(1 / 1.5 - 1e-9, False), (1 / 1.5 + 1e-9, True),
                                       (1.5 - 1e-9, True), (1.5 + 1e-9, False),
                                       (0.5, False), (2.0, False), (1.0, True)])
def test_limits_of_the_band(ratio, ok):
    got, within = d.agreement(ratio * 100e-12, 100e-12)
    assert got == pytest.approx(ratio) and within is ok


def test_unequal_times_in_both_orders():
    assert d.agreement(60e-12, 100e-12) == (pytest.approx(0.6), False)
    assert d.agreement(100e-12, 60e-12) == (pytest.approx(1 / 0.6), False)


@pytest.mark.parametrize("t_hand, t_sim", [(0.0, 1e-12), (1e-12, -1e-12), (math.nan, 1e-12),
                                           (1e-12, None), (True, 1e-12)])
def test_garbled_times_are_an_error(t_hand, t_sim):
    with pytest.raises(ValueError):
        d.agreement(t_hand, t_sim)


def test_charge_of_a_constant_capacitance_either_way():
    assert d.charge([1.2, 0.9, 0.6], [2e-15] * 3) == pytest.approx(1.2e-15)
    assert d.charge([0.0, 0.6, 1.2], [2e-15] * 3) == pytest.approx(2.4e-15)


def test_charge_of_a_linear_capacitance_is_exact():
    # C = 1 + V fF from 0 to 1 V: 1.5 fC
    volts = [k / 10 for k in range(11)]
    assert d.charge(volts, [(1 + v) * 1e-15 for v in volts]) == pytest.approx(1.5e-15)


def test_a_negative_point_counts_but_a_negative_total_fails():
    assert d.charge([0.0, 0.5, 1.0], [2e-15, -1e-15, 2e-15]) == pytest.approx(0.5e-15)
    with pytest.raises(ValueError, match="not positive"):
        d.charge([0.0, 0.5, 1.0], [-2e-15, -1e-15, -2e-15])


@pytest.mark.parametrize("volts, caps", [([0.0, 0.6, 0.3], [1e-15] * 3), ([0.0], [1e-15]),
                                         ([0.0, 1.0], [1e-15]), ([0.0, 1.0], [1e-15, math.inf]),
                                         ([0.0, 0.0], [1e-15, 1e-15]), (None, None)])
def test_garbled_capacitance_sweep_is_an_error(volts, caps):
    with pytest.raises(ValueError):
        d.charge(volts, caps)


def test_discharge_time_is_charge_over_current():
    # 3 fC at 50 uA: 60 ps
    assert d.discharge_time(3e-15, 50e-6) == pytest.approx(60e-12)
    for q, i in ((0.0, 50e-6), (3e-15, 0.0), (3e-15, -1e-6), (math.nan, 1e-6)):
        with pytest.raises(ValueError):
            d.discharge_time(q, i)


def test_thesis_trend_over_the_least_length():
    r = d.normalised(d.THESIS)
    assert r[0] == (1.0, 1.0)
    assert r[-1] == (pytest.approx(5.0), pytest.approx(47.04 / 7.705))
    with pytest.raises(ValueError):
        d.normalised([(60, 7.7), (120, 0.0)])


def _fake(ls=(0.13, 0.25, 0.26), hand_over=None, errors=()):
    figures = {}
    for n in d.CORNERS:
        for k, l in enumerate(ls):
            figures[("sim", n, l)] = {"t_fall": (50 + 10 * k) * 1e-12, "t_rise": (70 + 30 * k) * 1e-12}
            t = (hand_over or {}).get((n, l), 1.0) * figures[("sim", n, l)]["t_fall"]
            figures[("hand", n, l)] = {"t_hand": t, "t_load": 0.6 * t, "i_on": 50e-6, "i_half": 45e-6,
                                       "q_load": 1.9e-15, "q_ck": 1e-15, "c": corner(n),
                                       "volts": [VDD, VDD / 2], "caps": [3e-15, 3e-15],
                                       "gate": [0.0, VDD], "miller": [1e-15, 1e-15]}
        figures[("extracted", n, 0.25)] = {"t_fall": 70e-12, "t_rise": 160e-12}
    return figures


def test_judge_finds_a_hand_point_just_outside_its_band():
    ls = [0.13, 0.25, 0.26]
    assert d.judge(ls, _fake())["problems"] == []
    j = d.judge(ls, _fake(hand_over={("ss", 0.26): 1.5 * 1.0001}))
    assert len(j["problems"]) == 1 and "ss 0.260 um" in j["problems"][0]


def test_judge_skips_a_failed_point_without_a_figure():
    ls = [0.13, 0.25, 0.26]
    f = _fake()
    del f[("sim", "tt", 0.25)]
    j = d.judge(ls, f)
    assert ("tt", 0.25) not in j["ratios"] and j["problems"] == []


def _m(figures, errors=()):
    cell, sizing = d.start()
    ls = [0.13, 0.25, 0.26]
    return dict(cell=cell, sizing=sizing, drawn=0.25, lengths=ls,
                corners={n: corner(n) for n in d.CORNERS}, figures=figures,
                errors=list(errors), **d.judge(ls, figures))


def test_report_of_a_failed_point_says_error_and_fails():
    f = _fake()
    del f[("sim", "ss", 0.26)]
    text = d.report(_m(f, ["sim ss 0.260 um: run build/x: missing measure(s): t_fall"]),
                    "abc1234", [], "2026-12-20 00:00", "ngspice-45")
    assert "Verdict: FAIL." in text and "missing measure(s): t_fall" in text
    assert "| 0.260 | 70.0 | error | 130.0 | error | error | error | error | error |" in text


def test_plot_is_a_small_svg_without_a_date(tmp_path):
    path = tmp_path / "plot.svg"
    d.plot(_m(_fake()), path)
    root = ET.parse(path).getroot()
    assert root.tag.endswith("svg")
    assert "<dc:date>" not in path.read_text() and path.stat().st_size < 60_000


def test_main_fails_on_a_garbled_sizing_file(monkeypatch, capsys):
    def broken(root=ROOT):
        raise BenchError("sizing file cells/lark_pgen/sizing.toml is not valid TOML")
    monkeypatch.setattr(d, "start", broken)
    assert d.main() == 1
    assert "not valid TOML" in capsys.readouterr().err


# one real point on ngspice, against the committed report

@pytest.fixture(scope="module")
def drawn_tt(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    cell, sizing = d.start()
    l, c = sizing["delay"]["l"], corner("tt")
    runs = tmp_path_factory.mktemp("delay_vs_length")
    return (l, d.schematic_point(cell, sizing, l, c, runs / "sim"),
            d.hand(cell, sizing, l, c, runs / "hand"))


def test_one_point_matches_the_committed_report(drawn_tt):
    l, sim, _ = drawn_tt
    text = (ROOT / d.REPORT_REL).read_text()
    for edge in ("t_fall", "t_rise"):
        want = committed.figure(text, d.REPORT_REL, [f"{l:.3f} (drawn)"], f"tt {edge} (ps)")
        assert sim[edge] * 1e12 == pytest.approx(want, rel=0.005), edge


def test_hand_estimate_within_its_band_and_a_swapped_edge_outside(drawn_tt):
    _, sim, h = drawn_tt
    ratio, ok = d.agreement(h["t_hand"], sim["t_fall"])
    assert ok, f"t_hand / t_fall = {ratio:.3f}"
    ratio, ok = d.agreement(h["t_hand"], sim["t_rise"])
    assert not ok, f"t_hand / t_rise = {ratio:.3f}: the band does not tell the two edges apart"
