"""The LEF writer and the Verilog model: what they must carry, and refusals."""
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from lark_prescaler import datasheet, lef, verilog
from lark_prescaler.cells import get
from lark_prescaler.datasheet import DatasheetError
from lark_prescaler.lef import LefError
from lark_prescaler.libread import LibertyError, read

CELL = "lark_tspc_div2"


def test_lef_pins_site_and_obs(div2_gds):
    text = lef.lef_text(div2_gds, CELL)
    assert "SITE lark_dsite ;" in text and "CLASS CORE ;" in text
    assert "SIZE 4.800 BY 7.560 ;" in text
    ck = text[text.index("PIN CK"):text.index("END CK")]
    assert "DIRECTION INPUT" in ck and "LAYER Metal3" in ck
    q = text[text.index("PIN Q"):text.index("END Q")]
    assert "DIRECTION OUTPUT" in q and "LAYER Metal1" in q
    vss = text[text.index("PIN VSS"):text.index("END VSS")]
    assert "USE GROUND" in vss and vss.count(" RECT ") == 2
    assert "USE POWER" in text[text.index("PIN VDD"):text.index("END VDD")]
    assert "  OBS" in text


def test_lef_refuses_a_label_off_its_pin(gds_copy):
    ly = kdb.Layout()
    ly.read(str(gds_copy))
    top = ly.cell(CELL)
    li = ly.layer(30, 25)
    top.shapes(li).clear()
    top.shapes(li).insert(kdb.DText("CK", 2.0, 3.0))
    ly.write(str(gds_copy))
    with pytest.raises(LefError, match="lies on no pin shape"):
        lef.lef_text(gds_copy, CELL)


def test_lef_refuses_a_missing_port_and_boundary(gds_copy):
    ly = kdb.Layout()
    ly.read(str(gds_copy))
    top = ly.cell(CELL)
    top.shapes(ly.layer(8, 25)).clear()
    ly.write(str(gds_copy))
    with pytest.raises(LefError, match="ports without a labelled pin"):
        lef.lef_text(gds_copy, CELL)
    top.shapes(ly.layer(189, 4)).clear()
    ly.write(str(gds_copy))
    with pytest.raises(LefError, match="no prBoundary"):
        lef.lef_text(gds_copy, CELL)


@pytest.mark.parametrize("cell, clock", [(CELL, "CK"), ("lark_pl_div2", "CK"), ("lark_pl_div2_core", "P")])
def test_verilog_model_divides_by_two(tmp_path, cell, clock):
    """Icarus runs the model: Q starts at 0 (the `start` state) and toggles on
    every rising CK (the core: every pulse on P), never on a falling one."""
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH: the model test cannot run"
    model = tmp_path / f"{cell}.v"
    model.write_text(verilog.verilog_text(get(cell)))
    tb = tmp_path / "tb.v"
    ports = ".P(CK), .PN(~CK), .Q(Q)" if clock == "P" else ".CK(CK), .Q(Q)"
    tb.write_text("""`timescale 1ns/1ps
module tb;
  reg CK = 0; wire Q;
  CELLNAME dut (PORTLIST);
  integer k;
  initial begin
    #1 $display("q=%b", Q);
    for (k = 0; k < 4; k = k + 1) begin
      #1 CK = 1; #1 $display("q=%b", Q);
      #1 CK = 0; #1 $display("q=%b", Q);
    end
    $finish;
  end
endmodule
""".replace("CELLNAME", cell).replace("PORTLIST", ports))
    out = tmp_path / "sim"
    subprocess.run([iverilog, "-o", str(out), str(tb), str(model)], check=True)
    r = subprocess.run(["vvp", str(out)], capture_output=True, text=True, check=True)
    qs = [l.split("=")[1] for l in r.stdout.splitlines() if l.startswith("q=")]
    assert qs == ["0", "1", "1", "0", "0", "1", "1", "0", "0"]


def _run_model(tmp_path, cell, tb_body):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH: the model test cannot run"
    model = tmp_path / f"{cell}.v"
    model.write_text(verilog.verilog_text(get(cell)))
    tb = tmp_path / "tb.v"
    tb.write_text(tb_body)
    out = tmp_path / "sim"
    subprocess.run([iverilog, "-o", str(out), str(tb), str(model)], check=True)
    r = subprocess.run(["vvp", str(out)], capture_output=True, text=True, check=True)
    return [l.split("=")[1] for l in r.stdout.splitlines() if l.startswith("q=")]


