* point {k}: D-to-CLK offset {OFFSET} ns
VD{k} d{k} 0 {DWAVE}
{DUT}
CQ{k} q{k} 0 {LOAD}p
.meas tran dl{k} trig v(ck) val={vdd/2} {CDIR}=1 td={TTRIG}n targ v(q{k}) val={vdd/2} {QDIR}=LAST td={TTRIG}n
.meas tran qb{k} find v(q{k}) at={TBEFORE}n
.meas tran qa{k} find v(q{k}) at={TAFTER}n
