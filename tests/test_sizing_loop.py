"""The sizing loop: variables, objective, record, and real evaluations of
lark_tspc_div2."""
import re
import shutil
import time
from pathlib import Path

import pytest

from lark_prescaler import sizingfile, template as tp
from lark_prescaler.benches import divider as bench_module
from lark_prescaler.benches.spice import FAIL, PASS, Result
from lark_prescaler.cells import get
from lark_prescaler.sizing import evaluate as ev, record, variables
from lark_prescaler.sizing.loop import Loop, LoopError, config
from lark_prescaler.sizing.objective import FAILED_COST, TIE, Bounds, Margin, judge
from lark_prescaler.sizingfile import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
DIV2 = get("lark_tspc_div2")
BOUNDS = Bounds(ecyc_max_fj=61.69, area_max_um2=52.618)
START = {"fmax_tt_ghz": 5.0, "fmax_ss_ghz": 3.0}


def _figures(**over):
    f = {"fmax_tt_ghz": 5.0, "fmax_ss_ghz": 3.0, "ecyc_2g_fj": 30.0, "area_um2": 36.288,
         "function": 1, "powerup": 1}
    f.update(over)
    return f


def _loop(tmp_path, csv_case=None, budget=5):
    csv = tmp_path / "lark_tspc_div2.csv"
    if csv_case:
        shutil.copy(CASES / csv_case, csv)
    return Loop("lark_tspc_div2", budget, root=ROOT, csv=csv)


# variables

def test_committed_groups_load():
    for cell in ("lark_tspc_div2", "lark_tspc_div23"):
        _, start, groups = sizingfile.load_groups(ROOT / "cells" / cell / "sizing.toml", get(cell))
        assert 1 <= len(groups) <= sizingfile.MAX_GROUPS
        assert set(start) == set(get(cell).WIDTHS)


@pytest.mark.parametrize("dev, w, ok", [
    ("MN1", tp.NMOS_W_MAX, True), ("MN1", tp.NMOS_W_MAX + 0.005, False),
    ("MP1", tp.PMOS_W_MAX, True), ("MP1", tp.PMOS_W_MAX + 0.005, False),
    ("MN1", sizingfile.W_MIN, True), ("MN1", sizingfile.W_MIN - 0.005, False),
    ("MP1", sizingfile.W_MIN - 0.005, False)])
def test_a_width_just_past_each_template_limit_is_refused(dev, w, ok):
    if ok:
        assert sizingfile.check_width(dev, DIV2.WIDTHS[dev], w, "case") == w
    else:
        with pytest.raises(SizingError, match=f"w.{dev}"):
            sizingfile.check_width(dev, DIV2.WIDTHS[dev], w, "case")


def test_a_start_width_just_past_a_limit_is_refused(tmp_path):
    text = (ROOT / "cells/lark_tspc_div2/sizing.toml").read_text().split("\n[start]\n")[0]
    start = "\n".join(f"{d} = 0.74" for d in DIV2.WIDTHS if d != "MN1")
    p = tmp_path / "sizing.toml"
    p.write_text(text + f"\n[start]\n{start}\nMN1 = {tp.NMOS_W_MAX + 0.005:.3f}\n")
    with pytest.raises(SizingError, match=r"\[start\]: w.MN1"):
        sizingfile.load_groups(p, DIV2)


def test_factors_scale_snap_and_clip():
    s, start, groups = sizingfile.load_groups(ROOT / "cells/lark_tspc_div2/sizing.toml", DIV2)
    names = [g.name for g in groups]
    x = [1.0] * len(groups)
    x[names.index("output")] = 0.777
    c = variables.candidate(s, start, DIV2.WIDTHS, groups, x)
    assert c["w"]["MNI"] == pytest.approx(0.47)          # 0.6 x 0.777 = 0.4662, to 10 nm
    assert c["w"]["MPI"] == pytest.approx(0.78)
    x = [g.high for g in groups]
    c = variables.candidate(s, start, DIV2.WIDTHS, groups, x)
    for dev, w in c["w"].items():
        assert w <= (tp.NMOS_W_MAX if DIV2.WIDTHS[dev] == "n" else tp.PMOS_W_MAX) + 1e-9
    assert c["w"]["MP1"] == tp.PMOS_W_MAX                # 1.0 x 1.3 x 1.3, clipped


@pytest.mark.parametrize("past", ["low", "high"])
def test_a_factor_just_past_its_range_is_refused(past):
    s, start, groups = sizingfile.load_groups(ROOT / "cells/lark_tspc_div2/sizing.toml", DIV2)
    x = [1.0] * len(groups)
    x[0] = groups[0].low - 0.001 if past == "low" else groups[0].high + 0.001
    with pytest.raises(SizingError, match=f"group {groups[0].name}"):
        variables.candidate(s, start, DIV2.WIDTHS, groups, x)


