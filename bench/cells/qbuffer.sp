* qbuffer cell bench
.include "../../cells/qbuffer.spice"
.include "../../build/leaf/qbuffer/qbuffer_tapdrive.spice"
.option method=trap
.param vtap=0.37 period={1/3g} start={20*period-50p}

* ring stand-in: source, 1 kohm, two inverters on vreg, ring-side tap load
.subckt tap source pin vreg vss
Rsource source entry {1k*rspread}
Xfirst vreg vss entry middle qbuffer_tapdrive
Xsecond vreg vss middle pin qbuffer_tapdrive
Centry entry vss 0.15f
Cmiddle middle vss 0.15f
* stands for the ring's own gate and band load on the tap
Cring pin vss 1f
.ends

Vdd vdd 0 {vdd}
Vreg vreg 0 {vtap}

* eight phases 45 degrees apart, p1 p2 p3 p4 then n1 n2 n3 n4
Vphase1 phase1 0 pulse(0 {vtap} {0*period/8} 20p 20p {period/2-20p} {period})
Vphase2 phase2 0 pulse(0 {vtap} {1*period/8} 20p 20p {period/2-20p} {period})
Vphase3 phase3 0 pulse(0 {vtap} {2*period/8} 20p 20p {period/2-20p} {period})
Vphase4 phase4 0 pulse(0 {vtap} {3*period/8} 20p 20p {period/2-20p} {period})
Vphase5 phase5 0 pulse(0 {vtap} {4*period/8} 20p 20p {period/2-20p} {period})
Vphase6 phase6 0 pulse(0 {vtap} {5*period/8} 20p 20p {period/2-20p} {period})
Vphase7 phase7 0 pulse(0 {vtap} {6*period/8} 20p 20p {period/2-20p} {period})
Vphase8 phase8 0 pulse(0 {vtap} {7*period/8} 20p 20p {period/2-20p} {period})
Xtap1 phase1 p1 vreg 0 tap
Xtap2 phase2 p2 vreg 0 tap
Xtap3 phase3 p3 vreg 0 tap
Xtap4 phase4 p4 vreg 0 tap
Xtap5 phase5 n1 vreg 0 tap
Xtap6 phase6 n2 vreg 0 tap
Xtap7 phase7 n3 vreg 0 tap
Xtap8 phase8 n4 vreg 0 tap

Xbuffer vdd 0 vreg p1 n1 p2 n2 p3 n3 p4 n4 i ib q qb divclk qbuffer

* stated load on the phases, and 10 fF standing for the divider clock input
Ci i 0 10f
Cib ib 0 10f
Cq q 0 10f
Cqb qb 0 10f
Cdivclk divclk 0 10f

* wire load of the nets between blocks
Cp1 p1 0 0.15f
Cn1 n1 0 0.15f
Cp2 p2 0 0.15f
Cn2 n2 0 0.15f
Cp3 p3 0 0.15f
Cn3 n3 0 0.15f
Cp4 p4 0 0.15f
Cn4 n4 0 0.15f
Cwirei i 0 0.15f
Cwireib ib 0 0.15f
Cwireq q 0 0.15f
Cwireqb qb 0 0.15f
Cwiredivclk divclk 0 0.15f

.tran 0.5p {24*period} 0 1p

* the first rising tap edge after start is taken, about 20 cycles in, once the self-bias has settled
.meas tran delay_i trig v(p1) val={vtap/2} rise=1 td={start} targ v(i) val={vdd/2} rise=1 td={start}
.meas tran delay_ib trig v(n1) val={vtap/2} rise=1 td={start+period/2} targ v(ib) val={vdd/2} rise=1 td={start+period/2}
.meas tran delay_q trig v(p3) val={vtap/2} rise=1 td={start+period/4} targ v(q) val={vdd/2} rise=1 td={start+period/4}
.meas tran delay_qb trig v(n3) val={vtap/2} rise=1 td={start+3*period/4} targ v(qb) val={vdd/2} rise=1 td={start+3*period/4}
.meas tran delay_dummy trig v(p2) val={vtap/2} rise=1 td={start+period/8} targ v(xbuffer.dummy2p) val={vdd/2} rise=1 td={start+period/8}
.meas tran delay_divclk trig v(p4) val={vtap/2} rise=1 td={start+3*period/8} targ v(divclk) val={vdd/2} rise=1 td={start+3*period/8}
.meas tran high_i trig v(i) val={vdd/2} rise=1 td={start} targ v(i) val={vdd/2} fall=1 td={start+150p}
.meas tran high_q trig v(q) val={vdd/2} rise=1 td={start+period/4} targ v(q) val={vdd/2} fall=1 td={start+period/4+150p}
.meas tran spacing_iq trig v(i) val={vdd/2} rise=1 td={start} targ v(q) val={vdd/2} rise=1 td={start+period/4}
.meas tran supply avg i(Vdd) from={12*period} to={24*period}

.meas tran delay_i_ps param='1e12*delay_i'
.meas tran delay_ib_ps param='1e12*delay_ib'
.meas tran delay_q_ps param='1e12*delay_q'
.meas tran delay_qb_ps param='1e12*delay_qb'
.meas tran delay_dummy_ps param='1e12*delay_dummy'
.meas tran delay_divclk_ps param='1e12*delay_divclk'
.meas tran duty_i_pct param='100*high_i/period'
.meas tran duty_q_pct param='100*high_q/period'
.meas tran spacing_iq_ps param='1e12*spacing_iq'
.meas tran power_mw param='-1e3*vdd*supply'

.control
set num_threads=1
run
.endc
