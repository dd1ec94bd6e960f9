* Independent CLK and D internal-power bench for the Liberty cross-check (the
* specification, sections 6 and 7.5). Written apart from yokededge/charlib.py:
* PWL sources of its own (written by yokededge/xcheck.py), every instance of
* the cell on its own supply, energies by .meas integ of that supply's current.
* Events are {H} ns apart (CLK edges at multiples of {H} ns, D moves midway
* between them).
*  XKR: CLK slew {KSLEW} ns, Q load {KLOAD} pF, CLK starts low: a rise at {H}
*       captures D=1, a fall at 2x{H} captures D=0 (Q falls), the rise at
*       3x{H} leaves Q low: the quiet CLK rise.
*  XKF: the same with CLK inverted: the fall at 3x{H} leaves Q low.
*  XKR1, XKF1: the same with D=0 then 1: the quiet edges leave Q high (Q=1;
*       printed beside the Q=0 figures, not compared).
*  XD:  CLK slew {DCSLEW} ns, D slew {DSLEW} ns, Q load {KLOAD} pF; CLK starts
*       high. D moves against Q, once at each CLK level in each direction:
*       D rises at 2.5x{H} (CLK high, Q=0), falls at 3.5x{H} (CLK low, Q=1),
*       rises at 5.5x{H} (CLK low, Q=0), falls at 6.5x{H} (CLK high, Q=1).
* Windows: a quiet CLK edge from 0.05 ns before its ramp starts to 0.05 ns
* before the midpoint after it (where the next D move would be); a D move from
* 0.05 ns before its ramp starts to 0.05 ns before the next CLK ramp starts.
* Each quiet edge and each D move comes after edges that set the cell from its
* operating point: the first edge after the operating point was seen to draw
* tens of fJ, with a supply current above 0.1 uA for more than 10 ns after it.
* Maximum time step 5 ps: against 2 ps every energy of this deck moved by 0.05%
* or less (one run of each at typ and slow).
{HEADER}
{NETLIST}
VSKR vkr 0 {vdd}
VSKF vkf 0 {vdd}
VSKR1 vkr1 0 {vdd}
VSKF1 vkf1 0 {vdd}
VSD vdx 0 {vdd}
VCKR ckr 0 {CKR}
VCKF ckf 0 {CKF}
VDK dk 0 {DK}
VDK1 dk1 0 {DK1}
VCKD ckd 0 {CKD}
VDD dd 0 {DD}
{DUTS}
CQKR qkr 0 {KLOAD}p
CQKF qkf 0 {KLOAD}p
CQKR1 qkr1 0 {KLOAD}p
CQKF1 qkf1 0 {KLOAD}p
CQD qd 0 {KLOAD}p
* energies (ampere-seconds from each supply; times -VDD = J)
.meas tran ekr integ i(vskr) from={KW0}n to={KW1}n
.meas tran ekf integ i(vskf) from={KW0}n to={KW1}n
.meas tran ekr1 integ i(vskr1) from={KW0}n to={KW1}n
.meas tran ekf1 integ i(vskf1) from={KW0}n to={KW1}n
.meas tran edrh integ i(vsd) from={DW0}n to={DW1}n
.meas tran edfl integ i(vsd) from={DW2}n to={DW3}n
.meas tran edrl integ i(vsd) from={DW4}n to={DW5}n
.meas tran edfh integ i(vsd) from={DW6}n to={DW7}n
* Q levels: before the quiet edges (0.1 ns before their ramps) and at the end
.meas tran qkr_b find v(qkr) at={KQB}n
.meas tran qkf_b find v(qkf) at={KQB}n
.meas tran qkr1_b find v(qkr1) at={KQB}n
.meas tran qkf1_b find v(qkf1) at={KQB}n
.meas tran qkr_e find v(qkr) at={KW1}n
.meas tran qkf_e find v(qkf) at={KW1}n
.meas tran qkr1_e find v(qkr1) at={KW1}n
.meas tran qkf1_e find v(qkf1) at={KW1}n
* Q levels of XD at each D move (0.1 ns before) and at the end
.meas tran qd1 find v(qd) at={DQ1}n
.meas tran qd2 find v(qd) at={DQ2}n
.meas tran qd3 find v(qd) at={DQ3}n
.meas tran qd4 find v(qd) at={DQ4}n
.meas tran qd5 find v(qd) at={DQ5}n
.tran 1p {TSTOP}n 0 5p
.control
set num_threads=1
run
.endc
.end