DIV23_TB = """`timescale 1ns/1ps
module tb;
  reg CK = 0; reg MC = %d; wire Q;
  lark_tspc_div23 dut (.CK(CK), .MC(MC), .Q(Q));
  integer k;
  initial begin
    %s
    for (k = 0; k < 12; k = k + 1) begin
      #1 CK = 1; #1 $display("q=%%b", Q);
      #1 CK = 0; #1;
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("mc, n", [(0, 2), (1, 3)])
def test_div23_model_divides_and_q_is_high_one_cycle(tmp_path, mc, n):
    """Q after each rising CK: period n, high for exactly one input cycle per
    period in both modes (second review, case 3: the state signal)."""
    qs = _run_model(tmp_path, "lark_tspc_div23", DIV23_TB % (mc, ""))
    want = (["1"] + ["0"] * (n - 1)) * 12
    assert qs == want[:len(qs)]


@pytest.mark.parametrize("mc", [0, 1])
def test_div23_model_leaves_the_unused_state(tmp_path, mc):
    """From state 11 the model joins its cycle within n input cycles."""
    force = "force dut.q1 = 1'b1; force dut.q2 = 1'b1; #0.5 release dut.q1; release dut.q2;"
    qs = _run_model(tmp_path, "lark_tspc_div23", DIV23_TB % (mc, force))
    n = 3 if mc else 2
    tail = qs[n:]
    ones = [i for i, q in enumerate(tail) if q == "1"]
    assert len(ones) >= 2 and all(b - a == n for a, b in zip(ones, ones[1:]))


# views from the Liberty: refusals
LIBS = Path(__file__).parent / "cases" / "liberty"


def test_verilog_carries_the_specify_block_of_its_liberty(tmp_path):
    out = tmp_path / f"{CELL}.v"
    verilog.write(get(CELL), out, LIBS / "div2.lib")
    assert "        (posedge CK => (Q : CK)) = (0.0800, 0.1200);" in out.read_text().splitlines()


@pytest.mark.parametrize("case, says", [
    ("none.lib", r"none\.lib is missing"),
    ("../mini.lib", rf"mini\.lib: no cell {CELL}"),
    ("div2_row_deleted.lib", rf"div2_row_deleted\.lib, cell {CELL}, pin Q, timing CK rising_edge, "
                             r"cell_rise d2, values: 1 rows of 2 values where its index asks 2 rows of 2"),
])
def test_verilog_without_a_readable_liberty_for_its_cell_is_an_error(tmp_path, case, says):
    out = tmp_path / f"{CELL}.v"
    with pytest.raises(LibertyError, match=says):
        verilog.write(get(CELL), out, LIBS / case)
    assert not out.exists()


def _datasheet(case):
    lib = read(LIBS / case)
    vals = {(f"div2_{k}_{c}", c): 1.0 for k in ("fmax", "ecyc_total_09") for c in ("tt", "ss")}
    window = ({("div2_fmin", "ff_hot"): 1.0}, "window run of a test")
    return datasheet.render(CELL, {"tt": lib, "ss": lib}, vals, "signoff run of a test", window)


def test_datasheet_ports_and_delays_come_from_the_liberty():
    text = _datasheet("div2.lib").splitlines()
    assert "| CK | input | 6.20 | 6.20 | 0.4 |" in text
    assert "| Q | output | output | output | |" in text
    assert "| delay CK -> Q (rise), 40 ps edge, 3 fF | 80.0 | 80.0 | ps | Liberty |" in text
    assert "| delay CK -> Q (fall), 40 ps edge, 3 fF | 120.0 | 120.0 | ps | Liberty |" in text


def test_datasheet_delay_is_the_greater_of_an_arcs_timing_groups():
    text = _datasheet("div2_two_arcs.lib").splitlines()
    assert "| delay CK -> Q (rise), 40 ps edge, 3 fF | 80.0 | 80.0 | ps | Liberty |" in text
    assert "| delay CK -> Q (fall), 40 ps edge, 3 fF | 130.0 | 130.0 | ps | Liberty |" in text


@pytest.mark.parametrize("case, error, says", [
    ("div2_no_capacitance.lib", LibertyError, rf"div2_no_capacitance\.lib, cell {CELL}, pin CK: no capacitance"),
    ("div2_garbled_capacitance.lib", LibertyError,
     rf"div2_garbled_capacitance\.lib, cell {CELL}, pin CK, capacitance: '0.0O62' is not a number"),
    ("div2_ck_output.lib", DatasheetError,
     rf"div2_ck_output\.lib, cell {CELL}, pin CK: direction output, the cell's port is an input"),
    ("div2_no_max_transition.lib", LibertyError, rf"div2_no_max_transition\.lib, cell {CELL}, pin CK: no max_transition"),
])
def test_datasheet_refuses_a_pin_it_cannot_read(case, error, says):
    with pytest.raises(error, match=says):
        _datasheet(case)


def test_verilog_of_a_cell_the_characteriser_does_not_take_has_no_specify(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "CELLS", tuple(c for c in verilog.CELLS if c != "lark_pl_div2"))
    out = tmp_path / "lark_pl_div2.v"
    verilog.write(get("lark_pl_div2"), out, LIBS / "none.lib")
    assert "specify" not in out.read_text()
