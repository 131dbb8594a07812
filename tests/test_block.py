import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lark_prescaler import block
from lark_prescaler.block import BlockError, Cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/block"
FIXTURES = ROOT / "tests/fixtures/block"
CENTRAL = ("lark_tspc_div2", "lark_tspc_div23", "lark_pgen", "lark_ppcla")


@pytest.fixture(scope="module")
def cells():
    os.chdir(ROOT)
    found = block.describe("signoff/lark.toml", "lib/lark_tt.lib", ROOT)
    return [c for c in found if c.name in CENTRAL]


@pytest.fixture(scope="module")
def kit():
    return block.kit_pins()


def _instances(n):
    return {i.name: i for i in n.instances}


# wiring of the central cells

def test_written_netlist_passes_its_check(cells, kit):
    text = block.verilog(block.wire(cells))
    used = block.check(text, cells, kit)
    assert sorted(i.master for i in used) == sorted(CENTRAL)


def test_committed_case_is_what_the_writer_writes(cells):
    written = block.verilog(block.wire(cells)).splitlines()[1:]
    assert (CASES / "lark_block.v").read_text().splitlines()[1:] == written


def test_pulse_pair_drives_the_latch(cells):
    i = _instances(block.wire(cells))
    assert i["u_lark_ppcla"].pins["P"] == i["u_lark_pgen"].pins["P"]
    assert i["u_lark_ppcla"].pins["PN"] == i["u_lark_pgen"].pins["PN"]


def test_dividers_are_cascaded_from_the_buffered_clock(cells):
    i = _instances(block.wire(cells))
    assert i["in_CK"].master == block.BUFFER[0] and i["in_CK"].pins["A"] == "CK"
    assert i["u_lark_tspc_div2"].pins["CK"] == i["in_CK"].pins["X"]
    assert i["u_lark_tspc_div23"].pins["CK"] == i["u_lark_tspc_div2"].pins["Q"]
    assert i["u_lark_pgen"].pins["CK"] == i["in_CK"].pins["X"]


def test_mode_comes_from_a_kit_flip_flop_on_the_dividers_clock(cells):
    i = _instances(block.wire(cells))
    flop = [x for x in i.values() if x.master == block.FLOP["cell"]]
    assert len(flop) == 1
    assert flop[0].pins["Q"] == i["u_lark_tspc_div23"].pins["MC"]
    assert flop[0].pins["CLK"] == i["u_lark_tspc_div23"].pins["CK"]


def test_every_output_reaches_a_port_through_a_buffer(cells):
    n = block.wire(cells)
    i = _instances(n)
    assert sorted(n.outputs) == ["lark_ppcla_Q", "lark_tspc_div23_Q", "lark_tspc_div2_Q"]
    for port in n.outputs:
        buf = i[f"out_{port}"]
        assert buf.master == block.BUFFER[0] and buf.pins["X"] == port
    assert i["out_lark_tspc_div2_Q"].pins["A"] == i["u_lark_tspc_div2"].pins["Q"]


def test_constraints_clock_the_input_at_the_reference_f_max(cells):
    period = block.clock_period(ROOT / "signoff/lark.limits.toml", "div2_fmax_tt")
    assert period == pytest.approx(1 / 3.203)
    text = block.sdc(block.wire(cells), period)
    assert "create_clock -name CK -period 0.3122 [get_ports CK]" in text
    assert ("-source [get_ports CK] -divide_by 2 [get_pins u_lark_tspc_div2/Q]") in text
    assert ("-source [get_pins u_lark_tspc_div2/Q] -divide_by 2 [get_pins u_lark_tspc_div23/Q]") in text
    assert "-source [get_ports CK] -edges {1 1 3} [get_pins u_lark_pgen/P]" in text


def test_clock_row_without_a_lower_bound_in_ghz_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "div2_fmax_tt"\nmax = 3.203\nunit = "GHz"\n')
    with pytest.raises(BlockError, match="no row div2_fmax_tt"):
        block.clock_period(limits, "div2_fmax_tt")
    with pytest.raises(BlockError, match="no row other"):
        block.clock_period(ROOT / "signoff/lark.limits.toml", "other")