def test_delay_length_and_depth_are_read_as_variables():
    pgen = get("lark_pgen")
    s, start, groups = sizingfile.load_groups(CASES / "pgen_groups.toml", pgen)
    assert [g.param for g in groups] == ["delay.l", "delay.depth", None]
    assert [g.start for g in groups] == [0.25, 2.0, None]
    c = variables.candidate(s, start, pgen.WIDTHS, groups, [0.4321, 3.0, 1.0])
    assert c["delay"] == {"l": 0.43, "depth": 3}
    assert c["w"] == start


@pytest.mark.parametrize("l, snapped", [(0.165, 0.16), (0.1751, 0.18), (0.2349, 0.23)])
def test_the_delay_length_lands_on_10_nm(l, snapped):
    # an odd 5 nm length failed gatpoly_drw_Offgrid in the first run on lark_pl_div2
    pgen = get("lark_pgen")
    s, start, groups = sizingfile.load_groups(CASES / "pgen_groups.toml", pgen)
    c = variables.candidate(s, start, pgen.WIDTHS, groups, [l, 2.0, 1.0])
    assert c["delay"]["l"] == snapped


def test_a_depth_that_is_not_whole_is_refused():
    # the depth is screened at the start point, never searched
    pgen = get("lark_pgen")
    s, start, groups = sizingfile.load_groups(CASES / "pgen_groups.toml", pgen)
    with pytest.raises(SizingError, match="delay.depth = 2.6 is not a whole number"):
        variables.candidate(s, start, pgen.WIDTHS, groups, [0.25, 2.6, 1.0])


def test_five_width_groups_are_refused(tmp_path):
    text = (ROOT / "cells/lark_tspc_div2/sizing.toml").read_text()
    p = tmp_path / "sizing.toml"
    p.write_text(text + '\n[groups.fifth]\ndevices = ["MN1"]\nrange = [0.5, 1.5]\n')
    with pytest.raises(SizingError, match="5 width groups"):
        sizingfile.load_groups(p, DIV2)


def test_a_group_of_an_unknown_device_is_refused(tmp_path):
    text = (ROOT / "cells/lark_tspc_div2/sizing.toml").read_text().replace('"MPI", "MNI"]', '"MPI", "MX9"]')
    p = tmp_path / "sizing.toml"
    p.write_text(text)
    with pytest.raises(SizingError, match="group output"):
        sizingfile.load_groups(p, DIV2)


# objective

def test_objective_with_tt_worse():
    v = judge(_figures(fmax_tt_ghz=4.9, fmax_ss_ghz=3.3), [], START, BOUNDS)
    assert not v.feasible and v.score == pytest.approx(0.98)
    assert v.reasons == ("f_max at tt 4.9000 GHz is below the start's 5.0000 GHz",)
    assert v.cost == pytest.approx(0.02)


def test_objective_with_ss_worse():
    v = judge(_figures(fmax_tt_ghz=5.5, fmax_ss_ghz=2.94), [], START, BOUNDS)
    assert not v.feasible and v.score == pytest.approx(0.98)
    assert v.reasons == ("f_max at ss 2.9400 GHz is below the start's 3.0000 GHz",)


@pytest.mark.parametrize("tt, ss, score", [(5.5, 3.15, 1.05), (5.25, 3.3, 1.05)])
def test_objective_takes_the_worse_corner_in_either_order(tt, ss, score):
    v = judge(_figures(fmax_tt_ghz=tt, fmax_ss_ghz=ss), [], START, BOUNDS)
    assert v.feasible and v.score == pytest.approx(score) and v.cost == pytest.approx(-score)


@pytest.mark.parametrize("share, ok", [(1.0, True), (1 - 5e-6, True), (1 - 2e-5, False)])
def test_the_start_itself_is_feasible_and_a_hair_below_is_not(share, ok):
    # within 1e-5: the record's rounding of one rate of the search's grid
    assert judge(_figures(fmax_ss_ghz=3.0 * share), [], START, BOUNDS).feasible == ok


@pytest.mark.parametrize("key, at, past", [("ecyc_2g_fj", 61.69, 61.70), ("area_um2", 52.618, 52.619)])
def test_a_bound_holds_at_its_value_and_fails_just_past(key, at, past):
    assert judge(_figures(**{key: at}), [], START, BOUNDS).feasible
    v = judge(_figures(**{key: past}), [], START, BOUNDS)
    assert not v.feasible and "above the bound" in v.reasons[0] and v.cost >= 0


@pytest.mark.parametrize("key", ["function", "powerup"])
def test_a_failed_function_or_power_up_is_infeasible(key):
    v = judge(_figures(**{key: 0}), [], START, BOUNDS)
    assert not v.feasible and v.reasons == (f"{key} fails",)


def test_no_ecyc_at_2ghz_is_infeasible():
    v = judge(_figures(ecyc_2g_fj=None), [], START, BOUNDS)
    assert not v.feasible and "no E_cyc" in v.reasons[0]


def test_a_failed_step_has_no_score_and_the_highest_cost():
    v = judge({}, ["drc_lvs: fail"], START, BOUNDS)
    assert not v.feasible and v.score is None and v.cost == FAILED_COST


# configuration and record

