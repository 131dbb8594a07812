"""Divide-by-2 cells characterised from their description
(lark_prescaler.characterise.toggle)."""
from types import SimpleNamespace

import pytest

from lark_prescaler.benches import spice
from lark_prescaler.characterise import __main__ as cli
from lark_prescaler.characterise import common, complement, decks, grid, liberty, measure, toggle
from lark_prescaler.characterise.decks import Point
from lark_prescaler.characterise.runner import CharError, bound

ROOT = spice.ROOT


def _core_state(p, q):
    return {"s": q, "qy": 1 - q, "fb": q, "Q": q}


CORE = SimpleNamespace(PININFO={"P": "I", "PN": "I", "Q": "O", "VDD": "B", "VSS": "B"},
                       TOGGLE={"clock": "P", "out": "Q", "complements": {"PN": ("P", "lark_pl_div2")},
                               "pulse": True},
                       state=_core_state)
INVERTER = complement.Inverter("PN", "P", "lark_pl_div2", 0.4, 0.6, 0.13)


def _with_module(monkeypatch, module):
    monkeypatch.setattr(toggle.cells, "get", lambda name: module)


# the description

def test_a_divider_is_derived_from_its_cell_module():
    d = toggle.describe("lark_tspc_div2")
    assert (d.INPUTS, d.OUTPUTS, d.pulse) == (("CK",), ("Q",), False)
    assert d.STATE0 == {"qb": 1, "Q": 0, "X": 0, "Y": 1}
    assert 'clocked_on : "CK"' in d.LIBERTY["state"] and 'next_state : "IQN"' in d.LIBERTY["state"]
    assert list(d.dc_states()) == ["!CK&!Q", "!CK&Q", "CK&!Q", "CK&Q"]
    assert cli.module("lark_tspc_div2") == d


@pytest.mark.parametrize("cell, why", [
    ("lark_ppcla", "no TOGGLE description"),     # a latch: a cell module with no description
    ("nokit_div2", "unknown cell"),
])
def test_a_cell_with_no_description_is_refused(cell, why):
    with pytest.raises(CharError, match=why):
        toggle.describe(cell)


@pytest.mark.parametrize("change, why", [
    ({"clock": "CK"}, "signal pins"),                        # a clock the cell does not have
    ({"complements": {"PN": ("Q", "lark_pl_div2")}}, "complements must be of the clock"),
    ({"complements": {"PN": "P"}}, "generator cell"),       # an exact complement, no generator
    ({"complements": {"PN": ("P",)}}, "generator cell"),
    ({"mode": "MC"}, "TOGGLE keys"),                         # a divider with modes is no toggle
    ({"out": None}, "signal pins"),
])
def test_a_garbled_description_is_refused(monkeypatch, change, why):
    _with_module(monkeypatch, SimpleNamespace(**{**vars(CORE), "TOGGLE": {**CORE.TOGGLE, **change}}))
    with pytest.raises(CharError, match=why):
        toggle.describe("nokit_core")


def test_a_pulse_clocked_core_is_derived(monkeypatch):
    _with_module(monkeypatch, CORE)
    d = toggle.describe("nokit_core")
    assert d.INPUTS == ("P", "PN") and d.clock_levels == (0,)
    assert d.COMPLEMENTS == {"PN": ("P", "lark_pl_div2")}
    assert d.levels(0, 1) == {"P": (0, 1), "PN": (1, 0)}
    # no state with P held high: a held pulse races
    assert d.dc_states() == {"!P&!Q": {"c0q0": ({"P": 0, "PN": 1}, _core_state(0, 0))},
                             "!P&Q": {"c0q1": ({"P": 0, "PN": 1}, _core_state(0, 1))}}
    lib = d.LIBERTY
    assert lib["grid"] is grid.PULSE_GRID
    assert lib["pins"]["PN"] == {"direction": "input"}
    assert 'clocked_on : "P"' in lib["state"]


