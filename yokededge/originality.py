"""Originality (the specification, section 7.6): a KLayout XOR of Activ,
GatPoly and Metal1 between each project cell and every cell of the kit's
sg13g2_stdcell GDS. Two cells are equal when the XOR is empty on all three
layers.

Each project cell is compared whole, and (so that a double-height cell built
from two kit cells stacked is caught too) row by row: each 3.78 um row of
it, brought upright (an upper row of a double-height cell is mirrored about
the middle rail), against each kit cell. Every comparison is made with the
kit cell as drawn (R0) and mirrored about its vertical axis (MY), both with
their prBoundary at the origin.

CLI: `python -m yokededge.originality <cell> [...]` reads build/<cell>/<cell>.gds."""
import sys
from pathlib import Path

from . import kit

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)


class OriginalityError(RuntimeError):
    """The comparison could not be made."""


def _boundary(ly, c):
    li = ly.find_layer(*BOUNDARY)
    if li is None or c.bbox_per_layer(li).empty():
        raise OriginalityError(f"{c.name}: no prBoundary 189/4")
    b = c.bbox_per_layer(li)
    if (b.left, b.bottom) != (0, 0):
        raise OriginalityError(f"{c.name}: prBoundary {b} not at the origin")
    return b


def _layers(ly, c, trans=None, window=None) -> dict:
    """Merged regions of the three layers, transformed, then clipped to window."""
    import klayout.db as kdb
    out = {}
    for name, ld in LAYERS.items():
        li = ly.find_layer(*ld)
        reg = kdb.Region(c.begin_shapes_rec(li)) if li is not None else kdb.Region()
        if trans is not None:
            reg = reg.transformed(trans)
        if window is not None:
            reg = reg & kdb.Region(window)
        out[name] = reg.merged()
    return out


def equal(a: dict, b: dict) -> bool:
    """True when the XOR of a and b is empty on every layer."""
    return all((a[n] ^ b[n]).is_empty() for n in LAYERS)


def kit_variants(kit_ly, c, window=None) -> dict:
    """{variant: layers} of one kit cell: R0 and MY, boundary at the origin."""
    import klayout.db as kdb
    b = _boundary(kit_ly, c)
    my = kdb.Trans(2, True, b.width(), 0)          # mirror about the vertical axis
    return {"R0": _layers(kit_ly, c, None, window), "MY": _layers(kit_ly, c, my, window)}


def find_equal(gds, cell: str, kit_gds=None) -> dict:
    """Compare `cell` of gds with every kit cell.

    Returns {"equal": [(kit cell, part, variant)], "compared": number of kit
    cells}; part is "whole" or "row <k>". Raises OriginalityError when a
    layout or cell is missing or the kit GDS holds no cells."""
    import klayout.db as kdb
    from .layout import read_cell
    ly, c = read_cell(gds, cell, OriginalityError)
    kit_ly = kdb.Layout()
    kit_ly.read(str(kit_gds or kit.kit_file(kit.STD_GDS)))
    if abs(kit_ly.dbu - ly.dbu) > 1e-12:
        raise OriginalityError("database units of the cell and the kit differ")
    kit_cells = [k for k in kit_ly.each_cell() if k.name.startswith("sg13g2_")]
    if not kit_cells:
        raise OriginalityError("the kit GDS holds no sg13g2_ cells")
    b = _boundary(ly, c)
    whole = _layers(ly, c)
    row_h = _boundary(kit_ly, kit_cells[0]).height()
    rows = []
    if b.height() % row_h != 0:
        raise OriginalityError(f"{cell}: height {b.height()} is not a whole number of kit rows "
                               f"({row_h}): its rows cannot be compared with the kit's cells")
    for k in range(b.height() // row_h):
        y0 = k * row_h
        # bring row k upright: odd rows are mirrored about their bottom edge
        t = kdb.Trans(0, False, 0, -y0) if k % 2 == 0 else kdb.Trans(0, True, 0, y0 + row_h)
        rows.append((f"row {k}", _layers(ly, c, t, kdb.Box(0, 0, b.width(), row_h))))
    found = []
    for kc in kit_cells:
        kb = _boundary(kit_ly, kc)
        for var, layers in kit_variants(kit_ly, kc).items():
            if equal(whole, layers):
                found.append((kc.name, "whole", var))
        clipped = kit_variants(kit_ly, kc, kdb.Box(0, 0, kb.width(), row_h))
        for part, layers in rows:
            for var, kl in clipped.items():
                if equal(layers, kl):
                    found.append((kc.name, part, var))
    return {"equal": found, "compared": len(kit_cells)}


def main(argv) -> int:
    if not argv:
        print("usage: python -m yokededge.originality <cell> [...]", file=sys.stderr)
        return 2
    bad = 0
    for cell in argv:
        res = find_equal(kit.BUILD / cell / f"{cell}.gds", cell)
        print(f"{cell}: compared with {res['compared']} kit cells; equal to: {res['equal'] or 'none'}")
        bad += bool(res["equal"])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
