"""Shared body of the CDL tolerance edits (cdl_[wl]_{past,inside}_tol.py): scale
one parameter of one device line of a COPY of a cell's CDL by a factor."""
import re
import sys


def scale(path: str, device: str, param: str, factor: float) -> None:
    lines = open(path).read().split("\n")
    hits = 0
    for i, ln in enumerate(lines):
        if ln.split()[:1] == [device]:
            m = re.search(rf"\b{param}=([0-9.]+)u\b", ln)
            if not m:
                sys.exit(f"{device} has no {param}=...u")
            new = float(m.group(1)) * factor
            lines[i] = ln[:m.start(1)] + f"{new:.10f}".rstrip("0") + ln[m.end(1):]
            hits += 1
    if hits != 1:
        sys.exit(f"expected one {device} line, found {hits}")
    open(path, "w").write("\n".join(lines))
