"""The datasheet figures of the characteriser's part: the stopped-clock supply
current from the Liberty's leakage states, and lark_pgen's delays."""
from types import SimpleNamespace

import pytest

from lark_prescaler import datasheet, libread


def _lib(corner: str, vdd: float, states: dict) -> libread.Group:
    groups = "".join(f'    leakage_power () {{\n      when : "{w}";\n      value : {v};\n    }}\n'
                     for w, v in states.items())
    return libread.parse(f"library (lark_{corner}) {{\n  operating_conditions (lark_{corner}) {{\n"
                         f"    voltage : {vdd};\n  }}\n  cell (nokit_div) {{\n    area : 1;\n"
                         f"{groups}  }}\n}}\n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stopped_clock_range_in_both_orders(order):
    high = [("CK&!Q", 12000.0), ("CK&Q", 36000.0)]
    states = {"!CK&!Q": 120.0, **dict(high[k] for k in order)}
    libs = {"tt": _lib("tt", 1.2, states), "ss": _lib("ss", 1.08, {k: v / 2 for k, v in states.items()})}
    rows = datasheet.stopped_clock_rows("nokit_div", libs)
    assert len(rows) == 2
    assert "| 0.1 | 0.0556 | uA |" in rows[0]              # 120 nW / 1.2 V, 60 nW / 1.08 V
    assert "| 10 to 30 | 5.56 to 16.7 | uA |" in rows[1]


def test_stopped_clock_at_one_corner_only_is_an_error():
    libs = {"tt": _lib("tt", 1.2, {"CK&Q": 1.0}), "ss": _lib("ss", 1.08, {"!CK&Q": 1.0})}
    with pytest.raises(datasheet.DatasheetError, match="one corner"):
        datasheet.stopped_clock_rows("nokit_div", libs)


def test_committed_libraries_give_both_dividers_their_rows():
    libs = datasheet.libs()
    for cell in ("lark_tspc_div2", "lark_tspc_div23"):
        rows = datasheet.stopped_clock_rows(cell, libs)
        assert len(rows) == 2
        assert "CK stopped low" in rows[0] and "CK stopped high" in rows[1]
    assert datasheet.stopped_clock_rows("lark_pgen", libs) == []
    assert datasheet.stopped_clock_rows("lark_ppcla", libs) == []


@pytest.mark.parametrize("cell, want", [
    (SimpleNamespace(FMAX_NOTE="f_max\n  at tt.", DATASHEET_NOTE="PN\nlater."), ["", "f_max at tt.", "", "PN later."]),
    (SimpleNamespace(DATASHEET_NOTE=" PN later. "), ["", "PN later."]),
    (SimpleNamespace(), []),
])
def test_notes_follow_the_figures_f_max_first(cell, want):
    assert datasheet.notes(cell) == want


def test_lark_ppcla_names_the_pn_of_its_tables():
    (text,) = [line for line in datasheet.notes(datasheet.get("lark_ppcla")) if line]
    assert "exact complement" in text and "117.8 against 99.3 ps at tt" in text
