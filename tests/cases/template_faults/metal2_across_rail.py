# Deliberate test bug: a planted fault of the template gate (tests/test_template.py).
# It edits a COPY of a cell's layout script so that the cell also draws one
# Metal2 (10/0) line across the middle VDD rail; the gate must report it.
"""Usage: python metal2_across_rail.py <copy of cells/<cell>/layout.py>

Appends to the script a wrapper of its draw(canvas): the original drawing runs
first, then one vertical Metal2 line 0.20 um wide, 2.0 um long, centred on the
VDD rail (y = 3.78) and on the Metal2 track nearest the middle of the cell, is
inserted with klayout.db directly (so the fault does not depend on the drawing
helpers' layer table). The wrapper needs only `WIDTH`, `draw(c, ...)` and the
canvas's `ly` and `cell` attributes."""
import sys
from pathlib import Path

WRAPPER = '''

# ---- deliberate test bug appended by tests/cases/template_faults/metal2_across_rail.py
import klayout.db as _fault_db
_fault_original_draw = draw


def draw(c, *args, **kwargs):
    _fault_original_draw(c, *args, **kwargs)
    x = (WIDTH // 2 // 480) * 480
    li = c.ly.layer(10, 0)
    c.cell.shapes(li).insert(_fault_db.Box(x - 100, 3780 - 1000, x + 100, 3780 + 1000))
'''


def edit(script) -> None:
    path = Path(script)
    text = path.read_text()
    if "def draw(" not in text:
        raise SystemExit(f"{path}: no draw function to wrap")
    path.write_text(text + WRAPPER)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    edit(sys.argv[1])
