"""Which stages read a net in a clock phase: the netlist's transistors, the
rules on tests/cases/fmin, and the two TSPC dividers' extracted netlists."""
from pathlib import Path

import pytest

from lark_prescaler.benches import readers
from lark_prescaler.benches.spice import BenchError, extracted_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fmin"
PORTS = ("CK", "A", "Y", "VDD", "VSS")


def two_stage(name="two_stage.spice"):
    return readers.stages(CASES / name, "two_stage", PORTS, ("VDD", "VSS"), "CK")


# the netlist

def test_each_transistor_keeps_its_kind_and_nets_in_lower_case():
    found = {t.name: t for t in readers.transistors(CASES / "two_stage.spice", "two_stage")}
    assert len(found) == 6
    assert found["XMN3"] == readers.Transistor("XMN3", "n", "n2", "ck", "vss")
    assert found["XMP2"].kind == "p" and found["XMP2"].drain == "x"


@pytest.mark.parametrize("name, match", [
    ("two_stage_resistor.spice", "no transistor or capacitor"),
    ("two_stage_unknown_model.spice", "no MOS transistor"),
    ("two_stage_truncated.spice", "no .ends"),
    ("none.spice", "missing"),
])
def test_a_netlist_the_analysis_cannot_read_is_an_error(name, match):
    with pytest.raises(BenchError, match=match):
        readers.transistors(CASES / name, "two_stage")


def test_a_netlist_without_the_cell_is_an_error():
    with pytest.raises(BenchError, match="no .subckt nokit_cell"):
        readers.transistors(CASES / "two_stage.spice", "nokit_cell")


# the rules

def test_x_feeds_y_only_through_the_foot_that_ck_turns_on():
    g = two_stage()
    assert g.targets("x", 1) == {("y", 0)}
    # while CK is low the foot is off and y is precharged: a dead end
    assert g.targets("x", 0) == set()


def test_x_is_unread_while_ck_is_high_only_once_y_has_fallen():
    g = two_stage()
    assert g.unread("x", 1, {"y": 0}) == {"y"}
    assert g.unread("x", 1, {"y": 1}) is None
    assert g.unread("x", 1, {"y": None}) is None


def test_x_is_read_while_ck_is_low_since_it_floats_while_ck_is_high():
    g = two_stage()
    assert g.driven("x", 0) and not g.driven("x", 1)
    assert g.unread("x", 0, {"y": 0}) is None
    assert g.unread("x", 0, {"y": 1}) is None


def test_a_stage_not_driven_in_the_next_phase_keeps_its_net_read():
    g = two_stage("two_stage_clocked_pulldown.spice")
    assert not g.driven("x", 0)
    assert g.unread("x", 1, {"y": 0}) is None


def test_a_port_is_always_read():
    assert two_stage().unread("Y", 1, {"y": 0}) is None


def _parallel_stage(inputs):
    """o precharged by CK, pulled down by `inputs` NMOS in parallel."""
    ts = [readers.Transistor("MP", "p", "o", "ck", "vdd")]
    ts += [readers.Transistor(f"MN{k}", "n", "o", f"g{k}", "vss") for k in range(inputs)]
    ts += [readers.Transistor("MR", "n", "r", "o", "vss")]
    return readers.Stages(ts, ("CK", "VDD", "VSS"), ("VDD", "VSS"), "CK")


def test_a_stage_of_as_many_inputs_as_searched_is_searched_and_one_more_is_not():
    assert _parallel_stage(readers.MAX_INPUTS).driven("o", 0)
    assert not _parallel_stage(readers.MAX_INPUTS + 1).driven("o", 0)


def _mode_stage(extra=()):
    """o precharged by CK and pulled down through a foot in two branches, one
    gated by mb = !M and one by a; o drives the output Y."""
    ts = [readers.Transistor("MP", "p", "o", "ck", "vdd"),
          readers.Transistor("MNF", "n", "o", "ck", "f"),
          readers.Transistor("MNM", "n", "f", "mb", "vss"),
          readers.Transistor("MNA", "n", "f", "a", "vss"),
          readers.Transistor("MIP", "p", "mb", "m", "vdd"),
          readers.Transistor("MIN", "n", "mb", "m", "vss"),
          readers.Transistor("MR", "n", "y", "o", "vss"), *extra]
    return ts


@pytest.mark.parametrize("m, mb", [(0, 1), (1, 0)])
def test_a_held_input_fixes_the_nets_that_follow_it(m, mb):
    g = readers.Stages(_mode_stage(), ("CK", "M", "Y", "VDD", "VSS"), ("VDD", "VSS"), "CK", {"M": m})
    assert g.held == {"m": m, "mb": mb}
    assert g.tied == ({"f": "vss"} if mb else {})


