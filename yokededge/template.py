"""The double-height cell frame (the specification, section 2).

The kit's rows are 3.78 um; a project cell spans two of them (7.56 um) on the
project's own SITE `yo_dh` (0.48 x 7.56), placed on a kit row pair whose shared
rail is VDD. Rails, wells, implants and tap strips repeat the kit's cells' edges
(read off the kit's sg13g2_inv_1, the specification, section 2.2-2.3), so the
cells abut each other, their mirror images and kit cells:
  - Metal1 rails 0.44 wide: VSS centred on y = 0 and y = 7.56, VDD on y = 3.78;
  - substrate tap strips: p+ Activ 0.30 high on both VSS rails, inside pSD
    that overhangs the cell edge by 0.07; NWell tie strip: n+ Activ from
    3.63 to 3.93 (no pSD) under the VDD rail; tap contacts every 0.48 from x = 0.24;
  - NWell from 1.75 to 5.81, 0.24 past each cell edge; pSD over the PMOS of each
    half, from 1.76 to 3.60 and from 3.96 to 5.80, 0.07 past each edge.
Half layout (2.5 of the specification): the path transparent while CLK is low
is drawn in the upper half, the one transparent while CLK is high in the lower.

Pins (the specification, section 2.4): signal pins are Metal1 shapes, labelled
on Metal1.label; each covers at least one x = 0.48 i (a Metal2 routing track of
the kit's technology LEF, pitch 0.48, offset 0), so that the router can drop a
Via1 onto it from a Metal2 track. Power pins are the rails.
"""
from .draw import Canvas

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


def frame(canvas: Canvas, width: int):
    """Rails, taps, wells, implants, boundary and power pins of a cell `width` nm wide."""
    if width % SITE_W:
        raise ValueError(f"cell width {width} is not a multiple of {SITE_W}")
    c, r = canvas, canvas.r
    hc = r.cont_size // 2
    for yc, name in ((0, "VSS"), (ROW_H, "VDD"), (HEIGHT, "VSS")):
        c.pin(name, 0, yc - RAIL_HALF, width, yc + RAIL_HALF)
        x = TAP_CONT_X0
        while x + hc <= width:
            c.rect("Cont", x - hc, yc - hc, x + hc, yc + hc)
            x += SITE_W
    for yc in (0, HEIGHT):
        c.rect("Activ", 0, yc - PTAP_HALF, width, yc + PTAP_HALF)
        c.rect("pSD", -PSD_OVERHANG, yc - PSD_PTAP_HALF, width + PSD_OVERHANG, yc + PSD_PTAP_HALF)
    c.rect("Activ", 0, NTAP[0], width, NTAP[1])
    for y1, y2 in (PSD_PMOS, (HEIGHT - PSD_PMOS[1], HEIGHT - PSD_PMOS[0])):
        c.rect("pSD", -PSD_OVERHANG, y1, width + PSD_OVERHANG, y2)
    c.rect("NWell", -NWELL_OVERHANG, NWELL[0], width + NWELL_OVERHANG, NWELL[1])
    c.rect("prBoundary", 0, 0, width, HEIGHT)
