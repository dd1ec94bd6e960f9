# DELIBERATE TEST BUG: CLK and D swapped in the cell's .SUBCKT line only.
# Run on a COPY of the cell's CDL: python cdl_ports_swapped.py <copy.cdl>.
# The devices are untouched, so a stand-alone LVS that matches ports by name
# passes it; the LVS with the cell bound by position must fail it (the
# specification, sections 7.2 and 9.1).
import sys

CELL, A, B = "yo_detff_yu12_1", "CLK", "D"

path = sys.argv[1]
lines = open(path).read().split("\n")
hits = 0
for i, ln in enumerate(lines):
    f = ln.split()
    if f[:2] == [".SUBCKT", CELL]:
        if f.count(A) != 1 or f.count(B) != 1:
            sys.exit(f"{CELL} line lacks {A} or {B}")
        ia, ib = f.index(A), f.index(B)
        f[ia], f[ib] = B, A
        lines[i] = " ".join(f)
        hits += 1
if hits != 1:
    sys.exit(f"expected one .SUBCKT {CELL} line, found {hits}")
open(path, "w").write("\n".join(lines))