def test_the_loop_configuration_reads_its_bounds_from_the_limits_file():
    c = config("lark_tspc_div2")
    assert c.bounds == Bounds(61.69, 52.618) and c.modes == ()
    c = config("lark_tspc_div23")
    assert c.modes == (0, 1) and c.bounds.area_max_um2 == pytest.approx(2 * 13.92 * 3.78 + 2.40 * 3.78, abs=0.001)


def test_an_ecyc_row_missing_from_the_limits_file_stops_the_loop(tmp_path):
    p = tmp_path / "loop.toml"
    p.write_text((ROOT / "lark_prescaler/sizing/loop.toml").read_text().replace(
        '"div2_ecyc_total_2g"', '"nokit_ecyc_total_2g"'))
    with pytest.raises(LoopError, match="no row nokit_ecyc_total_2g"):
        config("lark_tspc_div2", p)


@pytest.mark.parametrize("earlier", [
    '{ commit = "not-a-commit", form = "old" }',
    '{ commit = "1113782" }',
    '{ commit = "1113782", form = "" }',
    '"1113782"',
])
def test_a_garbled_earlier_record_stops_the_loop(tmp_path, earlier):
    text = (ROOT / "lark_prescaler/sizing/loop.toml").read_text()
    lines = [l for l in text.splitlines() if not l.startswith("earlier =")]
    at = lines.index("[cell.lark_tspc_div23]") + 1
    p = tmp_path / "loop.toml"
    p.write_text("\n".join(lines[:at] + [f"earlier = {earlier}"] + lines[at:]) + "\n")
    with pytest.raises(LoopError, match="earlier"):
        config("lark_tspc_div23", p)


def test_the_earlier_record_is_named():
    assert config("lark_tspc_div23").earlier["commit"] == "1113782"
    assert config("lark_tspc_div2").earlier is None


def test_resume_from_a_csv_with_a_garbled_row_fails(tmp_path):
    with pytest.raises(record.RecordError, match=r"lark_tspc_div2.csv line 3: fmax_tt_ghz is 'fast'"):
        _loop(tmp_path, "div2_garbled.csv")


def test_resume_answers_a_recorded_point_from_the_record(tmp_path):
    loop = _loop(tmp_path, "div2_start.csv")
    t = time.monotonic()
    row = loop.evaluate(loop.x0())
    assert time.monotonic() - t < 1 and row["k"] == 0 and len(loop.rows) == 1


def test_a_record_of_other_columns_is_refused(tmp_path):
    csv = tmp_path / "lark_tspc_div2.csv"
    csv.write_text((CASES / "div2_start.csv").read_text().replace("x_clocked", "x_clock", 1))
    with pytest.raises(record.RecordError, match="line 1: the header"):
        Loop("lark_tspc_div2", 5, root=ROOT, csv=csv)


# real evaluations

def test_a_drc_failing_width_is_recorded_infeasible_with_its_reason(tmp_path):
    loop = _loop(tmp_path, "div2_start.csv")
    s = sizingfile.load(CASES / "drc_offgrid.toml", DIV2)
    row = loop.evaluate_sizing(s, loop.x0(), tmp_path / "run")
    assert row["verdict"] == "infeasible" and row["drc_lvs"] == "fail"
    assert "cont_drw_Offgrid" in row["reasons"]
    assert row["fmax_tt_ghz"] is None and row["score"] is None and row["cost"] == FAILED_COST
    assert record.read(loop.csv, loop.groups, ())[-1]["reasons"] == row["reasons"]


def test_a_bench_error_is_recorded_infeasible_never_a_figure(tmp_path, monkeypatch):
    # klayout-pex's netlist replaced by one cut off after a device
    def truncated(cell, folder, circuit=None):
        net = folder / "truncated.spice"
        shutil.copy(CASES / "truncated.spice", net)
        return net
    monkeypatch.setattr(ev, "kpex", truncated)
    loop = _loop(tmp_path, "div2_start.csv")
    s, _ = loop.candidate(loop.x0())
    row = loop.evaluate_sizing(s, loop.x0(), tmp_path / "run")
    assert row["verdict"] == "infeasible" and row["drc_lvs"] == "pass"
    assert row["reasons"].startswith("bench ")
    for c in ("fmax_tt_ghz", "fmax_ss_ghz", "ecyc_2g_fj", "function", "powerup", "score", "area_um2"):
        assert row[c] is None
    assert row["cost"] == FAILED_COST


