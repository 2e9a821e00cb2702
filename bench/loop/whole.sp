* sagtic whole loop on transistors from a vctrl preset and a snapshot of the running ring
.include ../../cells/bias.spice
.include ../../cells/pfd.spice
.include ../../cells/chargepump.spice
.include ../../cells/loopfilter.spice
.include ../../cells/regulator.spice
.include ../../cells/ring.spice
.include ../../cells/qbuffer.spice
.include ../../cells/divider.spice
.include ../../cells/sagtic_pll.spice
.include ../../build/leaf/bench/bench_buffer.spice
.param wscale=1 fref=250meg
.param band0=0 band1=0 band2=1 code0=0 code1=0 code2=1 code3=1 code4=0 divide0=1 divide1=0
* pfd enable time, first reference edge at its source
.param vctrl0=0.386 enable=3n delay=4n stop=12n maxstep=2p
* rshunt ties every node to ground through 100 Gohm, 7 pA at the rail. Without it the operating point
* at ff and -40 C fails in every solver setting
.option method=trap klu rshunt=1e11

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpre pre 0 0
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vband0 band0 0 {vdd*band0}
Vband1 band1 0 {vdd*band1}
Vband2 band2 0 {vdd*band2}
Vcode0 icode0 0 {vdd*code0}
Vcode1 icode1 0 {vdd*code1}
Vcode2 icode2 0 {vdd*code2}
Vcode3 icode3 0 {vdd*code3}
Vcode4 icode4 0 {vdd*code4}
Vnsel0 nsel0 0 {vdd*divide0}
Vnsel1 nsel1 0 {vdd*divide1}
Vrstb rstb 0 pwl(0 0 0.5n 0 0.52n {vdd})
Vpfden pfden 0 pwl(0 0 {enable} 0 {enable + 20p} {vdd})
Vsource refsource 0 pulse(0 {vdd} {delay} 20p 20p {0.5/fref - 20p} {1/fref})
Rsource refsource refin 1k
xdriver refin ref vdd 0 bench_buffer

xpll vdd 0 ref en pfden pre vsel0 vsel1 band0 band1 band2 icode0 icode1 icode2 icode3 icode4
+ nsel0 nsel1 rstb i ib q qb div wide sagtic_pll wscale={wscale}

* stated load on the phases, and input loads
Ci i 0 10f
Cib ib 0 10f
Cq q 0 10f
Cqb qb 0 10f
Cdiv div 0 1f
Cwide wide 0 1f
Crefin refin 0 1f

* snapshot of a running ring on every tap, so the operating point is unique and the ring starts at once.
* The self-biased buffers rest at mid-rail, which leaves the divider's dynamic nodes undefined, so divclk
* is held low
.ic v(xpll.p1)=0.28 v(xpll.p2)=0 v(xpll.p3)=0 v(xpll.p4)=0 v(xpll.n1)=0 v(xpll.n2)=0.28 v(xpll.n3)=0.28
+ v(xpll.n4)=0.28 v(xpll.vctrl)={vctrl0} v(xpll.xfilter.zero)={vctrl0} v(xpll.divclk)=0
.tran 1p {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata whole.txt v(ref) v(div) v(xpll.divclk) v(xpll.vctrl) i(vdd)
rusage time
.endc
