* Independent pin-capacitance bench for the Liberty cross-check (the
* specification, sections 6 and 7.5). Written apart from yokededge/charlib.py.
* Each input is driven by a linear ramp (0.15 ns 20-80%, 0.25 ns 0 to 100%)
* through a 0 V series source (VMCK, VMD) that meters the current into the pin;
* the charge over a window from 0.05 ns before a ramp to 2 ns after it, over
* VDD, is the pin's capacitance for that edge. The same ramps drive two
* further meters: VMCK0/VMD0 into nothing (the bench without the pin, whose
* charge is subtracted) and VMCR into a 10 fF capacitor (the bench's own
* check: it must read 10 fF).
* Events (50% points, ns): CLK rises at 2 (D=0), 14 (D=1), 26 (D=0) and falls at
* 6 (D=0), 18 (D=1), 38 (D=0); D rises at 10 (CLK=0), 30 (CLK=1) and falls
* at 22 (CLK=0), 34 (CLK=1).
{HEADER}
{NETLIST}
VSUP vdd 0 {vdd}
VCK cks 0 PWL(0 0 1.875n 0 2.125n {vdd} 5.875n {vdd} 6.125n 0 13.875n 0 14.125n {vdd} 17.875n {vdd} 18.125n 0 25.875n 0 26.125n {vdd} 37.875n {vdd} 38.125n 0)
VDS ds 0 PWL(0 0 9.875n 0 10.125n {vdd} 21.875n {vdd} 22.125n 0 29.875n 0 30.125n {vdd} 33.875n {vdd} 34.125n 0)
VMCK cks clk 0
VMD ds d 0
VMCK0 cks ck0 0
VMD0 ds d0 0
VMCR cks cr 0
CREF cr 0 10f
{DUT}
CQ q 0 0.0115p
.meas tran ck_r2 integ i(vmck) from=1.825n to=4.125n
.meas tran ck_r14 integ i(vmck) from=13.825n to=16.125n
.meas tran ck_r26 integ i(vmck) from=25.825n to=28.125n
.meas tran ck_f6 integ i(vmck) from=5.825n to=8.125n
.meas tran ck_f18 integ i(vmck) from=17.825n to=20.125n
.meas tran ck_f38 integ i(vmck) from=37.825n to=40.125n
.meas tran d_r10 integ i(vmd) from=9.825n to=12.125n
.meas tran d_r30 integ i(vmd) from=29.825n to=32.125n
.meas tran d_f22 integ i(vmd) from=21.825n to=24.125n
.meas tran d_f34 integ i(vmd) from=33.825n to=36.125n
.meas tran ck0_r2 integ i(vmck0) from=1.825n to=4.125n
.meas tran ck0_f6 integ i(vmck0) from=5.825n to=8.125n
.meas tran d0_r10 integ i(vmd0) from=9.825n to=12.125n
.meas tran d0_f22 integ i(vmd0) from=21.825n to=24.125n
.meas tran cr_r2 integ i(vmcr) from=1.825n to=4.125n
.meas tran cr_f6 integ i(vmcr) from=5.825n to=8.125n
.tran 1p 41n 0 2p
.control
set num_threads=1
run
.endc
.end