def test_one_real_evaluation_of_lark_tspc_div2(tmp_path):
    # no stub: generator, signoff drc and lvs, klayout-pex, the tt and ss benches at once
    csv = tmp_path / "lark_tspc_div2.csv"
    shutil.copy(CASES / "div2_start.csv", csv)
    loop = Loop("lark_tspc_div2", 2, root=ROOT, csv=csv, at_once=2)
    s, x = loop.candidate(loop.x0())
    # The start is evaluated again beside its recorded row, so each search
    # starts around the recorded f_max as on a resume of the loop.
    row = loop.evaluate_sizing(s, x, tmp_path / "run")
    for corner in ("tt", "ss"):
        # the eighth of the bracket takes 8 probes, the whole bracket 11
        assert len(list((tmp_path / "run" / "bench" / corner / "fmax").iterdir())) <= 8
    # the recorded start again, to the record's rounding
    start = loop.rows[0]
    assert row["k"] == 1 and row["verdict"] == "feasible" and row["drc_lvs"] == "pass"
    assert row["score"] == pytest.approx(1.0, abs=TIE)
    for corner in ("tt", "ss"):
        assert row[f"fmax_{corner}_ghz"] == pytest.approx(start[f"fmax_{corner}_ghz"], rel=TIE)
    assert row["function"] == 1 and row["powerup"] == 1
    assert row["area_um2"] == pytest.approx(4.80 * 7.56)
    # the kit flip-flop divider's f_max is 3.2 GHz at tt and 1.9 at ss
    assert 3.2 < row["fmax_tt_ghz"] < 10 and 1.9 < row["fmax_ss_ghz"] < row["fmax_tt_ghz"]
    assert 0 < row["ecyc_2g_fj"] < 61.69
    assert all(row[f"t_{st}_s"] > 0 for st in ev.STEPS)
    assert (tmp_path / "run" / "build" / "signoff" / "iter-lark_tspc_div2-0" / "report.json").is_file()
    net = (tmp_path / "run" / "lark_tspc_div2.kpex.spice").read_text()
    assert " qb " in net and "$" not in net


# the search around the last f_max

class _Threshold(bench_module.Bench):
    """A bench whose probe passes below a set rate: no ngspice."""

    def __init__(self, f_true, around, depth=bench_module.AROUND_DEPTH):
        self.f_true, self.around, self.depth, self.errors, self.probed = f_true, around, depth, [], []
        self.at09 = self.drv09 = None

    def _probe(self, f, sub):
        self.probed.append(sub)
        status = PASS if f <= self.f_true else FAIL
        return bench_module.Run(Result(status, "threshold"), f, Path(sub))

    def driver_charge(self, f, sub):
        return 0.0


@pytest.mark.parametrize("f_true", [3.31e9, 5.4e9, 9.61e9])
def test_a_search_around_the_last_fmax_ends_where_a_whole_search_does(f_true):
    from concurrent.futures import ThreadPoolExecutor
    found = {}
    for around in (None, f_true * 1.05, f_true / 1.3):
        b = _Threshold(f_true, around)
        with ThreadPoolExecutor(1) as pool:
            found[around], _ = b.fmax(pool)
        assert not b.errors
        bisection = [p for p in b.probed if p.startswith("fmax/")]
        assert len(bisection) <= (11 if around is None else bench_module.MAX_PROBES)
    assert len(set(found.values())) == 1
    f = found[None]
    assert f_true / 1.01 < f <= f_true


@pytest.mark.parametrize("f_true", [3.31e9, 5.4e9, 9.61e9])
def test_a_search_around_the_recorded_fmax_takes_six_probes_and_ends_where_a_whole_search_does(f_true):
    from concurrent.futures import ThreadPoolExecutor
    found = {}
    for around, depth in ((None, bench_module.AROUND_DEPTH), (f_true * 1.02, bench_module.RECORDED_DEPTH),
                          (f_true / 1.02, bench_module.RECORDED_DEPTH)):
        b = _Threshold(f_true, around, depth)
        with ThreadPoolExecutor(1) as pool:
            found[around], _ = b.fmax(pool)
        bisection = [p for p in b.probed if p.startswith("fmax/")]
        assert not b.errors and len(bisection) <= (11 if around is None else bench_module.MAX_PROBES)
    assert len(set(found.values())) == 1


def test_a_recorded_fmax_on_a_cells_edge_needs_no_whole_search():
    from concurrent.futures import ThreadPoolExecutor
    import math
    x_lo = math.log(1 / bench_module.F_HI)
    span = math.log(bench_module.F_HI / bench_module.F_LO) / 2 ** bench_module.RECORDED_DEPTH
    edge = math.exp(-(x_lo + 20 * span))          # 2.586 GHz, as lark_tspc_div23 gave at ss
    for f_true in (edge * 1.0001, edge / 1.0001):
        b = _Threshold(f_true, round(edge / 1e6) * 1e6, bench_module.RECORDED_DEPTH)
        with ThreadPoolExecutor(1) as pool:
            f, _ = b.fmax(pool)
        bisection = [p for p in b.probed if p.startswith("fmax/")]
        assert not b.errors and f_true / 1.01 < f <= f_true and len(bisection) <= 7, bisection


def test_a_search_around_a_far_fmax_falls_back_to_the_whole_bracket():
    from concurrent.futures import ThreadPoolExecutor
    b = _Threshold(5.4e9, 1.0e9)
    with ThreadPoolExecutor(1) as pool:
        f, _ = b.fmax(pool)
    whole = _Threshold(5.4e9, None)
    with ThreadPoolExecutor(1) as pool:
        g, _ = whole.fmax(pool)
    assert f == g and len(b.probed) > len(whole.probed)


