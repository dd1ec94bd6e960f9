# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of
# block/config.mk; never applied to a product file).
# Takes yo_detff_yu12_1 out of DONT_USE_CELLS, so that Yosys may map the
# block's plain rising-edge register onto the DETFF (the specification,
# section 6.2, forbids that); the mapping check must then fail.
import re
from pathlib import Path


def plant(config_in, config_out) -> None:
    text = Path(config_in).read_text()
    new, n = re.subn(r"^(export DONT_USE_CELLS\s*=.*?)\s*\byo_detff_yu12_1\b", r"\1", text, count=1, flags=re.M)
    if n != 1:
        raise ValueError(f"{config_in}: yo_detff_yu12_1 is not in DONT_USE_CELLS")
    Path(config_out).write_text(new)
