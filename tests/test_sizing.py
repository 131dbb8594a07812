"""The sizing file: the one source of sizes for the CDL and the layout."""
import pytest

from lark_prescaler import cdl, sizingfile, template as tp
from lark_prescaler.cells import get
from lark_prescaler.sizingfile import SizingError

CELL = get("lark_tspc_div2")
DEVICES = CELL.WIDTHS


def _write(tmp_path, text):
    p = tmp_path / "sizing.toml"
    p.write_text(text)
    return p


def _good(**over):
    w = {d: 0.74 for d in DEVICES}
    w.update(over)
    body = "\n".join(f"{k} = {v}" for k, v in w.items())
    return f'cell = "lark_tspc_div2"\nl = 0.13\n[w]\n{body}\n'


def test_committed_sizing_loads():
    s = sizingfile.load("cells/lark_tspc_div2/sizing.toml", CELL)
    assert set(s["w"]) == set(DEVICES)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizingfile.load(tmp_path / "nope.toml", CELL)


def test_garbled_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match="not valid TOML"):
        sizingfile.load(_write(tmp_path, "cell = [unclosed\n"), CELL)


def test_other_cell_is_refused(tmp_path):
    text = _good().replace("lark_tspc_div2", "nokit_div2")
    with pytest.raises(SizingError, match="names cell"):
        sizingfile.load(_write(tmp_path, text), CELL)


def test_missing_and_unknown_devices_are_refused(tmp_path):
    text = _good().replace("MN1 = 0.74\n", "MX9 = 0.74\n")
    with pytest.raises(SizingError, match=r"missing \['MN1'\], unknown \['MX9'\]"):
        sizingfile.load(_write(tmp_path, text), CELL)


@pytest.mark.parametrize("w, ok", [
    (tp.NMOS_W_MAX, True), (tp.NMOS_W_MAX + 0.005, False),
    (0.15, True), (0.145, False), (0.7425, False)])
def test_nmos_width_limits(tmp_path, w, ok):
    p = _write(tmp_path, _good(MN1=w))
    if ok:
        assert sizingfile.load(p, CELL)["w"]["MN1"] == w
    else:
        with pytest.raises(SizingError, match="w.MN1"):
            sizingfile.load(p, CELL)


@pytest.mark.parametrize("w, ok", [(tp.PMOS_W_MAX, True), (tp.PMOS_W_MAX + 0.005, False)])
def test_pmos_width_limits(tmp_path, w, ok):
    p = _write(tmp_path, _good(MP1=w))
    if ok:
        sizingfile.load(p, CELL)
    else:
        with pytest.raises(SizingError, match="w.MP1"):
            sizingfile.load(p, CELL)


def test_short_channel_is_refused(tmp_path):
    with pytest.raises(SizingError, match="l = 0.125"):
        sizingfile.load(_write(tmp_path, _good().replace("l = 0.13", "l = 0.125")),
                        CELL)


@pytest.mark.parametrize("l, ok", [(0.14, True), (0.135, False), (0.145, False)])
def test_a_length_off_the_gate_grid_is_refused(tmp_path, l, ok):
    p = _write(tmp_path, _good().replace("l = 0.13", f"l = {l}"))
    if ok:
        assert sizingfile.load(p, CELL)["l"] == l
    else:
        with pytest.raises(SizingError, match=f"l = {l} is not a length >= 0.13 um on the 0.01 um grid"):
            sizingfile.load(p, CELL)


def test_cdl_carries_the_sizing(tmp_path):
    s = sizingfile.load(_write(tmp_path, _good(MP4=1.1)), CELL)
    text = cdl.cdl_text(CELL, CELL.circuit(s))
    assert "MP4 qb Y VDD VDD sg13_lv_pmos m=1 w=1.100u l=0.130u ng=1" in text
    assert text.count("\nM") == len(DEVICES)


def test_committed_cdl_matches_sizing():
    s = sizingfile.load("cells/lark_tspc_div2/sizing.toml", CELL)
    with open("cells/lark_tspc_div2/lark_tspc_div2.cdl") as f:
        assert f.read() == cdl.cdl_text(CELL, CELL.circuit(s))
