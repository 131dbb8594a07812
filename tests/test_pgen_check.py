"""lark_pgen's own arcs check (lark_prescaler.characterise.pgen_check), its
Liberty on its own grid, and the specify point of a cell whose grid ends
below the datasheet's load."""
import pytest

from lark_prescaler import libread, specify
from lark_prescaler.benches.spice import corner
from lark_prescaler.characterise import decks, grid, liberty, pgen, pgen_check
from lark_prescaler.characterise.pgen_check import CheckError, compare, worst

ROOT = pgen_check.ROOT
T, C = (0.01, 0.2), (0.0005, 0.0015)
NAMES = tuple(pgen_check.TABLES)


def _tables(value):
    return {k: ([[value, value], [value, value]], T, C) for k in NAMES}


@pytest.mark.parametrize("sim, lib, ok", [
    (0.010, 0.0119, True),      # 5% is 0.5 ps: the 2 ps floor holds
    (0.010, 0.0121, False),     # ... just past the floor
    (0.100, 0.1049, True),      # 5% is 5 ps, above the floor
    (0.100, 0.1051, False),     # ... just past 5%
    (0.100, 0.0951, True),      # Liberty below ngspice, within 5%
    (0.100, 0.0949, False),     # ... just past it
    (0.0596, 0.0567, True),     # a slew of 59.6 ps: 5% is 2.98 ps
    (0.0596, 0.0566, False),    # ... just past it
])
def test_bound_is_five_percent_or_two_ps(sim, lib, ok):
    rows = compare(_tables(lib), {(0.1, 0.001): {k: sim for k in NAMES}})
    assert len(rows) == len(NAMES)
    assert all((r[-1] <= 1.0) == ok for r in rows)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_is_the_greatest_in_both_orders(order):
    rows = [("cell_rise", 0.1, 0.001, 0.1, 0.1, 0.3), ("cell_fall", 0.1, 0.001, 0.2, 0.2, 1.4)]
    assert worst([rows[k] for k in order])[0] == "cell_fall"


def test_no_row_is_an_error():
    with pytest.raises(CheckError):
        worst([])


def test_point_outside_the_table_is_an_error():
    with pytest.raises(CheckError, match="outside"):
        compare(_tables(0.1), {(0.5, 0.001): {k: 0.1 for k in NAMES}})


def test_missing_table_is_an_error():
    tables = _tables(0.1)
    tables.pop("fall_transition")
    with pytest.raises(CheckError, match="fall_transition"):
        compare(tables, {(0.1, 0.001): {k: 0.1 for k in NAMES}})


def _check_points(monkeypatch):
    seen = {}

    def run_table(ctx, name, points, fixtures=None):
        seen["points"] = points
        return {p.tag: {"delay_ns": 0.1, "slew_ns": 0.03} for p in points}
    monkeypatch.setattr(pgen_check, "run_table", run_table)
    return seen, pgen_check.simulate(None)


def test_the_issue_point_is_a_grid_point_of_the_check():
    assert (0.1, 0.0015) in pgen_check.POINTS
    assert 0.1 in pgen.PGEN_GRID.transitions and 0.0015 in pgen.PGEN_GRID.loads


def test_every_point_is_measured_after_a_pulse_of_a_running_clock(monkeypatch):
    seen, sims = _check_points(monkeypatch)
    points = seen["points"]
    assert set(sims) == set(pgen_check.POINTS) and len(points) == 2 * len(pgen_check.POINTS)
    assert {(p.cycles, p.period_s, p.tail_s) for p in points} == {(1, 4e-9, pgen.TAIL_S)}
    c = corner("tt")
    deck = decks.table_deck("t", "lark_pgen", c, "cell.spice", ("CK", "P", "PN", "VDD", "VSS"),
                            ("CK",), ("P", "PN"), points)
    pt = next(p for p in points if (p.tin_ns, p.load_pf, p.out_dir) == (0.1, 0.0015, "rise"))
    block = deck[deck.index(f"* point {pt.tag}:"):].split("* point")[1].splitlines()
    # CK rises, falls half a period later, and rises again a period after its first rise
    r, v = 0.1e-9 / 0.6, c.vdd
    pwl = next(l for l in block if l.startswith("alter @vck[pwl]"))
    assert [float(x) for x in pwl.split("= [")[1].rstrip(" ]").split()] == pytest.approx(
        [0, 0, 100e-12, 0, 100e-12 + r, v, 2.1e-9, v, 2.1e-9 + r, 0, 4.1e-9, 0, 4.1e-9 + r, v])
    assert f"tran 1.0000p {(4.1e-9 + r + pgen.TAIL_S) * 1e12:.4f}p 0 4.0000p" in block
    # the measured edge: the crossings after the second rise starts
    mid = f"{0.5 * v:.6g}"
    assert (f"meas tran {pt.tag}_d trig v(ck) val={mid} td=4095.0000p rise=1 "
            f"targ v(p) val={mid} td=4095.0000p rise=1") in block
    assert f"meas tran {pt.tag}_l avg i(vdd) from=4060.0000p to=4095.0000p" in block


def _output(measures, vdd):
    """ngspice's echo lines of a run in which every point settles."""
    value = {"q": -1e-14, "l": -1e-10, "c_ck": -7e-15, "v_p": 0.0, "v_pn": vdd,
             "d": 1e-10, "s": 3e-11}
    return "".join(f"{m} = {value[m.split('_', 3)[3]]:.6e}\n" for m in measures)