def test_plans_of_an_edge_and_a_pulse(monkeypatch):
    edge = toggle.describe("lark_tspc_div2")
    assert bound(edge.plan(grid.GRID)) == 4 + 3 * 24
    _with_module(monkeypatch, CORE)
    core = toggle.describe("nokit_core")
    assert core.plan(grid.PULSE_GRID) == {"tables": 3, "batches": {"mpw": {"high": 3 * 24}}}


def test_a_missing_netlist_fails_the_derived_characterisation(tmp_path, monkeypatch):
    real = common.context
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "context", lambda *a, **k: real(*a, **k, root=tmp_path))
    with pytest.raises(CharError, match="make extract"):
        cli.characterise("lark_tspc_div2", "tt", 1, False)


def test_a_pulse_cell_without_widths_is_refused(monkeypatch):
    _with_module(monkeypatch, CORE)
    with pytest.raises(CharError, match="pulse widths"):
        toggle.describe("nokit_core").delay_tables(None, ((0.01, 0.03), (0.001, 0.003)))


# pulses in decks

def test_arc_pulse_is_the_margin_over_the_minimum_width():
    at = toggle._widths((0.01, 0.03, 0.07), [0.050, 0.060, 0.080])
    assert at(0.01) == pytest.approx(1.25 * 50e-12)
    assert at(0.05) == pytest.approx(1.25 * 70e-12)
    with pytest.raises(grid.GridError):
        at(0.071)


PULSE = Point("r0", 0.01, 0.003, {"P": (0, 1), "PN": (1, 0)}, _core_state(0, 0), {"Q": 1},
              "Q", "rise", 300e-12, ("P", "PN"), pulse_s=60e-12)


def test_a_pulse_point_returns_and_splits_its_charge():
    r = 0.01e-9 / 0.6
    assert PULSE.stop_s == pytest.approx(decks.T0 + r + 60e-12 + 300e-12)
    assert PULSE.turn_s == pytest.approx(decks.T0 + 60e-12)
    text = decks._pwl_numbers(0, 1, 0.01, 1.2, 60e-12)
    vals = [float(v) for v in text.strip("[] ").split()]
    times, levels = vals[0::2], vals[1::2]
    assert levels == [0, 0, 1.2, 1.2, 0]
    assert times[3] - times[1] == pytest.approx(60e-12)          # 50% to 50%: w
    # a runt: the two ramps meet halfway, and the charge splits there
    runt = Point(**{**vars(PULSE), "tin_ns": 0.07, "pulse_s": 60e-12})
    assert runt.turn_s == pytest.approx(decks.T0 + (0.07e-9 / 0.6 + 60e-12) / 2)
    block = "\n".join(decks._point_block(PULSE, PULSE, 1.2, ("P", "PN"), ("Q",), sorted(PULSE.state)))
    assert f"r0_c_p integ i(vp) from={decks.ps(decks.T0 - decks.PRE)} to={decks.ps(PULSE.turn_s)}" in block
    assert f"r0_r_p integ i(vp) from={decks.ps(PULSE.turn_s)}" in block


GOOD = {"r0_q": -1.0e-14, "r0_l": -1.0e-10, "r0_c_p": -2.4e-15, "r0_r_p": 2.2e-15,
        "r0_c_pn": 1.2e-15, "r0_r_pn": -1.1e-15, "r0_v_q": 1.2, "r0_d": 6e-11, "r0_s": 2e-11}


def test_pulse_figures_give_both_edges_charge():
    f = measure.figures(PULSE, GOOD, 1.2, ("Q",))
    assert f["cap_P_pf"] == pytest.approx(2.0e-3) and f["cap_P_return_pf"] == pytest.approx(2.2e-15 / 1.2 * 1e12)
    assert f["cap_PN_pf"] == pytest.approx(1.0e-3) and f["cap_PN_return_pf"] == pytest.approx(1.1e-15 / 1.2 * 1e12)


@pytest.mark.parametrize("key", ["r0_r_p", "r0_r_pn"])
def test_a_return_edge_charge_of_the_wrong_sign_is_an_error(key):
    with pytest.raises(CharError, match="return edge"):
        measure.figures(PULSE, dict(GOOD, **{key: -GOOD[key]}), 1.2, ("Q",))


