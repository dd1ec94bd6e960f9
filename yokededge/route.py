"""Wiring inside a cell: a maze router on Metal1 and GatPoly, joined by Cont
(the specification, section 2.6: internal wiring in GatPoly and Metal1 only).

A layout script places its devices (yokededge.draw) and names, for each net,
the shapes that must be joined (diffusion contacts' Metal1, gate GatPoly, pin
Metal1, the GatPoly that crosses the middle rail). `route_canvas()` joins
every net with wires and GatPoly-Metal1 contacts: nets are taken in the order
given, each joined by shortest paths (A*, with a cost for bends, for GatPoly
and for contacts) on a grid of GRID nm, from the part of the net already
joined to the nearest shape not yet joined.

Rip-up and reroute: when a net finds no free path, it is searched again with
the wires of the nets routed before it passable at a high cost; the nets that
path runs into are taken up, the net is drawn, and the nets taken up go to the
back of the queue. Every step is counted and bounded (MAX_RIPUPS), the order
of the work is fixed by the inputs, so the same inputs give the same wiring.

Design rules come from the rule table (yokededge.rules), applied as keep-outs
around the shapes of every other net: a wire's centre line stays at least
half its width plus the layer's spacing away from them (measured per axis,
which is never less than the true distance); GatPoly stays Gat.d away from
any Activ except over its own gate (a wire over Activ would be a transistor);
a contact stands Cnt.e away from Activ, its GatPoly and Metal1 pads apart
from other nets by Gat.b and M1.b, and Cnt.b apart from every other contact.
After the paths are drawn, gaps narrower than the spacing between two shapes
of one net are filled (never over Activ), so that no notch is left, and every
Metal1 and GatPoly piece is checked against the area rules.

A net that cannot be joined raises RouteError, naming the net; nothing is
left unrouted silently. The result is checked by the kit's DRC and LVS like
any drawn shape (tests/test_drc.py, tests/test_lvs.py)."""
import heapq
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

GRID = 20          # nm between grid points
M1, POLY = 0, 1
LAYER_NAMES = {M1: "Metal1", POLY: "GatPoly"}
SUPPLIES = ("VSS", "VDD")   # joined outside the cell (rails, straps): never routed here


class RouteError(RuntimeError):
    """A net could not be joined (`net` names it, where one is to blame)."""

    def __init__(self, message: str, net: str | None = None):
        super().__init__(message)
        self.net = net


@dataclass
class Net:
    name: str
    terminals: list            # [(layer, db.Box)], layer M1 or POLY
    shapes: dict = field(default_factory=lambda: {M1: [], POLY: []})   # routed
    contacts: list = field(default_factory=list)                        # routed Cont boxes
    paths: list = field(default_factory=list)                           # routed node paths


