# DELIBERATE TEST BUG: turns the falling_edge CLK-to-Q arc into a second
# rising_edge arc in a COPY of a Liberty file, as in the specification,
# section 9.2. Run by tests/test_liberty.py: python falling_to_rising.py <copy.lib>.
# The regeneration check, the structure check and the OpenSTA check must reject it.
import sys

path = sys.argv[1]
text = open(path).read()
if text.count("timing_type : falling_edge;") != 1:
    sys.exit("expected exactly one falling_edge arc")
open(path, "w").write(text.replace("timing_type : falling_edge;", "timing_type : rising_edge;"))