def _cell(name, pins, clocks=(), sequential=False, edge_inputs=None, edge_outputs=None):
    return Cell(name, None, pins, tuple(clocks), sequential, edge_inputs or {}, edge_outputs or {})


def test_a_new_divider_joins_the_cascade_without_an_edit(cells, kit):
    new = _cell("lark_next_div", {"CK": "input", "Q": "output"}, ["CK"], True)
    n = block.wire(cells + [new])
    i = _instances(n)
    assert i["u_lark_next_div"].pins["CK"] == i["u_lark_tspc_div23"].pins["Q"]
    assert "lark_next_div_Q" in n.outputs


def test_an_input_two_cells_could_drive_is_refused():
    a = _cell("a_cell", {"CK": "input", "P": "output"}, ["CK"])
    b = _cell("b_cell", {"CK": "input", "P": "output"}, ["CK"])
    c = _cell("c_cell", {"P": "input", "Q": "output"})
    with pytest.raises(BlockError, match="c_cell/P: a_cell, b_cell all have an output P"):
        block.wire([a, b, c])


def test_an_inout_pin_is_refused():
    with pytest.raises(BlockError, match="a_cell/X is inout"):
        block.wire([_cell("a_cell", {"X": "inout", "Q": "output"})])


def test_nets_that_differ_only_in_case_are_refused():
    a = _cell("a_cell", {"CK_IN": "input", "Q": "output"})
    n = block.wire([a])
    n.inputs.append("ck_in")
    with pytest.raises(BlockError, match="differ only in case"):
        n.check_case()


# the netlist check

@pytest.mark.parametrize("case, message", [
    ("open_pin.v", r"u_lark_ppcla/P is not connected"),
    ("empty_pin.v", r"u_lark_tspc_div23/MC is not connected"),
    ("no_driver.v", r"u_lark_ppcla/D: net lark_ppcla_D_in has 0 drivers"),
    ("two_drivers.v", r"u_lark_pgen/PN: net u_lark_pgen_PN has 2 drivers \(u_lark_pgen/PN, extra_driver/X\)"),
    ("no_load.v", r"u_lark_ppcla/Q: net u_lark_ppcla_Q has no load"),
    ("left_out.v", r"cell lark_pgen has no instance"),
    ("unknown_cell.v", r"tie_high: no LEF has its cell nokit_tiehi"),
    ("garbled.v", r"instance in_CK: cannot read"),
])
def test_a_faulty_netlist_is_refused(case, message, cells, kit):
    with pytest.raises(BlockError, match=message):
        block.check((CASES / case).read_text(), cells, kit, case)


def test_the_clean_case_passes(cells, kit):
    assert len(block.check((CASES / "lark_block.v").read_text(), cells, kit)) == 4


def test_a_netlist_with_two_modules_is_refused(cells, kit):
    text = (CASES / "lark_block.v").read_text()
    with pytest.raises(BlockError, match="2 modules, expected one"):
        block.check(text + text.replace("module lark_block", "module other"), cells, kit)


# LEF pins

def test_lef_pins_of_a_cell(cells):
    pins = block.lef_pins(ROOT / "cells/lark_ppcla/lark_ppcla.lef")
    assert pins == {"lark_ppcla": {"D": "input", "P": "input", "PN": "input", "Q": "output"}}


def test_a_lef_pin_without_direction_is_refused(tmp_path):
    text = (ROOT / "cells/lark_ppcla/lark_ppcla.lef").read_text()
    bad = tmp_path / "bad.lef"
    bad.write_text(text.replace("    DIRECTION INPUT ;\n", "", 1))
    with pytest.raises(BlockError, match="pin lark_ppcla/D has no DIRECTION"):
        block.lef_pins(bad)


