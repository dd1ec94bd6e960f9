# DELIBERATE TEST BUG (planted by tests/test_block.py on a copy of the
# project's Liberty file; never applied to a product file).
# Gives the DETFF an `ff` group with clocked_on_also and Q the function IQ, as
# a Liberty would that lets Yosys map single-edge registers onto the cell
# (Yosys reads clocked_on_also as a plain rising-edge flop). With this copy,
# only the flow's DONT_USE_CELLS keeps the block's register off the DETFF.
import re
from pathlib import Path

FF = ('    ff (IQ,IQN) {\n      clocked_on : "CLK";\n      clocked_on_also : "!CLK";\n'
      '      next_state : "D";\n    }\n')


def plant(lib_in, lib_out, cell: str = "yo_detff_yu12_1") -> None:
    text = Path(lib_in).read_text()
    if re.search(r"\bff\s*\(", text):
        raise ValueError(f"{lib_in}: already has an ff group")
    m = re.search(rf"cell\s*\(\s*\"?{cell}\"?\s*\)\s*{{\n", text)
    q = re.search(r"pin\s*\(\s*\"?Q\"?\s*\)\s*{\n(\s*direction\s*:\s*\"?output\"?\s*;\n)", text)
    if not m or not q:
        raise ValueError(f"{lib_in}: no cell {cell} or no output pin Q")
    text = (text[:q.end()] + '      function : "IQ";\n' + text[q.end():])
    text = text[:m.end()] + FF + text[m.end():]
    Path(lib_out).write_text(text)