def test_a_rate_probed_again_by_the_whole_bracket_gets_a_folder_of_its_own():
    # around 2.65 GHz the eighth runs from 4.47 to 2.59 GHz, and both fail at
    # 2 GHz; the whole bracket then probes 4.47 GHz again
    from concurrent.futures import ThreadPoolExecutor
    b = _Threshold(2.0e9, 2.65e9)
    with ThreadPoolExecutor(1) as pool:
        f, _ = b.fmax(pool)
    assert not b.errors and 2.0e9 / 1.01 < f <= 2.0e9
    folders = [p for p in b.probed if p.startswith("fmax/")]
    assert len(folders) == len(set(folders))


def test_the_final_widths_go_into_w_and_the_start_stays_in_start(tmp_path):
    from types import SimpleNamespace
    from lark_prescaler.sizing.final import write_sizing
    path = tmp_path / "sizing.toml"
    shutil.copy(ROOT / "cells/lark_tspc_div2/sizing.toml", path)
    s, start, groups = sizingfile.load_groups(path, DIV2)
    x = [1.0, 1.0, 0.8, 1.1]
    c = variables.candidate(s, start, DIV2.WIDTHS, groups, x)
    write_sizing(SimpleNamespace(sizing_path=path, start=start, module=DIV2, groups=groups, sizing=s), c)
    s2, start2, groups2 = sizingfile.load_groups(path, DIV2)
    assert s2["w"] == c["w"] and s2["w"]["MNI"] == 0.48 and s2["w"]["MPI"] == 0.88
    assert start2 == start and groups2 == groups
    assert "# output inverter Q = !qb" in path.read_text()
    # the factors of a second final still scale the start
    write_sizing(SimpleNamespace(sizing_path=path, start=start2, module=DIV2, groups=groups2, sizing=s2), c)
    assert sizingfile.load_groups(path, DIV2)[1] == start


def test_a_generator_refusal_is_recorded_infeasible_with_its_step(tmp_path):
    loop = _loop(tmp_path, "div2_start.csv")
    s = sizingfile.load(CASES / "contact_floor.toml", DIV2)
    row = loop.evaluate_sizing(s, loop.x0(), tmp_path / "run")
    assert row["verdict"] == "infeasible" and row["cost"] == FAILED_COST
    assert row["reasons"] == "generate: LayoutError: upper row: slot 0 too narrow (0.29 um) for a contact"
    assert row["drc_lvs"] == "" and row["fmax_tt_ghz"] is None


def test_the_generator_draws_at_the_contact_floor(tmp_path):
    s = sizingfile.load(CASES / "contact_floor.toml", DIV2)
    s["w"]["MNI"] = 0.30
    ev.generate("lark_tspc_div2", s, tmp_path)
    assert (tmp_path / "lark_tspc_div2.gds").is_file()


def test_the_final_refuses_a_tree_git_cannot_name(monkeypatch, capsys):
    from lark_prescaler import runrecord
    from lark_prescaler.sizing import final
    monkeypatch.setattr(runrecord, "tree_now", lambda root: {
        "started": "2026-12-20 00:00 UTC", "commit": None, "reason": "git did not run: nokit"})
    assert final.main_final("lark_tspc_div2") != 0
    assert "cannot name its tree" in capsys.readouterr().err


# lark_pl_div2: the pulse window's margins as bounds, the depth screened

PL = get("lark_pl_div2")
MARGINS = (Margin("pl_div2_m_low", "m_low", 1.25), Margin("pl_div2_m_high", "m_high", 1.25))
PL_BOUNDS = Bounds(61.69, 52.618, MARGINS)


def _pl_figures(**over):
    f = _figures(m_low_tt=1.5, m_high_tt=1.6, m_low_ss=1.4, m_high_ss=1.7)
    f.update(over)
    return f


def test_the_loop_configuration_reads_the_margin_rows_of_the_window_limits():
    c = config("lark_pl_div2")
    assert c.bounds == PL_BOUNDS and c.bounds.margin_figures == ("m_low", "m_high")


@pytest.mark.parametrize("key", ["m_low_tt", "m_high_tt", "m_low_ss", "m_high_ss"])
def test_a_margin_just_below_its_row_is_infeasible_with_its_reason(key):
    assert judge(_pl_figures(**{key: 1.25}), [], START, PL_BOUNDS).feasible
    v = judge(_pl_figures(**{key: 1.2499}), [], START, PL_BOUNDS)
    figure, corner = key.rsplit("_", 1)
    row = "pl_div2_" + figure
    assert not v.feasible and v.reasons == (f"{figure} at {corner} 1.2499 is below 1.25 (row {row})",)
    assert v.cost == pytest.approx(1 - 1.2499 / 1.25)


@pytest.mark.parametrize("low, high", [(1.1, 1.2), (1.2, 1.1)])
def test_both_margins_short_at_one_corner_sum_their_shortfalls_in_either_order(low, high):
    v = judge(_pl_figures(m_low_ss=low, m_high_ss=high), [], START, PL_BOUNDS)
    assert not v.feasible and len(v.reasons) == 2
    assert v.cost == pytest.approx(2 - (low + high) / 1.25)


