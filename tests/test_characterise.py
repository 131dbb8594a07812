"""Characteriser: grid limits, the slowest side state, bracketed searches,
missing and garbled inputs, the Liberty writer; one table point against a
hand-set ngspice deck (tests/cases/characterise)."""
import json
import re
import shutil
import subprocess

import pytest

from lark_prescaler.benches import spice
from lark_prescaler.benches.spice import FAIL, PASS, Result
from lark_prescaler.characterise import (__main__ as cli, common, dcleak, grid, interp, liberty,
                                         measure, runner as runner_mod, search, tables,
                                         toggle, tspc_div23, ppcla)
from lark_prescaler.characterise import decks as decks_mod
from lark_prescaler.characterise.decks import Point, edges_pwl
from lark_prescaler.characterise.grid import GridError
from lark_prescaler.characterise.runner import CharError, Runner

div2 = toggle.describe("lark_tspc_div2")

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases" / "characterise"


# grid limits: a look-up outside the table is refused

TABLE = [[1.0, 2.0], [3.0, 4.0]]
I1, I2 = (0.01, 0.5), (0.0005, 0.04)


@pytest.mark.parametrize("x1, x2", [
    (0.01 - 1e-6, 0.001),       # transition just below the first index
    (0.5 + 1e-6, 0.001),        # ... just above the last
    (0.1, 0.0005 - 1e-9),       # load just below the first index
    (0.1, 0.04 + 1e-9),         # ... just above the last
])
def test_lookup_just_outside_the_table_is_refused(x1, x2):
    with pytest.raises(GridError, match="refused"):
        grid.interpolate(TABLE, I1, I2, x1, x2)


def test_lookup_at_the_limits_and_between():
    assert grid.interpolate(TABLE, I1, I2, 0.01, 0.0005) == 1.0
    assert grid.interpolate(TABLE, I1, I2, 0.5, 0.04) == 4.0
    assert grid.interpolate(TABLE, I1, I2, 0.255, 0.02025) == pytest.approx(2.5)


def test_one_dimensional_lookup_just_outside_is_refused():
    assert grid.interpolate_1d([1.0, 3.0], I1, 0.255) == pytest.approx(2.0)
    for x in (0.01 - 1e-6, 0.5 + 1e-6):
        with pytest.raises(GridError):
            grid.interpolate_1d([1.0, 3.0], I1, x)


def test_table_that_does_not_fit_its_indices_is_refused():
    with pytest.raises(GridError, match="does not fit"):
        grid.interpolate([[1.0, 2.0]], I1, I2, 0.1, 0.001)


@pytest.mark.parametrize("axis", [(0.1,), (0.1, 0.1), (0.2, 0.1), (0.0, 0.1), (-0.01, 0.1)])
def test_axis_that_does_not_rise_from_zero_is_refused(axis):
    with pytest.raises(GridError):
        grid.Grid(axis, (0.001, 0.01), (0.01, 0.1))


def test_library_grid_and_ramp():
    g = grid.GRID
    assert g.transitions[0] > 0 and g.loads[0] > 0
    assert grid.ramp_s(0.04) == pytest.approx(0.04e-9 / 0.6)
    with pytest.raises(GridError):
        grid.ramp_s(0.0)


# the slowest side state

def _st(delay, slew, energy):
    return {"delay": [[delay, 0.2]], "slew": [[slew, 0.05]], "energy": [[energy, 0.01]]}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slowest_state_is_picked_in_both_orders(order):
    states = {"a": _st(0.120, 0.030, 0.005), "b": _st(0.125, 0.020, 0.004)}
    states["a"]["delay"][0][1] = 0.210          # the second entry's slowest is a
    w = tspc_div23.worst_state({k: states[k] for k in order})
    assert w["delay"] == [[0.125, 0.210]]
    assert w["slew"] == [[0.020, 0.05]]         # the slowest state's own slew
    assert w["energy"] == [[0.004, 0.01]]
    assert w["state"] == [["b", "a"]]


def test_no_state_is_an_error():
    with pytest.raises(CharError):
        tspc_div23.worst_state({})


def test_statetable_is_the_next_state_function(monkeypatch):
    tspc_div23.check_statetable()
    wrong = tspc_div23.STATETABLE.replace("R H : H L : L L", "R H : H L : L H")
    monkeypatch.setattr(tspc_div23, "STATETABLE", wrong)
    with pytest.raises(CharError, match="MC=1, state 10"):
        tspc_div23.check_statetable()


# bracketed searches

