# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of the routed
# block's CDL; never applied to a product file).
# Swaps the nets bound to CLK and D on one yo_detff_yu12_1 instance line
# (the specification, section 9.2: D and CLK swapped on yo_detff_yu12_1).
from pathlib import Path


def plant(cdl_in, cdl_out, instance: str, ports: list) -> None:
    lines = Path(cdl_in).read_text().splitlines()
    for i, ln in enumerate(lines):
        f = ln.split()
        if f and f[0] == f"X{instance}" and f[-1] == "yo_detff_yu12_1":
            nets = f[1:-1]
            a, b = ports.index("CLK"), ports.index("D")
            nets[a], nets[b] = nets[b], nets[a]
            lines[i] = " ".join([f[0]] + nets + [f[-1]])
            Path(cdl_out).write_text("\n".join(lines) + "\n")
            return
    raise ValueError(f"{cdl_in}: no one-line instance X{instance} of yo_detff_yu12_1")
