"""The slice template, read back from a generated GDS with klayout.db
(the design reference, section 1; review finding R2)."""
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from lark_prescaler import template as tp
from lark_prescaler.cells import CELLS
from lark_prescaler.templatecheck import TemplateError, check

ROOT = Path(__file__).resolve().parents[1]
CELL = "lark_tspc_div2"


def _edit(path, fn, cell=CELL):
    ly = kdb.Layout()
    ly.read(str(path))
    fn(ly, ly.cell(cell))
    ly.write(str(path))


@pytest.fixture(scope="session", params=CELLS)
def library_gds(request, tmp_path_factory):
    """(cell, GDS) of each cell, built into a temporary folder."""
    from lark_prescaler.cells import load
    from lark_prescaler.layoutgen import generate
    _, _, circuit = load(request.param, ROOT)
    out = tmp_path_factory.mktemp("gds") / f"{request.param}.gds"
    generate(circuit).write(str(out))
    return request.param, out


def test_every_cell_of_the_library_meets_the_template(library_gds):
    check(library_gds[1], library_gds[0])


def test_every_cell_of_the_library_is_refused_with_a_wire_at_the_edge(library_gds, tmp_path):
    cell, gds = library_gds
    copy = tmp_path / gds.name
    shutil.copy(gds, copy)
    _edit(copy, lambda ly, top: top.shapes(ly.layer(10, 0)).insert(
        _box(ly, 1.0, tp.HEIGHT - 0.104 - 0.5, 1.2, tp.HEIGHT - 0.104)), cell)
    with pytest.raises(TemplateError,
                       match=rf"(?s)\({cell}\) breaks the template:.*Metal2 wire within 0.105 um of the top"):
        check(copy, cell)


def _box(ly, x1, y1, x2, y2):
    return kdb.Box(*(int(round(v / ly.dbu)) for v in (x1, y1, x2, y2)))


def _width(path):
    ly = kdb.Layout()
    ly.read(str(path))
    return ly.cell(CELL).dbbox_per_layer(ly.layer(189, 4)).width()


def test_generated_slice_meets_template(div2_gds):
    check(div2_gds, CELL)


def test_height_rails_wells_and_taps_read_back(div2_gds):
    ly = kdb.Layout()
    ly.read(str(div2_gds))
    top = ly.cell(CELL)
    bnd = top.dbbox_per_layer(ly.layer(189, 4))
    assert bnd.height() == pytest.approx(tp.HEIGHT)
    assert tp.on_grid(bnd.width(), tp.SITE_W)
    nwell = kdb.Region(top.begin_shapes_rec(ly.layer(31, 0))).merged()
    assert nwell.count() == 1
    b = nwell.bbox().to_dtype(ly.dbu)
    assert (b.bottom, b.top) == pytest.approx(tp.NWELL_Y)
    labels = sorted((t.text_string, round(t.text_pos.y * ly.dbu, 3))
                    for t in top.shapes(ly.layer(8, 25)).each() if t.is_text())
    assert ("VDD", 3.78) in labels and ("VSS", 0.0) in labels and ("VSS", 7.56) in labels


def test_width_just_off_the_site_grid_is_refused(gds_copy):
    w = _width(gds_copy)

    def widen(ly, top):
        li = ly.layer(189, 4)
        top.shapes(li).clear()
        top.shapes(li).insert(_box(ly, 0, 0, w + 0.01, tp.HEIGHT))
    _edit(gds_copy, widen)
    with pytest.raises(TemplateError, match="not a multiple of the 0.48 um site"):
        check(gds_copy, CELL)
    with pytest.raises(ValueError, match="not a multiple"):
        tp.check_width(10 * tp.SITE_W + 0.01)
    tp.check_width(10 * tp.SITE_W)


@pytest.mark.parametrize("gap, refused", [(0.104, True), (0.105, False)])
def test_wire_near_the_top_edge(gds_copy, gap, refused):
    def add_wire(ly, top):
        top.shapes(ly.layer(10, 0)).insert(
            _box(ly, 1.0, tp.HEIGHT - gap - 0.5, 1.2, tp.HEIGHT - gap))
    _edit(gds_copy, add_wire)
    if refused:
        with pytest.raises(TemplateError, match="within 0.105 um of the top or bottom edge"):
            check(gds_copy, CELL)
        with pytest.raises(ValueError, match="closer than 0.105"):
            tp.check_keepout(tp.HEIGHT - gap - 0.5, tp.HEIGHT - gap, "test wire")
    else:
        check(gds_copy, CELL)
        tp.check_keepout(tp.HEIGHT - gap - 0.5, tp.HEIGHT - gap, "test wire")


