"""reports/reference.md's generator and the datasheets' run: every figure
from a whole signed run whose tree is recorded, or an error."""
import json
import shutil
import subprocess

import pytest

from lark_prescaler import datasheet, report_reference as rr, runrecord
from lark_prescaler.cells import CELLS
from lark_prescaler.report_reference import ReportError, ROOT

ROWS = [f"{p}_{k}" for p in ("div2", "div23_mc0", "div23_mc1", "pldiv2", "ref")
        for k in ("fmax_tt", "fmax_ss", "function", "ecyc_total_2g", "ecyc_total_09_tt", "ecyc_total_09_ss")]


def _vals(drop=None):
    v = {}
    for r in ROWS + ["div2_powerup", "div23_powerup", "pldiv2_powerup", "ref_powerup"]:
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


# the run: a whole one that signoff passed or left open, its tree recorded
@pytest.mark.parametrize("verdict", ["PASS", "OPEN"])
def test_a_signed_run_is_rendered(monkeypatch, verdict):
    monkeypatch.setattr(rr, "area_and_count", lambda cell, report: (1.0, 1))
    assert "| lark_tspc_div2 | tt |" in rr.render(_vals(), {"verdict": verdict}, "now", "tree")


@pytest.mark.parametrize("report", [{"verdict": "FAIL"}, {"verdict": "ERROR"}, {"verdict": "pass"}, {}])
def test_a_failed_or_unknown_verdict_is_refused(monkeypatch, report):
    monkeypatch.setattr(rr, "area_and_count", lambda cell, report: (1.0, 1))
    with pytest.raises(ReportError, match=f"verdict is {report.get('verdict')}"):
        rr.render(_vals(), report, "now", "tree")


GIT = ["git", "-c", "user.name=lark tests", "-c", "user.email=tests@lark.invalid"]


def _repo(path):
    path.mkdir()
    (path / "a.txt").write_text("a\n")
    for cmd in (["init", "-q"], ["add", "a.txt"], ["commit", "-q", "-m", "a"]):
        subprocess.run(GIT + cmd, cwd=path, check=True)
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=path, capture_output=True,
                          text=True, check=True).stdout.strip()


def _run(tmp_path, verdict="OPEN", root=None):
    """A run folder as `make signoff` leaves it, the tree taken from `root`."""
    run = tmp_path / "signoff" / "lark"
    runrecord.start(run, root or tmp_path)
    run.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": verdict, "figures": {}}))
    lines = ["row,where,value,unit,netlist"] + [f"{r},{c},1.0,x,layout" for (r, c) in _vals()]
    (run / "spec").mkdir()
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    runrecord.finish(run)
    return run


def test_the_report_names_the_tree_of_the_run_not_of_the_writing(tmp_path, monkeypatch):
    commit = _repo(tmp_path / "repo")
    run = _run(tmp_path, root=tmp_path / "repo")
    (tmp_path / "repo" / "a.txt").write_text("changed after the run\n")
    monkeypatch.setattr(rr, "RUN", run)
    monkeypatch.setattr(rr, "OUT", tmp_path / "reference.md")
    monkeypatch.setattr(rr, "FMAX_OUT", tmp_path / "fmax.toml")
    monkeypatch.setattr(rr, "area_and_count", lambda cell, report: (1.0, 1))
    assert rr.main() == 0
    text = (tmp_path / "reference.md").read_text()
    assert f"on `{commit[:7]}`, a clean tree" in text
    monkeypatch.setattr(datasheet, "RUN", run)
    vals, label = datasheet.run()
    assert vals[("div2_fmax_tt", "tt")] == 1.0
    assert label.startswith("signoff run of ") and label.endswith(f", tree `{commit[:7]}`, a clean tree")


def test_uncommitted_changes_at_the_start_of_the_run_are_named(tmp_path):
    _repo(tmp_path / "repo")
    (tmp_path / "repo" / "a.txt").write_text("changed before the run\n")
    record = runrecord.tree(_run(tmp_path, root=tmp_path / "repo"))
    assert record["changed"] == ["a.txt"]
    assert runrecord.describe(record).endswith(", with uncommitted changes")


@pytest.mark.parametrize("verdict", ["FAIL", "ERROR", "PARTIAL"])
def test_report_and_datasheets_refuse_a_run_that_is_not_signed(tmp_path, monkeypatch, capsys, verdict):
    _repo(tmp_path / "repo")
    run = _run(tmp_path, verdict, root=tmp_path / "repo")
    monkeypatch.setattr(rr, "RUN", run)
    monkeypatch.setattr(rr, "OUT", tmp_path / "reference.md")
    assert rr.main() == 1
    assert not (tmp_path / "reference.md").exists()
    root = tmp_path / "root"
    shutil.copytree(ROOT / "lib", root / "lib")
    for cell in CELLS:
        (root / "cells" / cell).mkdir(parents=True)
    monkeypatch.setattr(datasheet, "RUN", run)
    monkeypatch.setattr(datasheet, "ROOT", root)
    assert datasheet.main() == 1
    assert not list((root / "cells").glob("*/*.md"))
    err = capsys.readouterr().err
    assert err.count("partial" if verdict == "PARTIAL" else f"verdict is {verdict}") == 2


