* Independent CLK-Q bench for the Liberty cross-check (the specification,
* sections 6 and 7.5). Written apart from yokededge/charlib.py: PULSE clocks,
* one D source, three instances of the cell in one run, .meas statements.
* Edges every 5 ns: e0 rise at 5 ns (captures D=0), e1 fall at 10 (D=1, Q
* rises), e2 rise at 15 (D=0, Q falls), e3 fall at 20 (D=0, Q stays low), e4
* rise at 25 (D=1, Q rises), e5 fall at 30 (D=0, Q falls). D moves midway
* between edges (2.5 ns before each edge), ramp 0.1 ns (0 to 100%).
*  XA: CLK slew 1.0 ns (20-80%, ramp 1.6667 ns), Q load 0.0115 pF: CLK-Q delays.
*  XB: CLK slew 1.0 ns, Q load 0.001 pF: Q 20-80% transitions.
*  XC: CLK slew 0.15 ns (ramp 0.25 ns), Q load 0.0115 pF, own supply VSUPC:
*      the energy VSUPC delivers from 0.5 ns before to 2 ns after each edge.
{HEADER}
{NETLIST}
VSUP vdd 0 {vdd}
VSUPC vddc 0 {vdd}
VCKA cka 0 PULSE(0 {vdd} 4.16667n 1.66667n 1.66667n 3.33333n 10n)
VCKC ckc 0 PULSE(0 {vdd} 4.875n 0.25n 0.25n 4.75n 10n)
VDAT d 0 PWL(0 0 7.45n 0 7.55n {vdd} 12.45n {vdd} 12.55n 0 22.45n 0 22.55n {vdd} 27.45n {vdd} 27.55n 0)
{DUTS}
CQA qa 0 0.0115p
CQB qb 0 0.001p
CQC qc 0 0.0115p
* XA: CLK-Q delays, 50% to 50%
.meas tran a_fr trig v(cka) val={vdd/2} fall=1 td=9n targ v(qa) val={vdd/2} rise=1 td=9n
.meas tran a_rf trig v(cka) val={vdd/2} rise=1 td=14n targ v(qa) val={vdd/2} fall=1 td=14n
.meas tran a_rr trig v(cka) val={vdd/2} rise=1 td=24n targ v(qa) val={vdd/2} rise=1 td=24n
.meas tran a_ff trig v(cka) val={vdd/2} fall=1 td=29n targ v(qa) val={vdd/2} fall=1 td=29n
* XB: Q 20-80% transitions
.meas tran b_fr trig v(qb) val={v20} rise=1 td=9n targ v(qb) val={v80} rise=1 td=9n
.meas tran b_rf trig v(qb) val={v80} fall=1 td=14n targ v(qb) val={v20} fall=1 td=14n
.meas tran b_rr trig v(qb) val={v20} rise=1 td=24n targ v(qb) val={v80} rise=1 td=24n
.meas tran b_ff trig v(qb) val={v80} fall=1 td=29n targ v(qb) val={v20} fall=1 td=29n
* XC: energy from VSUPC over each capturing edge (ampere-seconds; times -VDD = J)
.meas tran c_fr integ i(vsupc) from=9.5n to=12n
.meas tran c_rf integ i(vsupc) from=14.5n to=17n
.meas tran c_rr integ i(vsupc) from=24.5n to=27n
.meas tran c_ff integ i(vsupc) from=29.5n to=32n
* Q levels 1.0 ns before each edge (before any CLK ramp starts) and at the end
.meas tran qa1 find v(qa) at=9n
.meas tran qa2 find v(qa) at=14n
.meas tran qa3 find v(qa) at=19n
.meas tran qa4 find v(qa) at=24n
.meas tran qa5 find v(qa) at=29n
.meas tran qa6 find v(qa) at=34.9n
.meas tran qb1 find v(qb) at=9n
.meas tran qb2 find v(qb) at=14n
.meas tran qb3 find v(qb) at=19n
.meas tran qb4 find v(qb) at=24n
.meas tran qb5 find v(qb) at=29n
.meas tran qb6 find v(qb) at=34.9n
.meas tran qc1 find v(qc) at=9n
.meas tran qc2 find v(qc) at=14n
.meas tran qc3 find v(qc) at=19n
.meas tran qc4 find v(qc) at=24n
.meas tran qc5 find v(qc) at=29n
.meas tran qc6 find v(qc) at=34.9n
.tran 1p 35n 0 2p
.control
set num_threads=1
run
.endc
.end
