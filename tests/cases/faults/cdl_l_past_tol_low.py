# A deliberate test bug, not a design change: MN5's L lowered by 1.2e-6 relative, just past the LVS tolerance on the lower side.
# Run on a COPY of the cell's CDL: python cdl_l_past_tol_low.py <copy.cdl>. The LVS of the
# copy against the clean layout must fail (the specification, section 9.1).
# The lower-side twin of cdl_l_past_tol.py (which raises L by the same 1.2e-6); the
# kit's LVS deck compares MOS W and L with a relative tolerance near 1e-6.
import sys

from cdl_scale import scale

scale(sys.argv[1], "MN5", "l", 0.9999988)
