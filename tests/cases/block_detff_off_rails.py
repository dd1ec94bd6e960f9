# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of the routed
# block's 6_final.odb; never applied to a product file).
# Moves one instance by dy database units in y and keeps its orientation. One
# kit row (3.78 um) up or down puts a double-height cell on a VDD-VSS-VDD row
# pair: its rails then lie on rails of the other net, and its power pins are
# joined to no shape of their own net.
# Run inside OpenROAD (`openroad -python`): plant() starts it on this file.
import subprocess
import sys
from pathlib import Path


def plant(odb_in, odb_out, instance: str, dy: int, openroad: str = "openroad") -> None:
    proc = subprocess.run([openroad, "-python", "-exit", __file__, str(odb_in), str(odb_out),
                           instance, str(dy)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not Path(odb_out).is_file():
        raise RuntimeError(f"planting failed (exit {proc.returncode}): {proc.stdout[-1500:]}")


def _edit(odb_in, odb_out, name, dy):
    import odb
    db = odb.dbDatabase.create()
    if odb.read_db(db, odb_in) is None:
        raise RuntimeError(f"cannot read {odb_in}")
    inst = db.getChip().getBlock().findInst(name)
    if inst is None:
        raise RuntimeError(f"{odb_in}: no instance {name}")
    x, y = inst.getLocation()
    inst.setLocation(x, y + dy)
    odb.write_db(db, odb_out)


if __name__ == "__main__":
    _edit(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]))