def _threshold(t, log=None):
    def probe(x):
        if log is not None:
            log.append(x)
        return Result(PASS if x >= t else FAIL, "", {"q": 1.2 if x >= t else 0.0})
    return probe


def test_first_point_is_found_to_the_resolution():
    f = search.search(_threshold(52.3), (-100.0, 500.0), 1.0, 24, first=(5.0, 300.0))
    assert 52.3 <= f.x <= 53.3 and f.below < 52.3 and f.x - f.below <= 1.0


@pytest.mark.parametrize("t", [60.0, 140.0])
def test_neighbour_bracket_moves_to_the_figure(t):
    # bracket 100 +- 5: the figure lies below it (60) or above it (140)
    f = search.search(_threshold(t), (-100.0, 500.0), 1.0, 24, near=100.0, span=5.0)
    assert t <= f.x <= t + 1.0


def test_figure_outside_the_whole_range_is_an_error():
    with pytest.raises(CharError, match="holds no edge|either end"):
        search.search(_threshold(600.0), (-100.0, 500.0), 1.0, 24, near=450.0, span=20.0)


def test_error_probe_stops_the_search():
    def probe(x):
        return Result.error("ngspice: timestep too small") if 0 < x < 300 else _threshold(50)(x)
    with pytest.raises(CharError, match="timestep"):
        search.search(probe, (-100.0, 500.0), 1.0, 24, first=(-50.0, 400.0))


@pytest.mark.parametrize("limit, ok", [(10, True), (9, False)])
def test_probe_limit_counts_the_moved_brackets(limit, ok):
    # bracket 100 +- 5 moves up twice to the figure at 140: 10 probes in all
    log = []
    args = (_threshold(140.0, log), (-100.0, 500.0), 1.0, limit)
    if ok:
        assert 140.0 <= search.search(*args, near=100.0, span=5.0).x <= 141.0
    else:
        with pytest.raises(CharError, match="9 probes"):
            search.search(*args, near=100.0, span=5.0)
    assert len(log) <= limit


def _setup_probe(t, undecided=0.0):
    """New value caught from t up; old kept below t - undecided; between: undecided."""
    def probe_for(a, b):
        tt = t + 10 * a + 20 * b
        def probe(x):
            q = 0.0 if x >= tt else 1.2 if x < tt - undecided else 0.6
            return Result(PASS if x >= tt else FAIL, "", {"q": q})
        return probe
    return probe_for


def _holds(a, b, x, r):
    return r.values["q"] > 1.08


@pytest.mark.parametrize("band", [0.0, 6.0])
def test_hold_comes_from_the_setup_search(band):
    axes = ((0.0, 1.0), (0.0, 1.0))
    setup, hold = search.setup_hold_chain(axes, _setup_probe(50.0, band), _holds, 1.0, 24,
                                          (-500.0, 500.0), (-150.0, 250.0), 0.3, 10.0)
    for i, a in enumerate(axes[0]):
        for j, b in enumerate(axes[1]):
            t = 50.0 + 10 * a + 20 * b
            assert t <= setup[i][j] <= t + 1.0
            # the old value is kept (decided) for x below t - band, so h above band - t
            assert band - t <= hold[i][j] <= band - t + 1.0


# runs: garbled output, folders, figures

def test_garbled_ngspice_output_is_an_error(tmp_path, monkeypatch):
    text = "p0_d = 1.2e-10\np0_s = nan-ish\n"
    monkeypatch.setattr(runner_mod, "run",
                        lambda deck, folder, measures: spice.parse_output(text, 0, measures))
    r = Runner(tmp_path / "runs", 1)
    with pytest.raises(CharError, match="unparsed measure line"):
        r.values("* t\n.end\n", "t1", ["p0_d", "p0_s"])
    assert r.count == 1


def test_a_run_folder_is_used_once(tmp_path, monkeypatch):
    monkeypatch.setattr(runner_mod, "run", lambda deck, folder, measures: Result(PASS, "", {}))
    r = Runner(tmp_path / "runs", 2)
    r.run("* t\n.end\n", "same", [])
    with pytest.raises(CharError, match="used twice"):
        r.run("* t\n.end\n", "same", [])
    with pytest.raises(CharError):
        Runner(tmp_path / "runs", 0)


PT = Point("p0", 0.04, 0.003, {"CK": (0, 1)}, {"qb": 1, "Q": 0}, {"Q": 1}, "Q", "rise",
           300e-12, ("CK",))