def test_a_run_without_its_tree_record_is_refused(tmp_path, monkeypatch):
    _repo(tmp_path / "repo")
    run = _run(tmp_path, root=tmp_path / "repo")
    (run / runrecord.RECORD).unlink()
    with pytest.raises(runrecord.RunError, match="tree.json is missing"):
        runrecord.tree(run)
    monkeypatch.setattr(datasheet, "RUN", run)
    with pytest.raises(datasheet.DatasheetError, match="tree.json is missing"):
        datasheet.run()


def test_a_tree_record_of_another_run_is_refused(tmp_path):
    _repo(tmp_path / "repo")
    run = _run(tmp_path, root=tmp_path / "repo")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {"x": 1}}))
    with pytest.raises(runrecord.RunError, match="belongs to another run"):
        runrecord.tree(run)


def test_a_run_outside_git_has_no_tree_and_is_refused(tmp_path):
    run = _run(tmp_path, root=tmp_path)
    with pytest.raises(runrecord.RunError, match="the run's tree is unknown: git could not name the tree"):
        runrecord.tree(run)


@pytest.mark.parametrize("text", ["", "{", '{"commit": "abc"}', "[1]"])
def test_a_garbled_tree_record_is_refused(tmp_path, text):
    _repo(tmp_path / "repo")
    run = _run(tmp_path, root=tmp_path / "repo")
    (run / runrecord.RECORD).write_text(text)
    with pytest.raises(runrecord.RunError, match="garbled"):
        runrecord.tree(run)


def test_finish_without_start_or_report_is_an_error(tmp_path):
    run = tmp_path / "signoff" / "lark"
    run.mkdir(parents=True)
    with pytest.raises(runrecord.RunError, match="start.json is missing"):
        runrecord.finish(run)
    runrecord.start(run, tmp_path)
    with pytest.raises(runrecord.RunError, match="report.json is missing"):
        runrecord.finish(run)


@pytest.mark.parametrize("text, says", [(None, "missing"), ("{", "not JSON"), ('{"figures": {}}', "verdict is None")])
def test_a_missing_or_garbled_report_is_refused(tmp_path, text, says):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(runrecord.RunError, match=says):
        runrecord.report(tmp_path)


def test_make_signoff_records_the_tree_around_the_run():
    r = subprocess.run(["make", "-n", "signoff"], cwd=ROOT, capture_output=True, text=True, check=True)
    steps = r.stdout.splitlines()
    start = [i for i, l in enumerate(steps) if l.endswith("-m lark_prescaler.runrecord start")]
    run = [i for i, l in enumerate(steps) if l.startswith("signoff run signoff/lark.toml")]
    finish = [i for i, l in enumerate(steps) if l.endswith("-m lark_prescaler.runrecord finish")]
    assert len(start) == len(run) == len(finish) == 1
    assert start[0] < run[0] < finish[0]


def test_datasheets_refuse_a_missing_window_run(tmp_path, monkeypatch):
    run = _run(tmp_path)
    monkeypatch.setattr(datasheet, "RUN", run)
    with pytest.raises(datasheet.DatasheetError, match="lark_window"):
        datasheet.run(run.parent / datasheet.WINDOW)


def test_the_tspc_datasheets_take_f_min_from_the_window_run_and_refuse_a_missing_row():
    lines = datasheet.fmin_lines("lark_tspc_div23", {("div23_mc0_fmin", "ff_hot"): 9.93,
                                                     ("div23_mc1_fmin", "ff_hot"): 14.05}, "run x")
    assert any("| 9.93 | MHz | signoff row div23_mc0_fmin |" in l for l in lines)
    assert any("above both" in l for l in lines)
    assert not any("above both" in l for l in datasheet.fmin_lines(
        "lark_tspc_div2", {("div2_fmin", "ff_hot"): 3.28}, "run x"))
    assert datasheet.fmin_lines("lark_pgen", {}, "run x") == []
    with pytest.raises(datasheet.DatasheetError, match="div2_fmin"):
        datasheet.fmin_lines("lark_tspc_div2", {("div2_fmin", "tt"): 1.0}, "run x")


def test_the_reference_report_gives_lark_pl_div2_the_words_beside_its_f_max(monkeypatch):
    monkeypatch.setattr(rr, "area_and_count", lambda cell, report: (1.0, 1))
    text = " ".join(rr.render(_vals(), {"verdict": "OPEN"}, "now", "tree").split())
    assert "4. lark_pl_div2: f_max is measured at tt and ss only." in text
    assert "No f_max is measured at 1.08 V and -40 C yet" in text
    assert rr.fmax_note("lark_tspc_div2") is None and rr.fmax_note(rr.REF) is None
