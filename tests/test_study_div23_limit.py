"""What limits lark_tspc_div23: the study's verdict band, picks, edge times and
netlist edits, and one real probe of its finding."""
import math
import shutil

import numpy as np
import pytest

from lark_prescaler.benches import divider as bench
from lark_prescaler.benches.spice import PASS, ROOT, BenchError, FAIL
from lark_prescaler.cells import lark_tspc_div23 as drawn
from lark_prescaler.study import div23_limit as dl
from lark_prescaler.study.committed import figure

BAND = dl.GAIN_BAND


# verdict band

@pytest.mark.parametrize("r, want", [
    (1 + BAND * 1.01, "gains"), (1 + BAND * 0.99, "none"),
    (1 - BAND * 1.01, "loses"), (1 - BAND * 0.99, "none"), (1.0, "none"),
])
def test_verdict_just_past_each_edge(r, want):
    assert dl.verdict(r) == want


@pytest.mark.parametrize("r", [0.0, -1.1, float("nan"), float("inf"), True, "1.1", None])
def test_garbled_ratio_is_an_error(r):
    with pytest.raises(BenchError):
        dl.verdict(r)


@pytest.mark.parametrize("band", [0.0, 1.0, -0.02, float("nan")])
def test_band_outside_zero_to_one_is_an_error(band):
    with pytest.raises(BenchError):
        dl.verdict(1.1, band)


def test_ratio_in_both_orders():
    assert dl.ratio(4.4e9, 3.7e9) == pytest.approx(4.4 / 3.7)
    assert dl.ratio(3.7e9, 4.4e9) == pytest.approx(3.7 / 4.4)
    assert dl.verdict(dl.ratio(4.4e9, 3.7e9)) == "gains"
    assert dl.verdict(dl.ratio(3.7e9, 4.4e9)) == "loses"


@pytest.mark.parametrize("f, base", [(0, 3e9), (3e9, 0), (float("nan"), 3e9), (3e9, None), ("3e9", 3e9)])
def test_garbled_f_max_is_an_error(f, base):
    with pytest.raises(BenchError):
        dl.ratio(f, base)


# greatest

def test_greatest_in_both_orders():
    assert dl.greatest({"a": 1.10, "b": 1.20}) == "b"
    assert dl.greatest({"b": 1.20, "a": 1.10}) == "b"
    assert dl.greatest({"a": 1.20, "b": 1.10}) == "a"
    assert dl.greatest({"a": 0.90, "b": 0.95}) == "b"


@pytest.mark.parametrize("ratios", [{}, {"a": 1.1, "b": 1.1}, {"a": 1.1, "b": float("nan")},
                                    {"a": 1.1, "b": -1.2}, {"a": "1.2"}])
def test_greatest_of_nothing_a_tie_or_garbled_is_an_error(ratios):
    with pytest.raises(BenchError):
        dl.greatest(ratios)


# edge times

def ramps(t_rise, t_fall=None, vdd=1.2, period=500e-12, cycles=6, step=1e-12):
    """Trapezoid wave: a rise of t_rise and a fall of t_fall (0 to 100%) every period."""
    t_fall = t_rise if t_fall is None else t_fall
    t = np.arange(0, cycles * period, step)
    ph = np.mod(t, period)
    up = np.clip(ph / t_rise, 0, 1)
    down = np.clip((ph - period / 2) / t_fall, 0, 1)
    return t, (up - down) * vdd


@pytest.mark.parametrize("t_ramp", [50e-12, 100e-12])
def test_edge_time_of_a_linear_ramp(t_ramp):
    t, v = ramps(t_ramp)
    for rising in (True, False):
        assert dl.edge_time(t, v, 1.2, rising, 0.0, t[-1]) == pytest.approx(0.8 * t_ramp, rel=0.03)


