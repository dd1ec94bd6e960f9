# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of the routed
# block's 6_final.odb; never applied to a product file).
# Moves every yo_* instance on SITE yo_dh, except those named in `keep`, along
# its row (same y, same orientation) to the nearest site-grid x where it lies
# clear of every given x range (the TopMetal1 stripes): the placement of a
# block that puts no DETFF (or only the kept ones) under a stripe. The moved
# instances may overlap other cells; the copy serves the stripe check only.
# Run inside OpenROAD (`openroad -python`): plant() starts it on this file.
import json
import subprocess
import sys
from pathlib import Path


def plant(odb_in, odb_out, keep: list, clear_of: list, openroad: str = "openroad") -> None:
    """clear_of: [(x1, x2)] in database units."""
    proc = subprocess.run([openroad, "-python", "-exit", __file__, str(odb_in), str(odb_out),
                           json.dumps(dict(keep=list(keep), clear_of=[list(r) for r in clear_of]))],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not Path(odb_out).is_file():
        raise RuntimeError(f"planting failed (exit {proc.returncode}): {proc.stdout[-1500:]}")


def _edit(odb_in, odb_out, keep, clear_of):
    import odb
    db = odb.dbDatabase.create()
    if odb.read_db(db, odb_in) is None:
        raise RuntimeError(f"cannot read {odb_in}")
    blk = db.getChip().getBlock()
    core = blk.getCoreArea()
    moved = 0
    for inst in blk.getInsts():
        m = inst.getMaster()
        site = m.getSite()
        if not m.getName().startswith("yo_") or site is None or site.getName() != "yo_dh":
            continue
        if inst.getName() in keep:
            continue
        x, y = inst.getLocation()
        w, step = m.getWidth(), site.getWidth()

        def clear(x0):
            return core.xMin() <= x0 and x0 + w <= core.xMax() and \
                all(x0 + w <= a or x0 >= b for a, b in clear_of)
        for k in range(0, (core.xMax() - core.xMin()) // step + 1):
            xs = [x0 for x0 in (x - k * step, x + k * step) if clear(x0)]
            if xs:
                inst.setLocation(xs[0], y)
                moved += 1
                break
        else:
            raise RuntimeError(f"no clear x for {inst.getName()}")
    odb.write_db(db, odb_out)
    print(f"moved {moved} instances")


if __name__ == "__main__":
    args = json.loads(sys.argv[3])
    _edit(sys.argv[1], sys.argv[2], set(args["keep"]), [tuple(r) for r in args["clear_of"]])