GOOD = {"p0_q": -1.0e-14, "p0_l": -1.0e-10, "p0_c_ck": -7.2e-15, "p0_v_q": 1.2,
        "p0_d": 1.0e-10, "p0_s": 3.0e-11}


def test_figures_of_a_point():
    f = measure.figures(PT, GOOD, 1.2, ("Q",))
    window = PT.end_s - 95e-12
    e = 1.2e-14 - 1.2 * 1.0e-10 * window - 3e-15 * 1.44     # less leakage, less C V^2
    assert f["energy_pj"] == pytest.approx(e * 1e12)
    assert f["cap_CK_pf"] == pytest.approx(7.2e-15 / 1.2 * 1e12)
    assert f["leakage_nw"] == pytest.approx(0.12)
    assert (f["delay_ns"], f["slew_ns"]) == pytest.approx((0.1, 0.03))


@pytest.mark.parametrize("v, ok", [(1.2 * 0.981, True), (1.2 * 0.979, False)])
def test_output_short_of_its_rail_is_an_error(v, ok):
    vals = dict(GOOD, p0_v_q=v)
    if ok:
        measure.figures(PT, vals, 1.2, ("Q",))
    else:
        with pytest.raises(CharError, match="window too short"):
            measure.figures(PT, vals, 1.2, ("Q",))


@pytest.mark.parametrize("key, value, why", [
    ("p0_l", 1.0e-12, "not a positive leakage"),
    ("p0_c_ck", 7.2e-15, "not a capacitance"),
    ("p0_s", -1e-12, "slew"),
])
def test_impossible_figures_are_errors(key, value, why):
    with pytest.raises(CharError, match=why):
        measure.figures(PT, dict(GOOD, **{key: value}), 1.2, ("Q",))


def test_edges_keep_their_width_at_half_swing():
    c = edges_pwl(0, [100e-12, 130e-12], 50e-12)       # narrower than the ramp
    (t1, v1), (t2, v2) = c[2], c[3]
    assert v1 == pytest.approx(0.8) and t1 == pytest.approx(115e-12)
    assert t2 == pytest.approx(155e-12) and v2 == 0
    with pytest.raises(spice.BenchError):
        edges_pwl(0, [20e-12], 50e-12)                  # starts before time 0
    with pytest.raises(spice.BenchError):
        edges_pwl(0, [100e-12, 110e-12], [50e-12, 20e-12])


# missing or garbled inputs

def test_missing_netlist_says_make_extract(tmp_path):
    with pytest.raises(CharError, match="make extract"):
        common.context("lark_tspc_div2", "tt", ("CK",), ("Q",), Runner(tmp_path / "r", 1),
                       root=tmp_path)


def test_unknown_corner_is_an_error(tmp_path):
    with pytest.raises(CharError, match="not in limits file"):
        common.context("lark_tspc_div2", "nokit_ff", ("CK",), ("Q",), Runner(tmp_path / "r", 1))


def test_unknown_corner_on_the_command_line_is_refused():
    with pytest.raises(SystemExit):
        cli.main(["--corner", "nokit_ff"])


@pytest.mark.parametrize("text, why", [
    ("[[cell]\nname = 1\n", "not valid TOML"),
    ('[[cell]]\nname = "lark_tspc_div2"\n', "no start"),
    ('[[cell]]\nname = "lark_tspc_div2"\nstart = {qb = "1.2"}\n', "not \"vdd\""),
])
def test_garbled_start_is_an_error(tmp_path, text, why):
    p = tmp_path / "lark.toml"
    p.write_text(text)
    with pytest.raises(CharError, match=why):
        common.start_state("lark_tspc_div2", p)


@pytest.mark.parametrize("module", [div2, tspc_div23, ppcla])
def test_state_zero_is_the_configured_start(module):
    common.require_start(module.CELL, module.STATE0)
    other = dict(module.STATE0, Q=1)
    with pytest.raises(CharError, match="is not the cells configuration's start"):
        common.require_start(module.CELL, other)


def test_area_needs_the_lef(tmp_path):
    with pytest.raises(CharError, match="LEF"):
        common.area_um2("lark_tspc_div2", tmp_path)
    assert common.area_um2("lark_tspc_div2") == pytest.approx(36.288)


# the Liberty writer

@pytest.mark.parametrize("v", [float("nan"), float("inf"), "0.1", True, None])
def test_a_value_that_is_not_a_number_is_refused(v):
    with pytest.raises(liberty.LibertyError):
        liberty.num(v)


