# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of the routed
# block's 6_final.gds; never applied to a product file).
# Deletes the top cell's text label of one port (all label datatypes of all
# layers): the kit's LVS, which names top-level ports from these labels, must
# then fail.
from pathlib import Path

import klayout.db as kdb


def plant(gds_in, gds_out, top: str, port: str) -> int:
    ly = kdb.Layout()
    ly.read(str(gds_in))
    c = ly.cell(top)
    gone = 0
    for li in ly.layer_indexes():
        doomed = [s for s in c.shapes(li).each() if s.is_text() and s.text_string == port]
        for s in doomed:
            c.shapes(li).erase(s)
        gone += len(doomed)
    if not gone:
        raise ValueError(f"{gds_in}: no label {port} in {top}")
    ly.write(str(gds_out))
    return gone
