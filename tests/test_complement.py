"""Complement pins driven through the generator's complement inverter
(lark_prescaler.characterise.complement): the fixture's sizes, its wiring in
the decks, and one latch measured through it."""
import json
import shutil
import tomllib

import pytest

from lark_prescaler import cells
from lark_prescaler.benches import spice
from lark_prescaler.characterise import __main__ as cli
from lark_prescaler.characterise import common, complement, decks, measure, ppcla
from lark_prescaler.characterise.complement import Inverter
from lark_prescaler.characterise.decks import Point
from lark_prescaler.characterise.runner import CharError, Runner
from lark_prescaler.study import min_pulse_width as mp

ROOT = spice.ROOT
PINS = ("D", "P", "PN", "Q", "VDD", "VSS")
INPUTS = ("D", "P", "PN")
INVERTER = Inverter("PN", "P", "lark_pgen", 0.4, 0.6, 0.13)
CORNER = spice.Corner("tt", "tt", 1.2, 25)


# the fixture's devices

@pytest.mark.parametrize("generator", ["lark_pgen", "lark_pl_div2"])
def test_the_inverter_is_sized_by_the_generators_sizing_file(generator):
    s = tomllib.loads((ROOT / "cells" / generator / "sizing.toml").read_text())
    inv = complement.inverter("PN", "P", generator)
    assert inv == Inverter("PN", "P", generator, s["w"]["MNC"], s["w"]["MPC"], s["l"])


def test_the_descriptions_name_the_generator_that_drives_the_cell():
    from lark_prescaler.cells import lark_pl_div2_core, lark_ppcla
    assert lark_ppcla.COMPLEMENTS == {"PN": ("P", "lark_pgen")}
    assert lark_pl_div2_core.TOGGLE["complements"] == {"PN": ("P", "lark_pl_div2")}
    # the divider's core takes PN from its generator's MNC and MPC, its P on their gates
    _, _, div = cells.load("lark_pl_div2", ROOT)
    core, conns = div.subcells["xcore"]
    mnc = div.devices["MNC"]
    assert core == "lark_pl_div2_core" and (conns["PN"], conns["P"]) == (mnc.d, mnc.g)


def _sizing_copy(tmp_path, edit):
    folder = tmp_path / "cells" / "lark_pgen"
    folder.mkdir(parents=True)
    text = (ROOT / "cells" / "lark_pgen" / "sizing.toml").read_text()
    (folder / "sizing.toml").write_text(edit(text))
    return tmp_path


def _without(name):
    return lambda text: "\n".join(l for l in text.splitlines() if not l.startswith(f"{name} ")) + "\n"


@pytest.mark.parametrize("edit, why", [
    (_without("MNC"), "missing \\['MNC'\\]"),
    (_without("MPC"), "missing \\['MPC'\\]"),
    (lambda t: t.replace("MPC = 0.60", 'MPC = "wide"'), "not a number"),
    (lambda t: t.replace("MNC = 0.40", "MNC = 0.401"), "off the"),
    (lambda t: t.replace("[w]", "[w"), "not valid TOML"),
])
def test_a_missing_or_garbled_sizing_entry_fails(tmp_path, edit, why):
    root = _sizing_copy(tmp_path, edit)
    with pytest.raises(CharError, match=why):
        complement.inverter("PN", "P", "lark_pgen", root)


def test_an_untouched_copy_gives_the_same_inverter(tmp_path):
    root = _sizing_copy(tmp_path, lambda t: t)
    assert complement.inverter("PN", "P", "lark_pgen", root) == complement.inverter("PN", "P", "lark_pgen")


def test_a_missing_sizing_file_fails(tmp_path):
    with pytest.raises(CharError, match="is missing"):
        complement.inverter("PN", "P", "lark_pgen", tmp_path)


@pytest.mark.parametrize("generator, why", [
    ("lark_ppcla", "no complement inverter"),       # a cell with no MNC and MPC
    ("nokit_pgen", "unknown cell"),
])
def test_a_generator_without_the_inverter_is_refused(generator, why):
    with pytest.raises(CharError, match=why):
        complement.inverter("PN", "P", generator)


@pytest.mark.parametrize("table, why", [
    ({"PN": "P"}, "generator cell"),
    ({"PN": ("P",)}, "generator cell"),
    ({"PN": ("P", 3)}, "generator cell"),
    ({"PN": ("P", "lark_pgen"), "P": ("PN", "lark_pgen")}, "itself a complement"),
    ([("PN", "P")], "not a table"),
])
def test_a_garbled_description_fails(table, why):
    with pytest.raises(CharError, match=why):
        complement.described("nokit_latch", table)


