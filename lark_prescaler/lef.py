"""Write a cell's LEF abstract from its GDS with klayout.db.

CLASS CORE on SITE lark_dsite (lef/lark_site.lef).  VDD and VSS are the
Metal1 rails (USE POWER / GROUND, SHAPE ABUTMENT); every signal port is a PIN
on the metal that carries its label; all other metal is OBS, so the router
never lands on an inner wire (review finding R2).
"""
from pathlib import Path

import klayout.db as kdb

from .cells import get

METALS = (("Metal1", 8), ("Metal2", 10), ("Metal3", 30))
PIN_DT, LABEL_DT, DRAW_DT = 2, 25, 0
PRBOUNDARY = (189, 4)
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(ValueError):
    pass


def _um(v_dbu: int, dbu: float) -> str:
    return f"{v_dbu * dbu:.3f}"


def _rects(region: kdb.Region):
    """Merged region as non-overlapping rectangles (Manhattan shapes only)."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region().each():
        if not poly.is_box():
            raise LefError(f"non-rectangular piece {poly} in a Manhattan layout")
        out.append(poly.bbox())
    return sorted(out, key=lambda b: (b.left, b.bottom))


def lef_text(gds, cell_name: str) -> str:
    cell = get(cell_name)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell_name)
    if top is None:
        raise LefError(f"{gds} has no cell {cell_name}")
    dbu = ly.dbu
    bnd = kdb.Region(top.begin_shapes_rec(ly.layer(*PRBOUNDARY))).bbox()
    if bnd.empty():
        raise LefError(f"{gds}: {cell_name} has no prBoundary")
    pins = {}                  # port -> [(layer name, Region)]
    for name, gl in METALS:
        pin_shapes = kdb.Region(top.begin_shapes_rec(ly.layer(gl, PIN_DT)))
        for text in top.shapes(ly.layer(gl, LABEL_DT)).each():
            if not text.is_text():
                continue
            port = text.text_string
            pos = text.text_pos
            hit = pin_shapes.interacting(kdb.Region(kdb.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1)))
            if hit.is_empty():
                raise LefError(f"label {port} on {name} lies on no pin shape")
            pins.setdefault(port, []).append((name, hit))
    missing = [p for p in cell.PORTS if p not in pins]
    if missing:
        raise LefError(f"{gds}: ports without a labelled pin: {missing}")
    out = [
        f"# {cell_name}: LEF abstract written by lark_prescaler.lef from its GDS.",
        "# Generated file: rebuild with `make cell-" + cell_name + "`.",
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(bnd.width(), dbu)} BY {_um(bnd.height(), dbu)} ;",
        "  SYMMETRY X ;",
        "  SITE lark_dsite ;",
    ]
    for port in cell.PORTS:
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL")
        out += [f"  PIN {port}", f"    DIRECTION {DIRECTION[cell.PININFO[port]]} ;",
                f"    USE {use} ;"]
        if use != "SIGNAL":
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        by_layer = {}
        for layer, region in pins[port]:
            by_layer[layer] = by_layer.get(layer, kdb.Region()) + region
        for layer, region in by_layer.items():
            out.append(f"      LAYER {layer} ;")
            for b in _rects(region):
                out.append(f"        RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} "
                           f"{_um(b.right, dbu)} {_um(b.top, dbu)} ;")
        out += ["    END", f"  END {port}"]
    out.append("  OBS")
    for name, gl in METALS:
        metal = kdb.Region(top.begin_shapes_rec(ly.layer(gl, DRAW_DT)))
        for port_pins in pins.values():
            for layer, region in port_pins:
                if layer == name:
                    metal -= region
        rects = _rects(metal)
        if rects:
            out.append(f"    LAYER {name} ;")
            for b in rects:
                out.append(f"      RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} "
                           f"{_um(b.right, dbu)} {_um(b.top, dbu)} ;")
    out += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write(gds, cell_name: str, path) -> None:
    Path(path).write_text(lef_text(gds, cell_name))
