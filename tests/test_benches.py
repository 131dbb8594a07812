"""Bench framework: bisection, ngspice output, pin wrapper, corners; one real probe."""
import math
import re

import pytest

from lark_prescaler.benches import spice
from lark_prescaler.benches.bisect import bisect
from lark_prescaler.benches.spice import ERROR, FAIL, PASS, BenchError, Result
from lark_prescaler.study import min_pulse_width as mpw

ROOT = spice.ROOT


# bisection

def _step(threshold, log=None):
    """A monotone probe: pass at and above threshold."""
    def probe(x):
        if log is not None:
            log.append(x)
        return Result(PASS if x >= threshold else FAIL)
    return probe


def test_threshold_just_inside_the_low_end_is_found():
    s = bisect(_step(20.001), 20, 300, 0.5, 40)
    assert s.result.status == PASS
    assert 20.001 <= s.x < 20.001 + 0.5


def test_threshold_at_or_just_outside_the_low_end_is_an_error():
    for t in (20.0, 19.999):
        s = bisect(_step(t), 20, 300, 0.5, 40)
        assert s.result.status == ERROR and "low end" in s.result.detail
        assert s.x is None


def test_threshold_at_the_high_end_is_found():
    s = bisect(_step(300.0), 20, 300, 0.5, 40)
    assert s.result.status == PASS and s.x == 300.0


def test_threshold_just_outside_the_high_end_is_an_error():
    s = bisect(_step(300.001), 20, 300, 0.5, 40)
    assert s.result.status == ERROR and "high end" in s.result.detail
    assert s.x is None


@pytest.mark.parametrize("res", [0.5, 0.1])
def test_resolution(res):
    s = bisect(_step(52.3), 20, 300, res, 40)
    fails = [x for x, st in s.trace if st == FAIL]
    assert s.x - max(fails) <= res          # bracket closed to the resolution
    assert 52.3 <= s.x < 52.3 + res


def test_both_ends_wrong_is_an_error():
    # Pass at lo, fail at hi: a probe read the wrong way round.
    s = bisect(lambda x: Result(PASS if x < 100 else FAIL), 20, 300, 0.5, 40)
    assert s.result.status == ERROR and s.x is None


def test_error_mid_search_stops_it():
    log = []

    def probe(x):
        log.append(x)
        if 20 < x < 300:
            return Result.error("ngspice: timestep too small")
        return _step(50)(x)
    s = bisect(probe, 20, 300, 0.5, 40)
    assert s.result.status == ERROR and "timestep" in s.result.detail
    assert s.x is None and len(log) == 3


def test_probe_count_limit():
    need = bisect(_step(52.3), 20, 300, 0.5, 40).probes     # 2 ends + 10 halvings
    assert need == 12
    assert bisect(_step(52.3), 20, 300, 0.5, need).result.status == PASS
    s = bisect(_step(52.3), 20, 300, 0.5, need - 1)
    assert s.result.status == ERROR and "probes used" in s.result.detail
    assert s.probes == need - 1


def test_messages_name_points_by_the_callers_label():
    lo, hi = math.log(1 / 40e9), math.log(1 / 0.5e9)
    s = bisect(lambda x: Result.error("ngspice is not on the PATH"), lo, hi, 0.01, 14,
               label=lambda x: f"{math.exp(-x) / 1e9:.4g} GHz")
    assert s.result.detail == "probe at the low end 40 GHz: ngspice is not on the PATH"
    s = bisect(_step(52.3), 20, 300, 0.5, 40, label=lambda x: f"{x:.1f} ps")
    assert s.result.detail.startswith("fails at 52.") and s.result.detail.endswith(" ps")


def test_an_error_result_is_never_a_figure():
    with pytest.raises(ValueError):
        Result(ERROR, "why", {"qa": 1.2})
    with pytest.raises(ValueError):
        Result(ERROR)


# ngspice output

GOOD = """
No. of Data Rows : 621
  Measurements for Transient Analysis

qa                  =  1.200000e+00
qb                  =  5.557081e-08

Total analysis time (seconds) = 0.1548
"""


