"""Check a generated slice GDS against the template (the design reference, section 1).

Reads the GDS with klayout.db and refuses, with every reason at once, a slice
whose height, width grid, rails, NWell, pSD, taps, Metal3 tracks or top/bottom
keep-out differ from `lark_prescaler.template`, or a Metal1 signal pin whose Via1
landing is not free of Metal2.  A missing or unreadable GDS
is an error, never a pass.
"""
from pathlib import Path

import klayout.db as kdb

from . import template as tp

L = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
     "Metal1.text": (8, 25),
     "Metal2": (10, 0), "Metal3": (30, 0), "pSD": (14, 0), "NWell": (31, 0),
     "prBoundary": (189, 4)}


class TemplateError(ValueError):
    pass


def _dbu(v: float, ly) -> int:
    return int(round(v / ly.dbu))


def check(gds, cell_name: str) -> None:
    gds = Path(gds)
    if not gds.is_file():
        raise TemplateError(f"{gds}: no such GDS")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise TemplateError(f"{gds}: unreadable GDS: {exc}") from exc
    top = ly.cell(cell_name)
    if top is None:
        raise TemplateError(f"{gds}: no cell {cell_name}")

    def region(name):
        return kdb.Region(top.begin_shapes_rec(ly.layer(*L[name])))

    def box(x1, y1, x2, y2):
        return kdb.Region(kdb.Box(_dbu(x1, ly), _dbu(y1, ly), _dbu(x2, ly), _dbu(y2, ly)))

    errors = []
    bnd = region("prBoundary").bbox()
    if bnd.empty():
        raise TemplateError(f"{gds}: {cell_name} has no prBoundary (189/4)")
    w = bnd.width() * ly.dbu
    if bnd.left != 0 or bnd.bottom != 0 or bnd.top != _dbu(tp.HEIGHT, ly):
        errors.append(f"prBoundary {bnd} is not 0,0 .. W,{tp.HEIGHT}")
    try:
        tp.check_width(w)
    except ValueError as exc:
        errors.append(str(exc))

    m1 = region("Metal1")
    rails = kdb.Region()
    for y, net in tp.RAILS:
        rail = box(0, y - tp.RAIL_W / 2, w, y + tp.RAIL_W / 2)
        rails += rail
        if not (rail - m1).is_empty():
            errors.append(f"no {tp.RAIL_W} um Metal1 rail over the full width at y = {y}")
        labels = [t.text_string for t in top.shapes(ly.layer(*L["Metal1.text"])).each()
                  if t.is_text() and rail.interacting(kdb.Region(kdb.Box(
                      t.text_pos.x - 1, t.text_pos.y - 1, t.text_pos.x + 1, t.text_pos.y + 1))).count()]
        if labels != [net]:
            errors.append(f"rail at y = {y} is labelled {labels}, not [{net!r}]")

    nwell = region("NWell").merged()
    want = box(-tp.NWELL_X_EXT, tp.NWELL_Y[0], w + tp.NWELL_X_EXT, tp.NWELL_Y[1])
    if not (nwell ^ want).is_empty():
        errors.append(f"NWell is not the band {tp.NWELL_Y} um, {tp.NWELL_X_EXT} um past the sides")

    psd = region("pSD").merged()
    allowed, required = kdb.Region(), kdb.Region()
    for y1, y2 in tp.PSD_BANDS + tp.PSD_PTAP:
        band = box(-tp.PSD_X_EXT, y1, w + tp.PSD_X_EXT, y2)
        allowed += band
        required += band
    if not (required - psd).is_empty() or not (psd - allowed).is_empty():
        errors.append("pSD differs from the template's bands and ptap1 strips")

    activ, cont = region("Activ"), region("Cont")
    for y, net in tp.RAILS:
        tap = box(0, y - tp.TAP_ACTIV_HALF, w, y + tp.TAP_ACTIV_HALF)
        kind = "ntap1" if net == "VDD" else "ptap1"
        if not (tap - activ).is_empty():
            errors.append(f"no {kind} Activ across the slice at y = {y}")
        in_psd = (tap - psd).is_empty()
        if in_psd != (kind == "ptap1"):
            errors.append(f"{kind} at y = {y} has the wrong implant")
        if cont.interacting(tap).is_empty():
            errors.append(f"{kind} at y = {y} has no contact")

    for poly in region("Metal3").merged().each():
        b = poly.bbox()
        xc = (b.left + b.right) / 2 * ly.dbu
        k = round((xc - tp.M3_TRACK_X0) / tp.M3_TRACK_PITCH)
        if not poly.is_box() or abs(tp.track_x(k) - xc) > 1e-6 or k < 0 \
                or abs(b.width() * ly.dbu - tp.M3_W) > 1e-6:
            errors.append(f"Metal3 {b} is not a {tp.M3_W} um wire on a track of the template")

    edge = box(-1, -1, w + 1, tp.KEEPOUT) + box(-1, tp.HEIGHT - tp.KEEPOUT, w + 1, tp.HEIGHT + 1)
    for name, reg in (("Metal1", m1 - rails), ("Metal2", region("Metal2")),
                      ("Metal3", region("Metal3"))):
        bad = reg & edge
        if not bad.is_empty():
            errors.append(f"{name} wire within {tp.KEEPOUT} um of the top or bottom edge: {bad.bbox()}")

    # The slice's own pins are the top cell's: a sub-cell's pins are wired
    # inside the slice, where its Via1 landings carry the parent's wires.
    m2 = region("Metal2")
    space = _dbu(tp.ACCESS_SPACE, ly)
    for pin in kdb.Region(top.shapes(ly.layer(*L["Metal1.pin"]))).merged().each():
        if not rails.interacting(kdb.Region(pin)).is_empty():
            continue
        b = pin.bbox()
        square = box(*tp.access_square(*(v * ly.dbu for v in (b.left, b.bottom, b.right, b.top))))
        near = m2 & kdb.Region(square.bbox().enlarged(space, space))
        if not near.is_empty():
            errors.append(f"Metal1 pin {b.to_dtype(ly.dbu)}: Metal2 {near.bbox().to_dtype(ly.dbu)} "
                          f"within {tp.ACCESS_SPACE} um of its Via1 landing")

    if errors:
        raise TemplateError(f"{gds} ({cell_name}) breaks the template:\n  " + "\n  ".join(errors))
