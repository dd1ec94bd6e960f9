# DELIBERATE TEST BUG: the LEF pin D moved one Metal2 pitch (0.48 um) to the
# right, off its drawn Metal1 pin shape (the specification, section 9.1).
# Run on a COPY of the committed LEF: python lef_pin_moved.py <copy.lef>.
# The check that every LEF pin rectangle lies on a drawn pin shape of the
# same name must fail on the result.
import sys

PIN, DX = "D", 0.48

path = sys.argv[1]
lines = open(path).read().split("\n")
inside, moved = False, 0
for i, ln in enumerate(lines):
    f = ln.split()
    if f[:2] == ["PIN", PIN]:
        inside = True
    elif f[:2] == ["END", PIN]:
        inside = False
    elif inside and f[:1] == ["RECT"]:
        x1, y1, x2, y2 = (float(v) for v in f[1:5])
        indent = ln[: len(ln) - len(ln.lstrip())]
        lines[i] = f"{indent}RECT {x1 + DX:.3f} {y1:.3f} {x2 + DX:.3f} {y2:.3f} ;"
        moved += 1
if not moved:
    sys.exit(f"no RECT of PIN {PIN} found")
open(path, "w").write("\n".join(lines))
