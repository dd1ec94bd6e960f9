* Independent leakage bench for the Liberty cross-check (the specification,
* sections 6 and 7.5). Written apart from yokededge/charlib.py: eight instances
* of the cell in one run, each with its own supply, each brought into one of
* the eight (CLK, D, Q) states by its own sources; every state is complete by 2.52 ns (last
* input ramp ends). Leakage is the mean supply current times VDD over the
* window from 903 to 1003 ns (about 900 to 1000 ns after the state is set: the
* hold the committed Liberty's header names, a snapshot after a 1 us hold),
* read with .meas avg. Input ramps 0.0333 ns (0 to 100%; 0.02 ns 20-80%).
* The Q=0 states keep a low level on a storage node that only a pass device
* drives; the level that node is left at by the entry edge sets the current
* for the whole hold, and a time step of 0.1 ns or more across that edge gets
* it wrong (seen on this cell with CLK=1 D=0 Q=0: the node at 0.075 V after
* 20 ns with a 0.1 ns or 1 ns maximum step, 0.160 V with 1 ps, 5 ps or a
* breakpoint every 5 ps). VFINE (written by the driver) is a source with no load whose PWL points
* (every 5 ps from 1.4 to 3.5 ns) are breakpoints that hold the step at 5 ps
* or less across the entry edges; after them the step may grow to 1 ns.
*  X0: CLK=0 D=0 Q=1    X1: CLK=1 D=1 Q=1    X6: CLK=0 D=1 Q=1    X7: CLK=1 D=0 Q=1
*      (Q=1 states)
*  X2: CLK=0 D=0 Q=0    X3: CLK=1 D=0 Q=0    X4: CLK=1 D=1 Q=0    X5: CLK=0 D=1 Q=0
*      (Q=0 states)
* Q is set by a CLK edge at 1.5 ns with D at the stored value; D then moves
* at 2.5 ns where the state's D differs.
{HEADER}
{NETLIST}
{FINE}
VS0 v0 0 {vdd}
VS1 v1 0 {vdd}
VS2 v2 0 {vdd}
VS3 v3 0 {vdd}
VS4 v4 0 {vdd}
VS5 v5 0 {vdd}
VS6 v6 0 {vdd}
VS7 v7 0 {vdd}
* X0: CLK falls at 1.5 (D=1 captured), D falls at 2.5
VC0 c0 0 PWL(0 {vdd} 1.48333n {vdd} 1.51667n 0)
VD0 d0 0 PWL(0 {vdd} 2.48333n {vdd} 2.51667n 0)
* X1: CLK rises at 1.5 (D=1 captured)
VC1 c1 0 PWL(0 0 1.48333n 0 1.51667n {vdd})
VD1 d1 0 {vdd}
* X2: CLK falls at 1.5 (D=0 captured)
VC2 c2 0 PWL(0 {vdd} 1.48333n {vdd} 1.51667n 0)
VD2 d2 0 0
* X3: CLK rises at 1.5 (D=0 captured)
VC3 c3 0 PWL(0 0 1.48333n 0 1.51667n {vdd})
VD3 d3 0 0
* X4: CLK rises at 1.5 (D=0 captured), D rises at 2.5
VC4 c4 0 PWL(0 0 1.48333n 0 1.51667n {vdd})
VD4 d4 0 PWL(0 0 2.48333n 0 2.51667n {vdd})
* X5: CLK falls at 1.5 (D=0 captured), D rises at 2.5
VC5 c5 0 PWL(0 {vdd} 1.48333n {vdd} 1.51667n 0)
VD5 d5 0 PWL(0 0 2.48333n 0 2.51667n {vdd})
* X6: CLK falls at 1.5 (D=1 captured)
VC6 c6 0 PWL(0 {vdd} 1.48333n {vdd} 1.51667n 0)
VD6 d6 0 {vdd}
* X7: CLK rises at 1.5 (D=1 captured), D falls at 2.5
VC7 c7 0 PWL(0 0 1.48333n 0 1.51667n {vdd})
VD7 d7 0 PWL(0 {vdd} 2.48333n {vdd} 2.51667n 0)
{DUTS}
CQ0 q0 0 0.0115p
CQ1 q1 0 0.0115p
CQ2 q2 0 0.0115p
CQ3 q3 0 0.0115p
CQ4 q4 0 0.0115p
CQ5 q5 0 0.0115p
CQ6 q6 0 0.0115p
CQ7 q7 0 0.0115p
.meas tran li0 avg i(vs0) from=903n to=1003n
.meas tran li1 avg i(vs1) from=903n to=1003n
.meas tran li2 avg i(vs2) from=903n to=1003n
.meas tran li3 avg i(vs3) from=903n to=1003n
.meas tran li4 avg i(vs4) from=903n to=1003n
.meas tran li5 avg i(vs5) from=903n to=1003n
.meas tran li6 avg i(vs6) from=903n to=1003n
.meas tran li7 avg i(vs7) from=903n to=1003n
.meas tran lj0 avg i(vs0) from=403n to=503n
.meas tran lj1 avg i(vs1) from=403n to=503n
.meas tran lj2 avg i(vs2) from=403n to=503n
.meas tran lj3 avg i(vs3) from=403n to=503n
.meas tran lj4 avg i(vs4) from=403n to=503n
.meas tran lj5 avg i(vs5) from=403n to=503n
.meas tran lj6 avg i(vs6) from=403n to=503n
.meas tran lj7 avg i(vs7) from=403n to=503n
.meas tran lq0 find v(q0) at=1003n
.meas tran lq1 find v(q1) at=1003n
.meas tran lq2 find v(q2) at=1003n
.meas tran lq3 find v(q3) at=1003n
.meas tran lq4 find v(q4) at=1003n
.meas tran lq5 find v(q5) at=1003n
.meas tran lq6 find v(q6) at=1003n
.meas tran lq7 find v(q7) at=1003n
.option method=gear
.tran 1p 1003n 0 1n
.control
set num_threads=1
run
.endc
.end