def test_clean_output_passes():
    r = spice.parse_output(GOOD, 0, ["qa", "qb"])
    assert r.status == PASS and r.values == {"qa": 1.2, "qb": 5.557081e-08}


def test_error_line_is_an_error():
    text = "Error: Could not find include file build/extracted/x.spice\n" + GOOD
    r = spice.parse_output(text, 0, ["qa", "qb"])
    assert r.status == ERROR and "include file" in r.detail


def test_failed_measure_is_an_error():
    text = GOOD + " .meas tran qc find v(qa) at=5n failed!\n"
    r = spice.parse_output(text, 0, ["qa", "qb"])
    assert r.status == ERROR and "failed!" in r.detail


def test_missing_measure_is_an_error():
    r = spice.parse_output(GOOD, 0, ["qa", "qb", "qc"])
    assert r.status == ERROR and "qc" in r.detail


def test_non_zero_exit_is_an_error():
    r = spice.parse_output(GOOD, 1, ["qa", "qb"])
    assert r.status == ERROR and "exit status 1" in r.detail


def test_ic_on_a_missing_node_is_an_error():
    text = "Warning : IC on non-existent node - xa.zz, ignored\n" + GOOD
    assert spice.parse_output(text, 0, ["qa"]).status == ERROR


STOPPED = """
1 : condition met: stop  after 500
doAnalyses: pause requested
tran simulation interrupted
""" + GOOD


def test_run_stopped_by_its_count_is_an_error():
    r = spice.parse_output(STOPPED, 0, ["qa", "qb"])
    assert r.status == ERROR and "count of 500 time points" in r.detail


def test_bound_is_armed_at_the_start_and_after_each_reset():
    deck = "* t\nR1 a 0 1k\n.control\ntran 1p 1n\nalterparam x=1\nreset\ntran 1p 2n\n.endc\n.end\n"
    lines = spice.bounded(deck, 700).splitlines()
    assert lines[:5] == ["* t", "R1 a 0 1k", ".control", "set num_threads=1", "stop after 700"]
    assert lines[lines.index("reset") + 1] == "stop after 700"
    assert lines.count("stop after 700") == 2


def test_bound_without_a_control_section_goes_after_the_title():
    lines = spice.bounded("* t\nR1 a 0 1k\n.tran 1p 1n\n.end\n", 700).splitlines()
    assert lines[:5] == ["* t", ".control", "set num_threads=1", "stop after 700", ".endc"]


@pytest.mark.parametrize("points", [1, 0, 2.5, None])
def test_unusable_count_is_an_error(points):
    with pytest.raises(BenchError, match="time point count"):
        spice.bounded("* t\n.end\n", points)


RC = """* RC, 1 ps steps over 10 ns
V1 a 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 a b 1k
C1 b 0 1p
.tran 1e-12 10e-9 0 1e-12
.meas tran vb find v(b) at=9e-9
.end
"""


@pytest.mark.parametrize("points, want", [(20000, PASS), (5000, ERROR)])
def test_deck_that_cannot_finish_within_its_count_is_an_error(tmp_path, points, want):
    # about 10,000 time points: inside 20,000, past 5,000
    r = spice.run(RC, tmp_path / "run", ["vb"], points)
    assert r.status == want, r.detail
    if want == ERROR:
        assert "count of 5000 time points" in r.detail


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    r = spice.run("* t\n.end\n", tmp_path / "run", ["qa"])
    assert r.status == ERROR and "ngspice" in r.detail


# pin wrapper

CDL = ".SUBCKT lark_ppcla D P PN Q VDD VSS\nMNT s P D VSS sg13_lv_nmos w=0.5u l=0.13u\n.ENDS\n"
NETS = {"D": "da", "P": "p", "PN": "pn", "Q": "qa", "VDD": "vdd", "VSS": "0"}