def test_pulse_probe_reads_the_extreme_level():
    d = toggle.Toggle("nokit_core", "P", "Q", {"PN": ("P", "lark_pl_div2")}, True, _core_state)
    spec = d._pulse_mpw_spec(0.01, 60.0)
    (_, _, _, ta), (_, _, _, tb) = spec.reads
    assert ta[0] == "max" and tb[0] == "min" and spec.want == {"qa": 1, "qb": 0}
    # PN has no wave of its own: its fixture makes it from P
    assert set(spec.copies["a"][1]) == {"P"}
    corner = SimpleNamespace(vdd=1.2, name="tt", process="tt", temp=25)
    reads = [("qa", "a", "Q", ta), ("bad", "a", "Q", ("max", 2e-10, 1e-10))]
    with pytest.raises(spice.BenchError, match="max or min"):
        decks.probe_deck("t", "nokit_core", corner, "n", ("P", "PN", "Q", "VDD", "VSS"),
                         ("P", "PN"), ("Q",), 0.001, dict(spec.copies), reads, spec.stop_s,
                         {"PN": INVERTER})


# the cores' library

def test_a_library_of_own_grid_cells_heads_with_their_grid(monkeypatch):
    _with_module(monkeypatch, CORE)
    d = toggle.describe("nokit_core")
    g = grid.PULSE_GRID
    table = [[0.05] * len(g.loads) for _ in g.transitions]
    result = {"cell": "nokit_core", "area": 10.0, "leakage": {"!P&!Q": 0.1, "!P&Q": 0.1},
              "pins": {"P": {"rise_capacitance": 0.002, "fall_capacitance": 0.002},
                       "PN": {"rise_capacitance": 0.001, "fall_capacitance": 0.001}},
              "arcs": [dict(pin="Q", related_pin="P", timing_type="rising_edge",
                            timing_sense="non_unate",
                            **{k: table for k in (*liberty.DELAY_KEYS, "rise_power", "fall_power")})],
              "constraints": [{"pin": "P", "related_pin": "P", "timing_type": "min_pulse_width",
                               "rise_constraint": [0.05, 0.06, 0.08]}]}
    text = liberty.library("lark_cores_tt", spice.corner("tt"), [(result, d.LIBERTY)],
                           cli.HEAD_GRID["lark_cores"])
    assert "lu_table_template (lark_pulse_delay_3x4)" in text
    assert "lark_delay_4x4" not in text
    assert "default_max_transition : 0.07;" in text
    assert 'rise_constraint (lark_pulse_mpw_3)' in text and "fall_constraint" not in text


def test_a_failed_core_removes_only_the_cores_library(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "LIBRARIES", {"lark": ("lark_pgen",), "lark_cores": ("nokit_core",)})
    monkeypatch.setattr(cli, "CELLS", ("lark_pgen", "nokit_core"))
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "module", lambda cell: SimpleNamespace(LIBERTY={}))
    monkeypatch.setattr(cli, "library", lambda name, corner, pairs, grid=None: f"library ({name}) {{\n}}\n")
    out = tmp_path / "lib"
    out.mkdir()
    (out / "lark_cores_tt.lib").write_text("library (lark_cores_tt) { }\n")
    done = {"lark_pgen": {"cell": "lark_pgen"}}
    why = cli.write_library(spice.corner("tt"), done, out, failed={"nokit_core"})
    assert why == ["lib/lark_cores_tt.lib not written: nokit_core: failed in this run"]
    assert (out / "lark_tt.lib").is_file() and not (out / "lark_cores_tt.lib").exists()
    assert cli.library_of("nokit_core") == "lark_cores"
    with pytest.raises(KeyError):
        cli.library_of("nokit_div2")


@pytest.mark.parametrize("cell", ["lark_tspc_div2", "lark_pl_div2", "lark_pl_div2_core"])
def test_state_zero_is_the_power_up_state(cell):
    d = toggle.describe(cell)
    d.require_start()
    wrong = toggle.Toggle(d.cell, d.clock, d.out, d.complements, d.pulse,
                          lambda ck, q: {**d.state(ck, q), "Q": 1}, d.start)
    with pytest.raises(CharError, match="state 0"):
        wrong.require_start()


