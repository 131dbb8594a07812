"""A cell drawn with a sub-cell (lark_pl_div2 and its core): the schematic,
the placed instance and the refusals of the generator."""
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from lark_prescaler import cdl, lef
from lark_prescaler.cells import get, load
from lark_prescaler.layoutgen import LayoutError, generate, slice_width

ROOT = Path(__file__).resolve().parents[1]
DIVIDER, CORE = "lark_pl_div2", "lark_pl_div2_core"


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    _, _, circuit = load(DIVIDER, ROOT)
    out = tmp_path_factory.mktemp("gds") / f"{DIVIDER}.gds"
    generate(circuit).write(str(out))
    return circuit, out


def test_cdl_holds_the_core_as_a_subcircuit():
    cell, _, circuit = load(DIVIDER, ROOT)
    lines = cdl.cdl_text(cell, circuit).splitlines()
    heads = [l for l in lines if l.startswith(".SUBCKT")]
    assert heads == [f".SUBCKT {CORE} P PN Q VDD VSS", f".SUBCKT {DIVIDER} CK Q VDD VSS"]
    assert "xcore P PN Q VDD VSS lark_pl_div2_core" in lines
    core_cell, _, core_circuit = load(CORE, ROOT)
    alone = cdl.cdl_text(core_cell, core_circuit).splitlines()
    body = alone[alone.index(heads[0]):alone.index(".ENDS") + 1]
    assert lines[lines.index(heads[0]):lines.index(heads[0]) + len(body)] == body


def test_the_core_is_one_instance_of_its_own_cell(divider, tmp_path):
    circuit, gds = divider
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(DIVIDER)
    insts = list(top.each_inst())
    assert [ly.cell(i.cell_index).name for i in insts] == [CORE]
    own = slice_width(replace(circuit, subcells={}))
    assert insts[0].dcplx_trans.disp.x == pytest.approx(own)
    _, _, core_circuit = load(CORE, ROOT)
    alone = tmp_path / f"{CORE}.gds"
    generate(core_circuit).write(str(alone))
    ref = kdb.Layout()
    ref.read(str(alone))
    for layer in ((8, 0), (10, 0), (1, 0), (5, 0)):
        a = kdb.Region(ly.cell(CORE).begin_shapes_rec(ly.layer(*layer)))
        b = kdb.Region(ref.cell(CORE).begin_shapes_rec(ref.layer(*layer)))
        assert (a ^ b).is_empty(), layer


def test_lef_of_the_divider_has_its_own_ports_only(divider):
    text = lef.lef_text(divider[1], DIVIDER)
    pins = [l.split()[1] for l in text.splitlines() if l.strip().startswith("PIN ")]
    assert pins == ["CK", "Q", "VDD", "VSS"]


def _divider_with(conns=None, pins=None):
    _, _, circuit = load(DIVIDER, ROOT)
    subcells = {"xcore": (CORE, conns)} if conns is not None else circuit.subcells
    return replace(circuit, subcells=subcells, pins=pins or circuit.pins)


def test_a_sub_cell_wired_to_ports_it_lacks_is_refused():
    conns = {"P": "P", "PN": "PN", "Q": "Q", "D": "Q", "VDD": "VDD", "VSS": "VSS"}
    with pytest.raises(LayoutError, match=r"instance xcore of lark_pl_div2_core connects .*'D'"):
        generate(_divider_with(conns))


def test_a_sub_cell_with_a_port_left_open_is_refused():
    conns = {"P": "P", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
    with pytest.raises(LayoutError, match=r"its ports are \['P', 'PN', 'Q', 'VDD', 'VSS'\]"):
        generate(_divider_with(conns))


def test_a_pin_on_a_sub_cell_port_it_lacks_is_refused():
    pins = {"CK": ("track", "clock"), "Q": ("sub", "xcore", "QN")}
    with pytest.raises(LayoutError, match="pin Q: instance xcore has no pin QN"):
        generate(_divider_with(pins=pins))


def test_a_pin_on_a_sub_cell_port_of_another_net_is_refused():
    pins = {"CK": ("track", "clock"), "Q": ("sub", "xcore", "P")}
    with pytest.raises(LayoutError, match="pin Q: xcore/P is wired to P, not Q"):
        generate(_divider_with(pins=pins))


def test_loading_a_sub_cell_whose_ports_differ_is_refused(monkeypatch):
    cell = get(DIVIDER)
    real = cell.circuit

    def wrong(sizing):
        c = real(sizing)
        c.subcells = {"xcore": (CORE, {"P": "P", "PN": "PN", "Q": "Q", "VDD": "VDD"})}
        return c
    monkeypatch.setattr(cell, "circuit", wrong)
    with pytest.raises(ValueError, match=r"instance xcore of lark_pl_div2_core connects"):
        load(DIVIDER, ROOT)
