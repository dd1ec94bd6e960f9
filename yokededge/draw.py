"""Drawing primitives on klayout.db, sized from the rule table (the specification, section 3).

All coordinates are integers in nm (database unit 1 nm). A `Canvas` draws into one
cell; `Canvas.half(top)` returns a view whose y runs from the cell's outer VSS rail
towards the middle VDD rail, so that the upper half of a double-height cell is drawn
with the same code as the lower half, mirrored about the middle rail."""
import klayout.db as db

from . import rules as rules_mod

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0), "prBoundary": (189, 4),
}


def nm(um: float) -> int:
    return int(round(um * 1000))


class Rules:
    """Rule-table values in nm, as attributes (e.g. r.m1_space)."""

    def __init__(self, path=None):
        for name, value in rules_mod.values(path).items():
            setattr(self, name, nm(value))


class Canvas:
    def __init__(self, layout: db.Layout, cell: db.Cell, rules: Rules, height: int):
        self.ly, self.cell, self.r, self.height = layout, cell, rules, height
        self.li = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} rectangle {x1},{y1},{x2},{y2}")
        self.cell.shapes(self.li[layer]).insert(db.Box(x1, y1, x2, y2))

    def label(self, text: str, x: int, y: int):
        self.cell.shapes(self.li["Metal1.label"]).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, name: str, x1: int, y1: int, x2: int, y2: int):
        """A Metal1 pin: drawn metal, pin shape and label (as the kit's cells do)."""
        self.rect("Metal1", x1, y1, x2, y2)
        self.rect("Metal1.pin", x1, y1, x2, y2)
        self.label(name, (x1 + x2) // 2, (y1 + y2) // 2)

    def half(self, top: bool) -> "Half":
        return Half(self, top)


class Half:
    """Draws in local coordinates; the upper half is mirrored about y = height / 2."""

    def __init__(self, canvas: Canvas, top: bool):
        self.c, self.r, self.top = canvas, canvas.r, top

    def y(self, y: int) -> int:
        return self.c.height - y if self.top else y

    def rect(self, layer, x1, y1, x2, y2):
        self.c.rect(layer, x1, self.y(y1), x2, self.y(y2))

    # --- devices -------------------------------------------------------
    def activ(self, x1, x2, y1, y2):
        self.rect("Activ", x1, y1, x2, y2)

    def gate(self, x: int, y1: int, y2: int):
        """A vertical GatPoly line of the drawn gate length centred on x."""
        h = self.r.poly_width // 2
        self.rect("GatPoly", x - h, y1, x + h, y2)

    def contacts(self, x: int, y1: int, y2: int) -> tuple[int, int]:
        """As many Cont squares as fit in [y1, y2] (Activ edges), centred; Metal1
        over them with the endcap at both ends. Returns the Metal1 extent."""
        r = self.r
        lo, hi = y1 + r.cont_activ_enc, y2 - r.cont_activ_enc
        pitch = r.cont_size + r.cont_space
        n = (hi - lo + r.cont_space) // pitch
        if n < 1:
            raise ValueError(f"no room for a contact between {y1} and {y2}")
        span = n * r.cont_size + (n - 1) * r.cont_space
        y0 = lo + ((hi - lo - span) // 2 // 5) * 5
        hc = r.cont_size // 2
        for i in range(n):
            yc = y0 + i * pitch + hc
            self.rect("Cont", x - hc, yc - hc, x + hc, yc + hc)
        m1 = (y0 - r.m1_cont_endcap, y0 + span + r.m1_cont_endcap)
        self.rect("Metal1", x - hc, m1[0], x + hc, m1[1])
        return m1

    def poly_contact(self, x: int, y: int):
        """Cont on a GatPoly pad; Metal1 with its endcaps along x."""
        r = self.r
        hc = r.cont_size // 2
        hp = hc + r.cont_poly_enc
        self.rect("GatPoly", x - hp, y - hp, x + hp, y + hp)
        self.rect("Cont", x - hc, y - hc, x + hc, y + hc)
        self.rect("Metal1", x - hc - r.m1_cont_endcap, y - hc, x + hc + r.m1_cont_endcap, y + hc)

    def via1(self, x: int, y: int, m1_along_y: bool = False):
        """Via1 with its Metal1 pad (endcaps along x, or along y) and a Metal2 pad
        with endcaps along y (Metal2 runs vertically in the cells)."""
        r = self.r
        hv = r.via1_size // 2
        self.rect("Via1", x - hv, y - hv, x + hv, y + hv)
        if m1_along_y:
            # a pad on a single contact stands alone: widen it to the Metal1 area rule
            h = 2 * (hv + r.via1_m1_endcap)
            w = max(2 * (hv + r.via1_m1_enc), -(-r.m1_area * 1000 // h))
            hw = -(-w // 10) * 5
            self.rect("Metal1", x - hw, y - hv - r.via1_m1_endcap, x + hw, y + hv + r.via1_m1_endcap)
        else:
            self.rect("Metal1", x - hv - r.via1_m1_endcap, y - hv - r.via1_m1_enc,
                      x + hv + r.via1_m1_endcap, y + hv + r.via1_m1_enc)
        hm = max(r.m2_width // 2, hv + r.m2_via1_enc)
        self.rect("Metal2", x - hm, y - hv - r.m2_via1_endcap, x + hm, y + hv + r.m2_via1_endcap)

    # --- wires -----------------------------------------------------------
    def m1_h(self, x1: int, x2: int, y: int):
        h = self.r.m1_width // 2
        x1, x2 = sorted((x1, x2))
        self.rect("Metal1", x1 - h, y - h, x2 + h, y + h)

    def m1_v(self, x: int, y1: int, y2: int):
        h = self.r.m1_width // 2
        self.rect("Metal1", x - h, y1, x + h, y2)

    def m2_v(self, x: int, y1: int, y2: int):
        h = self.r.m2_width // 2
        self.rect("Metal2", x - h, y1, x + h, y2)