def test_a_truncated_lef_is_refused(tmp_path):
    text = (ROOT / "cells/lark_ppcla/lark_ppcla.lef").read_text()
    bad = tmp_path / "bad.lef"
    bad.write_text(text[:text.index("END Q")])
    with pytest.raises(BlockError, match="ends inside MACRO lark_ppcla"):
        block.lef_pins(bad)


def test_a_missing_lef_is_refused(tmp_path):
    with pytest.raises(BlockError, match="is missing"):
        block.lef_pins(tmp_path / "none.lef")


# figures of OpenROAD and OpenSTA

def test_wire_length_sums_the_table():
    text = (FIXTURES / "openroad.txt").read_text()
    assert block.wire_length(text, "openroad") == pytest.approx(148.80 + 60.09)


def test_a_wire_length_table_with_a_garbled_row_is_refused():
    text = (FIXTURES / "openroad.txt").read_text().replace("Metal3     60.09um", "Metal3     60.09 um")
    with pytest.raises(BlockError, match="cannot read 'Metal3     60.09 um"):
        block.wire_length(text, "openroad")


def test_a_log_without_the_wire_length_table_is_refused():
    text = (FIXTURES / "openroad.txt").read_text().replace("Detailed route wire length", "Detailed route")
    with pytest.raises(BlockError, match="0 tables of detailed route wire length"):
        block.wire_length(text, "openroad")


def test_figures_of_the_openroad_log():
    f = block.figures((FIXTURES / "openroad.txt").read_text(), "openroad")
    assert f["instances"] == 12 and f["fillers"] == 54 and f["cell_um2"] == pytest.approx(317.52)


def test_def_wire_length_by_hand():
    # two nets: 2.0 + 1.5 um, and 0.5 um with a via and a patch that add nothing
    text = (CASES / "wires_def.txt").read_text()
    assert block.def_wire_length(text, "wires") == pytest.approx(4.0)


def test_def_with_a_garbled_point_is_refused():
    text = (CASES / "wires_def.txt").read_text().replace("( 3000 * 0 )", "( 3000 x 0 )")
    with pytest.raises(BlockError, match=r"cannot read the point \(3000 x\)"):
        block.def_wire_length(text, "wires")


def test_def_without_units_is_refused():
    text = (CASES / "wires_def.txt").read_text().replace("UNITS DISTANCE MICRONS 1000 ;", "")
    with pytest.raises(BlockError, match="no UNITS"):
        block.def_wire_length(text, "wires")


LARK = list(CENTRAL)


def test_sta_result_of_the_routed_block():
    r = block.sta_result((FIXTURES / "sta.txt").read_text(), LARK, "sta")
    assert r["setup_ns"] == pytest.approx(0.2137) and r["hold_ns"] == pytest.approx(0.2383)
    assert r["unconstrained"] == ["u_lark_ppcla/D"]
    assert r["timed"] == ["u_lark_tspc_div2/Q", "u_lark_tspc_div23/MC"]
    assert r["unannotated"] == [] and r["unclocked"] == []


def test_sta_keeps_only_lark_pins():
    text = (FIXTURES / "sta.txt").read_text()
    assert "flop_lark_tspc_div23_MC/D" in text
    r = block.sta_result(text, LARK, "sta")
    assert all(p.startswith("u_lark_") for p in r["unconstrained"])


def test_unannotated_and_unclocked_lark_pins_are_listed():
    text = (FIXTURES / "sta.txt").read_text().replace(
        "Found 0 unannotated drivers.", "Found 2 unannotated drivers.\n flop_lark_tspc_div23_MC/Q\n u_lark_pgen/P")
    text = text.replace("worst slack max", "Warning: There is 1 unclocked register/latch pin.\n  u_lark_ppcla/P\nworst slack max")
    r = block.sta_result(text, LARK, "sta")
    assert r["unannotated"] == ["u_lark_pgen/P"] and r["unclocked"] == ["u_lark_ppcla/P"]


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.2383", "", "no worst slack min"),
    ("worst slack max 0.2137", "worst slack max 0.21x", "cannot read 'worst slack max 0.21x'"),
    ("There are 5 unconstrained endpoints.", "There are 9 unconstrained endpoints.", "cannot read the 9 pins"),
    ("Found 0 unannotated drivers.", "", "no count of unannotated pins"),
])
def test_a_garbled_sta_log_is_refused(old, new, message):
    text = (FIXTURES / "sta.txt").read_text()
    assert old in text
    with pytest.raises(BlockError, match=re.escape(message)):
        block.sta_result(text.replace(old, new), LARK, "sta")


