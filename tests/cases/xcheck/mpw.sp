* Independent minimum-pulse-width sweep for the Liberty cross-check (the
* specification, sections 6 and 7.5). Written apart from yokededge/charlib.py:
* every (D value, pulse width) point is its own instance of the cell in ONE
* transient run, each with its own clock source; D is one source per value.
* Each clock: an edge at {TPRE} ns sets Q to the old value (D is old then), D
* moves to the new value at {TD} ns, the pulse opens at {TOPEN} ns (Q takes the
* new value from the latch that sampled it), closes after the point's width
* (Q then comes from the latch that had to take the new value during the
* pulse), and an edge at {TSENT} ns, after which Q is the new value in every
* case. Pass: Q crosses 50% towards the new value exactly once (first crossing
* equals last crossing) and is within 10% of VDD of its rail before {TSENT} ns.
{HEADER}
{NETLIST}
VSUP vdd 0 {vdd}
VD0 dn0 0 PWL(0 {vdd} {TD0}n {vdd} {TD1}n 0)
VD1 dn1 0 PWL(0 0 {TD0}n 0 {TD1}n {vdd})
{POINTS}
.tran 1p {TSTOP}n 0 {MAXSTEP}
.control
set num_threads=1
run
.endc
.end