def test_a_pulse_that_never_crosses_vdd_2_misses_the_low_margin_and_has_no_high_one():
    f, kept = ev.margin_figures({c: {"edges": None, "p_top": 0.4, "m_low": 0.0, "m_low_ok": 0}
                                 for c in ("tt", "ss")}, ("m_low", "m_high"))
    assert f == {"m_low_tt": 0.0, "m_high_tt": None, "m_low_ss": 0.0, "m_high_ss": None}
    v = judge(_pl_figures(**f), [], START, PL_BOUNDS)
    assert not v.feasible and v.cost == pytest.approx(4)
    assert "m_high at tt has no figure: P never crosses vdd/2 (row pl_div2_m_high)" in v.reasons


def _bisected(w_pulse=190e-12, w_min=100e-12, w_race=300e-12):
    # the margin bench's output of a bisection, as margin.bench gives it
    from dataclasses import asdict
    from lark_prescaler.benches import margin
    e = margin.Edges(w_pulse, 60e-12, 40e-12, 20e-12, 20e-12, 25e-12, 50e-12, 1.2, 0.05)
    out = {"edges": asdict(e), "skew": e.skew, "mode": "bisect", "w_min": w_min, "w_race": w_race,
           **margin.margins(e, w_min, w_race), "trace": []}
    out["m_low_ok"], out["m_high_ok"] = int(out["m_low"] >= 1.25), int(out["m_high"] >= 1.25)
    return out


def test_the_margin_bench_output_gives_the_bounds_figures_and_the_window():
    f, kept = ev.margin_figures({"tt": _bisected(), "ss": _bisected(w_min=200e-12)}, ("m_low", "m_high"))
    # (190 + 60) / (100 + 60) and (300 + 60) / (190 + 60); at ss (190 + 60) / (200 + 60)
    assert f["m_low_tt"] == pytest.approx(250 / 160) and f["m_high_tt"] == pytest.approx(360 / 250)
    assert f["m_low_ss"] == pytest.approx(250 / 260)
    assert kept["tt"]["w_pulse"] == 190e-12 and kept["tt"]["skew"] == pytest.approx(60e-12)
    assert kept["ss"]["w_min"] == 200e-12 and kept["tt"]["trail"] == 40e-12


def test_a_margin_bench_output_without_a_bound_figure_is_an_error():
    out = _bisected()
    del out["m_high"]
    with pytest.raises(bench_module.BenchError, match="margin tt printed no m_high"):
        ev.margin_figures({"tt": out, "ss": _bisected()}, ("m_low", "m_high"))


@pytest.mark.parametrize("row, match", [
    ("nokit_m_low", "no row nokit_m_low with a min"),
    ("pl_div2_m_low_probe", "judges 'margin_div2.m_low_ok', not a margin bench's m_low or m_high"),
])
def test_a_margin_row_the_loop_cannot_use_stops_it(tmp_path, row, match):
    p = tmp_path / "loop.toml"
    p.write_text((ROOT / "lark_prescaler/sizing/loop.toml").read_text().replace('"pl_div2_m_low"', f'"{row}"'))
    with pytest.raises(LoopError, match=match):
        config("lark_pl_div2", p)


def test_a_margin_row_not_judged_at_ss_stops_the_loop(tmp_path):
    text = (ROOT / "signoff/lark_window.limits.toml").read_text()
    limits = tmp_path / "lark_window.limits.toml"
    limits.write_text(text.replace('figure = "margin_div2.m_high"\nmin = 1.25\nunit = "(w_race + s) / (w_pulse + s)"\n'
                                   'cell = "lark_pl_div2_core"\ncorners = ["tt", "ss", "ss_cold"]',
                                   'figure = "margin_div2.m_high"\nmin = 1.25\nunit = "(w_race + s) / (w_pulse + s)"\n'
                                   'cell = "lark_pl_div2_core"\ncorners = ["tt", "ss_cold"]'))
    assert limits.read_text() != text
    with pytest.raises(LoopError, match="row pl_div2_m_high is not judged at tt and ss"):
        config("lark_pl_div2", window_limits=limits)


@pytest.mark.parametrize("depth", [1.0, 4.0])
def test_a_depth_just_past_its_range_is_refused(depth):
    s, start, groups = sizingfile.load_groups(ROOT / "cells/lark_pl_div2/sizing.toml", PL)
    g = next(g for g in groups if g.param == "delay.depth")
    assert (g.low, g.high) == (2, 3) and depth in (g.low - 1, g.high + 1)
    x = [depth if h is g else (h.start if h.param else 1.0) for h in groups]
    with pytest.raises(SizingError, match="group delay_depth"):
        variables.candidate(s, start, PL.WIDTHS, groups, x)


def _pl_root(tmp_path, depth):
    cells = tmp_path / "cells" / "lark_pl_div2"
    cells.mkdir(parents=True)
    text = (ROOT / "cells/lark_pl_div2/sizing.toml").read_text()
    text, n = re.subn(r"^depth = \d", f"depth = {depth}", text, flags=re.M)
    assert n == 1
    (cells / "sizing.toml").write_text(text)
    return tmp_path


def test_a_start_depth_just_past_its_range_stops_the_loop(tmp_path):
    loop = Loop("lark_pl_div2", 5, root=_pl_root(tmp_path, 4), csv=tmp_path / "pl.csv")
    with pytest.raises(LoopError, match="the start's delay.depth = 4 is outside group delay_depth's range 2..3"):
        loop.x0()