@pytest.mark.parametrize("change, why", [
    (lambda text: text.replace("r1_0_0_s = ", "* "), "missing measure.*r1_0_0_s"),
    (lambda text: text.replace("f2_0_0_d = 1.000000e-10", "f2_0_0_d = 1.0e-1O"), "unparsed"),
    (lambda text: text, None),
])
def test_a_missing_or_garbled_figure_of_the_run_is_an_error(tmp_path, monkeypatch, change, why):
    from lark_prescaler.benches import spice
    from lark_prescaler.characterise import runner as runner_mod
    from lark_prescaler.characterise.common import Ctx
    c = corner("tt")
    monkeypatch.setattr(runner_mod, "run", lambda deck, folder, measures:
                        spice.parse_output(change(_output(measures, c.vdd)), 0, measures))
    ctx = Ctx(pgen.CELL, c, tmp_path / "cell.spice", ("CK", "P", "PN", "VDD", "VSS"),
              frozenset(), pgen.INPUTS, pgen.OUTPUTS, pgen.PGEN_GRID,
              runner_mod.Runner(tmp_path / "runs", 1))
    if why is None:
        sims = pgen_check.simulate(ctx)
        assert sims[(0.1, 0.0015)] == {"cell_rise": pytest.approx(0.1),
                                       "rise_transition": pytest.approx(0.03),
                                       "cell_fall": pytest.approx(0.1),
                                       "fall_transition": pytest.approx(0.03)}
    else:
        with pytest.raises(pgen_check.CharError, match=why):
            pgen_check.simulate(ctx)
    assert ctx.runner.count == 1


def _pgen_result(**changes):
    g = pgen.PGEN_GRID
    t = [[0.1] * len(g.loads) for _ in g.transitions]
    arc = dict(pin="P", related_pin="CK", timing_type="rising_edge", timing_sense="non_unate",
               **{k: t for k in liberty.DELAY_KEYS})
    arc.update(changes)
    return {"cell": "lark_pgen", "area": 29.0304,
            "pins": {"CK": {"rise_capacitance": 0.0068, "fall_capacitance": 0.0067},
                     "P": {"max_capacitance": g.loads[-1]}, "PN": {"max_capacitance": g.loads[-1]}},
            "arcs": [arc], "constraints": []}


def _library(tmp_path, result):
    from lark_prescaler.benches.spice import corner
    text = liberty.library("lark_tt", corner("tt"), [(result, pgen.LIBERTY)])
    path = tmp_path / "lark_tt.lib"
    path.write_text(text)
    return path, text


def test_pgen_tables_are_on_its_own_grid(tmp_path):
    path, text = _library(tmp_path, _pgen_result())
    assert "lu_table_template (lark_delay_4x4)" in text
    assert "lu_table_template (lark_pgen_delay_4x3)" in text
    assert "cell_rise (lark_pgen_delay_4x3)" in text
    assert "pin (PN)" in text and text.count("timing ()") == 1
    tables = pgen_check.liberty_tables(path)
    assert set(tables) == set(NAMES)
    assert tables["cell_rise"][1] == pgen.PGEN_GRID.transitions


def test_pgen_tables_on_the_library_grid_are_refused(tmp_path):
    t = [[0.1] * len(grid.GRID.loads) for _ in grid.GRID.transitions]
    with pytest.raises(liberty.LibertyError, match="does not fit"):
        _library(tmp_path, _pgen_result(cell_rise=t))


@pytest.mark.parametrize("cut, why", [
    ("cell_fall", "cell_fall"),         # a table left out
    ("timing", "0 timing groups"),      # the arc left out
])
def test_liberty_without_the_arc_is_an_error(tmp_path, cut, why):
    path, text = _library(tmp_path, _pgen_result())
    if cut == "timing":
        start = text.index("      timing () {")
        end = text.index("\n      }\n", start) + len("\n      }\n")
        text = text[:start] + text[end:]
    else:
        start = text.index(f"        {cut} (")
        end = text.index("\n        }\n", start) + len("\n        }\n")
        text = text[:start] + text[end:]
    path.write_text(text)
    with pytest.raises(CheckError, match=why):
        pgen_check.liberty_tables(path)


def test_garbled_liberty_is_an_error(tmp_path):
    path, text = _library(tmp_path, _pgen_result())
    path.write_text(text.replace('"0.1, 0.1, 0.1"', '"0.1, x, 0.1"', 1))
    with pytest.raises(CheckError):
        pgen_check.liberty_tables(path)


def test_missing_liberty_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="nokit.lib"):
        pgen_check.liberty_tables(tmp_path / "nokit.lib")


def test_run_outside_signoff_needs_a_corner(capsys):
    assert pgen_check.main([], env={}) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_specify_quotes_the_last_load_of_a_grid_that_ends_below_the_point(tmp_path):
    path, _ = _library(tmp_path, _pgen_result())
    lib = libread.read(path)
    tab = lib.one("cell", "lark_pgen").one("pin", "P").one("timing").one("cell_rise")
    assert specify.point_for(tab) == (libread.POINT[0], pgen.PGEN_GRID.loads[-1])
    lines = specify.specify_lines(lib, "lark_pgen")
    assert lines[1].strip() == "(posedge CK => (P : CK)) = (0.1000, 0.1000);"


def test_specify_keeps_the_point_on_the_library_grid():
    lib = libread.read(ROOT / "lib" / "lark_tt.lib")
    tab = lib.one("cell", "lark_tspc_div2").one("pin", "Q").one("timing").one("cell_rise")
    assert specify.point_for(tab) == libread.POINT


def test_pgen_check_one_point_against_the_committed_liberty():
    """One run of the check at tt on the extracted netlist (`make extract`)."""
    assert pgen_check.main(["--corner", "tt"]) == 0
