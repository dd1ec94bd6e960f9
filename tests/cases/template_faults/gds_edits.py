# Deliberate test bug: planted faults of the template gate (tests/test_template.py).
# Each function damages a COPY of a built cell GDS in place with klayout.db:
# a cut or narrowed rail, a moved or narrowed signal pin, NWell-tie contacts
# removed or the tie strip cut, a truncated (garbled) file, a removed file.
"""Post-edits of a built cell GDS (database unit 1 nm). Every function takes
the path of a GDS copy and the cell name and rewrites the file."""
from pathlib import Path

import klayout.db as db

METAL1, PIN, LABEL, ACTIV, CONT = (8, 0), (8, 2), (8, 25), (1, 0), (6, 0)


def _open(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    c.flatten(True)
    return ly, c


def _replace(ly, c, ld, region):
    li = ly.layer(*ld)
    c.shapes(li).clear()
    c.shapes(li).insert(region)


def remove_box(gds, cell, ld, box) -> None:
    """Remove the part of layer ld inside box = (x1, y1, x2, y2)."""
    ly, c = _open(gds, cell)
    li = ly.layer(*ld)
    reg = db.Region(c.shapes(li)) - db.Region(db.Box(*box))
    _replace(ly, c, ld, reg)
    ly.write(str(gds))


def cut_rail(gds, cell, x1, y1, x2, y2) -> None:
    """A gap in the drawn Metal1 (8/0) of a rail: the box (x1, y1, x2, y2) is
    removed from Metal1; the pin shape and label stay as they were."""
    remove_box(gds, cell, METAL1, (x1, y1, x2, y2))


def reshape_pin(gds, cell, pin, width, height, dx=0, pitch=480) -> None:
    """Replace the Metal1 pin shape (8/2) carrying label `pin`, and the drawn
    Metal1 under it, by one width x height rectangle centred dx right of the
    Metal2 track (x = pitch * i) nearest the label and on the label's y; the
    label moves to the rectangle's centre."""
    ly, c = _open(gds, cell)
    li_lab = ly.layer(*LABEL)
    labels = [s for s in c.shapes(li_lab).each() if s.is_text() and s.text.string == pin]
    if len(labels) != 1:
        raise ValueError(f"{cell}: {len(labels)} labels {pin}")
    t = labels[0].text
    pins = db.Region(c.shapes(ly.layer(*PIN))).merged()
    own = db.Region([p for p in pins.each() if p.inside(db.Point(t.x, t.y))])
    if own.is_empty():
        raise ValueError(f"{cell}: label {pin} on no pin shape")
    xc = round(t.x / pitch) * pitch + dx
    new = db.Box(xc - width // 2, t.y - height // 2, xc + width - width // 2, t.y + height - height // 2)
    for ld in (PIN, METAL1):
        reg = db.Region(c.shapes(ly.layer(*ld))) - own
        reg.insert(new)
        _replace(ly, c, ld, reg.merged())
    c.shapes(li_lab).erase(labels[0])
    c.shapes(li_lab).insert(db.Text(pin, db.Trans(new.center().x, new.center().y)))
    ly.write(str(gds))


def remove_tie_conts(gds, cell, xs=None, y1=3630, y2=3930) -> None:
    """Remove the Cont squares whose centre lies in y1..y2 (the NWell-tie
    strip under the VDD rail) and, if xs is given, whose centre x is in xs;
    xs None removes every tie contact."""
    ly, c = _open(gds, cell)
    li = ly.layer(*CONT)
    keep = db.Region()
    for poly in db.Region(c.shapes(li)).merged().each():
        p = poly.bbox().center()
        if y1 <= p.y <= y2 and (xs is None or p.x in xs):
            continue
        keep.insert(poly)
    _replace(ly, c, CONT, keep)
    ly.write(str(gds))


def cut_tie(gds, cell, x1, x2, y1=3630, y2=3930) -> None:
    """A gap x1..x2 in the NWell-tie Activ, as a GatPoly crossing would leave."""
    remove_box(gds, cell, ACTIV, (x1, y1, x2, y2))


def truncate(gds) -> None:
    """Keep the first half of the file's bytes (a stream cut off mid-way)."""
    data = Path(gds).read_bytes()
    Path(gds).write_bytes(data[: len(data) // 2])


def remove(gds) -> None:
    Path(gds).unlink()
