# DELIBERATE TEST BUG: changes one specparam (tCLKQ_fall_r) between the
# specify markers in a COPY of a cell's Verilog file, so that the Verilog delay
# no longer comes from the Liberty (the specification, section 7.5).
# Run by tests/test_liberty.py: python specparam_changed.py <copy.v>.
import re
import sys

path = sys.argv[1]
text = open(path).read()
m = re.search(r"specparam tCLKQ_fall_r = ([-0-9.]+);", text)
if not m:
    sys.exit("no tCLKQ_fall_r specparam")
text = text[:m.start(1)] + f"{float(m.group(1)) + 0.001:.4f}" + text[m.end(1):]
open(path, "w").write(text)