def _div2_result(**arc):
    t = [[0.1] * len(grid.GRID.loads) for _ in grid.GRID.transitions]
    tables_ = {k: t for k in (*liberty.DELAY_KEYS, "rise_power", "fall_power")}
    tables_.update(arc)
    return {"cell": "lark_tspc_div2", "area": 36.288, "leakage": {"!CK&!Q": 0.15},
            "pins": {"CK": {"rise_capacitance": 0.006, "fall_capacitance": 0.006}},
            "arcs": [dict(pin="Q", related_pin="CK", timing_type="rising_edge",
                          timing_sense="non_unate", **tables_)],
            "constraints": []}


def test_a_cell_is_written_whole():
    text = "\n".join(liberty.cell_group(_div2_result(), div2.LIBERTY))
    for part in ("cell (lark_tspc_div2)", "ff (IQ, IQN)", 'function : "IQ"', "cell_rise",
                 "fall_transition", "rise_power", "capacitance : 0.006", "area : 36.288"):
        assert part in text


@pytest.mark.parametrize("arc", [{"cell_rise": None}, {"fall_transition": [[0.1, 0.2]]}])
def test_a_missing_or_misshapen_table_is_refused(arc):
    result = _div2_result(**{k: v for k, v in arc.items() if v is not None})
    if None in arc.values():
        result["arcs"][0].pop("cell_rise")
    with pytest.raises(liberty.LibertyError, match="no cell_rise|does not fit"):
        liberty.cell_group(result, div2.LIBERTY)


def test_figures_of_another_netlist_are_not_written(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "LIB", tmp_path / "lib")
    for cell in cli.CELLS:
        p = tmp_path / "build" / "tt" / f"{cell}.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps({"cell": cell, "netlist_sha256": "0" * 64}))
    why = cli.write_library(spice.corner("tt"), {})
    assert why and all("another netlist" in w for w in why)
    assert not (tmp_path / "lib" / "lark_tt.lib").exists()


def test_interpolation_check_compares_mid_points():
    g = grid.Grid((0.01, 0.03), (0.001, 0.003), (0.01, 0.1))
    lib = {"X": {k: [[0.1, 0.2], [0.3, 0.4]] for k in liberty.DELAY_KEYS}}
    mid = {"X": {k: [[0.25]] for k in liberty.DELAY_KEYS}}
    rows = interp.compare(lib, mid, g)
    assert len(rows) == 4 and all(r[-1] == pytest.approx(0.0) for r in rows)
    mid = {"X": {k: [[0.25 * 1.06]] for k in liberty.DELAY_KEYS}}
    assert all(r[-1] > 1 for r in interp.compare(lib, mid, g))   # 6% off: past the bound