def test_a_complement_of_a_pin_that_is_no_input_fails():
    with pytest.raises(CharError, match="not both inputs"):
        complement.inverters("nokit_latch", {"PN": ("CK", "lark_pgen")}, INPUTS)


def test_figures_of_another_inverter_are_not_written(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "netlist_hash", lambda cell: "1" * 64)
    monkeypatch.setattr(cli, "library", lambda name, corner, pairs, grid=None: f"library ({name}) {{\n}}\n")
    now = cli.current_fixtures("lark_ppcla")
    assert now == {"PN": ["lark_pgen", INVERTER.wn, INVERTER.wp, INVERTER.l]}
    for cell in cli.LIBRARIES["lark"]:
        kept = now if cell == "lark_ppcla" else {}
        p = tmp_path / "build" / "tt" / f"{cell}.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps({"cell": cell, "netlist_sha256": "1" * 64, "fixtures": kept}))
    assert cli.write_library(spice.corner("tt"), {}, tmp_path / "lib") == [
        "lib/lark_cores_tt.lib not written: lark_pl_div2_core: not characterised at tt"]
    p = tmp_path / "build" / "tt" / "lark_ppcla.json"
    p.write_text(json.dumps({"cell": "lark_ppcla", "netlist_sha256": "1" * 64,
                             "fixtures": {"PN": ["lark_pgen", 0.5, 0.6, 0.13]}}))
    why = cli.write_library(spice.corner("tt"), {}, tmp_path / "lib")
    assert "lib/lark_tt.lib not written: lark_ppcla: figures in lark_ppcla.json come from another " \
           "complement inverter; characterise it again" in why


# the fixture in the decks

def _points():
    rise = Point("pr", 0.01, 0.003, ppcla._lv((1, 1), (0, 1)), ppcla.state(0, 0), {"Q": 1}, "Q", "rise",
                 300e-12, ("P", "PN"))
    quiet = Point("dr", 0.01, 0.003, ppcla._lv((0, 1), (0, 0)), ppcla.state(0, 0), {"Q": 0},
                  charge_pins=("D",))
    return [rise, quiet]


def _table(points=None, fixtures=None):
    return decks.table_deck("t", "lark_ppcla", CORNER, "cell.spice", PINS, INPUTS, ("Q",),
                            points or _points(), {"PN": INVERTER} if fixtures is None else fixtures)


def test_the_table_deck_wires_pn_to_the_inverter_output():
    lines = _table().splitlines()
    assert "xa d p pn q vdd 0 lark_ppcla" in lines
    # the latch's PN through the 0 V source whose current is PN's charge, from the inverter's drain
    assert "Vpn pn pn_drive 0" in lines
    assert "XMNCpn pn_drive pn_gate 0 0 sg13_lv_nmos w=0.400u l=0.130u ng=1 m=1" in lines
    assert "XMPCpn pn_drive pn_gate vfixture vfixture sg13_lv_pmos w=0.600u l=0.130u ng=1 m=1" in lines
    # its gate follows P's source; its supply is not the cell's
    assert "Epn pn_gate 0 p 0 1" in lines and "VFIXTURE vfixture 0 {vdd}" in lines
    assert [l for l in lines if l.startswith("Vp ")][0].startswith("Vp p 0 PWL(")
    assert not [l for l in lines if "a_pn" in l or "@vpn" in l]
    assert "meas tran pr_c_pn integ i(vpn) from=95.0000p to=415.6667p" in lines
    assert "meas tran pr_d trig v(p) val=0.6 rise=1 targ v(q) val=0.6 rise=1" in lines
    assert "meas tran pr_q integ i(vdd) from=95.0000p to=415.6667p" in lines


def test_without_a_fixture_pn_has_a_source_of_its_own():
    lines = _table(fixtures={}).splitlines()
    assert [l for l in lines if l.startswith("Vpn ")][0].startswith("Vpn pn 0 PWL(")
    assert not [l for l in lines if "vfixture" in l]


def test_a_pn_that_is_not_the_complement_fails():
    pts = _points()
    pts[0] = Point(**{**vars(pts[0]), "levels": {"D": (1, 1), "P": (0, 1), "PN": (0, 1)}})
    with pytest.raises(spice.BenchError, match="PN is not the complement of P"):
        _table(pts)


def test_a_fixture_on_a_pin_that_is_no_input_fails():
    with pytest.raises(spice.BenchError, match="not a complement of a driven input"):
        _table(fixtures={"PN": Inverter("PN", "CK", "lark_pgen", 0.4, 0.6, 0.13)})


