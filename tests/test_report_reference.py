"""reports/reference.md's generator: every figure from the run, or an error."""
import pytest

from lark_prescaler import report_reference as rr
from lark_prescaler.report_reference import ReportError

ROWS = [f"{p}_{k}" for p in ("div2", "div23_mc0", "div23_mc1", "ref")
        for k in ("fmax_tt", "fmax_ss", "function", "ecyc_total_2g", "ecyc_total_09_tt", "ecyc_total_09_ss")]


def _vals(drop=None):
    v = {}
    for r in ROWS + ["div2_powerup", "div23_powerup", "ref_powerup"]:
        for c in ("tt", "ss"):
            v[(r, c)] = 1.0
    if drop:
        for k in [k for k in v if k[0] == drop]:
            del v[k]
    return v


def _values_csv(tmp_path, lines):
    d = tmp_path / "spec"
    d.mkdir()
    (d / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return tmp_path


def test_values_are_read_per_corner(tmp_path):
    run = _values_csv(tmp_path, ["div2_fmax_tt,tt,5.4,GHz,layout", "div2_fmax_ss,ss,3.3,GHz,layout"])
    v = rr.values(run)
    assert v[("div2_fmax_tt", "tt")] == 5.4 and v[("div2_fmax_ss", "ss")] == 3.3


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        rr.values(tmp_path)
    run = _values_csv(tmp_path, ["div2_fmax_tt,tt,fast,GHz,layout"])
    with pytest.raises(ReportError, match="unreadable"):
        rr.values(run)


def test_a_missing_row_is_an_error_not_a_blank(monkeypatch):
    monkeypatch.setattr(rr, "area_and_count", lambda cell, report: (1.0, 1))
    rr.render(_vals(), {"verdict": "OPEN"}, "now", "tree")
    with pytest.raises(ReportError, match="div23_mc1_fmax_ss"):
        rr.render(_vals(drop="div23_mc1_fmax_ss"), {"verdict": "OPEN"}, "now", "tree")


def test_a_partial_run_is_refused(monkeypatch):
    monkeypatch.setattr(rr, "area_and_count", lambda cell, report: (1.0, 1))
    with pytest.raises(ReportError, match="partial"):
        rr.render(_vals(), {"verdict": "PARTIAL"}, "now", "tree")


def test_devices_are_counted_in_their_subckt_only():
    text = (".SUBCKT a X VDD VSS\nM1 X X VSS VSS n\nM2 X X VDD VDD p\n.ENDS\n"
            ".SUBCKT b X VDD VSS\nM1 X X VSS VSS n\n.ENDS\n")
    assert rr.devices(text, "a") == 2 and rr.devices(text, "b") == 1
    with pytest.raises(ReportError):
        rr.devices(text, "c")


def test_kit_reference_counts_and_area():
    area, n = rr.area_and_count(rr.REF, {})
    assert area == pytest.approx(13.92 * 3.78) and n > 20