def test_the_loop_does_not_clip_a_depth_past_its_range():
    loop = Loop("lark_pl_div2", 5, root=ROOT, csv=Path("/nonexistent/pl.csv"))
    x = loop.x0()
    x[[g.param for g in loop.groups].index("delay.depth")] = 4.0
    with pytest.raises(SizingError, match="group delay_depth"):
        loop.candidate(x)


class _Stub:
    """Evaluations without tools: f_max by the stack depth and the delay
    length, margins from the length, so the best depth is known."""

    def __init__(self):
        self.depths = []

    def __call__(self, cell, s, folder, name, modes, jobs, around, at_once=1, margins=()):
        depth, l = s["delay"]["depth"], s["delay"]["l"]
        self.depths.append(depth)
        f = 5.0 + (0.3 if depth == 2 else 0.0) - (l - 0.13)
        o = ev.Outcome(times={st: 1.0 for st in ev.steps(margins)}, drc_lvs="pass")
        o.figures = {"fmax_tt_ghz": f, "fmax_ss_ghz": f * 0.6, "ecyc_2g_fj": 30.0, "area_um2": 40.32,
                     "function": 1, "powerup": 1}
        o.figures.update({f"{m}_{c}": 1.3 + l for m in margins for c in ("tt", "ss")})
        return o


def test_the_depth_is_screened_at_the_start_and_the_better_kept(tmp_path, monkeypatch):
    from lark_prescaler.sizing import loop as loop_module
    stub = _Stub()
    monkeypatch.setattr(loop_module, "evaluate", stub)
    loop = Loop("lark_pl_div2", 8, root=_pl_root(tmp_path, 3), csv=tmp_path / "pl.csv")
    loop.run()
    rows = record.read(loop.csv, loop.groups, (), ("m_low", "m_high"))
    assert len(rows) == 8 and stub.depths[:2] == [3, 2]
    assert rows[1]["x_delay_depth"] == 2 and rows[1]["verdict"] == "feasible"
    # every point of the search keeps the screened depth
    assert all(r["x_delay_depth"] == 2 for r in rows[1:])
    assert all(r["m_low_tt"] is not None and r["t_margin_s"] == 1.0 for r in rows)


def test_a_screened_depth_that_loses_leaves_the_start_depth(tmp_path, monkeypatch):
    from lark_prescaler.sizing import loop as loop_module
    stub = _Stub()
    monkeypatch.setattr(loop_module, "evaluate", stub)
    loop = Loop("lark_pl_div2", 6, root=_pl_root(tmp_path, 2), csv=tmp_path / "pl.csv")
    loop.run()
    rows = loop.rows
    assert stub.depths[:2] == [2, 3] and rows[1]["verdict"] == "infeasible"
    assert all(r["x_delay_depth"] == 2 for r in rows[2:])


class _Wide(_Stub):
    """Every point above the area bound, the shallower stack less so."""

    def __call__(self, cell, s, *args, **kw):
        o = super().__call__(cell, s, *args, **kw)
        o.figures.update(fmax_tt_ghz=5.0, fmax_ss_ghz=3.0,
                         area_um2=72.576 - (3.78 if s["delay"]["depth"] == 2 else 0.0))
        return o


@pytest.mark.parametrize("start, kept", [(3, 2), (2, 2)])
def test_with_no_feasible_depth_the_least_short_is_kept(tmp_path, monkeypatch, start, kept):
    from lark_prescaler.sizing import loop as loop_module
    monkeypatch.setattr(loop_module, "evaluate", _Wide())
    loop = Loop("lark_pl_div2", 4, root=_pl_root(tmp_path, start), csv=tmp_path / "pl.csv")
    loop.run()
    assert loop.rows[0]["verdict"] == loop.rows[1]["verdict"] == "infeasible"
    assert all(r["x_delay_depth"] == kept for r in loop.rows[2:])


@pytest.mark.parametrize("wide", [(0.0, 3.78), (3.78, 0.0)])
def test_the_final_point_is_the_best_feasible_else_the_least_short(tmp_path, monkeypatch, wide):
    from lark_prescaler.sizing import loop as loop_module
    from lark_prescaler.sizing.final import final_point
    stub = _Stub()
    monkeypatch.setattr(loop_module, "evaluate", stub)
    loop = Loop("lark_pl_div2", 6, root=_pl_root(tmp_path, 3), csv=tmp_path / "pl.csv")
    loop.run()
    assert final_point(loop) is loop.best() and loop.best()["verdict"] == "feasible"
    # the same points above the area bound: none feasible, and of two unequal
    # shortfalls in either order the smaller is taken
    for r, extra in zip(loop.rows[:2], wide):
        r.update(verdict="infeasible", cost=0.379 + extra)
    for r in loop.rows[2:]:
        r.update(verdict="infeasible", cost=1.0)
    assert final_point(loop)["k"] == (0 if wide[0] == 0.0 else 1)


