* Independent CLK-Q bench for a DETFF (the specification, section 7.5), run on every built DETFF.
* Written apart from yokededge/charlib.py: PULSE clock, its own D source and
* .meas statements, a 1 ps maximum step. One arc at one table point:
* CLK falling edge -> Q rising, CLK slew 0.15 ns (20-80%), Q load 0.0115 pF.
* A linear ramp of 0.25 ns 0-100% has a 0.15 ns 20-80% time.
* The test fills {HEADER} (models and corner), {NETLIST} (the cell's netlist)
* and {DUT} (the cell bound by port name).
{HEADER}
{NETLIST}
{DUT}
VSUP vdd 0 {vdd}
* CLK: rises with 50% at 1.125 ns (captures D=0), falls with 50% at 4.125 ns
VCK clk 0 PULSE(0 {vdd} 1n 0.25n 0.25n 2.75n 10n)
* D: low until 2 ns, then high (captured by the falling CLK edge)
VDAT d 0 PWL(0 0 2n 0 2.1n {vdd})
CQ q 0 0.0115p
.tran 1p 8n 0 1p
.meas tran tclkq trig v(clk) val={vdd/2} fall=1 targ v(q) val={vdd/2} rise=1 td=3n
.meas tran qlow find v(q) at=3.9n
.meas tran qhigh find v(q) at=7.9n
.control
set num_threads=1
run
.endc
.end