def test_wire_near_the_bottom_edge_is_refused(gds_copy):
    _edit(gds_copy, lambda ly, top: top.shapes(ly.layer(30, 0)).insert(
        _box(ly, 1.34, 0.104, 1.54, 1.0)))
    with pytest.raises(TemplateError, match="Metal3 wire within"):
        check(gds_copy, CELL)


def test_metal3_off_its_track_is_refused(gds_copy):
    _edit(gds_copy, lambda ly, top: top.shapes(ly.layer(30, 0)).insert(
        _box(ly, tp.track_x(2) - 0.095, 1.0, tp.track_x(2) + 0.105, 2.0)))
    with pytest.raises(TemplateError, match="not a 0.2 um wire on a track"):
        check(gds_copy, CELL)


def test_nwell_edge_moved_is_refused(gds_copy):
    _edit(gds_copy, lambda ly, top: top.shapes(ly.layer(31, 0)).insert(
        _box(ly, 0, tp.NWELL_Y[1] - 0.1, 1.0, tp.NWELL_Y[1] + 0.005)))
    with pytest.raises(TemplateError, match="NWell"):
        check(gds_copy, CELL)


def test_psd_over_the_ntap_is_refused(gds_copy):
    _edit(gds_copy, lambda ly, top: top.shapes(ly.layer(14, 0)).insert(
        _box(ly, 0, tp.ROW - 0.2, 1.0, tp.ROW + 0.2)))
    with pytest.raises(TemplateError, match="pSD"):
        check(gds_copy, CELL)


def test_missing_rail_label_is_refused(gds_copy):
    _edit(gds_copy, lambda ly, top: top.shapes(ly.layer(8, 25)).clear())
    with pytest.raises(TemplateError, match="labelled"):
        check(gds_copy, CELL)


def test_missing_or_garbled_gds_is_an_error(tmp_path):
    with pytest.raises(TemplateError, match="no such GDS"):
        check(tmp_path / "none.gds", CELL)
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06garbled" * 8)
    with pytest.raises(TemplateError):
        check(bad, CELL)


def test_missing_boundary_is_an_error(gds_copy):
    _edit(gds_copy, lambda ly, top: top.shapes(ly.layer(189, 4)).clear())
    with pytest.raises(TemplateError, match="no prBoundary"):
        check(gds_copy, CELL)


def _pin_square(path, port):
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.cell(CELL)
    label = next(t for t in top.shapes(ly.layer(8, 25)).each() if t.is_text() and t.text_string == port)
    pins = kdb.Region(top.begin_shapes_rec(ly.layer(8, 2)))
    hit = pins.interacting(kdb.Region(kdb.Box(label.text_pos, label.text_pos).enlarged(1, 1)))
    b = hit.bbox().to_dtype(ly.dbu)
    return tp.access_square(b.left, b.bottom, b.right, b.top)


@pytest.mark.parametrize("gap, refused", [(0.20, True), (0.21, False)])
def test_metal2_beside_a_pins_via1_landing(gds_copy, gap, refused):
    x1, y1, x2, y2 = _pin_square(gds_copy, "Q")
    _edit(gds_copy, lambda ly, top: top.shapes(ly.layer(10, 0)).insert(
        _box(ly, x2 + gap, y1 - 0.3, x2 + gap + 0.2, y2 + 0.3)))
    if refused:
        with pytest.raises(TemplateError, match=r"Metal1 pin .*: Metal2 .* within 0.21 um of its Via1 landing"):
            check(gds_copy, CELL)
    else:
        check(gds_copy, CELL)


def test_metal2_over_a_pin_is_refused(gds_copy):
    x1, y1, x2, y2 = _pin_square(gds_copy, "Q")
    _edit(gds_copy, lambda ly, top: top.shapes(ly.layer(10, 0)).insert(
        _box(ly, (x1 + x2) / 2 - 0.1, y1 - 0.5, (x1 + x2) / 2 + 0.1, y2 + 0.5)))
    with pytest.raises(TemplateError, match="within 0.21 um of its Via1 landing"):
        check(gds_copy, CELL)