@pytest.mark.parametrize("t_rise, t_fall", [(40e-12, 100e-12), (100e-12, 40e-12)])
def test_unequal_rise_and_fall_in_both_orders(t_rise, t_fall):
    t, v = ramps(t_rise, t_fall)
    assert dl.edge_time(t, v, 1.2, True, 0, t[-1]) == pytest.approx(0.8 * t_rise, rel=0.03)
    assert dl.edge_time(t, v, 1.2, False, 0, t[-1]) == pytest.approx(0.8 * t_fall, rel=0.03)


def test_a_runt_that_misses_90_percent_has_no_edge():
    t, v = ramps(100e-12)
    with pytest.raises(BenchError):
        dl.edge_time(t, 0.85 * v, 1.2, True, 0, t[-1])


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan"), None])
def test_edge_time_with_garbled_vdd_is_an_error(vdd):
    t, v = ramps(100e-12)
    with pytest.raises(BenchError):
        dl.edge_time(t, v, vdd, True, 0, t[-1])


# netlist edits

NETLIST = """* test
.subckt lark_tspc_div23 CK MC Q VDD VSS
X0 a1 Q VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 VSS Q x1 VSS sg13_lv_nmos w=0.6u l=0.13u
X2 x2 qb2 d2 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 d2 MCB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 d2 VSS 1e-16
Cw1 Q x1 2e-16
.ends
"""
DEVICES = {"MP11": ("p", "a1", "Q", "VDD"), "MN11": ("n", "x1", "Q", "VSS"),
           "MN21": ("n", "x2", "qb2", "d2"), "MN22": ("n", "d2", "MCB", "VSS")}


def test_rewire_moves_one_terminal():
    out = dl.apply(NETLIST, (dl.Edit("rewire", "MN11", "Q", "d1"),), DEVICES)
    assert "X1 VSS d1 x1 VSS sg13_lv_nmos" in out and "X0 a1 Q VDD" in out


def test_drop_holds_the_net_it_leaves_with_capacitors_only():
    out = dl.apply(NETLIST, (dl.Edit("rewire", "MN21", "d2", "VSS"), dl.Edit("drop", "MN22")), DEVICES)
    assert "X3" not in out and "Rkeep_d2 d2 VSS" in out and "X2 x2 qb2 VSS VSS" in out


def test_width_edit():
    out = dl.apply(NETLIST, (dl.Edit("width", "MP11", new="1.24"),), DEVICES)
    assert "X0 a1 Q VDD VDD sg13_lv_pmos w=1.24u" in out


FINGERS = """* test
.subckt lark_tspc_div23 CK MC Q VDD VSS
X0 Q qb2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X1 VDD qb2 Q VDD sg13_lv_pmos w=0.8u l=0.13u
X2 Q qb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
"""
OUTPUTS = {"MPO1": ("p", "Q", "qb2", "VDD"), "MPO2": ("p", "Q", "qb2", "VDD"), "MNO1": ("n", "Q", "qb2", "VSS")}


def test_width_edit_of_each_finger():
    out = dl.apply(FINGERS, (dl.Edit("width", "MPO2", new="1.24"),), OUTPUTS)
    assert "X0 Q qb2 VDD VDD sg13_lv_pmos w=0.8u" in out and "X1 VDD qb2 Q VDD sg13_lv_pmos w=1.24u" in out
    out = dl.apply(FINGERS, (dl.Edit("width", "MPO1", new="1.24"), dl.Edit("width", "MPO2", new="1.24")), OUTPUTS)
    assert out.count("w=1.24u") == 2


def test_a_finger_missing_from_the_extraction_is_an_error():
    with pytest.raises(BenchError):
        dl.apply(FINGERS.replace("X1 VDD qb2 Q VDD sg13_lv_pmos w=0.8u l=0.13u\n", ""),
                 (dl.Edit("width", "MPO1", new="1.24"),), OUTPUTS)


