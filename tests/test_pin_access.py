"""OpenROAD's pin access on every cell of signoff/lark.toml and the cores (the design
reference, section 1, rules for the routed block; finding T2-2)."""
import shutil
from pathlib import Path

import pytest

from lark_prescaler import pinaccess
from lark_prescaler.cells import CELLS
from lark_prescaler.pinaccess import PinAccessError, library, parse, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pin_access"
# the cells' LEFs as committed at bf0a998, before the Via1 landing rule
BF0A998 = [CASES / "bf0a998" / f"{c}.lef"
           for c in ("lark_tspc_div2", "lark_tspc_div23", "lark_pgen", "lark_ppcla")]


def test_every_pin_of_every_cell_has_an_access_point(tmp_path):
    lefs, site = library(ROOT)
    cores = [ROOT / "cells" / c / f"{c}.lef" for c in CELLS if c.endswith("_core")]
    assert cores and not set(cores) & set(lefs)
    assert run(lefs + cores, site, tmp_path / "run") == set()


def test_the_cells_of_bf0a998_miss_div23_mc_and_ppcla_p(tmp_path):
    misses = run(BF0A998, ROOT / "lef" / "lark_site.lef", tmp_path / "run")
    assert misses == {("lark_tspc_div23", "MC"), ("lark_ppcla", "P")}


# what cannot run
def test_missing_openroad_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinAccessError, match="openroad is not on the PATH"):
        run(*library(ROOT), tmp_path / "run")


def test_missing_platform_is_an_error(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(PinAccessError, match="FLOW_HOME is not set"):
        run(*library(ROOT), tmp_path / "run")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(PinAccessError, match=r"sg13g2_tech\.lef is missing"):
        run(*library(ROOT), tmp_path / "run")


def test_missing_lef_is_an_error(tmp_path):
    lefs, site = library(ROOT)
    with pytest.raises(PinAccessError, match=r"nokit_cell\.lef: no such LEF"):
        run(lefs + [tmp_path / "nokit_cell.lef"], site, tmp_path / "run")
    with pytest.raises(PinAccessError, match=r"none\.lef: no such LEF"):
        run(lefs, tmp_path / "none.lef", tmp_path / "run")


def test_lef_with_no_signal_pin_is_an_error(tmp_path):
    lef = tmp_path / "lark_tspc_div2.lef"
    lef.write_text(BF0A998[0].read_text().replace("USE SIGNAL", "USE POWER"))
    with pytest.raises(PinAccessError, match="no SIZE or no signal PIN"):
        run([lef], ROOT / "lef" / "lark_site.lef", tmp_path / "run")


def test_lef_with_a_garbled_size_is_an_error(tmp_path):
    lef = tmp_path / "lark_tspc_div2.lef"
    lef.write_text(BF0A998[0].read_text().replace("SIZE 4.800 BY", "SIZE 4.8O0 BY"))
    with pytest.raises(PinAccessError, match="no SIZE or no signal PIN"):
        run([lef], ROOT / "lef" / "lark_site.lef", tmp_path / "run")


def test_garbled_lef_stops_openroad_and_is_an_error(tmp_path):
    lef = tmp_path / "lark_tspc_div2.lef"
    lef.write_text(BF0A998[0].read_text().replace("LAYER Metal3 ;", "LAYER Metal33 ;"))
    with pytest.raises(PinAccessError, match=r"OpenROAD warned: .*undefined layer \(Metal33\)"):
        run([lef], ROOT / "lef" / "lark_site.lef", tmp_path / "run")


def test_site_that_openroad_cannot_place_is_an_error(tmp_path):
    site = tmp_path / "site.lef"
    site.write_text((ROOT / "lef" / "lark_site.lef").read_text().replace("lark_dsite", "nokit_site"))
    with pytest.raises(PinAccessError, match="OpenROAD warned: .*unknown site lark_dsite"):
        run(BF0A998[:1], site, tmp_path / "run")


def test_used_run_folder_is_refused(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "pin_access.log").write_text("an earlier run\n")
    with pytest.raises(PinAccessError, match="is not empty"):
        run(*library(ROOT), tmp_path / "run")


# reading the log
START = "[INFO DRT-0165] Start pin access."
END = "[INFO DRT-0166] Complete pin access."
INSTANCES = {"lark_ppcla_unflipped": "lark_ppcla", "lark_ppcla_flipped": "lark_ppcla"}


def _clean(no_ap=0, count=8):
    return "\n".join([START, "[INFO DRT-0078]   Complete 12 pins.",
                      f"#stdCellPinNoAp        = {no_ap}", f"#stdCellPinCnt         = {count}", END])


def _missed(*names):
    return "\n".join([START] + [f"[ERROR DRT-0073] No access point for {n}/P (lark_ppcla)." for n in names]
                     + ["Error: pin_access.tcl, 13 DRT-0073"])


def test_clean_log_reads_as_no_miss():
    assert parse(_clean(), 0, INSTANCES, 8) == set()


def test_misses_read_as_cell_and_pin():
    assert parse(_missed("lark_ppcla_unflipped", "lark_ppcla_flipped"), 1, INSTANCES, 8) \
        == {("lark_ppcla", "P")}


@pytest.mark.parametrize("log, code, says", [
    ("", 0, "no start of pin access"),
    ("garbled \x00 text", 0, "no start of pin access"),
    (_clean().replace(END, ""), 0, "no end of pin access"),
    (_clean(), -11, "exited with -11 and named no pin"),
    (_clean(count=7), 0, "where 8 signal pins"),
    (_clean(count=9), 0, "where 8 signal pins"),
    (_clean(no_ap=1), 0, "pin access counted"),
    (_clean().replace("#stdCellPinCnt", "#stdCellPins"), 0, "pin access counted"),
    (_clean() + "\n[ERROR DRT-0074] Unknown trouble.", 0, "OpenROAD failed: .*DRT-0074"),
    ("[WARNING ODB-0176] error: undefined layer (Metal33) referenced\n" + _clean(), 0, "warned: .*ODB-0176"),
    (_missed("lark_ppcla_unflipped"), 0, "did not stop"),
    (_missed("lark_ppcla_unflipped").replace("Error: pin_access.tcl, 13 DRT-0073", ""), 1, "did not stop"),
    (_missed("nokit_cell_unflipped"), 1, "an instance that was not placed"),
])
def test_log_that_cannot_be_read_is_an_error(log, code, says):
    with pytest.raises(PinAccessError, match=says):
        parse(log, code, INSTANCES, 8)


def test_command_line_names_each_miss(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pinaccess, "library", lambda: (BF0A998[1:2], ROOT / "lef" / "lark_site.lef"))
    assert pinaccess.main(["--out", str(tmp_path / "run")]) == 1
    assert "no access point: lark_tspc_div23/MC" in capsys.readouterr().out
