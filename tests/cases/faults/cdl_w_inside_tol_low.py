# A deliberate test bug kept inside the tolerance, a control that must pass: MN5's W lowered by 0.8e-6 relative, just inside the LVS tolerance on the lower side.
# Run on a COPY of the cell's CDL: python cdl_w_inside_tol_low.py <copy.cdl>. The LVS of the
# copy against the clean layout must pass (the specification, section 9.1).
# The lower-side twin of cdl_w_inside_tol.py (which raises W by the same 0.8e-6); the
# kit's LVS deck compares MOS W and L with a relative tolerance near 1e-6.
import sys

from cdl_scale import scale

scale(sys.argv[1], "MN5", "w", 0.9999992)