def _files(tmp_path, netlist):
    (tmp_path / "n.spice").write_text(netlist)
    (tmp_path / "c.cdl").write_text(CDL)
    return tmp_path / "n.spice", tmp_path / "c.cdl"


def test_pins_unlike_the_schematic_are_an_error(tmp_path):
    n, c = _files(tmp_path, ".subckt lark_ppcla D P PN QN VDD VSS\nX0 a b c d m\n.ends\n")
    with pytest.raises(BenchError, match="differ from the schematic"):
        spice.wrapper_pins(n, c, "lark_ppcla")


@pytest.mark.parametrize("text", [
    "",                                                              # empty
    ".subckt lark_ppcla D P PN Q VDD VSS\nX0 qy s VSS VSS sg13_lv_nmos w=0.5u\n",  # no .ends
    "X0 qy s VSS VSS sg13_lv_nmos w=0.5u\n.ends\n",                  # no .subckt
])
def test_truncated_netlist_is_an_error(tmp_path, text):
    n, c = _files(tmp_path, text)
    with pytest.raises(BenchError, match="truncated"):
        spice.wrapper_pins(n, c, "lark_ppcla")


def test_missing_netlist_says_make_extract(tmp_path):
    with pytest.raises(BenchError, match="make extract"):
        spice.extracted_netlist("lark_ppcla", tmp_path)


def test_permuted_pin_order_maps_by_name(tmp_path):
    n, c = _files(tmp_path, ".subckt lark_ppcla VSS Q\n+ PN D VDD P\nX0 qy s VSS VSS sg13_lv_nmos\n.ends lark_ppcla\n")
    pins = spice.wrapper_pins(n, c, "lark_ppcla")
    assert pins == ("VSS", "Q", "PN", "D", "VDD", "P")
    assert spice.instance("xa", "lark_ppcla", pins, NETS) == "xa 0 qa pn da vdd p lark_ppcla"


def test_instance_with_a_pin_left_open_is_an_error():
    pins = ("D", "P", "PN", "Q", "VDD", "VSS")
    with pytest.raises(BenchError, match="not connected"):
        spice.instance("xa", "lark_ppcla", pins, {k: v for k, v in NETS.items() if k != "PN"})


# corners

def test_committed_corners_give_the_header():
    c = spice.corner("ss")
    assert (c.process, c.vdd, c.temp) == ("ss", 1.08, 125.0)
    lines = spice.corner_header(c)
    assert lines[0].endswith("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss")
    assert lines[1:] == [".temp 125", ".param vdd=1.08"]


def test_unknown_corner_is_an_error():
    with pytest.raises(BenchError, match="not in limits file"):
        spice.corner("nokit_ff")


def test_garbled_limits_file_is_an_error(tmp_path):
    p = tmp_path / "limits.toml"
    p.write_text("[[corner]\nname = tt\n")
    with pytest.raises(BenchError, match="not valid TOML"):
        spice.corner("tt", p)


def test_missing_limits_file_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        spice.corner("tt", tmp_path / "nope.toml")


def test_corner_without_vdd_is_an_error(tmp_path):
    p = tmp_path / "limits.toml"
    p.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(BenchError, match="vdd"):
        spice.corner("tt", p)


def test_process_without_a_model_section_is_an_error():
    with pytest.raises(BenchError, match="no section mos_nokit"):
        spice.corner_header(spice.Corner("x", "nokit", 1.2, 25))


# the probe's criterion

@pytest.mark.parametrize("qa, qb, want", [
    (1.081, 0.119, PASS),       # just past 0.9 vdd and 0.1 vdd at 1.2 V
    (1.079, 0.0, ERROR),        # Qa just short of 0.9 vdd: undecided
    (1.2, 0.121, ERROR),        # Qb just above 0.1 vdd: undecided
    (0.0, 0.0, FAIL),           # A missed
    (1.2, 1.2, FAIL),           # B missed
    (0.0, 1.2, FAIL),           # both missed
])
def test_criterion_limits(qa, qb, want):
    assert mpw.classify(qa, qb, 1.2).status == want