@pytest.mark.parametrize("library", cli.LIBRARIES)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_library_reads_with_no_warning(library, corner, tmp_path):
    lib = ROOT / "lib" / f"{library}_{corner}.lib"
    if not lib.is_file():
        pytest.fail(f"lib/{lib.name} is missing: run python -m lark_prescaler.characterise")
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    ys = subprocess.run(["yosys", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True)
    assert sta.returncode == 0 and ys.returncode == 0
    for out in (sta.stdout + sta.stderr, ys.stdout + ys.stderr):
        bad = [l for l in out.splitlines() if "warning" in l.lower() or "error" in l.lower()]
        assert not bad, bad


# one table point against a hand-set ngspice deck

def _div2_deck(name: str) -> str:
    """A deck of tests/cases/characterise on lark_tspc_div2's extracted netlist."""
    try:
        netlist = spice.extracted_netlist("lark_tspc_div2")
        models = spice.pdk_root() / spice.KIT / spice.MOS_LIB
    except spice.BenchError as exc:
        pytest.fail(str(exc))
    assert spice.read_subckt(netlist, "lark_tspc_div2").pins == ("CK", "Q", "VDD", "VSS")
    text = (CASES / name).read_text()
    return text.replace("@MODELS@", str(models)).replace("@NETLIST@", str(netlist))


def test_table_point_against_a_hand_set_deck(tmp_path):
    cell = "lark_tspc_div2"
    hand = _div2_deck("div2_q_rise.cir")
    r = spice.run(hand, tmp_path / "hand", ["delay", "slew"])
    assert r.status == PASS, r.detail
    ctx = common.context(cell, "tt", div2.INPUTS, div2.OUTPUTS, Runner(tmp_path / "char", 1))
    pt = Point("r0", 0.04, 0.003, {"CK": (0, 1)}, div2.state(0, 0), {"Q": 1}, "Q", "rise",
               tables.tail_for(0.003), ("CK",))
    f = measure.run_table(ctx, "one_point", [pt])["r0"]
    assert f["delay_ns"] == pytest.approx(r.values["delay"] * 1e9, rel=0.02)
    assert f["slew_ns"] == pytest.approx(r.values["slew"] * 1e9, rel=0.02)


# static leakage: DC operating point of each state

DC_PINS = ("CK", "Q", "VDD", "VSS")
DC_STATES = {"c0q0": ({"CK": 0}, {"qb": 1, "Q": 0, "X": 0, "Y": 1})}


def test_dc_deck_holds_inputs_and_guesses_the_state():
    text = dcleak.deck("t", "lark_tspc_div2", ["* header"], "cell.spice", DC_PINS,
                       ("CK",), ("Q",), 1.2, DC_STATES)
    assert ".ic" not in text                                 # a guess, not a start
    assert ".nodeset v(q_c0q0)=0 v(xc0q0.x)=0 v(xc0q0.y)=1.2 v(xc0q0.qb)=1.2\n" in text
    assert "Vck_c0q0 ck_c0q0 0 0" in text
    assert "xc0q0 ck_c0q0 q_c0q0 vdd_c0q0 0 lark_tspc_div2" in text
    body = text[text.index(".control"):]
    assert body.index("op") < body.index("option gmin=1e-15") < body.rindex("op")
    with pytest.raises(CharError, match="driven input"):
        dcleak.deck("t", "c", [], "n", DC_PINS, ("CK",), ("Q",), 1.2,
                    {"s": ({"CK": 0}, {"CK": 0, "Q": 0})})


DC_GOOD = {"c0q0_i0": 1.5e-10, "c0q0_i1": 1.5e-10, "c0q0_v_q": 0.0}
DC_FINAL = {"c0q0": {"Q": 0}}


def test_dc_figures_of_a_state():
    f = dcleak.figures(DC_GOOD, 1.2, DC_STATES, ("Q",), DC_FINAL)["c0q0"]
    assert f == {"leakage_nw": pytest.approx(0.18), "held": True}
    # an output just past SETTLED of its rail: the figure stays, the state is not held
    for v, held in ((1.2 * 0.0199, True), (1.2 * 0.0201, False)):
        f = dcleak.figures(dict(DC_GOOD, c0q0_v_q=v), 1.2, DC_STATES, ("Q",), DC_FINAL)
        assert f["c0q0"]["held"] is held


@pytest.mark.parametrize("i", [0.0, -1e-12])
def test_dc_current_not_positive_is_an_error(i):
    for key in ("c0q0_i0", "c0q0_i1"):
        with pytest.raises(CharError, match="not a positive leakage"):
            dcleak.figures(dict(DC_GOOD, **{key: i}), 1.2, DC_STATES, ("Q",), DC_FINAL)


# vdd 1.2 V: 1.2 nW against 2.52 nW is 1.32 nW apart, inside 1 nW + half of
# 1.2 nW (1.6 nW); against 3.12 nW, 1.92 nW apart, past it.  Both orders.
@pytest.mark.parametrize("i0, i1, ok", [(1e-9, 2.1e-9, True), (2.1e-9, 1e-9, True),
                                        (1e-9, 2.6e-9, False), (2.6e-9, 1e-9, False)])
def test_power_that_hangs_on_gmin_is_an_error(i0, i1, ok):
    vals = dict(DC_GOOD, c0q0_i0=i0, c0q0_i1=i1)
    if ok:
        dcleak.figures(vals, 1.2, DC_STATES, ("Q",), DC_FINAL)
    else:
        with pytest.raises(CharError, match="hangs on gmin"):
            dcleak.figures(vals, 1.2, DC_STATES, ("Q",), DC_FINAL)


def test_dc_missing_value_is_an_error():
    vals = {k: v for k, v in DC_GOOD.items() if k != "c0q0_i1"}
    with pytest.raises(CharError, match="no value c0q0_i1"):
        dcleak.figures(vals, 1.2, DC_STATES, ("Q",), DC_FINAL)


def test_garbled_op_output_is_an_error(tmp_path, monkeypatch):
    text = "c0q0_i0 = 1.5e-10\nc0q0_i1 = 1.5e-1O\nc0q0_v_q = 0.0\n"
    monkeypatch.setattr(runner_mod, "run",
                        lambda deck, folder, measures: spice.parse_output(text, 0, measures))
    r = Runner(tmp_path / "runs", 1)
    with pytest.raises(CharError, match="unparsed measure line: c0q0_i1"):
        r.values("* t\n.end\n", "dc_leakage", dcleak.names("c0q0", ("Q",)))


# the interpolation check's bound and its worst row

@pytest.mark.parametrize("sim, error, ok", [
    (0.010, 0.0019, True),      # 5% is 0.5 ps: the 2 ps floor holds
    (0.010, 0.0021, False),     # ... just past the floor
    (0.100, 0.0049, True),      # 5% is 5 ps, above the floor
    (0.100, 0.0051, False),     # ... just past 5%
])
def test_interpolation_bound_is_five_percent_or_two_ps(sim, error, ok):
    g = grid.Grid((0.01, 0.03), (0.001, 0.003), (0.01, 0.1))
    lib = {"X": {k: [[sim + error] * 2] * 2 for k in liberty.DELAY_KEYS}}
    mid = {"X": {k: [[sim]] for k in liberty.DELAY_KEYS}}
    rows = interp.compare(lib, mid, g)
    assert all((r[-1] <= 1.0) == ok for r in rows)


def _row(arc, share):
    return (arc, "cell_rise", 0.025, 0.002, 0.1, 0.1, share)


@pytest.mark.parametrize("shares", [(0.4, 1.02), (1.02, 0.4)])
def test_interpolation_worst_row_is_the_greatest_in_both_orders(shares):
    rows = [_row(f"a{k}", s) for k, s in enumerate(shares)]
    summary = cli.interp_summary(rows)
    assert summary["worst"][-1] == 1.02 and summary["pass"] is False
    assert summary["points"] == 2


@pytest.mark.parametrize("share, ok", [(1.0, True), (1.0001, False)])
def test_interpolation_worst_row_just_past_the_bound_fails(share, ok):
    assert cli.interp_summary([_row("a", 0.2), _row("b", share)])["pass"] is ok


def test_interpolation_check_with_no_row_is_an_error():
    with pytest.raises(CharError):
        cli.interp_summary([])


# a cell that fails leaves no library behind

def _fake_runs(tmp_path, monkeypatch, fails):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "netlist_hash", lambda cell: "1" * 64)
    monkeypatch.setattr(cli, "current_fixtures", lambda cell: {})
    monkeypatch.setattr(cli, "library", lambda name, corner, pairs, grid=None: f"library ({name}) {{\n}}\n")
    for cell in cli.CELLS:
        p = tmp_path / "build" / "tt" / f"{cell}.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps({"cell": cell, "netlist_sha256": "1" * 64, "runs": 1}))

    def fake(cell, corner, jobs, check_interp, slots=None):
        if cell in fails:
            raise CharError("nokit: a run failed")
        return {"cell": cell, "netlist_sha256": "1" * 64, "runs": 1}
    monkeypatch.setattr(cli, "characterise", fake)


