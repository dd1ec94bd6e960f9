* point {k}: D-to-CLK offset {OFFSET} ns
VD{k} ds{k} 0 {DWAVE}
RD{k} ds{k} d{k} {RD}
RC{k} ck ck{k} {RC}
{DUT}
CQ{k} q{k} 0 {LOAD}p
.meas tran dl{k} trig v(ck{k}) val={vdd/2} {CDIR}=1 td={TTRIG}n targ v(q{k}) val={vdd/2} {QDIR}=LAST td={TTRIG}n
.meas tran tc{k} when v(ck{k})={vdd/2} {CDIR}=1 td={TTRIG}n
.meas tran td{k} when v(d{k})={vdd/2} {DDIR}=1 td={TDMOVE}n
.meas tran qb{k} find v(q{k}) at={TBEFORE}n
.meas tran qa{k} find v(q{k}) at={TAFTER}n