def test_a_branch_beside_one_held_on_reads_nothing_and_is_read_where_held_off():
    ports = ("CK", "M", "Y", "VDD", "VSS")
    on = readers.Stages(_mode_stage(), ports, ("VDD", "VSS"), "CK", {"M": 0})
    off = readers.Stages(_mode_stage(), ports, ("VDD", "VSS"), "CK", {"M": 1})
    free = readers.Stages(_mode_stage(), ports, ("VDD", "VSS"), "CK")
    for ck in (0, 1):
        assert on.unread("a", ck, {"o": 1}) == frozenset()
        assert off.unread("a", ck, {"o": 1}) is None
        assert free.unread("a", ck, {"o": 1}) is None


@pytest.mark.parametrize("held, says", [
    ({"Q": 0}, "held input Q"),
    ({"M": 2}, "held input M = 2"),
    ({"M": None}, "held input M = None"),
    ({"CK": 1}, "held input CK"),
])
def test_a_held_input_that_is_no_port_level_or_is_the_clock_is_an_error(held, says):
    with pytest.raises(BenchError, match=says):
        readers.Stages(_mode_stage(), ("CK", "M", "Y", "VDD", "VSS"), ("VDD", "VSS"), "CK", held)


# the dividers

def _divider(cell, pins, held=None):
    return readers.stages(extracted_netlist(cell), cell, pins, ("VDD", "VSS"), "CK", held)


def test_x2_of_lark_tspc_div23_is_unread_after_y2_evaluated_low():
    g = _divider("lark_tspc_div23", ("CK", "MC", "Q", "VDD", "VSS"))
    assert g.unread("x2", 1, {"y2": 0}) == {"y2"}
    assert g.unread("x2", 1, {"y2": 1}) is None
    # qb1 steers x2 through MC's gate, whose level the rule does not assume
    assert g.unread("qb1", 1, {"x2": 0}) is None and g.unread("qb1", 1, {"x2": 1}) is None


def test_qb1_of_lark_tspc_div23_is_read_with_mc_held_at_1_and_not_at_0():
    pins = ("CK", "MC", "Q", "VDD", "VSS")
    levels = {"x2": 1, "y2": 1, "qb2": 0}
    for ck in (0, 1):
        assert _divider("lark_tspc_div23", pins, {"MC": 0}).unread("qb1", ck, levels) == frozenset()
        assert _divider("lark_tspc_div23", pins, {"MC": 1}).unread("qb1", ck, levels) is None


def test_every_net_of_lark_tspc_div2_but_x_is_read_in_either_phase():
    g = _divider("lark_tspc_div2", ("CK", "Q", "VDD", "VSS"))
    levels = {"x": 1, "y": 0, "qb": 1, "q": 0}
    assert g.unread("x", 1, levels) == {"y"}
    for net in ("y", "qb"):
        for ck in (0, 1):
            assert g.unread(net, ck, levels) is None


def test_a_net_is_never_read_only_where_no_branch_it_gates_reaches_an_output():
    ports = ("CK", "M", "Y", "VDD", "VSS")
    assert readers.Stages(_mode_stage(), ports, ("VDD", "VSS"), "CK", {"M": 0}).never_read("a")
    assert not readers.Stages(_mode_stage(), ports, ("VDD", "VSS"), "CK", {"M": 1}).never_read("a")
    assert not readers.Stages(_mode_stage(), ports, ("VDD", "VSS"), "CK", {"M": 0}).never_read("M")


@pytest.mark.parametrize("m, dead", [(0, True), (1, False)])
def test_a_net_that_drives_only_never_read_nets_is_never_read(m, dead):
    # a = !z: z reaches only a, which the held branch leaves unread with M = 0
    extra = (readers.Transistor("MZP", "p", "a", "z", "vdd"), readers.Transistor("MZN", "n", "a", "z", "vss"))
    g = readers.Stages(_mode_stage(extra), ("CK", "M", "Y", "VDD", "VSS"), ("VDD", "VSS"), "CK", {"M": m})
    assert g.never_read("z") is dead and g.never_read("a") is dead
    assert not g.never_read("o")


def test_the_first_flip_flop_of_lark_tspc_div23_is_never_read_with_mc_held_at_0():
    pins = ("CK", "MC", "Q", "VDD", "VSS")
    for mc, dead in ((0, {"d1", "x1", "y1", "qb1"}), (1, set())):
        g = _divider("lark_tspc_div23", pins, {"MC": mc})
        assert {n for n in ("d1", "x1", "y1", "qb1", "x2", "y2", "qb2") if g.never_read(n)} == dead
