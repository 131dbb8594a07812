"""Layout generator: places a cell's device columns in the slice template and
wires them, drawing with PDKMaster primitives of c4m-pdk-ihpsg13g2.

Path (the design reference, section 1): circuit module + sizing -> device columns ->
template shapes -> grid routing -> klayout.db layout (pdkmaster.io.klayout)
-> pins, labels and prBoundary -> GDS.  A sub-cell is generated the same way,
placed as an instance to the right of the devices, and its pins are wired
by the parent's router.
"""
import math

import klayout.db as kdb
from c4m.pdk import ihpsg13g2 as ihp
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry as geo
from pdkmaster.technology import property_ as prp

from . import template as tp
from .geom import Rect, box
from .router import Router, Shape

_P = ihp.tech.primitives
MOS = {"n": _P["sg13g2_lv_nmos"], "p": _P["sg13g2_lv_pmos"]}
CONT, VIA = _P["Cont"], {"Via1": _P["Via1"], "Via2": _P["Via2"]}
ACTIV, POLY, NWELL, PSD = _P["Activ"], _P["GatPoly"], _P["NWell"], _P["pSD"]
METAL = {m: _P[m] for m in ("Metal1", "Metal2", "Metal3")}

CONT_W, CONT_SP = 0.16, 0.18        # Cnt.a, Cnt.b
CONT_ACT_ENC = 0.07                 # Cnt.c
CONT_GATE = 0.11                    # Cnt.f
STRIP_W = 0.26                      # Metal1 over a contact column: M1.c1 on the long sides
STRIP_MIN_H = 0.36                  # M1.d: 0.26 x 0.36 um > 0.09 um2
GATE_PAD = (0.26, 0.36)             # Metal1 on a gate contact, same area reason
END_ACT = 0.15                      # Activ past an end slot's centre: Cnt.c around the contact
LABEL_LAYER = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
PIN_LAYER = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
PRBOUNDARY = (189, 4)
DRAW_LAYER = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}


class LayoutError(ValueError):
    pass


def column_width(l: float) -> float:
    """A column is a whole number of 0.96 um pitches: room for the gate and, on
    each side, half a contacted slot (Cnt.f to the gate, Cnt.a)."""
    k = math.ceil((l + 2 * CONT_GATE + CONT_W) / tp.COL_PITCH - 1e-9)
    return k * tp.COL_PITCH


def _row_columns(circuit, spec):
    """Widths of a row's columns (a spacer column takes one pitch)."""
    out = []
    for pair in spec["columns"]:
        ls = [circuit.devices[d].l for d in pair if d is not None]
        out.append(column_width(max(ls)) if ls else tp.COL_PITCH)
    return out


def own_width(circuit) -> float:
    """Width of the device columns, without the sub-cells."""
    w = 2 * tp.FIRST_SLOT_X + max(sum(_row_columns(circuit, r))
                                  for r in circuit.placement.values())
    w = round(w / tp.SITE_W) * tp.SITE_W
    tp.check_width(w)
    return w


def slice_width(circuit) -> float:
    return own_width(circuit) + sum(slice_width(_child(circuit, inst))
                                    for inst in circuit.subcells)


def _child(circuit, inst):
    sub = circuit.subcells[inst][0]
    if sub not in circuit.children:
        raise LayoutError(f"instance {inst}: sub-cell {sub} is not loaded")
    return circuit.children[sub]


