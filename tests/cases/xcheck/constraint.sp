* Independent setup/hold sweep for the Liberty cross-check (the specification,
* sections 6.1 and 7.5). Written apart from yokededge/charlib.py: every sweep
* point is its own instance of the cell in ONE transient run, all sharing one
* clock source, each with its own D source; delays come from .meas statements.
* Each source drives its instance's pin through a resistor, the driver
* resistance of the move (sg13g2_buf_1's output resistance, from driver.sp),
* and offsets and delays are taken at the pins.
* Clock (filled in by yokededge/xcheck.py): an edge at {TPRE} ns sets Q to the
* old value, the capturing edge at {TCAP} ns, the next edge at {TNEXT} ns.
* D holds the captured value at {TNEXT} ns in every point, so that edge moves Q
* to the captured value if the capturing edge did not: every Q crossing
* towards the captured value exists, and the LAST one measures the capture.
{HEADER}
{NETLIST}
VSUP vdd 0 {vdd}
VCK ck 0 {CLK}
{POINTS}
.tran 1p {TSTOP}n 0 {MAXSTEP}
.control
set num_threads=1
run
.endc
.end