def test_a_missing_tool_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(BlockError, match="openroad is not on the PATH"):
        block.tool("openroad")


# the report

def _result():
    return {"tree": {"commit": "0123456789abcdef", "started": "2026-12-20 06:00 UTC", "changed": []},
            "die_x_um": 40.0, "die_y_um": 40.0, "core_um2": 800.0, "cell_um2": 320.0, "instances": 12,
            "lark_instances": 4, "fillers": 50, "wire_um": 200.0, "def_wire_um": 201.0,
            "clock_ns": 0.3122, "clock_row": "div2_fmax_tt",
            "sta": {"setup_ns": 0.2, "hold_ns": 0.2, "timed": [], "unconstrained": ["u_lark_ppcla/D"],
                    "unclocked": [], "unannotated": [], "partially unannotated": []},
            "seconds": {"openroad": 14.0, "merge": 0.4, "sta": 0.3, "block": 15.0}}


def _routed():
    return {"status": "pass", "seconds": 9.0, "run": "the whole signoff run",
            "items": {"lvs": {"status": "pass", "text": "117 devices match"},
                      "drc/KLayout": {"status": "pass", "text": "no violation"}}}


def test_report_names_the_run_and_the_figures():
    text = block.report_text(_result(), _routed())
    assert "0123456" in text and "40.0% of the core" in text
    assert "| unconstrained lark pins | u_lark_ppcla/D |" in text


def test_report_of_a_changed_tree_is_refused():
    result = _result()
    result["tree"]["changed"] = ["lark_prescaler/block.py"]
    with pytest.raises(BlockError, match="not made on a clean tree"):
        block.report_text(result, _routed())


def test_report_refuses_a_signoff_run_of_another_gds(tmp_path):
    gds = tmp_path / "lark_block.gds"
    gds.write_bytes(b"one")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"routed": {"status": "pass", "seconds": 1, "items": []}},
                                  "inputs": {str(gds): "0" * 64}}))
    with pytest.raises(BlockError, match="judged another"):
        block.routed_verdict(report, gds)


# inputs that must stop `make block`, on copies

def _copy(tmp_path) -> Path:
    dst = tmp_path / "copy"
    shutil.copytree(ROOT, dst, ignore=shutil.ignore_patterns(
        ".git", ".venv", "build", "__pycache__", ".pytest_cache", "tests"))
    (dst / ".venv").symlink_to(ROOT / ".venv")
    shutil.copytree(ROOT / "build/gds", dst / "build/gds")
    return dst


