"""Drawing primitives on klayout.db, sized from the rule table (the specification, section 3).

All coordinates are integers in nm (database unit 1 nm). A `Canvas` draws into one
cell; `Canvas.half(top)` returns a view whose y runs from the cell's outer VSS rail
towards the middle VDD rail, so that the upper half of a double-height cell is drawn
with the same code as the lower half, mirrored about the middle rail.

Cells draw on Activ, GatPoly, Cont, Metal1, pSD and NWell only (the specification,
section 2.6): there is no Via1 or Metal2 here. Devices are drawn as chains
(`Half.chain`): diffusion columns and gates alternate at the contacted gate pitch,
one contact per diffusion next to the row's outer edge, and every shape that a net
owns is recorded in a `Plan` for the router (yokededge.route)."""
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from . import rules as rules_mod
from .route import M1, POLY

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
    "NWell": (31, 0), "prBoundary": (189, 4),
}


def nm(um: float) -> int:
    return int(round(um * 1000))


class Rules:
    """Rule-table values in nm, as attributes (e.g. r.m1_space)."""

    def __init__(self, path=None):
        for name, value in rules_mod.values(path).items():
            setattr(self, name, nm(value))


@dataclass
class Plan:
    """What the router needs from a drawing: every Activ and Cont box, and per
    net the Metal1 and GatPoly shapes it owns (global coordinates)."""
    activ: list = field(default_factory=list)
    conts: list = field(default_factory=list)
    nets: dict = field(default_factory=lambda: defaultdict(list))   # net -> [(layer, db.Box)]
    fixed: dict = field(default_factory=lambda: defaultdict(list))  # net -> [(layer, db.Box)], not terminals

    def own(self, net: str, layer: int, box: db.Box, terminal: bool = True):
        (self.nets if terminal else self.fixed)[net].append((layer, box))