def test_a_factor_at_its_low_end_steps_up_in_the_first_simplex(tmp_path, monkeypatch):
    from lark_prescaler.sizing import loop as loop_module
    monkeypatch.setattr(loop_module, "evaluate", _Stub())
    root = _pl_root(tmp_path, 3)
    # the delay factor's range starts at the start width
    path = root / "cells/lark_pl_div2/sizing.toml"
    text, n = re.subn(r'(\[groups\.delay\]\ndevices = \["MND"\]\nrange = )\[[^]]*\]', r"\g<1>[1.0, 2.0]",
                      path.read_text())
    assert n == 1
    path.write_text(text)
    loop = Loop("lark_pl_div2", 7, root=root, csv=tmp_path / "pl.csv")
    assert [(g.name, g.low) for g in loop.groups if g.name == "delay"] == [("delay", 1.0)]
    loop.run()
    # start, screened depth, then the simplex: delay.l up, the delay factor up, the others down
    xs = [(r["x_delay_length"], r["x_delay"], r["x_nand"], r["x_output"]) for r in loop.rows[2:7]]
    l0 = next(g.start for g in loop.groups if g.param == "delay.l")
    assert xs[0][0] == pytest.approx(l0 / 0.85) and xs[1][1] == pytest.approx(1 / 0.85)
    assert xs[2][2] == pytest.approx(0.85) and xs[3][3] == pytest.approx(0.85)


def test_a_whole_record_of_lark_pl_div2_is_read_back_and_a_broken_depth_refused(tmp_path, monkeypatch):
    from lark_prescaler.sizing import loop as loop_module
    monkeypatch.setattr(loop_module, "evaluate", _Stub())
    loop = Loop("lark_pl_div2", 3, root=_pl_root(tmp_path, 3), csv=tmp_path / "pl.csv")
    loop.run()
    text = loop.csv.read_text()
    head = text.splitlines()[0].split(",")
    assert head[head.index("powerup") + 1:head.index("drc_lvs")] == ["m_low_tt", "m_high_tt", "m_low_ss", "m_high_ss"]
    lines = text.splitlines()
    cells = lines[2].split(",")
    cells[head.index("x_delay_depth")] = "2.5"
    (tmp_path / "broken.csv").write_text("\n".join(lines[:2] + [",".join(cells)]) + "\n")
    with pytest.raises(record.RecordError, match="line 3: x_delay_depth = 2.5 is not a whole stack depth"):
        record.read(tmp_path / "broken.csv", loop.groups, (), ("m_low", "m_high"))
    cells = lines[1].split(",")
    cells[head.index("m_low_ss")] = "wide"
    (tmp_path / "garbled.csv").write_text("\n".join([lines[0], ",".join(cells)]) + "\n")
    with pytest.raises(record.RecordError, match="line 2: m_low_ss is 'wide'"):
        record.read(tmp_path / "garbled.csv", loop.groups, (), ("m_low", "m_high"))


def test_the_final_delay_goes_into_delay_and_the_start_into_start_delay(tmp_path):
    from types import SimpleNamespace
    from lark_prescaler.sizing.final import write_sizing
    path = tmp_path / "sizing.toml"
    shutil.copy(ROOT / "cells/lark_pl_div2/sizing.toml", path)
    s, start, groups = sizingfile.load_groups(path, PL)
    x = [0.2, 2.0, 1.2, 1.0, 0.9]
    c = variables.candidate(s, start, PL.WIDTHS, groups, x)
    write_sizing(SimpleNamespace(sizing_path=path, start=start, module=PL, groups=groups, sizing=s), c)
    s2, start2, groups2 = sizingfile.load_groups(path, PL)
    assert s2["delay"] == {"l": 0.2, "depth": 2} and s2["w"] == c["w"]
    assert start2 == start and [g.start for g in groups2] == [g.start for g in groups]


def test_a_divider_with_a_core_is_flattened_for_klayout_pex(tmp_path):
    loop = Loop("lark_pl_div2", 5, root=ROOT, csv=tmp_path / "pl.csv")
    circuits = ev.generate("lark_pl_div2", loop.candidate(loop.x0())[0], tmp_path)
    assert list(circuits) == ["lark_pl_div2", "lark_pl_div2_core"]
    gds, cdl = ev.flatten("lark_pl_div2", circuits["lark_pl_div2"], tmp_path)
    text = cdl.read_text()
    assert text.count(".SUBCKT") == 1 and "lark_pl_div2_core" not in text
    # the core's inner nets by instance, its ports by the divider's nets
    assert "MND1 CKD CKI nd1 VSS sg13_lv_nmos" in text and "MNI1 CKB CK VSS VSS sg13_lv_nmos" in text
    assert "Mxcore_MNT xcore_s P xcore_D VSS sg13_lv_nmos" in text
    assert "Mxcore_MPO Q xcore_qy VDD VDD sg13_lv_pmos" in text
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == ["lark_pl_div2"] and ly.cells() == 1
    labels = {s.text_string for layer in ly.layer_indexes()
              for s in ly.top_cell().shapes(layer).each(kdb.Shapes.STexts)}
    assert labels <= set(PL.PORTS) and "CK" in labels