def _make_block(copy: Path):
    r = subprocess.run(["make", "--no-print-directory", "block"], cwd=copy, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def test_make_block_stops_on_a_missing_cell_lef(tmp_path):
    copy = _copy(tmp_path)
    (copy / "cells/lark_pgen/lark_pgen.lef").unlink()
    code, out = _make_block(copy)
    assert code != 0 and "cell lark_pgen: its LEF cells/lark_pgen/lark_pgen.lef is missing" in out
    assert not (copy / "build/block/openroad.log").exists()


def test_make_block_stops_on_a_cell_without_liberty(tmp_path):
    copy = _copy(tmp_path)
    lib = copy / "lib/lark_tt.lib"
    text = lib.read_text()
    start = text.index("  cell (lark_ppcla) {")
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            break
    lib.write_text(text[:start] + text[i:])
    code, out = _make_block(copy)
    assert code != 0 and "cell lark_ppcla has no Liberty in lib/lark_tt.lib" in out


def test_make_block_stops_on_a_cell_the_netlist_leaves_out(tmp_path):
    patch = CASES / "leave_out_last_cell.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    copy = _copy(tmp_path)
    r = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    code, out = _make_block(copy)
    last = tomllib.loads((ROOT / "signoff/lark.toml").read_text())["library"]["cells"][-1]
    assert code != 0 and f"cell {last} has no instance in the written netlist" in out


# STA's slack on MC against a hand count from the two Liberty files

def _box(table, rows, columns):
    """Least and greatest of a monotonic table over the box of grid points."""
    from lark_prescaler import libread
    values = [libread.table_at(table, (r, c)) for r in rows for c in columns]
    return min(values), max(values)


def test_mode_slack_agrees_with_a_hand_count():
    from lark_prescaler import libread
    kit = libread.read(block.expand(f"{block.KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
    lark = libread.read(ROOT / "lib/lark_tt.lib")
    flop = kit.one("cell", block.FLOP["cell"]).one("pin", block.FLOP["q"])
    arc = [t for t in flop.find("timing") if t.attrs.get("related_pin") == block.FLOP["clock"]][0]
    # clock edges up to 0.174 ns, the flop's load from MC's 1.9 fF to 23.4 fF
    tcq = [_box(arc.one(kind), (0.0186, 0.0966, 0.174), (0.001, 0.0234)) for kind in ("cell_rise", "cell_fall")]
    mc = lark.one("cell", "lark_tspc_div23").one("pin", "MC")
    checks = {t.attrs["timing_type"]: t for t in mc.find("timing")}
    # MC's edge up to 0.1 ns, CK's up to 0.5 ns
    setup = [_box(checks["setup_rising"].one(k), (0.01, 0.1), (0.01, 0.1, 0.5)) for k in ("rise_constraint", "fall_constraint")]
    hold = [_box(checks["hold_rising"].one(k), (0.01, 0.1), (0.01, 0.1, 0.5)) for k in ("rise_constraint", "fall_constraint")]
    period = 2 * block.clock_period(ROOT / "signoff/lark.limits.toml", "div2_fmax_tt")
    skew = 0.01
    setup_band = (period - max(t[1] + s[1] for t, s in zip(tcq, setup)) - skew,
                  period - max(t[0] + s[0] for t, s in zip(tcq, setup)) + skew)
    hold_band = (min(t[0] - h[1] for t, h in zip(tcq, hold)) - skew,
                 min(t[1] - h[0] for t, h in zip(tcq, hold)) + skew)
    r = block.sta_result((FIXTURES / "sta.txt").read_text(), LARK, "sta")
    assert setup_band[0] <= r["setup_ns"] <= setup_band[1], setup_band
    assert hold_band[0] <= r["hold_ns"] <= hold_band[1], hold_band
    # a clock of half the period, or a check on the other edge, moves the
    # slack by half the period, out of the band
    assert r["setup_ns"] - period / 2 < setup_band[0]
    assert r["hold_ns"] - period / 2 < hold_band[0] and r["hold_ns"] + period / 2 > hold_band[1]


def _sizes(path):
    text = Path(path).read_text()
    return {m.group(1): float(m.group(2)) * float(m.group(3)) for m in
            re.finditer(r"^MACRO (\S+)\n(?:(?!^END \1).*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M)}


def test_cell_area_is_the_sum_of_the_lef_sizes():
    # the lark cells' LEFs of the log's own run, since a cell redrawn later moves its size
    sizes = _sizes(block.expand(block.KIT_LEF))
    for name in CENTRAL:
        sizes.update(_sizes(FIXTURES / "lef" / f"{name}.lef"))
    _, instances = block.read_netlist((CASES / "lark_block.v").read_text())
    hand = sum(sizes[i.master] for i in instances)
    f = block.figures((FIXTURES / "openroad.txt").read_text(), "openroad")
    assert f["cell_um2"] == pytest.approx(hand, abs=0.01)
    assert f["instances"] == len(instances)
