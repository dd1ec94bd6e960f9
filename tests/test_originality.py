"""Originality gate (the specification, section 7.6): a KLayout XOR of
Activ, GatPoly and Metal1 finds no project cell equal to any kit cell; the
same check finds a kit cell equal to itself (as drawn, mirrored, or stacked
into a double-height cell) and stops finding it once one shape moves. The
comparison runs on every built cell (kit.cells())."""

import pytest

from yokededge import kit, originality
from test_drc import CELL, CELLS, build_clean

KIT_CELL = "sg13g2_inv_1"


def kit_copy(out, name=KIT_CELL, edit=None):
    """A kit cell read from the kit GDS at run time, written into build/."""
    import klayout.db as kdb
    src = kdb.Layout()
    src.read(str(kit.kit_file(kit.STD_GDS)))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(name)
    c.copy_tree(src.cell(name))
    if edit:
        edit(ly, c)
    path = out / f"{name}.gds"
    ly.write(str(path))
    return path


def kit_cell_count():
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(kit.kit_file(kit.STD_GDS)))
    return len([c for c in ly.each_cell() if c.name.startswith("sg13g2_")])


@pytest.mark.parametrize("cell", CELLS)
def test_cell_differs_from_every_kit_cell(cell):
    res = originality.find_equal(build_clean("test_originality", cell), cell)
    assert res["compared"] == kit_cell_count() and res["compared"] > 50
    assert res["equal"] == [], res["equal"]


def test_kit_cell_equals_itself(scratch):
    res = originality.find_equal(kit_copy(scratch), KIT_CELL)
    assert (KIT_CELL, "whole", "R0") in res["equal"], res


def test_mirrored_kit_cell_is_found(scratch):
    import klayout.db as kdb

    def mirror(ly, c):
        w = c.bbox_per_layer(ly.layer(189, 4)).width()
        c.transform(kdb.Trans(2, True, w, 0))       # MY about the cell's middle
    res = originality.find_equal(kit_copy(scratch, edit=mirror), KIT_CELL)
    assert (KIT_CELL, "whole", "MY") in res["equal"], res


def test_stacked_kit_cells_are_found(scratch):
    """A double-height cell made of a kit cell R0 below and MX above."""
    import klayout.db as kdb
    src = kdb.Layout()
    src.read(str(kit.kit_file(kit.STD_GDS)))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    k = ly.create_cell(KIT_CELL)
    k.copy_tree(src.cell(KIT_CELL))
    top = ly.create_cell("yo_stacked")
    top.insert(kdb.CellInstArray(k.cell_index(), kdb.Trans()))
    top.insert(kdb.CellInstArray(k.cell_index(), kdb.Trans(0, True, 0, 7560)))
    top.flatten(True)
    b = ly.layer(189, 4)
    top.shapes(b).clear()
    top.shapes(b).insert(kdb.Box(0, 0, 1440, 7560))
    ly.write(str(scratch / "stacked.gds"))
    res = originality.find_equal(scratch / "stacked.gds", "yo_stacked")
    assert (KIT_CELL, "row 0", "R0") in res["equal"] and (KIT_CELL, "row 1", "R0") in res["equal"], res


@pytest.mark.parametrize("dx,dy", [(5, 0), (-5, 0), (0, 5), (0, -5)], ids=["right", "left", "up", "down"])
@pytest.mark.parametrize("layer", [(1, 0), (5, 0), (8, 0)], ids=["Activ", "GatPoly", "Metal1"])
def test_one_shape_moved_differs(scratch, layer, dx, dy):
    """One shape of one of the three layers moved by one grid step (5 nm), in
    each direction."""
    import klayout.db as kdb

    def move(ly, c):
        shapes = c.shapes(ly.layer(*layer))
        s = next(iter(shapes.each()))
        s.transform(kdb.Trans(dx, dy))
    res = originality.find_equal(kit_copy(scratch, edit=move), KIT_CELL)
    assert res["equal"] == [], res


def test_missing_layout_raises(scratch):
    with pytest.raises(originality.OriginalityError):
        originality.find_equal(scratch / "none.gds", CELL)


def test_missing_cell_raises(scratch):
    with pytest.raises(originality.OriginalityError):
        originality.find_equal(kit_copy(scratch), "yo_not_there")


def test_kit_without_cells_raises(scratch):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.create_cell("empty")
    ly.write(str(scratch / "empty_kit.gds"))
    with pytest.raises(originality.OriginalityError):
        originality.find_equal(kit_copy(scratch), KIT_CELL, kit_gds=scratch / "empty_kit.gds")


def test_height_not_a_whole_number_of_rows_fails(scratch):
    """A cell whose prBoundary is not a whole number of kit rows high cannot be
    compared row by row: an error, never a comparison left out."""
    import klayout.db as kdb

    def taller(ly, c):
        li = ly.layer(189, 4)
        b = c.bbox_per_layer(li)
        c.shapes(li).clear()
        c.shapes(li).insert(kdb.Box(0, 0, b.width(), b.height() + 480))
    with pytest.raises(originality.OriginalityError, match="not a whole number of kit rows"):
        originality.find_equal(kit_copy(scratch, edit=taller), KIT_CELL)


def test_garbled_layout_raises(scratch):
    """A GDS file cut in half is an error, never a comparison."""
    whole = kit_copy(scratch).read_bytes()
    bad = scratch / "garbled.gds"
    bad.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(originality.OriginalityError, match="not a readable layout"):
        originality.find_equal(bad, KIT_CELL)
