# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of the routed
# block's 6_final.def; never applied to a product file).
# Moves one instance by dy DEF units in y and keeps its orientation. One kit
# row (3.78 um) up or down puts a double-height cell on a VDD-VSS-VDD row pair:
# its middle rail then lies on a VSS rail and its outer rails on VDD rails.
import re
from pathlib import Path


def plant(def_in, def_out, instance: str, dy: int) -> None:
    text = Path(def_in).read_text()
    pat = re.compile(rf"(- {re.escape(instance)} \S+ .*?\+ (?:PLACED|FIXED) \( )(-?\d+) (-?\d+)( \) \w+)", re.S)
    m = pat.search(text)
    if not m:
        raise ValueError(f"{def_in}: no placed instance {instance}")
    moved = f"{m.group(1)}{m.group(2)} {int(m.group(3)) + dy}{m.group(4)}"
    Path(def_out).write_text(text[:m.start()] + moved + text[m.end():])