@pytest.mark.parametrize("devices, want", [
    ({"MPO": ("p", "Q", "qb2", "VDD"), "MNO": ("n", "Q", "qb2", "VSS")}, (("MPO",), ("MNO",))),
    ({"MPO2": ("p", "Q", "qb2", "VDD"), "MPO1": ("p", "Q", "qb2", "VDD"), "MNO1": ("n", "Q", "qb2", "VSS"),
      "MPM": ("p", "MCB", "MC", "VDD")}, (("MPO1", "MPO2"), ("MNO1",))),
])
def test_output_fingers(devices, want):
    assert dl.output_fingers(devices) == want


@pytest.mark.parametrize("devices", [
    {"MPO": ("p", "Q", "qb2", "VDD")},                                      # no NMOS
    {"MPO": ("p", "Q", "qb2", "VDD"), "MNO": ("n", "Q", "qb2", "VDD")},     # NMOS to the wrong rail
])
def test_no_output_inverter_is_an_error(devices):
    with pytest.raises(BenchError):
        dl.output_fingers(devices)


@pytest.mark.parametrize("edits", [
    (dl.Edit("drop", "MP99"),),                         # no such device
    (dl.Edit("rewire", "MN11", "qb2", "d1"),),          # the net is not on it
    (dl.Edit("drop", "MN22"), dl.Edit("drop", "MN22")),  # dropped twice
    (dl.Edit("bend", "MN11"),),
])
def test_an_edit_that_does_not_fit_is_an_error(edits):
    with pytest.raises(BenchError):
        dl.apply(NETLIST, edits, DEVICES)


@pytest.mark.parametrize("text", [NETLIST.replace(".ends\n", ""), NETLIST.replace("X0 a1 Q VDD VDD", "X0 a1 Q VDD VDD"
                                                                                  ).replace("sg13_lv_pmos", "garbled")])
def test_garbled_netlist_is_an_error(text):
    with pytest.raises(BenchError):
        dl.apply(text, (dl.Edit("rewire", "MN11", "Q", "d1"), dl.Edit("add", line="Xn d1 qb2 VSS VSS sg13_lv_nmos")),
                 DEVICES)


def test_merge_replaces_the_same_form_and_keeps_the_others():
    a = ["## Run on `aaa`: cell 9.60 um wide, FF1 samples Q", "", "old a", ""]
    b = ["## Run on `bbb`: cell 10.56 um wide, FF1 samples its own inverter", "", "old b", ""]
    text = dl.merge(dl.merge("", a), b)
    again = dl.merge(text, ["## Run on `ccc`: cell 10.56 um wide, FF1 samples its own inverter", "", "new b", ""])
    assert "old a" in again and "new b" in again and "old b" not in again
    assert again.count("## Run on ") == 2


def test_feed_of_mixed_gates_is_an_error():
    with pytest.raises(BenchError):
        dl.feeds_from_q({"MP11": ("p", "a1", "Q", "VDD"), "MN11": ("n", "x1", dl.FEED, "VSS")})


# one real point

def current_section(text: str) -> str:
    tail = dl.section_tail()
    found = [s for s in text.split("\n## ") if s.startswith("Run on ") and s.split("\n")[0].endswith(tail)]
    if len(found) != 1:
        raise BenchError(f"{len(found)} sections of {dl.REPORT_REL} for {tail!r}")
    return found[0]


def _row(text: str, variant: str, mode: int, corner: str) -> list:
    head = f"| {variant} | {dl.CELL} | {mode} | {corner} |"
    rows = [l for l in text.splitlines() if l.startswith(head)]
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} rows of {dl.REPORT_REL} start {head!r}")
    return [c.strip() for c in rows[0].strip("|").split("|")]


def _gates(netlist: str, kind: str, drain: str) -> set:
    """Gates of the extracted devices of one kind on net `drain` (either end)."""
    out = set()
    for line in netlist.splitlines():
        w = line.split()
        if w[:1] and w[0][:1].lower() == "x" and len(w) > 5 and w[5].endswith(f"{kind}mos") \
                and drain in (w[1].lower(), w[3].lower()):
            out.add(w[2].lower())
    return out