def _rects(region: kdb.Region, dbu: float) -> list:
    out = []
    for poly in region.merged().decompose_trapezoids_to_region().each():
        b = poly.bbox()
        out.append(Rect(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return out


def _internal_nets(circuit) -> set:
    """Nets that join exactly two source/drain terminals of one device type
    and nothing else: a shared diffusion needs no contact there."""
    uses = {}
    for dv in circuit.devices.values():
        for n, what in ((dv.d, "sd" + dv.kind), (dv.s, "sd" + dv.kind), (dv.g, "g")):
            uses.setdefault(n, []).append(what)
    for _, conns in circuit.subcells.values():
        for n in conns.values():
            uses.setdefault(n, []).append("sub")
    return {n for n, u in uses.items()
            if len(u) == 2 and u[0] == u[1] and u[0].startswith("sd")
            and n not in circuit.ports}


class SliceBuilder:
    def __init__(self, circuit):
        self.circuit = circuit
        self.dev = circuit.devices
        self.own = own_width(circuit)
        self.width = slice_width(circuit)
        self.lay = ihp.layoutfab.new_layout()
        self.shapes = []            # Metal shapes for the router
        self.strips = {}            # (row, kind, slot) -> Metal1 Rect
        self.internal = _internal_nets(circuit)
        self.slot_xs = {}           # row -> x of each slot
        self.gate_pads = {}         # (row, column) -> Metal1 Rect

    # -- drawing helpers ----------------------------------------------------
    def _y(self, row, y):
        return y if row == "lower" else tp.mirror_y(y)

    def _r(self, row, r: Rect) -> Rect:
        return r if row == "lower" else r.mirrored(tp.HEIGHT)

    def rect(self, prim, r: Rect, net=None, terminal=False):
        self.lay.add_shape(layer=prim, net=None,
                           shape=geo.Rect(left=r.x1, bottom=r.y1, right=r.x2, top=r.y2))
        if prim.name in METAL and net is not None:
            self.shapes.append(Shape(prim.name, r, net, terminal))

    # -- template -------------------------------------------------------------
    def draw_template(self):
        w = self.own
        for y, net in tp.RAILS:
            self.rect(METAL["Metal1"], Rect(0, y - tp.RAIL_W / 2, w, y + tp.RAIL_W / 2), net)
            self.rect(ACTIV, Rect(0, y - tp.TAP_ACTIV_HALF, w, y + tp.TAP_ACTIV_HALF))
            n = int(round((w - tp.TAP_CONT_X0) / tp.SITE_W)) + 1
            for k in range(n):
                x = tp.TAP_CONT_X0 + k * tp.SITE_W
                if x < w:
                    self.lay.add_primitive(CONT, x=x, y=y, bottom=ACTIV,
                                           top_enclosure=prp.Enclosure((0.05, 0.0)))
        for y1, y2 in tp.PSD_PTAP + tp.PSD_BANDS:
            self.rect(PSD, Rect(-tp.PSD_X_EXT, y1, w + tp.PSD_X_EXT, y2))
        self.rect(NWELL, Rect(-tp.NWELL_X_EXT, tp.NWELL_Y[0], w + tp.NWELL_X_EXT, tp.NWELL_Y[1]))

    # -- devices --------------------------------------------------------------
    def _check_slots(self, row, spec):
        for ci, pair in enumerate(spec["columns"]):
            if pair == (None, None):
                continue            # a spacer column: no gate
            for kind, dev in zip("np", pair):
                if dev is None:
                    continue
                dv = self.dev[dev]
                dkind, d, s = dv.kind, dv.d, dv.s
                if dkind != kind:
                    raise LayoutError(f"{dev} is type {dkind}, placed in the {kind} row")
                left, right = spec[kind][ci], spec[kind][ci + 1]
                if {left, right} != {d, s}:
                    raise LayoutError(
                        f"{row} row: {dev} joins {d}/{s} but sits between slots {left}/{right}")
            gates = {self.dev[d].g for d in pair if d is not None}
            if len(gates) != 1:
                raise LayoutError(f"{row} row, column {ci}: no single gate net {gates}")
        return [d for pair in spec["columns"] for d in pair if d is not None]

    def _active(self, kind, w):
        """Activ span (lower-row y) of a device of width w."""
        return (tp.NMOS_EDGE, tp.NMOS_EDGE + w) if kind == "n" else (tp.PMOS_EDGE - w, tp.PMOS_EDGE)

    def draw_row(self, row, spec):
        widths = _row_columns(self.circuit, spec)
        xs = [tp.FIRST_SLOT_X]
        for cw in widths:
            xs.append(xs[-1] + cw)
        self.slot_xs[row] = xs
        for ci, pair in enumerate(spec["columns"]):
            if pair == (None, None):
                continue
            x = (xs[ci] + xs[ci + 1]) / 2
            gate = None
            for kind, dev in zip("np", pair):
                if dev is None:
                    continue
                dv = self.dev[dev]
                a1, a2 = self._active(kind, dv.w)
                self.lay.add_primitive(MOS[kind], x=x, y=self._y(row, (a1 + a2) / 2),
                                       l=dv.l, w=dv.w, sd_width=(widths[ci] - dv.l) / 2)
                # poly from the device to the gate contact row
                y1, y2 = (a2, tp.GATE_Y) if kind == "n" else (tp.GATE_Y, a1)
                self.rect(POLY, self._r(row, Rect(x - dv.l / 2, y1, x + dv.l / 2, y2)))
                gate = dv.g
            self.lay.add_primitive(CONT, x=x, y=self._y(row, tp.GATE_Y), bottom=POLY)
            pad = self._r(row, box(x, tp.GATE_Y, *GATE_PAD))
            self.rect(METAL["Metal1"], pad, gate, True)
            self.gate_pads[(row, ci)] = pad
        for kind in "np":
            self._draw_slots(row, spec, kind)

    def _draw_slots(self, row, spec, kind):
        cols = spec["columns"]
        idx = 0 if kind == "n" else 1
        for k, net in enumerate(spec[kind]):
            if net is None:
                continue
            neigh = [cols[c][idx] for c in (k - 1, k) if 0 <= c < len(cols) and cols[c][idx]]
            if not neigh:
                raise LayoutError(f"{row} row: slot {k} ({net}) has no {kind} device beside it")
            wmin = min(self.dev[d].w for d in neigh)
            x = self.slot_xs[row][k]
            a1, a2 = self._active(kind, wmin)
            if len(neigh) == 1:     # end of a diffusion: Activ around the contact
                self.rect(ACTIV, self._r(row, Rect(x - END_ACT, a1, x + END_ACT, a2)))
            if net in self.internal:
                continue
            c1, c2 = a1 + CONT_ACT_ENC, a2 - CONT_ACT_ENC
            ncont = math.floor((c2 - c1 + CONT_SP) / (CONT_W + CONT_SP) + 1e-9)
            if ncont < 1:
                raise LayoutError(f"{row} row: slot {k} too narrow ({wmin} um) for a contact")
            yc = (c1 + c2) / 2
            self.lay.add_primitive(CONT, x=x, y=self._y(row, yc), bottom=ACTIV, rows=ncont,
                                   columns=1, top_enclosure=prp.Enclosure((0.05, 0.0)))
            h = max(c2 - c1, STRIP_MIN_H)
            strip = box(x, yc, STRIP_W, h)
            supply = net in ("VDD", "VSS")
            self.rect(METAL["Metal1"], self._r(row, strip), net, not supply)
            self.strips[(row, kind, k)] = self._r(row, strip)
            if supply:
                rail_y = 0.0 if kind == "n" else tp.ROW
                y1, y2 = sorted((rail_y, yc))
                self.rect(METAL["Metal1"], self._r(row, Rect(x - STRIP_W / 2, y1, x + STRIP_W / 2, y2)), net)

    # -- pins and routing -----------------------------------------------------
    def draw_pins(self):
        self.pins = {}
        for port, spec in self.circuit.pins.items():
            if spec[0] == "track":
                x = tp.track_x(tp.M3_TRACKS[spec[1]])
                r = Rect(x - tp.M3_W / 2, tp.KEEPOUT, x + tp.M3_W / 2, tp.HEIGHT - tp.KEEPOUT)
                self.rect(METAL["Metal3"], r, port, True)
                self.pins[port] = ("Metal3", r)
            elif spec[0] == "slot":         # ("slot", row, "n" or "p", slot index)
                _, row, kind, k = spec
                if (row, kind, k) not in self.strips:
                    raise LayoutError(f"pin {port}: no contacted slot {kind}{k} in the {row} row")
                self.pins[port] = ("Metal1", self.strips[(row, kind, k)])
            elif spec[0] == "gate":         # ("gate", row, column index)
                _, row, ci = spec
                if (row, ci) not in self.gate_pads:
                    raise LayoutError(f"pin {port}: no gate in column {ci} of the {row} row")
                self.pins[port] = ("Metal1", self.gate_pads[(row, ci)])
            elif spec[0] == "sub":          # ("sub", instance, sub-cell port)
                _, inst, sub_port = spec
                pin = self.sub_pins.get((inst, sub_port))
                if pin is None:
                    raise LayoutError(f"pin {port}: instance {inst} has no pin {sub_port}")
                if self.circuit.subcells[inst][1][sub_port] != port:
                    raise LayoutError(f"pin {port}: {inst}/{sub_port} is wired to "
                                      f"{self.circuit.subcells[inst][1][sub_port]}, not {port}")
                self.pins[port] = pin
            else:
                raise LayoutError(f"pin {port}: unknown kind {spec[0]!r}")

    def route(self):
        xs = [tp.SITE_W * i for i in range(1, int(round(self.width / tp.SITE_W)))]
        nets = sorted({s.net for s in self.shapes if s.terminal})
        # each Metal1 pin's Via1 landing, held free of every net's Metal2
        access = [Shape("Metal2", Rect(*tp.access_square(r.x1, r.y1, r.x2, r.y2)), f"{port} access")
                  for port, (layer, r) in self.pins.items() if layer == "Metal1"]
        router = Router(xs, tp.route_levels(), self.shapes + access)
        routed = router.route(nets)
        for layer, r, net in routed.wires + router.notch_fills():
            tp.check_keepout(r.y1, r.y2, f"{layer} wire of {net}")
            self.rect(METAL[layer], r)
        for name, x, y, net in routed.vias:
            self.lay.add_primitive(VIA[name], x=x, y=y,
                                   bottom_enclosure="tall", top_enclosure="tall")
        return routed

    def build(self) -> kdb.Layout:
        placed = []
        for row, spec in self.circuit.placement.items():
            placed += self._check_slots(row, spec)
        if sorted(placed) != sorted(self.dev):
            raise LayoutError(f"placement holds {sorted(placed)}, circuit {sorted(self.dev)}")
        self.draw_template()
        for row, spec in self.circuit.placement.items():
            self.draw_row(row, spec)
        subs = self.place_subcells()
        self.draw_pins()
        self.route()
        ly = export2db(self.lay, gds_layers=ihp.gds_layers, cell_name=self.circuit.name, merge=True)
        ly.dbu = tp.DBU
        top = ly.cell(self.circuit.name)
        for sub_ly, x in subs:
            name = sub_ly.top_cell().name
            cell = ly.cell(name) or ly.create_cell(name)
            if cell.is_empty():
                cell.copy_tree(sub_ly.top_cell())
            top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, 0)))
        self._finish(ly, top)
        return ly

    # -- sub-cells --------------------------------------------------------------
    def place_subcells(self) -> list:
        """Generate each sub-cell and place it right of the devices.  Its metal
        joins the router's shapes: each piece that touches one of its pins on
        the pin's layer carries the net the pin is wired to, and the pin itself
        is a terminal of that net; all other metal belongs to the instance
        alone."""
        self.sub_pins = {}
        out, x = [], self.own
        for inst, (sub, conns) in self.circuit.subcells.items():
            child = _child(self.circuit, inst)
            ports = [p for p in child.ports if p not in ("VDD", "VSS")]
            if set(conns) != set(child.ports):
                raise LayoutError(f"instance {inst} of {sub} connects {sorted(conns)}, "
                                  f"its ports are {sorted(child.ports)}")
            builder = SliceBuilder(child)
            sub_ly = builder.build()
            dbu = sub_ly.dbu
            top = sub_ly.top_cell()
            moved = {p: (layer, Rect(r.x1 + x, r.y1, r.x2 + x, r.y2))
                     for p, (layer, r) in builder.pins.items()}
            for p in ports:
                if p not in moved:
                    raise LayoutError(f"instance {inst} of {sub}: port {p} has no pin")
                self.sub_pins[(inst, p)] = moved[p]
            for layer in METAL:
                region = kdb.Region(top.begin_shapes_rec(sub_ly.layer(*DRAW_LAYER[layer]))).merged()
                pin_of = {}
                for p in ports:
                    pl, pr = builder.pins[p]
                    if pl == layer:
                        box_ = kdb.Region(kdb.DBox(pr.x1, pr.y1, pr.x2, pr.y2).to_itype(dbu))
                        for piece in region.interacting(box_).each():
                            pin_of[piece.to_s()] = conns[p]
                for piece in region.each():
                    net = pin_of.get(piece.to_s(), f"{inst}/*")
                    for r in _rects(kdb.Region(piece), dbu):
                        self.shapes.append(Shape(layer, Rect(r.x1 + x, r.y1, r.x2 + x, r.y2), net))
            for p in ports:
                layer, r = moved[p]
                self.shapes.append(Shape(layer, r, conns[p], True))
            out.append((sub_ly, x))
            x += builder.width
        return out

    def _finish(self, ly, top):
        """prBoundary, pin shapes and labels, as the kit cells carry them."""
        def li(spec):
            return ly.layer(*spec)
        top.shapes(li(PRBOUNDARY)).insert(kdb.DBox(0, 0, self.width, tp.HEIGHT))
        for y, net in tp.RAILS:
            r = kdb.DBox(0, y - tp.RAIL_W / 2, self.width, y + tp.RAIL_W / 2)
            top.shapes(li(PIN_LAYER["Metal1"])).insert(r)
            top.shapes(li(LABEL_LAYER["Metal1"])).insert(kdb.DText(net, self.width / 2, y))
        for port, (layer, r) in self.pins.items():
            top.shapes(li(PIN_LAYER[layer])).insert(kdb.DBox(r.x1, r.y1, r.x2, r.y2))
            top.shapes(li(LABEL_LAYER[layer])).insert(
                kdb.DText(port, (r.x1 + r.x2) / 2, (r.y1 + r.y2) / 2))


def generate(circuit) -> kdb.Layout:
    return SliceBuilder(circuit).build()