def test_a_failed_cell_removes_the_library_of_an_earlier_run(tmp_path, monkeypatch):
    _fake_runs(tmp_path, monkeypatch, {"lark_pgen"})
    out = tmp_path / "lib"
    out.mkdir()
    (out / "lark_tt.lib").write_text("library (lark_tt) { }\n")
    assert cli.main(["--corner", "tt", "--out", str(out), "--jobs", "1"]) == 1
    assert not (out / "lark_tt.lib").exists()


def test_a_failed_cell_is_not_taken_from_earlier_figures(tmp_path, monkeypatch, capsys):
    _fake_runs(tmp_path, monkeypatch, {"lark_pgen"})
    out = tmp_path / "lib"
    assert cli.main(["--corner", "tt", "--cells", "lark_pgen", "--out", str(out),
                     "--jobs", "1"]) == 1
    err = capsys.readouterr().err
    assert "lark_pgen: failed in this run" in err
    assert not (out / "lark_tt.lib").exists()


def test_with_no_failure_the_library_is_written(tmp_path, monkeypatch):
    _fake_runs(tmp_path, monkeypatch, set())
    out = tmp_path / "lib"
    assert cli.main(["--corner", "tt", "--cells", "lark_pgen", "--out", str(out),
                     "--jobs", "1"]) == 0
    assert (out / "lark_tt.lib").read_text().startswith("library (lark_tt)")


def test_a_cell_run_that_fails_deletes_its_earlier_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    old = tmp_path / "build" / "tt" / "lark_pgen.json"
    old.parent.mkdir(parents=True)
    old.write_text(json.dumps({"cell": "lark_pgen", "netlist_sha256": "1" * 64}))

    def no_context(*args, **kw):
        raise CharError("nokit: no netlist")
    monkeypatch.setattr(cli, "context", no_context)
    with pytest.raises(CharError):
        cli.characterise("lark_pgen", "tt", 1, False)
    assert not old.exists()


