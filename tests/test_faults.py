"""Planted faults: each patch says it is a deliberate test bug, applies to a
copy, does what it claims, and its build remakes only its own cell
(the design reference, section 8; review findings R15, R16)."""
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = [f for conf in ("lark.toml", "lark_window.toml")
          for f in tomllib.loads((ROOT / "signoff" / conf).read_text())["fault"]]
CELLS = [p.stem for p in (ROOT / "lark_prescaler/cells").glob("lark_*.py")]


def _names(cell: str, text: str) -> bool:
    """`text` names `cell` as a whole word (lark_tspc_div2 is not in lark_tspc_div23)."""
    return re.search(rf"(?<![A-Za-z0-9_]){re.escape(cell)}(?![A-Za-z0-9_])", text) is not None


def _cell_of(patch: Path) -> str:
    touched = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)
    cells = {c for f in touched for c in CELLS if _names(c, f)}
    assert len(cells) == 1, f"{patch} touches cells {cells}"
    return cells.pop()


def _copy(tmp_path) -> Path:
    dst = tmp_path / "copy"
    shutil.copytree(ROOT, dst, ignore=shutil.ignore_patterns(
        ".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    return dst


def _apply(copy: Path, patch: Path):
    r = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_patch_says_it_is_a_deliberate_test_bug(fault):
    first = (ROOT / fault["patch"]).read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_build_remakes_only_its_cell(fault):
    cell = _cell_of(ROOT / fault["patch"])
    cmd = fault["build"].split()
    assert cmd[0] == "make"
    r = subprocess.run(cmd[:1] + ["-n", "--no-print-directory"] + cmd[1:], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = [l for l in r.stdout.splitlines() if l.strip()]
    assert lines, "the build does nothing"
    for line in lines:
        others = [c for c in CELLS if c != cell and _names(c, line)]
        assert _names(cell, line) and not others, f"build line reaches beyond {cell}: {line}"


@pytest.fixture(scope="module")
def patched_build(tmp_path_factory):
    """The generator's run on a clean copy with one patch applied.  Faults
    that plant the same patch share one run."""
    done = {}

    def build(patch: str):
        if patch not in done:
            cell = _cell_of(ROOT / patch)
            copy = _copy(tmp_path_factory.mktemp("patched"))
            _apply(copy, ROOT / patch)
            done[patch] = subprocess.run([sys.executable, "-m", "lark_prescaler.build", cell], cwd=copy,
                                         capture_output=True, text=True)
        return done[patch]
    return build


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_patched_copy_builds(fault, patched_build):
    """The patch applies to a clean copy and its cell's generator accepts it:
    a fault that breaks the build would be a crash, not a catch."""
    r = patched_build(fault["patch"])
    assert r.returncode == 0, r.stderr


def _activ_pieces(gds: Path, cell: str, y1: float, y2: float) -> int:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    band = kdb.Region(kdb.DBox(0, y1, 100, y2).to_itype(ly.dbu))
    return (kdb.Region(top.begin_shapes_rec(ly.layer(1, 0))).merged() & band).merged().count()


def _poly_pieces(gds: Path, cell: str) -> int:
    ly = kdb.Layout()
    ly.read(str(gds))
    return kdb.Region(ly.cell(cell).begin_shapes_rec(ly.layer(5, 0))).merged().count()


def test_tspc_inner_cut_cuts_diffusion_not_a_gate(tmp_path):
    """The patched copy's lower NMOS diffusion falls in two; every gate poly stays."""
    patch = ROOT / "tests/faults/tspc_inner_cut.patch"
    cell = "lark_tspc_div2"
    copies = {}
    for name, patched in (("clean", False), ("cut", True)):
        copy = _copy(tmp_path / name)
        if patched:
            _apply(copy, patch)
        r = subprocess.run([sys.executable, "-m", "lark_prescaler.build", cell], cwd=copy,
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        copies[name] = copy / "build/gds" / f"{cell}.gds"
    # lower-row NMOS band, between the ptap1 strip and the gate contacts
    assert _activ_pieces(copies["clean"], cell, 0.3, 1.45) == 1
    assert _activ_pieces(copies["cut"], cell, 0.3, 1.45) == 2
    assert _poly_pieces(copies["cut"], cell) == _poly_pieces(copies["clean"], cell)


def test_garbled_patch_does_not_apply(tmp_path):
    copy = _copy(tmp_path)
    bad = tmp_path / "bad.patch"
    bad.write_text((ROOT / "tests/faults/tspc_inner_cut.patch").read_text()
                   .replace('("MN2", None)],', '("MN2", None)]  ,'))
    r = subprocess.run(["patch", "-p1", "-s", "--dry-run", "-i", str(bad)], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode != 0
