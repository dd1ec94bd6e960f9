* point {k}: D goes to {NEW}, pulse width {WIDTH} ns (50% to 50%)
VCK{k} ck{k} 0 {CLK}
{DUT}
CQ{k} q{k} 0 {LOAD}p
.meas tran tf{k} when v(q{k})={vdd/2} {QDIR}=1 td={TPRE2}n
.meas tran tl{k} when v(q{k})={vdd/2} {QDIR}=LAST td={TPRE2}n
.meas tran qe{k} find v(q{k}) at={TEND}n
.meas tran qb{k} find v(q{k}) at={TBEFORE}n
