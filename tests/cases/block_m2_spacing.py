# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of the routed
# block's 6_final.gds; never applied to a product file).
# Adds a Metal2 bar 0.20 um beside a Metal2 wire of the top cell, below the
# kit's M2.b spacing (0.21 um): the kit's DRC must report M2.b.
from pathlib import Path

import klayout.db as kdb

GAP_UM = 0.20


def plant(gds_in, gds_out, top: str) -> tuple:
    ly = kdb.Layout()
    ly.read(str(gds_in))
    c = ly.cell(top)
    m2 = ly.find_layer(10, 0)
    if c is None or m2 is None:
        raise ValueError(f"{gds_in}: no cell {top} or no Metal2")
    everything = kdb.Region(c.begin_shapes_rec(m2)).merged()
    gap, w, h = (round(v / ly.dbu) for v in (GAP_UM, 0.30, 1.00))
    # the first wire with room for the bar and nothing else Metal2 near it
    for poly in kdb.Region(c.shapes(m2)).merged().each():
        b = poly.bbox()
        bar = kdb.Box(b.right + gap, b.bottom, b.right + gap + w, b.bottom + h)
        near = kdb.Region(bar.enlarged(gap + 1, gap + 1)) & everything
        others = near - kdb.Region(poly).sized(gap)
        if (near.merged().count() == 1) and others.is_empty():
            c.shapes(m2).insert(bar)
            ly.write(str(gds_out))
            return (bar.left * ly.dbu, bar.bottom * ly.dbu)
    raise ValueError(f"{gds_in}: no Metal2 wire with room beside it")
