"""lark_pgen's own arcs check (lark_prescaler.characterise.pgen_check), its
Liberty on its own grid, and the specify point of a cell whose grid ends
below the datasheet's load."""
import pytest

from lark_prescaler import libread, specify
from lark_prescaler.characterise import grid, liberty, pgen, pgen_check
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
