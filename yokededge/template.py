"""The double-height cell frame, template v2 (the specification, sections 2 and 2.6).

The kit's rows are 3.78 um; a project cell spans two of them (7.56 um) on the
project's own SITE `yo_dh` (0.48 x 7.56), placed on a kit row pair whose shared
rail is VDD. Rails, wells, implants and tap strips repeat the kit's cells' edges
(read off the kit's sg13g2_inv_1, the specification, sections 2.2-2.3), so the
cells abut each other, their mirror images and kit cells:
  - Metal1 rails 0.44 wide over the whole width: VSS centred on y = 0 and
    y = 7.56, VDD on y = 3.78; they are never cut;
  - substrate tap strips: p+ Activ 0.30 high under both VSS rails, inside pSD
    that overhangs the cell edge by 0.07; NWell tie strip: n+ Activ from
    3.63 to 3.93 (no pSD) under the VDD rail;
  - NWell from 1.75 to 5.81, 0.24 past each cell edge; pSD over the PMOS of each
    half, from 1.76 to 3.60 and from 3.96 to 5.80, 0.07 past each edge.
Half layout (2.5 of the specification): the path transparent while CLK is low
is drawn in the upper half, the one transparent while CLK is high in the lower.

Inside wiring (2.6 of the specification): GatPoly and Metal1 only; no shape on
Via1, Metal2 or above, so every Metal2 track over a cell is the router's and
the platform's power grid may drop a via stack onto any rail at any x. A net
that passes between the halves crosses the middle rail in GatPoly: a vertical
GatPoly line (`CROSS_HALF` either side of y = 3.78) through a gap in the NWell
tie strip, `crossing_gap()` wide (GatPoly width plus Gat.d on each side), under
the whole Metal1 rail. A crossing sits on a tap contact position
(x = 0.24 + 0.48 i), so that it takes the place of exactly one tie contact.

The tap rule kept by every cell of N sites (served kit rules: LU.a, every
P+Activ in NWell within 20 um of an NWell tie; LU.d and LU.d1, tie Activ at
most 6 um beyond its nearest Cont):
  - under each VSS rail, N substrate-tap contacts, at x = 0.24 + 0.48 i;
  - under the VDD rail, a tie contact at every x = 0.24 + 0.48 i except where a
    crossing stands; the crossings are at least 0.96 um apart and at most
    floor(N / 2) of them, so that every tie segment holds a contact and the
    cell holds at least ceil(N / 2) tie contacts. A cell is at most 20 um wide,
    so one tie contact of its own meets LU.a for all its PMOS.
`frame()` refuses a crossing list that breaks the rule; the template gate
(yokededge.templategate) and the kit's DRC check it on every built cell.

Pins (the specification, section 2.4): signal pins are Metal1 shapes, labelled
on Metal1.label; each holds, centred on some x = 0.48 i (a Metal2 routing track
of the kit's technology LEF, pitch 0.48, offset 0), the Metal1 pad of the
technology LEF's Via1, so that the router can drop a Via1 onto it from a Metal2
track. Power pins are the rails.
"""
from .draw import Canvas
from .route import M1, POLY

SITE = "yo_dh"
SITE_W = 480
ROW_H = 3780
HEIGHT = 2 * ROW_H
M2_PITCH = 480
M1_PITCH = 420

RAIL_HALF = 220
PTAP_HALF = 150
NTAP = (3630, 3930)
TAP_CONT_X0 = 240
PSD_OVERHANG = 70
PSD_PTAP_HALF = 180
PSD_PMOS = (1760, 3600)
NWELL = (1750, HEIGHT - 1750)
NWELL_OVERHANG = 240
CROSS_HALF = 400          # a crossing's GatPoly reaches this far either side of the VDD rail's centre
CROSS_MIN_PITCH = 2 * SITE_W


class TemplateError(ValueError):
    """A frame that would break the template's rules."""


def tap_positions(width: int) -> list[int]:
    return list(range(TAP_CONT_X0, width, SITE_W))


def crossing_gap(rules) -> int:
    """Width of the gap in the NWell tie strip around a crossing's GatPoly."""
    return rules.poly_width + 2 * rules.poly_tie_space


def check_crossings(width: int, xs: list[int]):
    n = width // SITE_W
    taps = set(tap_positions(width))
    xs = sorted(xs)
    if len(xs) > n // 2:
        raise TemplateError(f"{len(xs)} crossings in a cell of {n} sites: at most {n // 2}")
    for x in xs:
        if x not in taps:
            raise TemplateError(f"crossing at x = {x} nm is not on a tap position 240 + 480 i")
    for a, b in zip(xs, xs[1:]):
        if b - a < CROSS_MIN_PITCH:
            raise TemplateError(f"crossings at {a} and {b} nm are closer than {CROSS_MIN_PITCH} nm")


def frame(canvas: Canvas, width: int, crossings: dict | None = None):
    """Rails, taps, wells, implants, boundary and power pins of a cell `width` nm
    wide, and the GatPoly of each crossing {net: x}. Everything a net owns is
    recorded in canvas.plan for the router."""
    if width % SITE_W:
        raise TemplateError(f"cell width {width} is not a multiple of {SITE_W}")
    crossings = dict(crossings or {})
    check_crossings(width, list(crossings.values()))
    c, r = canvas, canvas.r
    hc = r.cont_size // 2
    gap = crossing_gap(r) // 2
    cross_x = sorted(crossings.values())
    for yc, name in ((0, "VSS"), (ROW_H, "VDD"), (HEIGHT, "VSS")):
        c.plan.own(name, M1, c.pin(name, 0, yc - RAIL_HALF, width, yc + RAIL_HALF))
        for x in tap_positions(width):
            if name == "VDD" and x in cross_x:
                continue
            c.plan.conts.append(c.rect("Cont", x - hc, yc - hc, x + hc, yc + hc))
    for yc in (0, HEIGHT):
        c.plan.activ.append(c.rect("Activ", 0, yc - PTAP_HALF, width, yc + PTAP_HALF))
        c.rect("pSD", -PSD_OVERHANG, yc - PSD_PTAP_HALF, width + PSD_OVERHANG, yc + PSD_PTAP_HALF)
    edges = [0] + [e for x in cross_x for e in (x - gap, x + gap)] + [width]
    for x1, x2 in zip(edges[::2], edges[1::2]):
        # a sliver between a crossing and the cell edge, too narrow for a
        # contact, is left out (Act.a, Act.d); the neighbour's tie ends at its edge
        if x2 - x1 >= r.cont_size + 2 * r.cont_activ_enc:
            c.plan.activ.append(c.rect("Activ", x1, NTAP[0], x2, NTAP[1]))
    for net, x in crossings.items():
        h = r.poly_width // 2
        c.plan.own(net, POLY, c.rect("GatPoly", x - h, ROW_H - CROSS_HALF, x + h, ROW_H + CROSS_HALF))
    for y1, y2 in (PSD_PMOS, (HEIGHT - PSD_PMOS[1], HEIGHT - PSD_PMOS[0])):
        c.rect("pSD", -PSD_OVERHANG, y1, width + PSD_OVERHANG, y2)
    c.rect("NWell", -NWELL_OVERHANG, NWELL[0], width + NWELL_OVERHANG, NWELL[1])
    c.rect("prBoundary", 0, 0, width, HEIGHT)
