# DELIBERATE TEST BUG: gives the cell an ff group with clocked_on and
# clocked_on_also (a double-edge flop in Liberty syntax) and a Q function, in a
# COPY of a Liberty file. Yosys reads such a group as a plain positive-edge
# flop (the project's toolchain notes), so its dfflibmap maps single-edge
# registers onto the DETFF, which the specification, section 6.2 forbids.
# Run by tests/test_liberty.py: python ff_clocked_on_also.py <copy.lib>.
import sys

path = sys.argv[1]
text = open(path).read()
anchor = "    pin (Q) {\n      direction : output;\n"
if text.count(anchor) != 1:
    sys.exit("expected exactly one Q pin group")
ff = ('    ff (IQ,IQN) {\n      clocked_on : "CLK";\n      clocked_on_also : "!CLK";\n'
      '      next_state : "D";\n    }\n')
text = text.replace(anchor, ff + anchor + '      function : "IQ";\n')
open(path, "w").write(text)
