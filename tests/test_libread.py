"""The Liberty reader, the datasheet's table point and the specify block."""
import re
from pathlib import Path

import pytest

from lark_prescaler import libread as lr, specify

CASES = Path(__file__).parent / "cases"
MINI = CASES / "mini.lib"
LIBS = CASES / "liberty"


def test_reads_groups_attributes_and_tables():
    lib = lr.read(MINI)
    cell = lib.one("cell", "toggler")
    assert cell.attrs["area"] == "36.288"
    t = cell.one("pin", "Q").one("timing")
    assert lr.values(t.one("cell_fall")) == [[0.09, 0.10], [0.11, 0.12]]


def test_table_point_is_a_grid_point_or_an_error():
    lib = lr.read(MINI)
    t = lib.one("cell", "toggler").one("pin", "Q").one("timing")
    assert lr.table_at(t.one("cell_rise"), (0.04, 0.003)) == 0.08
    assert lr.table_at(t.one("cell_rise"), (0.01, 0.003)) == 0.06
    with pytest.raises(lr.LibertyError, match="no grid point"):
        lr.table_at(t.one("cell_rise"), (0.041, 0.003))


def test_specify_takes_the_point_rise_and_fall_in_order():
    lines = specify.specify_lines(lr.read(MINI), "toggler")
    assert "(posedge CK => (Q : CK)) = (0.0800, 0.1200);" in " ".join(lines)


def test_specify_of_a_cell_the_library_lacks_is_an_error():
    with pytest.raises(lr.LibertyError, match=r"mini\.lib: no cell nokit_cell"):
        specify.specify_lines(lr.read(MINI), "nokit_cell")


@pytest.mark.parametrize("text", ["", "library (x) {", "library (x) { a : b }",
                                  "library (x) { } trailing", "library (x) { cell (y) { area : 1; }"])
def test_garbled_liberty_is_an_error(tmp_path, text):
    p = tmp_path / "bad.lib"
    p.write_text(text)
    with pytest.raises(lr.LibertyError):
        lr.read(p)


def test_missing_liberty_is_an_error(tmp_path):
    with pytest.raises(lr.LibertyError, match="missing"):
        lr.read(tmp_path / "none.lib")


# a table that does not fit its index, a garbled number
@pytest.mark.parametrize("case, table, says", [
    ("row_deleted.lib", "cell_rise", r"values: 1 rows of 2 values where its index asks 2 rows of 2"),
    ("row_extra.lib", "cell_rise", r"values: 3 rows of 2, 2, 2 values where"),
    ("value_missing.lib", "cell_rise", r"values: 2 rows of 2, 1 values where"),
    ("value_extra.lib", "cell_rise", r"values: 2 rows of 2, 3 values where"),
    ("garbled_number.lib", "cell_fall", r"'0.1x2' is not a number"),
    ("empty_value.lib", "cell_fall", r"'' is not a number"),
    ("not_finite.lib", "cell_fall", r"'inf' is not a finite number"),
    ("no_template.lib", "cell_rise", r"cell_rise d3: no template d3"),
])
def test_a_table_that_cannot_be_read_names_file_cell_pin_and_table(case, table, says):
    with pytest.raises(lr.LibertyError) as err:
        lr.read(LIBS / case)
    msg = str(err.value)
    assert msg.startswith(str(LIBS / case))
    assert f"cell toggler, pin Q, timing CK rising_edge, {table} d" in msg
    assert re.search(says, msg), msg


def test_an_index_out_of_order_is_an_error():
    with pytest.raises(lr.LibertyError, match=r"index_2: '0.003, 0.0005' is not increasing"):
        lr.read(LIBS / "index_not_increasing.lib")


def test_a_one_dimensional_table_is_checked_against_index_1():
    lib = lr.read(CASES / "constraints.lib")
    rise = lib.one("cell", "latch_a").one("pin", "G").find("timing")[0].one("rise_constraint")
    assert lr.values(rise) == [[0.21, 0.25]]
    rise.complex["values"] = ["0.21, 0.25, 0.27"]
    with pytest.raises(lr.LibertyError, match=r"1 rows of 3 values where its index asks 1 rows of 2"):
        lr.values(rise)
    with pytest.raises(lr.LibertyError, match="not a two-dimensional table"):
        lr.table_at(rise, (0.01, 0.01))


def test_a_number_attribute_that_is_missing_or_garbled_is_an_error():
    cell = lr.read(MINI).one("cell", "toggler")
    assert lr.number(cell, "area") == 36.288
    with pytest.raises(lr.LibertyError, match=r"mini\.lib, cell toggler: no leakage"):
        lr.number(cell, "leakage")
    cell = lr.read(LIBS / "garbled_area.lib").one("cell", "toggler")
    with pytest.raises(lr.LibertyError, match=r"garbled_area\.lib, cell toggler, area: '36.2x88' is not a number"):
        lr.number(cell, "area")


def test_the_libraries_of_the_project_read_whole():
    from lark_prescaler.characterise.__main__ import LIBRARIES
    for name, cells in LIBRARIES.items():
        for corner in ("tt", "ss"):
            lib = lr.read(CASES.parents[1] / "lib" / f"{name}_{corner}.lib")
            assert [c.args[0] for c in lib.find("cell")] == list(cells)
    assert LIBRARIES["lark"][-1] == "lark_pl_div2" and LIBRARIES["lark_cores"] == ("lark_pl_div2_core",)


# specify: the largest value of every constraint table
EXPECTED = {"$width(posedge G, 0.2500);", "$width(negedge G, 0.2300);",
            "$setuphold(negedge G, D, 0.3000, 0.0500);"}


@pytest.mark.parametrize("cell", ["latch_a", "latch_b"])
def test_specify_checks_take_the_greatest_of_every_table_in_either_order(cell):
    lines = specify.specify_lines(lr.read(CASES / "constraints.lib"), cell)
    assert lines[0] == "specify" and lines[-1] == "endspecify"
    assert {l.strip() for l in lines[1:-1]} == EXPECTED


def test_a_setup_without_its_hold_is_an_error():
    with pytest.raises(lr.LibertyError, match=r"cell setup_only: D to G has setup but not both"):
        specify.specify_lines(lr.read(CASES / "constraints.lib"), "setup_only")


@pytest.mark.parametrize("case, says", [
    ("no_fall.lib", r"cell toggler, pin Q, timing CK rising_edge: no cell_fall"),
    ("recovery.lib", r"cell toggler, pin Q, timing CK recovery_rising: timing type recovery_rising"),
])
def test_an_arc_the_specify_block_cannot_carry_is_an_error(case, says):
    with pytest.raises(lr.LibertyError, match=says):
        specify.specify_lines(lr.read(LIBS / case), "toggler")


@pytest.mark.parametrize("case", ["div2.lib", "div2_two_arcs.lib"])
def test_specify_delay_is_the_greater_of_an_arcs_timing_groups(case):
    lines = specify.specify_lines(lr.read(LIBS / case), "lark_tspc_div2")
    want = {"div2.lib": "(0.0800, 0.1200)", "div2_two_arcs.lib": "(0.0800, 0.1300)"}[case]
    assert [l.strip() for l in lines[1:-1]] == [f"(posedge CK => (Q : CK)) = {want};"]
