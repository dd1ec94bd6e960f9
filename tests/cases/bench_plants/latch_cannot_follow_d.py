# Deliberate test bug: a DETFF whose rising-edge latch cannot follow D
# (tests/test_bench.py, the specification, section 5.3).
"""Edits a COPY of yo_detff_yu12_1's extracted netlist: the NMOS pass device of
the latch that is transparent while CLK is low (its gate is the local inverted
clock, the output of the inverter whose input is CLK) takes VDD where it took
D. That latch then holds 1 at every rising edge whatever D is. The plain
10101010 stream, first bit on a rising edge, asks that latch for a 1 at every
rising edge, so it still reads right; the 11001100 stream asks it for 1, 0,
1, 0 and does not."""


def _inverted_clock(devices) -> str:
    def ends(model, rail):
        return {({d["d"], d["s"]} - {rail}).pop() for d in devices
                if d["model"] == model and d["g"] == "CLK" and rail in (d["d"], d["s"]) and d["d"] != d["s"]}
    outs = ends("sg13_lv_nmos", "VSS") & ends("sg13_lv_pmos", "VDD")
    if len(outs) != 1:
        raise ValueError(f"the local inverted clock is not one net: {sorted(outs)}")
    return outs.pop()


def apply(text: str) -> str:
    lines = text.splitlines()
    devices = []
    for n, ln in enumerate(lines):
        f = ln.split()
        if f and f[0].upper().startswith("X") and len(f) >= 6 and f[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append({"n": n, "d": f[1], "g": f[2], "s": f[3], "model": f[5]})
    clkb = _inverted_clock(devices)
    hits = [d for d in devices if d["model"] == "sg13_lv_nmos" and d["g"] == clkb and "D" in (d["d"], d["s"])]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} NMOS pass devices gated by {clkb} touch D, expected 1")
    f = lines[hits[0]["n"]].split()
    f[1 if f[1] == "D" else 3] = "VDD"
    lines[hits[0]["n"]] = " ".join(f)
    return "\n".join(lines) + "\n"


