# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of the
# project's Liberty file; never applied to a product file).
# Gives the first timing group a timing_type that Liberty does not have, a
# fault that OpenSTA reports with a warning while reading the file: the
# block's STA gate must fail on it.
import re
from pathlib import Path


def plant(lib_in, lib_out) -> None:
    text = Path(lib_in).read_text()
    new, n = re.subn(r"timing_type\s*:\s*\"?\w+\"?\s*;", "timing_type : yo_not_a_timing_type ;", text, count=1)
    if n != 1:
        raise ValueError(f"{lib_in}: no timing_type")
    Path(lib_out).write_text(new)
