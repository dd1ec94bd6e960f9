# Deliberate test bug: a planted fault of the template gate (tests/test_template.py).
# It edits a COPY of a cell LEF so that its MACRO carries an obstruction on
# Metal2; the gate must report it.
"""Usage: python lef_obs_metal2.py <copy of cells/<cell>/<cell>.lef> <cell>

Adds `LAYER Metal2 ; RECT 0.38 3.0 0.58 4.5 ;` to the macro's OBS (a new OBS
block before `END <cell>` if the macro has none)."""
import sys
from pathlib import Path

LINES = ["    LAYER Metal2 ;", "      RECT 0.38 3.0 0.58 4.5 ;"]


def edit(lef, cell) -> None:
    path = Path(lef)
    lines = path.read_text().split("\n")
    start = next((i for i, ln in enumerate(lines) if ln.split() == ["MACRO", cell]), None)
    end = next((i for i, ln in enumerate(lines) if ln.split() == ["END", cell]), None)
    if start is None or end is None or end < start:
        raise SystemExit(f"{path}: no MACRO {cell} ... END {cell}")
    obs = next((i for i in range(start, end) if lines[i].split() == ["OBS"]), None)
    if obs is None:
        lines[end:end] = ["  OBS", *LINES, "  END"]
    else:
        lines[obs + 1:obs + 1] = LINES
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    edit(sys.argv[1], sys.argv[2])
