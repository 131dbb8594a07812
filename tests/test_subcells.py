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


# the divider's own pins keep their Via1 landing; the core's are wired over
def _pin_box(gds, cell, port, layer=(8, 25)):
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    label = next(t for t in top.shapes(ly.layer(*layer)).each() if t.is_text() and t.text_string == port)
    pins = kdb.Region(top.begin_shapes_rec(ly.layer(layer[0], 2)))
    return pins.interacting(kdb.Region(kdb.Box(label.text_pos, label.text_pos).enlarged(1, 1))).bbox()


def test_metal2_on_the_dividers_q_landing_is_refused(divider, tmp_path):
    from lark_prescaler.templatecheck import TemplateError, check
    gds = tmp_path / f"{DIVIDER}.gds"
    gds.write_bytes(divider[1].read_bytes())
    check(gds, DIVIDER)
    b = _pin_box(gds, DIVIDER, "Q")
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.cell(DIVIDER).shapes(ly.layer(10, 0)).insert(b.enlarged(0, 200))
    ly.write(str(gds))
    with pytest.raises(TemplateError, match="within 0.21 um of its Via1 landing"):
        check(gds, DIVIDER)


def test_the_cores_p_pin_carries_the_generators_wire(divider):
    """The parent's router lands on the core's P pin, which is no pin of the divider."""
    ly = kdb.Layout()
    ly.read(str(divider[1]))
    top = ly.cell(DIVIDER)
    inst = next(top.each_inst())
    core = ly.cell(CORE)
    label = next(t for t in core.shapes(ly.layer(8, 25)).each() if t.is_text() and t.text_string == "P")
    pin = kdb.Region(core.shapes(ly.layer(8, 2))).interacting(
        kdb.Region(kdb.Box(label.text_pos, label.text_pos).enlarged(1, 1))).transformed(inst.trans)
    own_m1 = kdb.Region(top.shapes(ly.layer(8, 0)))
    own_via1 = kdb.Region(top.shapes(ly.layer(19, 0)))
    assert not (own_m1.interacting(pin).is_empty() and own_via1.interacting(pin).is_empty())


# the core's [delay] table
@pytest.mark.parametrize("key, value, says", [
    ("depth", 5, r"delay.depth = 5 is not a whole number from 1 to 4"),
    ("depth", 0, r"delay.depth = 0 is not a whole number from 1 to 4"),
    ("l", 2.005, r"delay.l = 2.005 is not a length from 0.13 to 2.0 um"),
    ("l", 0.125, r"delay.l = 0.125 is not a length from 0.13 to 2.0 um"),
    ("l", 0.162, r"delay.l = 0.162 is not a length"),
    ("l", 0.175, r"delay.l = 0.175 is not a length from 0.13 to 2.0 um on the 0.01 um grid"),
])
def test_core_stack_past_its_limits_is_refused(tmp_path, key, value, says):
    import re
    from lark_prescaler import sizingfile
    text = (ROOT / "cells" / CORE / "sizing.toml").read_text()
    text = re.sub(rf"(?m)^(\[delay\][^\[]*?^){key} = \S+", rf"\g<1>{key} = {value}", text)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizingfile.SizingError, match=says):
        sizingfile.load(path, get(CORE))


def test_core_stack_at_its_limits_is_drawn_in_the_schematic():
    from lark_prescaler import sizingfile
    sizing = sizingfile.load(ROOT / "cells" / CORE / "sizing.toml", get(CORE))
    for depth in (1, 4):
        sizing["delay"]["depth"] = depth
        circuit = get(CORE).circuit(sizing)
        stack = sorted(n for n in circuit.devices if n.startswith(("MNE", "MPE")))
        assert len(stack) == 2 * depth
        assert all(circuit.devices[n].l == sizing["delay"]["l"] for n in stack)
