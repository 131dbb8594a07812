"""Shared fixtures: the generated GDS of lark_tspc_div2 (built once a session
into a temporary folder, never into the work tree's views)."""
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def div2_gds(tmp_path_factory):
    from lark_prescaler.cells import load
    from lark_prescaler.layoutgen import generate
    _, _, circuit = load("lark_tspc_div2", ROOT)
    out = tmp_path_factory.mktemp("gds") / "lark_tspc_div2.gds"
    generate(circuit).write(str(out))
    return out


@pytest.fixture
def gds_copy(div2_gds, tmp_path):
    dst = tmp_path / div2_gds.name
    shutil.copy(div2_gds, dst)
    return dst
