"""The Liberty reader, the datasheet's table point and the specify block."""
from pathlib import Path

import pytest

from lark_prescaler import libread as lr, specify

MINI = Path(__file__).parent / "cases" / "mini.lib"


def test_reads_groups_attributes_and_tables():
    lib = lr.read(MINI)
    cell = lib.one("cell", "toggler")
    assert cell.attrs["area"] == "36.288"
    t = cell.one("pin", "Q").one("timing")
    assert lr.numbers(t.one("cell_fall").complex["values"]) == [[0.09, 0.10], [0.11, 0.12]]


def test_table_point_is_a_grid_point_or_an_error():
    lib = lr.read(MINI)
    t = lib.one("cell", "toggler").one("pin", "Q").one("timing")
    assert lr.table_at(t.one("cell_rise"), lib, (0.04, 0.003)) == 0.08
    assert lr.table_at(t.one("cell_rise"), lib, (0.01, 0.003)) == 0.06
    with pytest.raises(lr.LibertyError, match="no grid point"):
        lr.table_at(t.one("cell_rise"), lib, (0.041, 0.003))


def test_specify_takes_the_point_rise_and_fall_in_order():
    lines = specify.specify_lines(lr.read(MINI), "toggler")
    assert "(posedge CK => (Q : CK)) = (0.0800, 0.1200);" in " ".join(lines)
    assert specify.specify_lines(lr.read(MINI), "nokit_cell") == []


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