# stopped clock: the DC operating point against a long transient

@pytest.mark.parametrize("corner", ["ss", "tt"])
def test_stopped_clock_current_settles_at_the_dc_figure(corner, tmp_path):
    """lark_tspc_div2 with CK stopped high from Q = 0: the supply current of a
    transient long enough to settle (100 us at ss, 2 ms at tt) against the
    committed Liberty's CK&!Q leakage (dcleak's DC operating point).  Q is
    lost on the way: the state DC does not hold."""
    from lark_prescaler import libread
    cell = "lark_tspc_div2"
    hand = _div2_deck(f"div2_ck_stopped_high_{corner}.cir")
    r = spice.run(hand, tmp_path / "hand", ["isupply", "qend"])
    assert r.status == PASS, r.detail
    vdd = spice.corner(corner).vdd
    lib = libread.read(ROOT / "lib" / f"lark_{corner}.lib")
    leak = [g for g in lib.one("cell", cell).find("leakage_power")
            if g.attrs.get("when", "").strip('"') == "CK&!Q"]
    assert len(leak) == 1
    dc_w = float(leak[0].attrs["value"]) * 1e-9
    assert -r.values["isupply"] * vdd == pytest.approx(dc_w, rel=0.02)
    assert r.values["qend"] > 0.9 * vdd


def test_a_slow_edge_after_a_sharp_one_starts_where_its_ramp_does():
    # ramps of 10 and 100 ps are apart from a gap of 55 ps: at 56 ps the slow
    # ramp is a straight 100 ps from e - 50 ps, at 54 ps the two overlap
    e = 156e-12
    c = edges_pwl(0, [100e-12, e], [10e-12, 100e-12])
    assert c[-2:] == [(pytest.approx(e - 50e-12), 1), (pytest.approx(e + 50e-12), 0)]
    with pytest.raises(spice.BenchError, match="overlap"):
        edges_pwl(0, [100e-12, 154e-12], [10e-12, 100e-12])


# lark_pgen: every point on a running clock

PGEN_PINS = ("CK", "P", "PN", "VDD", "VSS")


def _pgen_values(measures, vdd):
    """Figures of a run in which every point settles: P's rise 50 ps, its return 200 ps."""
    out = {}
    for m in measures:
        tag, what = re.fullmatch(r"(p[rf]\d+_\d+|d\d+)_(.+)", m).groups()
        out[m] = {"q": -1e-14, "l": -1e-10, "v_p": 0.0, "v_pn": vdd, "s": 3e-11,
                  "c_ck": 7e-15 if tag.startswith("d") else -8e-15,
                  "d": 2e-10 if tag.startswith("pf") else 5e-11}[what]
    return out


def _pgen_run(tmp_path, monkeypatch, change=lambda text: text):
    from lark_prescaler.characterise import pgen
    c = spice.corner("tt")
    decks = []

    def run(deck, folder, measures):
        decks.append(deck)
        text = "".join(f"{k} = {v:.6e}\n" for k, v in _pgen_values(measures, c.vdd).items())
        return spice.parse_output(change(text), 0, measures)
    monkeypatch.setattr(runner_mod, "run", run)
    monkeypatch.setattr(pgen, "area_um2", lambda cell: 29.0)
    ctx = common.Ctx(pgen.CELL, c, tmp_path / "cell.spice", PGEN_PINS, frozenset(), pgen.INPUTS,
                     pgen.OUTPUTS, pgen.PGEN_GRID, Runner(tmp_path / "runs", 1))
    return pgen, ctx, decks


def _point_lines(deck, tag):
    return deck[deck.index(f"* point {tag}:"):].split("* point")[1].splitlines()


def _pwl(lines):
    line = next(l for l in lines if l.startswith("alter @vck[pwl]"))
    return [float(x) for x in line.split("= [")[1].rstrip(" ]").split()]


