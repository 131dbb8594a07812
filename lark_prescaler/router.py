"""Grid router for the slice's signal nets on Metal1 and Metal2.

Nodes lie on the site grid in x and on the template's routing levels in y.
Every wire is 0.22 um wide and every node pad 0.22 x 0.30 um, so two nets on
neighbouring nodes are at least M1.b / M2.b apart by construction; each move is
also tested against the fixed shapes (strips, gate pads, rails, pins) and the
nets already routed, grown by the layer's spacing.  Metal3 is the track plan's:
a net may use only Metal3 that it already owns (its pin).
"""
import heapq
from dataclasses import dataclass, field

from .geom import Rect, box

LAYERS = ("Metal1", "Metal2", "Metal3")
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}
WIRE = 0.22
PAD_W, PAD_H = 0.22, 0.30
COST_STEP, COST_VIA = 1.0, 3.0


class RouteError(RuntimeError):
    pass


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str
    terminal: bool = False      # a device terminal or pin the router must reach


@dataclass
class Routed:
    wires: list = field(default_factory=list)    # (layer, Rect, net)
    vias: list = field(default_factory=list)     # (via name, x, y, net)


BUCKET = 1.0                # um: side of the spatial index's squares


class _Index:
    """Shapes by layer and by BUCKET-sized square, so a spacing test looks at
    the few shapes nearby instead of every shape of the slice."""

    def __init__(self, shapes):
        self.shapes = []
        self.cells = {}
        for s in shapes:
            self.add(s)

    def _keys(self, layer, r):
        for i in range(int(r.x1 // BUCKET) - 1, int(r.x2 // BUCKET) + 2):
            for j in range(int(r.y1 // BUCKET) - 1, int(r.y2 // BUCKET) + 2):
                yield (layer, i, j)

    def add(self, s):
        self.shapes.append(s)
        for k in self._keys(s.layer, s.rect):
            self.cells.setdefault(k, []).append(s)

    def near(self, layer, r):
        seen = set()
        for k in self._keys(layer, r):
            for s in self.cells.get(k, ()):
                if id(s) not in seen:
                    seen.add(id(s))
                    yield s


class Router:
    def __init__(self, xs, ys, shapes):
        self.xs, self.ys = list(xs), list(ys)
        self.index = _Index(shapes)

    @property
    def shapes(self):
        return self.index.shapes

    # -- geometry tests -------------------------------------------------
    def _free(self, layer, rect, net):
        grown = rect.grown(SPACE[layer])
        for s in self.index.near(layer, grown):
            if s.net != net and grown.overlaps(s.rect):
                return False
        return True

    def _owns(self, layer, x, y, net):
        return any(s.net == net and s.rect.contains(x, y)
                   for s in self.index.near(layer, Rect(x, y, x, y)))

    def _node_ok(self, layer, i, j, net):
        x, y = self.xs[i], self.ys[j]
        if layer == "Metal3" and not self._owns(layer, x, y, net):
            return False
        return self._free(layer, box(x, y, PAD_W, PAD_H), net)

    def _edge_rect(self, i, j, i2, j2):
        x1, x2 = sorted((self.xs[i], self.xs[i2]))
        y1, y2 = sorted((self.ys[j], self.ys[j2]))
        if y1 == y2:
            return Rect(x1 - WIRE / 2, y1 - WIRE / 2, x2 + WIRE / 2, y1 + WIRE / 2)
        return Rect(x1 - WIRE / 2, y1 - PAD_H / 2, x1 + WIRE / 2, y2 + PAD_H / 2)

    # -- search ---------------------------------------------------------
    def _neighbours(self, node, net):
        layer, i, j, via_last = node
        li = LAYERS.index(layer)
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            i2, j2 = i + di, j + dj
            if not (0 <= i2 < len(self.xs) and 0 <= j2 < len(self.ys)):
                continue
            if layer == "Metal3":
                continue            # no routing along the track plan's Metal3
            if self._node_ok(layer, i2, j2, net) and self._free(
                    layer, self._edge_rect(i, j, i2, j2), net):
                yield (layer, i2, j2, False), COST_STEP
        if via_last:
            return                  # no stacked vias: keeps every Metal2 piece above min area
        for l2 in (li - 1, li + 1):
            if 0 <= l2 < len(LAYERS) and self._node_ok(LAYERS[l2], i, j, net) \
                    and self._node_ok(layer, i, j, net):
                yield (LAYERS[l2], i, j, True), COST_VIA

    def _terminal_nodes(self, shape):
        out = set()
        for i, x in enumerate(self.xs):
            for j, y in enumerate(self.ys):
                if shape.rect.contains(x, y) and self._node_ok(shape.layer, i, j, shape.net):
                    out.add((shape.layer, i, j))
        if not out:
            raise RouteError(f"net {shape.net}: terminal {shape.rect} on {shape.layer} has no free grid node")
        return out

    def _path(self, net, sources, targets):
        dist, prev, heap = {}, {}, []
        for n in sources:
            st = (*n, False)
            dist[st] = 0.0
            heapq.heappush(heap, (0.0, st))
        while heap:
            d, st = heapq.heappop(heap)
            if d > dist.get(st, 1e18):
                continue
            if st[:3] in targets:
                path = [st]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return [p[:3] for p in reversed(path)]
            for nxt, c in self._neighbours(st, net):
                nd = d + c
                if nd < dist.get(nxt, 1e18):
                    dist[nxt], prev[nxt] = nd, st
                    heapq.heappush(heap, (nd, nxt))
        return None

    def _commit(self, net, path, out):
        for k, (layer, i, j) in enumerate(path):
            x, y = self.xs[i], self.ys[j]
            pad = box(x, y, PAD_W, PAD_H)
            if layer != "Metal3":
                out.wires.append((layer, pad, net))
                self.index.add(Shape(layer, pad, net))
            if k == 0:
                continue
            pl, pi, pj = path[k - 1]
            if pl == layer:
                r = self._edge_rect(pi, pj, i, j)
                out.wires.append((layer, r, net))
                self.index.add(Shape(layer, r, net))
            else:
                lo = min(LAYERS.index(pl), LAYERS.index(layer))
                out.vias.append((("Via1", "Via2")[lo], x, y, net))
                for lay in (pl, layer):
                    if lay != "Metal3":
                        self.index.add(Shape(lay, pad, net))

    def route_net(self, net, out):
        groups = [self._terminal_nodes(s) for s in self.shapes
                  if s.net == net and s.terminal]
        if len(groups) < 2:
            raise RouteError(f"net {net}: fewer than two terminals to join")
        tree = set(groups.pop(0))
        while groups:
            targets = set().union(*groups)
            path = self._path(net, tree, targets)
            if path is None:
                raise RouteError(f"net {net}: no path from its routed part to the rest")
            self._commit(net, path, out)
            tree |= set(path)
            hit = [g for g in groups if g & set(path)]
            for g in hit:
                groups.remove(g)
                tree |= g

    def notch_fills(self):
        """Rectangles that close the gaps under the layer's spacing between two
        shapes of one net (M1.b and Mn.b count a notch as a space).  Two
        shapes that overlap in x (or y) are bridged across the gap; nothing of
        another net can lie in a gap narrower than the spacing."""
        fills = []
        for layer in ("Metal1", "Metal2"):
            own = [s for s in self.shapes if s.layer == layer]
            for a_i, a in enumerate(own):
                for b in own[a_i + 1:]:
                    if a.net != b.net or not a.rect.grown(SPACE[layer]).overlaps(b.rect):
                        continue
                    ra, rb = a.rect, b.rect
                    if ra.grown(1e-5).overlaps(rb):
                        continue                        # touching or overlapping
                    x1, x2 = max(ra.x1, rb.x1), min(ra.x2, rb.x2)
                    y1, y2 = max(ra.y1, rb.y1), min(ra.y2, rb.y2)
                    if x2 > x1:
                        fills.append((layer, Rect(x1, min(ra.y2, rb.y2), x2, max(ra.y1, rb.y1)), a.net))
                    elif y2 > y1:
                        fills.append((layer, Rect(min(ra.x2, rb.x2), y1, max(ra.x1, rb.x1), y2), a.net))
                    else:
                        raise RouteError(f"net {a.net}: corner notch on {layer} between {ra} and {rb}")
        return fills

    def route(self, nets, max_orders=200):
        """Route `nets`.  A net whose metal is one piece already (one terminal)
        needs no wire.  When a net finds no path, the routing starts again
        with that net first (at most max_orders tries, a count, not a time)."""
        nets = [n for n in nets
                if sum(1 for s in self.shapes if s.net == n and s.terminal) > 1]
        base = list(self.shapes)
        order, last, tried = list(nets), None, set()
        for _ in range(max_orders):
            tried.add(tuple(order))
            self.index = _Index(base)
            out = Routed()
            try:
                for net in order:
                    failed = net
                    self.route_net(net, out)
                return out
            except RouteError as exc:
                last = exc
                order = [failed] + [n for n in order if n != failed]
                if tuple(order) in tried:       # move-to-front cycles: rotate instead
                    order = order[1:] + order[:1]
                    if tuple(order) in tried:
                        break
        raise RouteError(f"no routing in {len(tried)} net orders: {last}")