@pytest.mark.parametrize("qa, qb, want", [
    (1.079, 0.0, FAIL),         # Qa just short of 0.9 vdd: not captured
    (1.081, 0.0, PASS),
    (1.2, 0.121, FAIL),         # Qb just above 0.1 vdd: not captured
    (1.2, 0.119, PASS),
])
def test_the_bisection_counts_an_undecided_q_as_not_captured(qa, qb, want):
    r = mpw.classify(qa, qb, 1.2, undecided=FAIL)
    assert r.status == want and ("undecided" in r.detail) == (want == FAIL)


def test_pulse_narrower_than_its_ramps_is_refused():
    assert mpw.edges(20.0) == (100.0, 120.0, 120.0, 140.0)
    with pytest.raises(ValueError):
        mpw.edges(19.99)


# one real probe at tt

def _tt_figure() -> float:
    report = ROOT / mpw.REPORT_REL
    if not report.is_file():
        pytest.fail(f"{mpw.REPORT_REL} is missing: run python -m lark_prescaler.study.min_pulse_width")
    m = re.search(r"^\| tt \| ([0-9.]+) \|", report.read_text(), re.M)
    if not m:
        pytest.fail(f"{mpw.REPORT_REL} gives no tt figure")
    return float(m.group(1))


def test_probe_around_the_tt_figure(tmp_path):
    w_min = _tt_figure()
    try:
        netlist, pins, inv = mpw.setup()
    except BenchError as exc:
        pytest.fail(str(exc))
    c = spice.corner("tt")
    below = mpw.probe(0.95 * w_min, c, tmp_path / "below", netlist, pins, inv)
    above = mpw.probe(1.05 * w_min, c, tmp_path / "above", netlist, pins, inv)
    assert below.status == FAIL, below.detail
    assert above.status == PASS, above.detail


# a run folder that is not empty

def test_a_run_folder_in_the_tree_is_named_from_the_root():
    folder = spice.ROOT / "build" / "tests" / "shown_case"
    assert spice.shown(folder) == "build/tests/shown_case"


def test_a_run_folder_outside_the_tree_keeps_its_whole_path(tmp_path):
    assert spice.shown(tmp_path) == str(tmp_path)


def test_a_full_run_folder_is_an_error_that_names_no_machine_path(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    folder = tmp_path / "runs" / "one"
    folder.mkdir(parents=True)
    (folder / "left.txt").write_text("x")
    r = spice.run("* full folder\n.end\n", folder, [], 10)
    assert r.status == ERROR
    assert "runs/one is not empty" in r.detail and str(tmp_path) not in r.detail


# signoff's settings of a bench run

def _signoff_env(tmp_path, header=".lib x mos_tt\n.param vdd=1.2\n"):
    (tmp_path / "h.spice").write_text(header)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cell.spice"), "SIGNOFF_DIR": str(tmp_path / "run")}


def test_signoff_settings_are_read_as_given(tmp_path):
    r = spice.signoff_run(_signoff_env(tmp_path))
    assert (r.corner, r.vdd, r.netlist, r.folder) == ("tt", 1.2, tmp_path / "cell.spice", tmp_path / "run")
    assert r.header == (".lib x mos_tt", ".param vdd=1.2")


@pytest.mark.parametrize("change, says", [
    ({"SIGNOFF_DIR": ""}, "signoff set no SIGNOFF_DIR"),
    ({"SIGNOFF_VDD": "1.2 V"}, "SIGNOFF_VDD '1.2 V' is not a number"),
    ({"SIGNOFF_HEADER": "/nonexistent/h.spice"}, "is missing")])
def test_a_missing_or_garbled_signoff_setting_is_an_error(tmp_path, change, says):
    with pytest.raises(BenchError, match=re.escape(says)):
        spice.signoff_run({**_signoff_env(tmp_path), **change})


def test_a_signoff_header_that_loads_no_models_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="loads no models"):
        spice.signoff_run(_signoff_env(tmp_path, ".temp 25\n.param vdd=1.2\n"))
