# DELIBERATE TEST BUG: halves one Liberty delay (the first entry of the first
# cell_rise table) in a COPY of a Liberty file, as in the specification,
# section 9.1 ("a Liberty delay halved"). Run by tests/test_liberty.py:
# python delay_halved.py <copy.lib>. The regeneration check must reject it.
import re
import sys

path = sys.argv[1]
text = open(path).read()
m = re.search(r"cell_rise \([^)]*\) \{.*?values \( \\\n\s*\"([-0-9.eE+]+)", text, re.S)
if not m:
    sys.exit("no cell_rise table found")
old = float(m.group(1))
text = text[:m.start(1)] + f"{old / 2:.6g}" + text[m.end(1):]
open(path, "w").write(text)
