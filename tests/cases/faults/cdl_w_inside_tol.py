# DELIBERATE TEST EDIT, not a design change: MN5's W raised by 0.8e-6 relative, just inside the LVS tolerance (a control).
# Run on a COPY of the cell's CDL: python cdl_w_inside_tol.py <copy.cdl>. The LVS of the
# copy against the clean layout must pass (the specification, section 9.1).
# The kit's LVS deck compares MOS W and L with a relative tolerance near
# 1e-6 (measured on sg13g2_inv_1 with run_lvs.py: 1.2e-6 fails, 0.8e-6 passes).
import re
import sys

DEVICE, PARAM, FACTOR = "MN5", "w", 1.0000008

path = sys.argv[1]
lines = open(path).read().split("\n")
hits = 0
for i, ln in enumerate(lines):
    if ln.split()[:1] == [DEVICE]:
        m = re.search(rf"\b{PARAM}=([0-9.]+)u\b", ln)
        if not m:
            sys.exit(f"{DEVICE} has no {PARAM}=...u")
        new = float(m.group(1)) * FACTOR
        lines[i] = ln[:m.start(1)] + f"{new:.10f}".rstrip("0") + ln[m.end(1):]
        hits += 1
if hits != 1:
    sys.exit(f"expected one {DEVICE} line, found {hits}")
open(path, "w").write("\n".join(lines))