def test_pgen_measures_every_point_after_a_pulse_of_a_running_clock(tmp_path, monkeypatch):
    pgen, ctx, decks = _pgen_run(tmp_path, monkeypatch)
    result = pgen.characterise(ctx)
    assert ctx.runner.count == 1 and len(decks) == 1
    g, vdd, deck = pgen.PGEN_GRID, ctx.corner.vdd, decks[0]
    arc = result["arcs"][0]
    assert [len(arc["cell_rise"]), len(arc["cell_rise"][0])] == [len(g.transitions), len(g.loads)]
    assert arc["cell_rise"][0][0] == pytest.approx(0.05) and arc["cell_fall"][0][0] == pytest.approx(0.2)
    assert result["pins"]["CK"]["fall_capacitance"] == pytest.approx(7e-15 / vdd * 1e12)
    assert result["pins"]["CK"]["rise_capacitance"] == pytest.approx(8e-15 / vdd * 1e12)
    # a rising point: CK rises, falls 2 ns later and rises again 4 ns after its first rise
    r = 0.2e-9 / 0.6
    rise = _point_lines(deck, "pr3_2")
    assert _pwl(rise) == pytest.approx(
        [0, 0, 100e-12, 0, 100e-12 + r, vdd, 2.1e-9, vdd, 2.1e-9 + r, 0, 4.1e-9, 0, 4.1e-9 + r, vdd])
    mid = f"{0.5 * vdd:.6g}"
    assert (f"meas tran pr3_2_d trig v(ck) val={mid} td=4095.0000p rise=1 "
            f"targ v(p) val={mid} td=4095.0000p rise=1") in rise
    assert any(l.startswith("meas tran pf3_2_d ") and "td=4095.0000p fall=1" in l
               for l in _point_lines(deck, "pf3_2"))
    # CK's falling charge: CK falls, rises 2 ns later and falls again at the measured edge
    r = 0.01e-9 / 0.6
    down = _point_lines(deck, "d0")
    assert _pwl(down) == pytest.approx(
        [0, vdd, 100e-12, vdd, 100e-12 + r, 0, 2.1e-9, 0, 2.1e-9 + r, vdd, 4.1e-9, vdd, 4.1e-9 + r, 0])
    assert "meas tran d0_c_ck integ i(vck) from=4095.0000p to=5115.6667p" in down


@pytest.mark.parametrize("change, why", [
    (lambda text: text.replace("pf2_1_s = ", "* "), "missing measure.*pf2_1_s"),
    (lambda text: text.replace("pr0_0_d = 5.000000e-11", "pr0_0_d = 5.0e-1l"), "unparsed"),
    (lambda text: text.replace("d3_v_p = 0.000000e+00", "d3_v_p = 6.000000e-01"), "window too short"),
])
def test_pgen_table_with_a_missing_or_garbled_figure_fails(tmp_path, monkeypatch, change, why):
    pgen, ctx, _ = _pgen_run(tmp_path, monkeypatch, change)
    with pytest.raises(CharError, match=why):
        pgen.characterise(ctx)


@pytest.mark.parametrize("cycles, period", [(1, None), (0, 4e-9), (-1, 4e-9), (1.0, 4e-9),
                                            (1, 0.0), (1, 3e-10)])
def test_a_running_clock_needs_whole_cycles_longer_than_two_ramps(cycles, period):
    # 3e-10 s: half a period is 150 ps, shorter than the 0.1 ns ramp's 167 ps
    with pytest.raises(spice.BenchError, match="running clock|shorter than the ramp"):
        Point("p0", 0.1, 0.001, {"CK": (0, 1)}, {}, {"P": 0}, "P", "rise", cycles=cycles,
              period_s=period)
    Point("p0", 0.1, 0.001, {"CK": (0, 1)}, {}, {"P": 0}, "P", "rise", cycles=1, period_s=4e-10)


def test_a_point_without_cycles_is_the_first_edge_from_its_state():
    pt = Point("p0", 0.04, 0.003, {"CK": (0, 1)}, {"qb": 1, "Q": 0}, {"Q": 1}, "Q", "rise")
    assert pt.edge_s == 100e-12
    deck = decks_mod.table_deck("t", "lark_tspc_div2", spice.corner("tt"), "cell.spice", DC_PINS,
                                ("CK",), ("Q",), [pt])
    assert "td=" not in deck
    assert "alter @vck[pwl] = [ 0 0 1.000000e-10 0 1.666667e-10 1.2 ]" in deck


def test_figures_of_a_running_clock_point_take_its_windows_at_the_measured_edge():
    from dataclasses import replace
    pt = replace(PT, cycles=2, period_s=4e-9)
    assert pt.edge_s == pytest.approx(PT.edge_s + 8e-9) and pt.end_s == pytest.approx(PT.end_s + 8e-9)
    f = measure.figures(pt, GOOD, 1.2, ("Q",))
    assert f["energy_pj"] == pytest.approx(measure.figures(PT, GOOD, 1.2, ("Q",))["energy_pj"])