def test_a_core_start_needs_its_holder_instance():
    d = toggle.describe("lark_pl_div2_core")
    assert d.start == ("lark_pl_div2", "xcore")
    moved = toggle.Toggle(d.cell, d.clock, d.out, d.complements, d.pulse, d.state,
                          ("lark_pl_div2", "nokit_core"))
    with pytest.raises(CharError, match="no instance nokit_core"):
        moved.require_start()


# second methods: plain decks against the committed Liberty at tt

CASES = ROOT / "tests" / "cases" / "characterise"


def _plain_deck(name: str, cell: str, pins: tuple, **fill) -> str:
    try:
        netlist = spice.extracted_netlist(cell)
        models = spice.pdk_root() / spice.KIT / spice.MOS_LIB
    except spice.BenchError as exc:
        pytest.fail(str(exc))
    assert spice.read_subckt(netlist, cell).pins == pins
    text = (CASES / name).read_text().replace("@MODELS@", str(models)).replace("@NETLIST@", str(netlist))
    for key, value in fill.items():
        text = text.replace(f"@{key}@", str(value))
    return text


def _inverter_fill(generator: str) -> dict:
    """The complement inverter's sizes, read from the generator's sizing file
    apart from the characteriser's reading."""
    import tomllib
    s = tomllib.loads((ROOT / "cells" / generator / "sizing.toml").read_text())
    return {"WN": f"{s['w']['MNC']:.3f}", "WP": f"{s['w']['MPC']:.3f}", "L": f"{s['l']:.3f}"}


def _ic(state: dict, instance: str, outputs: dict) -> str:
    """.ic of a state: outputs on their outer nets, the rest inside the instance."""
    return " ".join(f"v({outputs[n]})={v * 1.2:g}" if n in outputs else f"v({instance}.{n.lower()})={v * 1.2:g}"
                    for n, v in sorted(state.items()))


def _liberty(library: str, cell: str):
    from lark_prescaler import libread
    path = ROOT / "lib" / f"{library}_tt.lib"
    if not path.is_file():
        pytest.fail(f"lib/{path.name} is missing: run `make install-lib`")
    return libread.read(path).one("cell", cell)


def _arc(cell_group, pin: str, related: str):
    return next(t for t in cell_group.one("pin", pin).find("timing")
                if t.attrs.get("related_pin", "").strip('"') == related
                and t.attrs.get("timing_type") == "rising_edge")


def test_core_figures_against_a_plain_deck(tmp_path):
    """Two P pulses of 1.25 x the Liberty's minimum width at 10 ps edges, PN
    from an inverter of the generator's size: Q rises on the first from the
    .ic state and falls on the second from where the first left it.  The Liberty's P -> Q delays and energy at
    (0.01 ns, 3 fF), P's rising and PN's falling capacitance: the mean of
    the two pulses, one from each state, whose charges differ by about 2
    to 1 (the Liberty's mean is over the four loads too)."""
    from lark_prescaler.libread import table_at, values
    cell = "lark_pl_div2_core"
    lib = _liberty("lark_cores", cell)
    mpw = next(t for t in lib.one("pin", "P").find("timing")
               if t.attrs.get("timing_type") == "min_pulse_width")
    w_ps = 1.25 * values(mpw.one("rise_constraint"))[0][0] * 1000
    d = toggle.describe(cell)
    deck = _plain_deck("pl_div2_core_two_pulses.cir", cell, ("P", "PN", "Q", "VDD", "VSS"),
                       W=f"{w_ps:.3f}", TURN=f"{100 + w_ps:.3f}", TURN2=f"{1100 + w_ps:.3f}",
                       IC=_ic(d.STATE0, "x1", {"Q": "q"}), **_inverter_fill("lark_pl_div2"))
    r = spice.run(deck, tmp_path / "hand", ["drise", "dfall", "qp", "qpn", "qp2", "qpn2", "qdd"])
    assert r.status == spice.PASS, r.detail
    arc = _arc(lib, "Q", "P")
    rise, fall = (table_at(arc.one(k), (0.01, 0.003)) for k in ("cell_rise", "cell_fall"))
    assert r.values["drise"] * 1e9 == pytest.approx(rise, rel=0.03)
    assert r.values["dfall"] * 1e9 == pytest.approx(fall, rel=0.03)
    assert abs(rise - fall) > 0.06 * min(rise, fall)          # a swapped edge shows
    # energy: the supply's charge less the load's, leakage under 0.1% here
    energy_pj = (-r.values["qdd"] * 1.2 - 3e-15 * 1.2 ** 2) * 1e12
    power = next(g for g in lib.one("pin", "Q").find("internal_power"))
    assert energy_pj == pytest.approx(table_at(power.one("rise_power"), (0.01, 0.003)), rel=0.05)
    p_pin, pn_pin = lib.one("pin", "P"), lib.one("pin", "PN")
    c_p = -(r.values["qp"] + r.values["qp2"]) / 2 / 1.2 * 1e12
    c_pn = (r.values["qpn"] + r.values["qpn2"]) / 2 / 1.2 * 1e12
    assert c_p == pytest.approx(float(p_pin.attrs["rise_capacitance"]), rel=0.05)
    assert c_pn == pytest.approx(float(pn_pin.attrs["fall_capacitance"]), rel=0.05)