def test_each_probe_copy_has_its_own_inverter():
    spec = ppcla._mpw_spec(0.01, 60.0)
    assert {k: set(w) for k, (_, w) in spec.copies.items()} == {"a": {"D", "P"}, "b": {"D", "P"}}
    text = decks.probe_deck("t", "lark_ppcla", CORNER, "cell.spice", PINS, INPUTS, ("Q",), 0.0005,
                            spec.copies, spec.reads, spec.stop_s, {"PN": INVERTER})
    lines = text.splitlines()
    for k in ("a", "b"):
        assert f"x{k} d_{k} p_{k} pn_{k} q_{k} vdd 0 lark_ppcla" in lines
        assert f"Epn_{k} pn_{k}_gate 0 p_{k} 0 1" in lines
        assert f"Vpn_{k} pn_{k} pn_{k}_drive 0" in lines
        assert f"XMNCpn_{k} pn_{k}_drive pn_{k}_gate 0 0 sg13_lv_nmos w=0.400u l=0.130u ng=1 m=1" in lines
    assert text.count("VFIXTURE ") == 1
    # a copy that gives PN a wave has a source on PN and no inverter
    copies = {"a": spec.copies["a"], "b": (spec.copies["b"][0], {**spec.copies["b"][1], "PN": spec.copies["b"][1]["P"]})}
    lines = decks.probe_deck("t", "lark_ppcla", CORNER, "cell.spice", PINS, INPUTS, ("Q",), 0.0005,
                             copies, spec.reads, spec.stop_s, {"PN": INVERTER}).splitlines()
    assert any(l.startswith("Vpn_b pn_b 0 PWL(") for l in lines)
    assert not any(l.startswith(("Epn_b ", "XMNCpn_b ")) for l in lines)
    assert "Epn_a pn_a_gate 0 p_a 0 1" in lines


@pytest.mark.parametrize("waves", [{"D": [(0.0, 1)]}, {"D": [(0.0, 1)], "P": [(0.0, 0)], "CK": [(0.0, 0)]}])
def test_a_probe_copy_without_a_driven_wave_or_with_a_stray_one_fails(waves):
    with pytest.raises(spice.BenchError, match="driven inputs"):
        decks.probe_deck("t", "lark_ppcla", CORNER, "cell.spice", PINS, INPUTS, ("Q",), 0.0005,
                         {"a": ({}, waves)}, (), 1e-9, {"PN": INVERTER})


def test_setup_and_hold_probes_drive_pn_as_the_exact_complement_of_p():
    for kind in ("setup", "hold"):
        spec = ppcla._setup_hold_spec(kind, True, 0.01, 0.01, 50.0)
        (_, waves), = spec.copies.values()
        assert waves["PN"] == [(t, 1 - v) for t, v in waves["P"]]


def test_delay_tables_run_without_the_fixture(monkeypatch):
    seen = {}
    monkeypatch.setattr(ppcla, "run_table", lambda ctx, name, points, fixtures=None: seen.update({name: fixtures}))
    ppcla.run(None, [], "p_q_rise")
    assert seen == {"p_q_rise": {}}


def test_the_study_takes_pn_from_the_generators_sizing(tmp_path):
    netlist, pins, inv = mp.setup()
    assert inv == complement.inverter("PN", "P", "lark_pgen")
    for rel in ("build/extracted/lark_ppcla.spice", "cells/lark_ppcla/lark_ppcla.cdl"):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp_path / rel)
    _sizing_copy(tmp_path, _without("MPC"))
    with pytest.raises(spice.BenchError, match="missing \\['MPC'\\]"):
        mp.setup(tmp_path)


# one latch measured through the fixture

def test_a_latch_whose_pn_comes_from_the_inverter_is_measured(tmp_path):
    """P rising into a closed lark_ppcla with D = 1, at 10 ps and 3 fF at tt:
    through the fixture and with PN as P's exact complement, one run each.
    PN's late fall holds the feedback gate open and the input gate's PMOS
    shut, so Q rises later through the fixture; PN's pin charge is about the
    same either way."""
    figs = {}
    for name, comp in (("fixture", ppcla.COMPLEMENTS), ("exact", None)):
        ctx = common.context("lark_ppcla", "tt", INPUTS, ("Q",), Runner(tmp_path / name, 1),
                             complements=comp)
        figs[name] = measure.run_table(ctx, "one_point", _points()[:1])["pr"]
    fx, ex = figs["fixture"], figs["exact"]
    assert fx["delay_ns"] > ex["delay_ns"] + 0.005, (fx, ex)
    assert fx["cap_PN_pf"] == pytest.approx(ex["cap_PN_pf"], rel=0.1)
    assert fx["cap_P_pf"] == pytest.approx(ex["cap_P_pf"], rel=0.1)
