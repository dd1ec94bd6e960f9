# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of the routed
# block's netlist; never applied to a product file).
# Turns the one kit flip-flop into a yo_detff_yu12_1, as if Yosys had mapped
# the block's plain rising-edge register onto the DETFF (the specification,
# section 6.2, forbids that).
import re
from pathlib import Path


def plant(v_in, v_out) -> None:
    text = Path(v_in).read_text()
    new, n = re.subn(r"^(\s*)sg13g2_dfrbpq_1(\s)", r"\1yo_detff_yu12_1\2", text, count=1, flags=re.M)
    if n != 1:
        raise ValueError(f"{v_in}: no sg13g2_dfrbpq_1 instance")
    Path(v_out).write_text(new)