@pytest.mark.parametrize("share, toggles", [(0.9, False), (1.1, True)])
def test_core_minimum_pulse_width_against_a_plain_deck(tmp_path, share, toggles):
    """One pulse at 0.9 and 1.1 x the Liberty's minimum width (10 ps edges)
    into a copy from each state, each PN from an inverter of the generator's
    size: at 1.1 both reach their new rail, at 0.9 at least one does not."""
    from lark_prescaler.libread import values
    cell = "lark_pl_div2_core"
    lib = _liberty("lark_cores", cell)
    mpw = next(t for t in lib.one("pin", "P").find("timing")
               if t.attrs.get("timing_type") == "min_pulse_width")
    w_ps = share * values(mpw.one("rise_constraint"))[0][0] * 1000
    d = toggle.describe(cell)
    ic = _ic(d.state(0, 0), "x1", {"Q": "q1"}) + " " + _ic(d.state(0, 1), "x2", {"Q": "q2"})
    deck = _plain_deck("pl_div2_core_one_pulse.cir", cell, ("P", "PN", "Q", "VDD", "VSS"),
                       W=f"{w_ps:.3f}", IC=ic, **_inverter_fill("lark_pl_div2"))
    r = spice.run(deck, tmp_path / "hand", ["q1max", "q2min"])
    assert r.status == spice.PASS, r.detail
    both = r.values["q1max"] > 0.9 * 1.2 and r.values["q2min"] < 0.1 * 1.2
    assert both is toggles, r.values


def test_divider_delays_against_a_plain_deck(tmp_path):
    """lark_pl_div2: two rising CK edges of 40 ps; Q rises on the first from
    the power-up state and falls on the second from where the first left
    it; the Liberty's CK -> Q at (0.04 ns, 3 fF).  Its two Q edges lie
    within 1% of each other, so a swap of the two would not show here; a
    delay taken from CK's falling edge, 500 ps away, would."""
    from lark_prescaler.libread import table_at
    cell = "lark_pl_div2"
    lib = _liberty("lark", cell)
    d = toggle.describe(cell)
    deck = _plain_deck("pl_div2_two_edges.cir", cell, ("CK", "Q", "VDD", "VSS"),
                       IC=_ic(d.STATE0, "x1", {"Q": "q"}))
    r = spice.run(deck, tmp_path / "hand", ["drise", "dfall"])
    assert r.status == spice.PASS, r.detail
    arc = _arc(lib, "Q", "CK")
    rise, fall = (table_at(arc.one(k), (0.04, 0.003)) for k in ("cell_rise", "cell_fall"))
    assert r.values["drise"] * 1e9 == pytest.approx(rise, rel=0.03)
    assert r.values["dfall"] * 1e9 == pytest.approx(fall, rel=0.03)
