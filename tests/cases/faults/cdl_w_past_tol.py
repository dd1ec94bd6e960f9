# A deliberate test bug, not a design change: MN5's W raised by 1.2e-6 relative, just past the LVS tolerance.
# Run on a COPY of the cell's CDL: python cdl_w_past_tol.py <copy.cdl>. The LVS of the
# copy against the clean layout must fail (the specification, section 9.1).
# The kit's LVS deck compares MOS W and L with a relative tolerance near
# 1e-6 (measured on sg13g2_inv_1 with run_lvs.py: 1.2e-6 fails, 0.8e-6 passes).
import sys

from cdl_scale import scale

scale(sys.argv[1], "MN5", "w", 1.0000012)
