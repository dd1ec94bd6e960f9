# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of
# block/config.mk; never applied to a product file).
# Gives the copied block its own power grid script: a PDN_TCL line in the
# config, and (with `with_file`) a pdn.tcl beside it, the arrangement the
# block must not have (the specification, section 2.6: the platform's grid,
# unmodified).
from pathlib import Path


def plant(config_in, config_out, with_file: bool) -> None:
    text = Path(config_in).read_text()
    Path(config_out).write_text(text + "\nexport PDN_TCL = $(YO_ROOT)/block/pdn.tcl\n")
    if with_file:
        (Path(config_out).parent / "pdn.tcl").write_text("# a block-own grid script\n")