def test_the_feed_variant_is_the_other_input_of_ff1(tmp_path):
    own = not dl.feeds_from_q(dict(drawn.DEVICES))
    feed = "feed_q" if own else "feed_inverter"
    vs = {v.name: v for v in dl.variants(dict(drawn.DEVICES), 7e-15, ("Y", "A", "VDD", "VSS"))}
    dl.make_setup(vs[feed], "tt", tmp_path)
    text = (tmp_path / f"{dl.CELL}.spice").read_text()
    first = drawn.DEVICES["MP11"][1].lower(), drawn.DEVICES["MN11"][1].lower()
    gates = _gates(text, "p", first[0]) | _gates(text, "n", first[1])
    want, gone = ("q", dl.FEED) if own else (dl.FEED, "q")
    assert want in gates and gone not in gates
    has_feed = any(dl.FEED in (l.split() + ["", "", "", ""])[1:4:2]
                   for l in text.splitlines() if l[:1].lower() == "x")
    assert has_feed is not own


@pytest.mark.parametrize("mode, corner", [(0, "tt"), (1, "tt"), (0, "ss"), (1, "ss")])
def test_the_feed_variant_reports_its_measured_ratio_and_verdict(mode, corner):
    # The ratio is the variant's f_max over the drawn cell's, both from the
    # same section, and the verdict applies the study's 2% rule to it.  On the
    # form that samples Q (commit 1113782) the variant gained 6% and 23% at tt.
    text = current_section((ROOT / dl.REPORT_REL).read_text())
    feed = "feed_inverter" if dl.feeds_from_q(dict(drawn.DEVICES)) else "feed_q"
    f_drawn = float(_row(text, "drawn", mode, corner)[4])
    row = _row(text, feed, mode, corner)
    assert row[5] == "drawn"
    assert float(row[6]) == pytest.approx(float(row[4]) / f_drawn, abs=1e-3)
    assert row[7] == dl.verdict(float(row[4]) / f_drawn)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_the_feed_variant_passes_at_its_reported_f_max(tmp_path):
    text = current_section((ROOT / dl.REPORT_REL).read_text())
    feed = "feed_inverter" if dl.feeds_from_q(dict(drawn.DEVICES)) else "feed_q"
    f = float(_row(text, feed, 1, "tt")[4]) * 1e9
    vs = {v.name: v for v in dl.variants(dict(drawn.DEVICES), 7e-15, ("Y", "A", "VDD", "VSS"))}
    s = dl.make_setup(vs[feed], "tt", tmp_path / "netlist")
    assert bench.probe(s, f, tmp_path / "run", 1).result.status == PASS


# the edge cross-check

@pytest.mark.parametrize("share, ok", [(1 + dl.EDGE_BAND * 0.99, True), (1 + dl.EDGE_BAND * 1.01, False),
                                       (1 - dl.EDGE_BAND * 0.99, True), (1 - dl.EDGE_BAND * 1.01, False)])
def test_edges_agree_just_inside_and_past_the_band(share, ok):
    b = {"rise": 52e-12, "fall": 38e-12}
    assert dl.edges_agree({"rise": 52e-12 * share, "fall": 38e-12}, b) is ok
    assert dl.edges_agree({"rise": 52e-12, "fall": 38e-12 * share}, b) is ok


def test_edges_swapped_rise_and_fall_miss():
    assert not dl.edges_agree({"rise": 38e-12, "fall": 52e-12}, {"rise": 52e-12, "fall": 38e-12})


@pytest.mark.parametrize("a", [{"rise": 52e-12}, {"rise": 0.0, "fall": 38e-12}, {"rise": float("nan"), "fall": 1e-12}])
def test_garbled_edges_are_an_error(a):
    with pytest.raises(BenchError):
        dl.edges_agree(a, {"rise": 52e-12, "fall": 38e-12})