class Router:
    """Grid of the cell (0..width x 0..height nm); fixed shapes per layer and net."""

    # costs of the search, in tenths of a grid step: Metal1 is the trunk layer,
    # GatPoly (resistive, and the gates' own layer) costs more, a bend costs a
    # few steps (straight wires leave room for the nets after), a contact more
    COST_STEP = {M1: 10, POLY: 25}
    COST_BEND = 40
    COST_VIA = 120
    COST_PRES = 60             # first round's cost of a point another net holds
    PRES_GROWTH = 1.4          # that cost's growth per round
    COST_HIST = 150            # lasting cost added where two nets met
    MAX_ROUNDS = 80

    def __init__(self, rules, width: int, height: int, edge_margin: int | None = None):
        self.r = rules
        self.width, self.height = width, height
        self.nx, self.ny = width // GRID + 1, height // GRID + 1
        r = rules
        self.half = {M1: r.m1_width // 2, POLY: r.poly_width // 2}
        self.space = {M1: r.m1_space, POLY: r.poly_space}
        hc = r.cont_size // 2
        self.cont_half = hc
        self.pad_half = {POLY: hc + r.cont_poly_enc,                 # GatPoly pad around a Cont
                         M1: hc + r.m1_cont_endcap}                  # square Metal1 pad
        self.grow_wire = {L: self.half[L] + self.space[L] for L in (M1, POLY)}
        self.grow_pad = {L: self.pad_half[L] + self.space[L] for L in (M1, POLY)}
        self.poly_activ = self.half[POLY] + r.poly_activ_space
        self.cont_activ = max(hc + r.cont_poly_activ_space, self.pad_half[POLY] + r.poly_activ_space)
        self.cont_grow = r.cont_space + hc          # a Cont centre this far from another Cont's edge
        self.margin = edge_margin if edge_margin is not None else r.activ_space // 2
        shape = (self.ny, self.nx)
        z = lambda t=np.int16: np.zeros(shape, t)
        # fixed shapes: keep-out counts over all nets, and each net's own keep-outs
        self.fix_wire = {L: z() for L in (M1, POLY)}
        self.fix_pad = {L: z() for L in (M1, POLY)}
        self.own_fix_wire, self.own_fix_pad = {}, {}
        # routed shapes: the same, kept per net so that a net can be taken up
        self.rt_wire = {L: z() for L in (M1, POLY)}
        self.rt_pad = {L: z() for L in (M1, POLY)}
        self.rt_cont = z()
        self.own_rt = {}            # net -> {"wire": {L: arr}, "pad": {L: arr}, "cont": arr}
        self.poly_block = z(bool)   # near Activ: no GatPoly wire
        self.cont_block = z(bool)   # fixed Cont or Activ near: no contact centre
        self.edge_block = {}
        for L in (M1, POLY):
            m = z(bool)
            lim = self.margin + self.half[L]
            m[:, : -(-lim // GRID)] = True
            m[:, (width - lim) // GRID + 1:] = True
            self.edge_block[L] = m
        lim = self.margin + self.pad_half[POLY]
        self.via_edge = z(bool)
        self.via_edge[:, : -(-lim // GRID)] = True
        self.via_edge[:, (width - lim) // GRID + 1:] = True
        self.nets: dict[str, Net] = {}
        self.fixed_shapes = {}      # net -> {layer: [Box]}: terminals, straps, rails
        self.activ = db.Region()
        self.hist = {L: np.zeros((self.ny, self.nx), float) for L in (M1, POLY)}
        self.rounds = 0

    # ------------------------------------------------------------ grid helpers
    def _span(self, lo: int, hi: int, n: int) -> slice:
        a = max(0, -(-lo // GRID))
        b = min(n - 1, hi // GRID)
        return slice(a, b + 1) if b >= a else slice(0, 0)

    def _mark(self, arr, box: db.Box, grow: int, value=True):
        sx = self._span(box.left - grow, box.right + grow, self.nx)
        sy = self._span(box.bottom - grow, box.top + grow, self.ny)
        arr[sy, sx] = value

    def _mask(self, box: db.Box, grow: int) -> np.ndarray:
        m = np.zeros((self.ny, self.nx), bool)
        self._mark(m, box, grow)
        return m

    # ------------------------------------------------------------ fixed shapes
    def add_activ(self, box: db.Box):
        """Activ (any net): GatPoly wires and contacts keep away from it."""
        self.activ.insert(box)
        self._mark(self.poly_block, box, self.poly_activ)
        self._mark(self.cont_block, box, self.cont_activ)

    def add_cont(self, box: db.Box):
        self._mark(self.cont_block, box, self.cont_grow)

    def add_shape(self, net: str, layer: int, box: db.Box):
        """A fixed shape of `net` on M1 or POLY (a terminal or a strap)."""
        self.fixed_shapes.setdefault(net, {M1: [], POLY: []})[layer].append(box)
        if net not in self.own_fix_wire:
            self.own_fix_wire[net] = {L: np.zeros((self.ny, self.nx), bool) for L in (M1, POLY)}
            self.own_fix_pad[net] = {L: np.zeros((self.ny, self.nx), bool) for L in (M1, POLY)}
        wide = 0
        if layer == M1 and min(box.width(), box.height()) > self.r.m1_wide_width:
            wide = self.r.m1_wide_space - self.r.m1_space      # M1.e beside a wide line
        for grow, own, total in ((self.grow_wire, self.own_fix_wire, self.fix_wire),
                                 (self.grow_pad, self.own_fix_pad, self.fix_pad)):
            m = self._mask(box, grow[layer] + wide)
            total[layer] += m & ~own[net][layer]
            own[net][layer] |= m

    def add_net(self, name: str, terminals: list, fixed_only: bool = False):
        if name in self.nets:
            raise RouteError(f"net {name} given twice", net=name)
        if len(terminals) < 1 and not fixed_only:
            raise RouteError(f"net {name} has no terminal", net=name)
        self.nets[name] = Net(name, list(terminals))
        for layer, box in terminals:
            self.add_shape(name, layer, box)

    # ------------------------------------------------------------ routed shapes
    def _own_rt(self, net: str) -> dict:
        if net not in self.own_rt:
            z = lambda: np.zeros((self.ny, self.nx), bool)
            self.own_rt[net] = {"wire": {L: z() for L in (M1, POLY)},
                                "pad": {L: z() for L in (M1, POLY)}, "cont": z()}
        return self.own_rt[net]

    def _commit(self, net: Net, layer: int, box: db.Box):
        net.shapes[layer].append(box)
        own = self._own_rt(net.name)
        for key, grow, total in (("wire", self.grow_wire, self.rt_wire), ("pad", self.grow_pad, self.rt_pad)):
            m = self._mask(box, grow[layer])
            total[layer] += m & ~own[key][layer]
            own[key][layer] |= m

    def _commit_cont(self, net: Net, box: db.Box):
        net.contacts.append(box)
        own = self._own_rt(net.name)
        m = self._mask(box, self.cont_grow)
        self.rt_cont += m & ~own["cont"]
        own["cont"] |= m

    def rip_up(self, name: str):
        net = self.nets[name]
        own = self.own_rt.pop(name, None)
        if own:
            for L in (M1, POLY):
                self.rt_wire[L] -= own["wire"][L]
                self.rt_pad[L] -= own["pad"][L]
            self.rt_cont -= own["cont"]
        net.shapes = {M1: [], POLY: []}
        net.contacts = []
        net.paths = []

    # ------------------------------------------------------------ search
    def _maps(self, net: str, soft: bool):
        """(free, via, penalty): free[L] grid points a wire of `net` may use,
        via the points where it may place a contact, penalty[L] (soft mode) the
        points that routed nets hold."""
        ofw, ofp = self.own_fix_wire.get(net), self.own_fix_pad.get(net)
        ort = self.own_rt.get(net)
        free, pen = {}, {}
        for L in (M1, POLY):
            fixed_other = self.fix_wire[L] - (ofw[L] if ofw else 0)
            rt_other = self.rt_wire[L] - (ort["wire"][L] if ort else 0)
            f = (fixed_other <= 0) & ~self.edge_block[L]
            if L == POLY:
                f &= ~self.poly_block
            if soft:
                pen[L] = rt_other > 0
            else:
                f &= rt_other <= 0
            free[L] = f
        via = ~self.cont_block & ~self.via_edge & free[M1] & free[POLY]
        for L in (M1, POLY):
            via &= (self.fix_pad[L] - (ofp[L] if ofp else 0)) <= 0
            rt_pad_other = self.rt_pad[L] - (ort["pad"][L] if ort else 0)
            if not soft:
                via &= rt_pad_other <= 0
        rt_cont_other = self.rt_cont - (ort["cont"] if ort else 0)
        if not soft:
            via &= rt_cont_other <= 0
        if ort:
            via &= ~ort["cont"]            # Cnt.b from this net's own contacts too
        return free, via, pen

    def _points(self, layer: int, box: db.Box) -> set:
        sx = self._span(box.left, box.right, self.nx)
        sy = self._span(box.bottom, box.top, self.ny)
        return {(layer, j, i) for j in range(sy.start, sy.stop) for i in range(sx.start, sx.stop)}

    def _search(self, free, via, pen, sources: set, targets: set, allowed: set):
        """A* from any source node to any target node; nodes are (layer, j, i),
        search states add the direction of the last step (0 none, 1 along x,
        2 along y). Returns the node path or None."""
        step, bend, cvia = self.COST_STEP, self.COST_BEND, self.COST_VIA
        tj = [t[1] for t in targets]
        ti = [t[2] for t in targets]
        jlo, jhi, ilo, ihi = min(tj), max(tj), min(ti), max(ti)

        def h(j, i):
            dj = 0 if jlo <= j <= jhi else min(abs(j - jlo), abs(j - jhi))
            di = 0 if ilo <= i <= ihi else min(abs(i - ilo), abs(i - ihi))
            return 10 * (dj + di)

        best, prev, heap = {}, {}, []
        for s in sorted(sources):
            st = (s[0], s[1], s[2], 0)
            best[st] = 0
            heapq.heappush(heap, (h(s[1], s[2]), 0, st))
        seen = set()
        ny, nx = self.ny, self.nx
        while heap:
            f, g, st = heapq.heappop(heap)
            if st in seen:
                continue
            seen.add(st)
            L, j, i, d = st
            if (L, j, i) in targets:
                path = [(L, j, i)]
                while st in prev:
                    st = prev[st]
                    if (st[0], st[1], st[2]) != path[-1]:
                        path.append((st[0], st[1], st[2]))
                return path[::-1]
            nbrs = []
            for dj, di, nd in ((1, 0, 2), (-1, 0, 2), (0, 1, 1), (0, -1, 1)):
                jj, ii = j + dj, i + di
                if 0 <= jj < ny and 0 <= ii < nx:
                    nbrs.append(((L, jj, ii, nd), step[L] + (bend if d and d != nd else 0)))
            if via[j, i]:
                nbrs.append(((1 - L, j, i, 0), cvia))
            for nb, c in nbrs:
                if nb in seen:
                    continue
                node = (nb[0], nb[1], nb[2])
                if not (free[nb[0]][nb[1], nb[2]] or node in allowed):
                    continue
                if pen is not None and node not in allowed:
                    if nb[0] == L:
                        c += pen[L][nb[1], nb[2]]
                    else:
                        c += pen["via"][j, i]
                ng = g + c
                if ng < best.get(nb, 1 << 60):
                    best[nb] = ng
                    prev[nb] = st
                    heapq.heappush(heap, (ng + h(nb[1], nb[2]), ng, nb))
        return None

    def _penalty(self, net: str, pres: float) -> dict:
        """Cost of a grid point that other nets' routed wires (or pads, contacts)
        hold now, scaled by `pres`, plus what was held there in earlier rounds."""
        ort = self.own_rt.get(net)
        pen = {}
        for L in (M1, POLY):
            held = (self.rt_wire[L] - (ort["wire"][L] if ort else 0)) > 0
            pen[L] = pres * held + self.hist[L]
        held = np.zeros((self.ny, self.nx), bool)
        for L in (M1, POLY):
            held |= (self.rt_pad[L] - (ort["pad"][L] if ort else 0)) > 0
        held |= (self.rt_cont - (ort["cont"] if ort else 0)) > 0
        pen["via"] = pres * held + self.hist[M1] + self.hist[POLY]
        return pen

    def route_net(self, name: str, pres: float):
        """Join net `name`; other nets' routed wires are passable at a cost."""
        net = self.nets[name]
        if not net.terminals:
            return
        term_pts = [self._points(L, b) for L, b in net.terminals]
        for k, pts in enumerate(term_pts):
            if not pts:
                raise RouteError(f"net {name}: terminal {k} lies off the grid", net=name)
        # a GatPoly terminal is entered only where a GatPoly wire may stand (its end
        # caps), never over Activ, where a wire's width would spill onto the channel
        term_pts = [{p for p in pts if p[0] == M1 or not self.poly_block[p[1], p[2]]} for pts in term_pts]
        for k, pts in enumerate(term_pts):
            if not pts:
                raise RouteError(f"net {name}: terminal {k} has no point a wire may reach", net=name)
        allowed = set().union(*term_pts)
        tree = set(term_pts[0])
        joined = {0}
        free, via, _ = self._maps(name, soft=True)
        pen = self._penalty(name, pres)
        while True:
            for k, pts in enumerate(term_pts):
                if k not in joined and pts & tree:
                    joined.add(k)
                    tree |= pts
            if len(joined) == len(term_pts):
                return
            targets = set().union(*(term_pts[k] for k in range(len(term_pts)) if k not in joined))
            path = self._search(free, via, pen, tree, targets, allowed | tree)
            for _ in range(8):
                close = self._close_contacts(path) if path else None
                if close is None:
                    break
                via = via.copy()
                via[close[0], close[1]] = False
                path = self._search(free, via, pen, tree, targets, allowed | tree)
            if path is None:
                missing = [k for k in range(len(term_pts)) if k not in joined]
                raise RouteError(f"net {name}: no path to terminal(s) {missing} "
                                 f"({[net.terminals[k] for k in missing]}) past the fixed shapes", net=name)
            self._draw_path(net, path, free)
            net.paths.append(path)
            tree |= set(path)

    def _close_contacts(self, path: list):
        """(j, i) of a layer change that stands closer than Cnt.b to an earlier one
        of the same path, or None."""
        lim = -(-(2 * self.cont_half + self.r.cont_space) // GRID)
        seen = []
        for k in range(len(path) - 1):
            if path[k][0] != path[k + 1][0]:
                j, i = path[k][1], path[k][2]
                for jj, ii in seen:
                    if max(abs(j - jj), abs(i - ii)) < lim:
                        return (j, i)
                seen.append((j, i))
        return None

    def conflicts(self) -> list:
        """(net, other net) pairs where a routed path of net runs into other's keep-outs."""
        out = []
        for name, net in self.nets.items():
            for other, own in self.own_rt.items():
                if other == name:
                    continue
                bad = False
                for path in net.paths:
                    for k, (L, j, i) in enumerate(path):
                        hit = bool(own["wire"][L][j, i]) or (
                            k + 1 < len(path) and path[k + 1][0] != L and bool(
                                own["pad"][M1][j, i] or own["pad"][POLY][j, i] or own["cont"][j, i]))
                        if hit:
                            self.hist[L][j, i] += self.COST_HIST
                            bad = True
                if bad:
                    out.append((name, other))
        return out

    def _draw_path(self, net: Net, path: list, free=None):
        """Shapes along a path: one box for every run of steps in one direction on
        one layer, and a contact wherever the path changes layer. Where the path
        bends twice within a wire's width (a jog), the jog's bounding box is
        filled, so that no part of the wire is narrower than its width across
        the diagonal; a fill is drawn only where every grid point under it is
        free for the net (`free`), else the jog stays as it is."""
        hw = self.half
        runs = []                     # (layer, first node, last node, direction)
        for k, (a, b) in enumerate(zip(path, path[1:])):
            if a[0] != b[0]:
                # the Metal1 pad's endcaps lie along the Metal1 wire that meets the contact
                m1 = [p for p in (path[k - 1] if k else None, path[k + 2] if k + 2 < len(path) else None)
                      if p is not None and p[0] == M1]
                along_x = bool(m1) and m1[0][1] == a[1]
                self._contact(net, a[2] * GRID, a[1] * GRID, along_x)
                continue
            d = (b[1] - a[1], b[2] - a[2])
            if runs and runs[-1][0] == a[0] and runs[-1][3] == d and runs[-1][2] == a:
                runs[-1] = (a[0], runs[-1][1], b, d)
            else:
                runs.append((a[0], a, b, d))
        if len(path) == 1:
            L, j, i = path[0]
            runs.append((L, path[0], path[0], (0, 0)))
        ends = {path[0], path[-1]}
        for L, a, b, d in runs:
            x1, x2 = sorted((a[2] * GRID, b[2] * GRID))
            y1, y2 = sorted((a[1] * GRID, b[1] * GRID))
            box = db.Box(x1 - hw[L], y1 - hw[L], x2 + hw[L], y2 + hw[L])
            # a run that ends on one of the net's terminals covers that terminal
            # across its whole extent along the run, so that wire and terminal
            # meet in a square corner (no neck narrower than the width)
            for p in (a, b):
                if p not in ends or p[0] != L:
                    continue
                pt = db.Point(p[2] * GRID, p[1] * GRID)
                for tl, tb in net.terminals:
                    if tl == L and tb.contains(pt):
                        if d[1] != 0:      # along x
                            ext = db.Box(min(box.left, tb.left), box.bottom, max(box.right, tb.right), box.top)
                        elif d[0] != 0:    # along y
                            ext = db.Box(box.left, min(box.bottom, tb.bottom), box.right, max(box.top, tb.top))
                        else:
                            continue
                        # only the part over the terminal itself: nothing new is drawn
                        # beside it (no GatPoly over Activ next to a gate, no wider pad)
                        cover = ext & tb
                        if not cover.empty():
                            self._commit(net, L, cover)
            self._commit(net, L, box)

    def _jog_boxes(self, path: list) -> dict:
        """{layer: [Box]}: the bounding box of every window of a path that bends
        twice within a wire's width (a jog), grown by half the width."""
        out = {M1: [], POLY: []}
        n = len(path)
        k = 0
        while k < n:
            L = path[k][0]
            m = k
            jlo = jhi = path[k][1]
            ilo = ihi = path[k][2]
            span = self.half[L] * 2 // GRID
            while m + 1 < n and path[m + 1][0] == L:
                j, i = path[m + 1][1], path[m + 1][2]
                if max(jhi, j) - min(jlo, j) > span or max(ihi, i) - min(ilo, i) > span:
                    break
                m += 1
                jlo, jhi, ilo, ihi = min(jlo, j), max(jhi, j), min(ilo, i), max(ihi, i)
            if jhi > jlo and ihi > ilo:
                h = self.half[L]
                out[L].append(db.Box(ilo * GRID - h, jlo * GRID - h, ihi * GRID + h, jhi * GRID + h))
            k = m if m > k else k + 1
        return out

    def _contact(self, net: Net, x: int, y: int, along_x: bool = False):
        """A Cont with its GatPoly pad (Cnt.d on every side) and its Metal1 pad
        (M1.c1 endcaps on the two sides along the Metal1 wire, M1.c on the others)."""
        hc, hp, hm = self.cont_half, self.pad_half[POLY], self.pad_half[M1]
        self._commit_cont(net, db.Box(x - hc, y - hc, x + hc, y + hc))
        self._commit(net, POLY, db.Box(x - hp, y - hp, x + hp, y + hp))
        hx, hy = (hm, hc) if along_x else (hc, hm)
        self._commit(net, M1, db.Box(x - hx, y - hy, x + hx, y + hy))

    def route(self, order: list):
        """Negotiated routing: every round routes every net (in `order`) with the
        other nets' present wires passable at a cost that grows round by round,
        and adds a lasting cost where two nets met; done when no two nets meet.
        At most MAX_ROUNDS rounds."""
        for name in order:
            if name not in self.nets:
                raise RouteError(f"net {name} in the order is not a net", net=name)
        left = [n for n, net in self.nets.items() if n not in order and net.terminals]
        if left:
            raise RouteError(f"nets not in the routing order: {left}", net=left[0])
        pres = self.COST_PRES
        for rnd in range(1, self.MAX_ROUNDS + 1):
            for name in order:
                self.rip_up(name)
                self.route_net(name, pres)
            bad = self.conflicts()
            self.rounds = rnd
            if os.environ.get("YO_ROUTE_TRACE"):
                print(f"round {rnd}: {len(bad)} conflicts {bad[:6]}", file=sys.stderr)
            if not bad:
                return
            pres *= self.PRES_GROWTH
        raise RouteError(f"nets still meet after {self.MAX_ROUNDS} rounds: {bad}", net=bad[0][0])

    # ------------------------------------------------------------ output
    def regions(self) -> dict:
        """{net: {layer: Region}} of the routed shapes (terminals excluded), with
        same-net gaps narrower than the spacing filled (never over Activ)."""
        keep_off = self.activ.sized(self.r.poly_activ_space)
        everything = {L: db.Region() for L in (M1, POLY)}
        owner = {}
        for name in set(self.nets) | set(self.fixed_shapes):
            for L in (M1, POLY):
                own = db.Region()
                if name in self.nets:
                    for b in self.nets[name].shapes[L]:
                        own.insert(b)
                for b in self.fixed_shapes.get(name, {}).get(L, []):
                    own.insert(b)
                owner[(name, L)] = own
        out = {}
        for name, net in self.nets.items():
            out[name] = {}
            for L in (M1, POLY):
                reg = db.Region()
                full = db.Region()
                for b in net.shapes[L]:
                    reg.insert(b)
                    full.insert(b)
                for lay, b in net.terminals:
                    if lay == L:
                        full.insert(b)
                others = db.Region()
                for (n2, L2), rg in owner.items():
                    if L2 == L and n2 != name:
                        others += rg
                clear = others.sized(self.space[L])
                s = self.space[L] // 2
                # gaps narrower than the spacing between two shapes of the net are
                # closed (a notch there would break M1.b or Gat.b)
                fill = full.merged().sized(s).sized(-s) - full
                # jogs: a path that bends twice within a wire's width is filled,
                # kept the spacing away from every other net's shapes
                jogs = db.Region()
                for path in net.paths:
                    for b in self._jog_boxes(path)[L]:
                        jogs.insert(b)
                fill += jogs - clear
                if L == POLY:
                    fill -= keep_off       # Gat.d: no GatPoly fill next to Activ
                reg = (reg + fill).merged()
                # where two pieces of the net meet at an offset (a wire entering a
                # contact or a gate beside its centre), the corner between them can
                # be narrower than the width across the diagonal: fill it
                w = 2 * self.half[L]
                for _ in range(4):
                    union = (reg + full).merged()
                    thin = union.width_check(w, False, db.Metrics.Euclidian)
                    if thin.is_empty():
                        break
                    patch = db.Region()
                    for ep in thin.each():
                        # the corners facing each other across the neck are
                        # pushed apart: the pair's box grown by half the width,
                        # on the 5 nm grid, kept the spacing away from every
                        # other net's shapes (fixed and routed)
                        bb = ep.bbox().enlarged(w // 2, w // 2)
                        g = 5
                        patch.insert(db.Box(bb.left // g * g, bb.bottom // g * g,
                                            -(-bb.right // g) * g, -(-bb.top // g) * g))
                    patch -= clear
                    if L == POLY:
                        patch -= keep_off
                    reg = (reg + patch).merged()
                    # a patch can leave a new notch beside the net's other shapes
                    union = (reg + full).merged()
                    notch = union.sized(s).sized(-s) - union
                    if L == POLY:
                        notch -= keep_off
                    reg = (reg + notch).merged()
                out[name][L] = reg
        return out


def check_areas(layout: db.Layout, cell: db.Cell, layer_index: int, min_area_um2: float, what: str):
    """Raise RouteError if a merged piece of the layer is below the area rule."""
    reg = db.Region(cell.begin_shapes_rec(layer_index)).merged()
    dbu2 = layout.dbu ** 2
    small = [p for p in reg.each() if p.area() * dbu2 < min_area_um2 - 1e-9]
    if small:
        raise RouteError(f"{what}: {len(small)} piece(s) below {min_area_um2} um2, e.g. {small[0]}")


def _router_for(canvas, bound) -> Router:
    plan = canvas.plan
    router = Router(canvas.r, bound.width(), bound.height())
    for b in plan.activ:
        router.add_activ(b)
    for b in plan.conts:
        router.add_cont(b)
    for name, terms in plan.nets.items():
        if name in SUPPLIES:
            router.add_net(name, [], fixed_only=True)
            for layer, b in terms:
                router.add_shape(name, layer, b)
        else:
            router.add_net(name, terms)
    for name, shapes in plan.fixed.items():
        if name not in router.nets:
            router.add_net(name, [], fixed_only=True)
        for layer, b in shapes:
            router.add_shape(name, layer, b)
    return router


ROUTER_RULES = ("m1_width", "m1_space", "poly_width", "poly_space", "cont_size", "cont_space",
                "cont_poly_enc", "m1_cont_endcap", "poly_activ_space", "cont_poly_activ_space",
                "activ_space", "m1_wide_space", "m1_wide_width", "m1_area", "poly_area")


def _plan_key(router: Router, order: list) -> str:
    """Digest of everything the wiring depends on, as the router sees it: this
    module's text, the rule values it uses, its grid maps (keep-outs of the
    fixed shapes, Activ and Cont blocks, the cell's edges), each net's
    terminals and the order. A change that leaves all of these as they are
    (a shape moved within one grid step where no wire may go anyway) gives the
    same wiring, and the same digest."""
    import hashlib
    h = hashlib.sha256()
    h.update(open(__file__, "rb").read())
    h.update(repr([(k, getattr(router.r, k)) for k in ROUTER_RULES]).encode())
    h.update(repr((router.width, router.height, list(order))).encode())
    for arrs in (router.fix_wire, router.fix_pad, router.edge_block):
        for L in (M1, POLY):
            h.update(np.ascontiguousarray(arrs[L]).tobytes())
    for a in (router.poly_block, router.cont_block, router.via_edge):
        h.update(np.ascontiguousarray(a).tobytes())
    for name in sorted(router.nets):
        h.update(repr((name, [(L, str(b)) for L, b in router.nets[name].terminals])).encode())
    return h.hexdigest()


def _cache_path(key: str):
    from . import kit
    return kit.BUILD / "route_cache" / f"{key}.json"


def _from_cache(key: str):
    """{net: {M1: Region, POLY: Region, "cont": [Box]}} of a wiring routed before
    from the same inputs (build/route_cache/, written by this module in this
    work tree's build); None if there is none or it does not read."""
    import json
    path = _cache_path(key)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        if data.get("key") != key:
            return None
        out = {}
        for name, d in data["nets"].items():
            m1, poly = db.Region(), db.Region()
            for text in d["m1"]:
                m1.insert(db.Polygon.from_s(text))
            for text in d["poly"]:
                poly.insert(db.Polygon.from_s(text))
            out[name] = {M1: m1, POLY: poly, "cont": [db.Box(*c) for c in d["cont"]]}
        return out
    except (ValueError, KeyError, TypeError):
        return None


def _to_cache(key: str, router: "Router"):
    import json
    nets = {}
    for name, layers in router.regions().items():
        nets[name] = {"m1": [str(p) for p in layers[M1].each()],
                      "poly": [str(p) for p in layers[POLY].each()],
                      "cont": [[c.left, c.bottom, c.right, c.top] for c in router.nets[name].contacts]}
    # A temporary name of this process and thread (kit.write_atomic): gates
    # running side by side route the same cell and write the same entry.
    from . import kit
    kit.write_atomic(_cache_path(key), json.dumps({"key": key, "nets": nets}))


PIN_SIZE = 310            # a pin square holds the technology LEF's Via1 Metal1 pads (0.29 x 0.21, 0.21 x 0.29) and meets M1.d alone
PIN_PITCH = 480           # Metal2 tracks of the technology LEF: x = 480 i


def _layer(canvas, name) -> db.Region:
    return db.Region(canvas.cell.begin_shapes_rec(canvas.li[name])).merged()


def place_pins(canvas, pins: dict, width: int, height: int, net_shapes: dict) -> dict:
    """A Metal1 pin square (PIN_SIZE) for each net of `pins` {net: (x, y)
    preferred}, centred on a Metal2 track (x = PIN_PITCH i), M1.b clear of
    every other net's Metal1 (the rails included) and of the cell edge, and
    joined to its net: by touching the net's Metal1, or else by a Cont at its
    centre on a GatPoly pad that touches the net's GatPoly (Cnt.d, Cnt.e,
    Gat.b, Gat.d and Cnt.b kept). The candidate nearest the preferred point
    wins. `net_shapes` {net: {layer: Region}} holds each net's drawn Metal1 and
    GatPoly. Returns {net: box}; raises RouteError if a net has no place."""
    r = canvas.r
    half = PIN_SIZE // 2
    hc = r.cont_size // 2
    hp = hc + r.cont_poly_enc
    out = {}
    for net, (px, py) in pins.items():
        m1 = _layer(canvas, "Metal1")
        poly = _layer(canvas, "GatPoly")
        own_m1 = m1.interacting(net_shapes[net][M1]) if not net_shapes[net][M1].is_empty() else db.Region()
        own_poly = poly.interacting(net_shapes[net][POLY]) if not net_shapes[net][POLY].is_empty() else db.Region()
        other_m1 = m1 - own_m1
        other_poly = poly - own_poly
        activ = _layer(canvas, "Activ")
        conts = _layer(canvas, "Cont")
        cands = []
        for x in range(PIN_PITCH, width, PIN_PITCH):
            if x - half < r.m1_space // 2 or x + half > width - r.m1_space // 2:
                continue
            for y in range(half, height - half + 1, GRID):
                cands.append((abs(x - px) + abs(y - py), x, y))
        cands.sort()
        chosen = None
        for _, x, y in cands:
            box = db.Box(x - half, y - half, x + half, y + half)
            reg = db.Region(box)
            if not reg.sized(r.m1_space - 1).interacting(other_m1).is_empty():
                continue
            if not reg.interacting(own_m1).is_empty():
                chosen = (box, None)
                break
            pad = db.Region(db.Box(x - hp, y - hp, x + hp, y + hp))
            cont = db.Region(db.Box(x - hc, y - hc, x + hc, y + hc))
            if (pad.interacting(own_poly).is_empty()
                    or not pad.sized(r.poly_space - 1).interacting(other_poly).is_empty()
                    or not pad.sized(r.poly_activ_space - 1).interacting(activ).is_empty()
                    or not cont.sized(r.cont_poly_activ_space - 1).interacting(activ).is_empty()
                    or not cont.sized(r.cont_space - 1).interacting(conts).is_empty()):
                continue
            chosen = (box, (x, y))
            break
        if chosen is None:
            raise RouteError(f"pin {net}: no place for a {PIN_SIZE} nm pin on a Metal2 track", net=net)
        box, c = chosen
        if c:
            canvas.rect("GatPoly", c[0] - hp, c[1] - hp, c[0] + hp, c[1] + hp)
            canvas.rect("Cont", c[0] - hc, c[1] - hc, c[0] + hc, c[1] + hc)
        canvas.pin(net, box.left, box.bottom, box.right, box.top)
        # where the pin meets its net's Metal1 beside a corner, close the notch
        # between them (M1.b), never nearer than M1.b to another net
        if c is None:
            u = (own_m1 + db.Region(box)).merged()
            s = r.m1_space // 2
            notch = u.sized(s).sized(-s) - u - other_m1.sized(r.m1_space)
            canvas.region("Metal1", notch)
        out[net] = box
    return out


def route_canvas(canvas, order: list, pins: dict | None = None) -> dict:
    """Route the nets of canvas.plan in `order` and draw the wires and contacts
    into the canvas's cell. Every net of the plan but the supplies must be in
    the order; the supplies' straps and rails are obstacles only. `pins`
    {net: (x, y)} places each signal pin after the wiring (place_pins).
    On a failure, what was routed is drawn before the error is raised, so that
    it can be seen. A wiring is kept in build/route_cache/ under the digest of
    its inputs (`_plan_key`), so that the same cell built again in the same
    work tree (by the gates after `make`) is drawn from it rather than routed
    again; a fresh clone starts with none."""
    bound = db.Region(canvas.cell.begin_shapes_rec(canvas.li["prBoundary"])).bbox()
    if bound.empty():
        raise RouteError("the cell has no prBoundary: draw the frame first")
    router = _router_for(canvas, bound)
    key = _plan_key(router, order)
    wiring = _from_cache(key)
    if wiring is None:
        try:
            router.route(list(order))
        finally:
            _draw(canvas, router)
        _to_cache(key, router)
        wiring = {n: {M1: rg[M1], POLY: rg[POLY], "cont": router.nets[n].contacts}
                  for n, rg in router.regions().items()}
    else:
        for name, w in wiring.items():
            canvas.region("Metal1", w[M1])
            canvas.region("GatPoly", w[POLY])
            for c in w["cont"]:
                canvas.rect("Cont", c.left, c.bottom, c.right, c.top)
    if pins:
        shapes = {}
        for net in pins:
            m1, poly = db.Region(), db.Region()
            for L, b in canvas.plan.nets.get(net, []):
                (m1 if L == M1 else poly).insert(b)
            if net in wiring:
                m1 += wiring[net][M1]
                poly += wiring[net][POLY]
            shapes[net] = {M1: m1, POLY: poly}
        place_pins(canvas, pins, bound.width(), bound.height(), shapes)
    r = canvas.r
    check_areas(canvas.ly, canvas.cell, canvas.li["Metal1"], r.m1_area / 1000, "Metal1 (M1.d)")
    check_areas(canvas.ly, canvas.cell, canvas.li["GatPoly"], r.poly_area / 1000, "GatPoly (Gat.e)")
    return wiring


def _draw(canvas, router):
    for name, layers in router.regions().items():
        canvas.region("Metal1", layers[M1])
        canvas.region("GatPoly", layers[POLY])
        for c in router.nets[name].contacts:
            canvas.rect("Cont", c.left, c.bottom, c.right, c.top)
