* Independent measure of the setup/hold benches' driver resistance (the
* specification, section 6.1; yokededge/driver.py makes its own): the output
* resistance of the kit's sg13g2_buf_1 in its linear region. One buffer held
* low by its input and one held high, each output forced {PROBE} x VDD off its
* rail by a source; the current through that source gives the resistance.
{HEADER}
{CELLS}
VSUP vdd 0 {vdd}
VLOW al 0 0
VHIGH ah 0 {vdd}
XBL xl al vdd 0 sg13g2_buf_1
XBH xh ah vdd 0 sg13g2_buf_1
VFL xl 0 {VFL}
VFH xh 0 {VFH}
.tran 10p 1n
.meas tran il find i(vfl) at=0.9n
.meas tran ih find i(vfh) at=0.9n
.control
set num_threads=1
run
.endc
.end