class Canvas:
    def __init__(self, layout: db.Layout, cell: db.Cell, rules: Rules, height: int):
        self.ly, self.cell, self.r, self.height = layout, cell, rules, height
        self.li = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
        self.plan = Plan()

    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} rectangle {x1},{y1},{x2},{y2}")
        box = db.Box(x1, y1, x2, y2)
        self.cell.shapes(self.li[layer]).insert(box)
        return box

    def region(self, layer: str, region: db.Region):
        self.cell.shapes(self.li[layer]).insert(region)

    def label(self, text: str, x: int, y: int):
        self.cell.shapes(self.li["Metal1.label"]).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, name: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        """A Metal1 pin: drawn metal, pin shape and label (as the kit's cells do)."""
        box = self.rect("Metal1", x1, y1, x2, y2)
        self.rect("Metal1.pin", x1, y1, x2, y2)
        self.label(name, (x1 + x2) // 2, (y1 + y2) // 2)
        return box

    def half(self, top: bool) -> "Half":
        return Half(self, top)


class Half:
    """Draws in local coordinates; the upper half is mirrored about y = height / 2."""

    def __init__(self, canvas: Canvas, top: bool):
        self.c, self.r, self.top = canvas, canvas.r, top
        self.plan = canvas.plan

    def y(self, y: int) -> int:
        return self.c.height - y if self.top else y

    def rect(self, layer, x1, y1, x2, y2) -> db.Box:
        return self.c.rect(layer, x1, self.y(y1), x2, self.y(y2))

    # --- devices -------------------------------------------------------
    def col_pitch(self) -> int:
        """Contacted gate pitch / 2: from a gate's centre to the next contact's."""
        r = self.r
        return r.poly_width // 2 + r.cont_gate_space + r.cont_size // 2

    def chain(self, kind: str, x0: int, seq: list, edge: int, grow: int | None = None) -> dict:
        """One Activ chain of series/parallel devices sharing diffusions.

        seq alternates diffusion nets and gates: [net0, (gate_net, w), net1,
        (gate_net, w), net2, ...]; column k (x0 + k * col_pitch) holds seq[k].
        A diffusion given as (net, "far") has its contact at the far side of the
        row (next to the narrower of its devices' far edges), so that a wire can
        pass between the row's edge and that contact.
        The row grows from `edge` (local y) by each device's width, up (grow = +1,
        the default for kind 'n') or down (grow = -1, the default for kind 'p');
        the contacts sit next to `edge`. A diffusion of net 'VSS' ('VDD') is
        strapped to its rail. Returns {column: x} of the chain's columns."""
        r = self.r
        s = self.col_pitch()
        ext = r.cont_size // 2 + r.cont_activ_enc
        hc = r.cont_size // 2
        hg = r.poly_width // 2
        if kind not in ("n", "p"):
            raise ValueError(f"kind {kind!r}: 'n' or 'p'")
        sign = grow if grow is not None else (1 if kind == "n" else -1)
        xs = {k: x0 + k * s for k in range(len(seq))}
        if len(seq) < 3 or len(seq) % 2 == 0:
            raise ValueError(f"a chain alternates diffusions and gates: {seq}")
        widths = {k: seq[k][1] for k in range(1, len(seq), 2)}
        # Activ: each device at its own width over its gate and Act.c beyond it,
        # each diffusion column at the width of its narrower device, so that a
        # wider device's Activ keeps Gat.d from its narrower neighbour's gate
        sd = hg + r.activ_ext
        for k in range(1, len(seq), 2):
            w = widths[k]
            self.plan.activ.append(self.rect("Activ", xs[k] - sd, edge, xs[k] + sd, edge + sign * w))
        for j in range(0, len(seq), 2):
            h = min(widths[k] for k in (j - 1, j + 1) if k in widths)
            self.plan.activ.append(self.rect("Activ", xs[j] - ext, edge, xs[j] + ext, edge + sign * h))
        for k in range(1, len(seq), 2):
            gnet, w = seq[k]
            g = self.rect("GatPoly", xs[k] - hg, edge - sign * r.poly_endcap,
                          xs[k] + hg, edge + sign * (w + r.poly_endcap))
            self.plan.own(gnet, POLY, g)
        near = edge + sign * (r.cont_activ_enc + hc)
        for k in range(0, len(seq), 2):
            net, yc = seq[k], near
            if isinstance(net, tuple):
                net, where = net
                if where != "far":
                    raise ValueError(f"diffusion {seq[k]}: the only option is 'far'")
                w = min(widths[j] for j in (k - 1, k + 1) if j in widths)
                yc = edge + sign * (w - r.cont_activ_enc - hc)
            cont = self.rect("Cont", xs[k] - hc, yc - hc, xs[k] + hc, yc + hc)
            self.plan.conts.append(cont)
            pad = self.rect("Metal1", xs[k] - hc, yc - hc - r.m1_cont_endcap,
                            xs[k] + hc, yc + hc + r.m1_cont_endcap)
            if net in ("VSS", "VDD"):
                # strap to the half's rail: local y = 0 (VSS) or the middle of the cell (VDD)
                rail = 0 if net == "VSS" else self.c.height // 2
                self.plan.own(net, M1, self.rect("Metal1", xs[k] - hc, yc, xs[k] + hc, rail))
            self.plan.own(net, M1, pad)
        return xs

    def gate_stub(self, net: str, x: int, y1: int, y2: int) -> db.Box:
        """A GatPoly line of the gate width from y1 to y2 (local), owned by net."""
        h = self.r.poly_width // 2
        b = self.rect("GatPoly", x - h, y1, x + h, y2)
        self.plan.own(net, POLY, b)
        return b

    def m1(self, net: str, x1: int, y1: int, x2: int, y2: int, terminal: bool = True) -> db.Box:
        b = self.rect("Metal1", x1, y1, x2, y2)
        self.plan.own(net, M1, b, terminal)
        return b
