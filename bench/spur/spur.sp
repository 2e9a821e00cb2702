* sagtic reference spur: transistor bias, pfd, pump, filter and regulator locked around a behavioural ring and divider
.include ../../cells/bias.spice
.include ../../cells/pfd.spice
.include ../../cells/chargepump.spice
.include ../../cells/loopfilter.spice
.include ../../cells/regulator.spice
.include ../../build/leaf/bench/bench_buffer.spice
.param wscale=1 fref=250meg
* ring frequency against vreg about 0.37 V, and the ring's supply current
.param fc0=3.0g fc1=9g fc2=0 ring0=5.8m ringexp=2.5
.param divide=12 stop=107n vctrl0=0.37 maxstep=5p enable=1.5n
.param code0=0 code1=0 code2=1 code3=1 code4=0
.option method=trap klu rshunt=1e11

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpre pre 0 0
* the pfd is held in reset through the operating point and released before the first edges at 3 ns.
* left enabled, its flops start in whatever state the solver finds, and at ff a dn held from t = 0
* pulled vctrl 40 mV down before the first reference edge.
Vpfden pfden 0 pwl(0 0 {enable} 0 {enable + 20p} {vdd})
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vcode0 icode0 0 {vdd*code0}
Vcode1 icode1 0 {vdd*code1}
Vcode2 icode2 0 {vdd*code2}
Vcode3 icode3 0 {vdd*code3}
Vcode4 icode4 0 {vdd*code4}

xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias
xpfd vdd 0 ref div pfden up upb dn dnb wide pfd
xpump vdd 0 up upb dn dnb vctrl icode0 icode1 icode2 icode3 icode4 ibpump chargepump
xfilter vctrl vpre pre 0 loopfilter
xregulator vdd 0 en vctrl vreg ibn regulator wscale={wscale}

* ring stand-in
* phase holds the divided ring phase less the reference's, in cycles, scaled by 1u so the
* capacitor's charge tolerance stays far below a femtosecond
Bring vreg 0 i = ring0*pwr(max(v(vreg), 0.05)/0.37, ringexp)
Bphase 0 phase i = 1u*((fc0 + fc1*(v(vreg) - 0.37) + fc2*(v(vreg) - 0.37)^2)/divide - fref)
Cphase phase 0 1u
Bdivider divsource 0 v = vdd/2*(1 + tanh(60*sin(2*pi*(fref*time + v(phase) + 0.25))))

* both clocks through matched source resistance and buffers, edges in phase at 3 ns + k/fref
* ref starts half its 20 ps ramp early, so both sources cross vdd/2 together
Vsource refsource 0 pulse(0 {vdd} {3n - 10p} 20p 20p {0.5/fref - 20p} {1/fref})
Rsource refsource refin 1k
Rdivider divsource divin 1k
xrefdrive refin ref vdd 0 bench_buffer
xdivdrive divin div vdd 0 bench_buffer

* wire and input loads
Cibp ibp 0 0.15f
Cibn ibn 0 0.15f
Cvpre vpre 0 0.15f
Cup up 0 0.15f
Cupb upb 0 0.15f
Cdn dn 0 0.15f
Cdnb dnb 0 0.15f
Cvctrl vctrl 0 0.15f
Cvreg vreg 0 0.15f
Cwide wide 0 1f
Crefin refin 0 1f
Cdivin divin 0 1f

.ic v(vctrl)={vctrl0} v(xfilter.zero)={vctrl0} v(phase)=0
.tran 1p {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata spur.txt v(ref) v(div) v(vctrl) v(vreg)
rusage time
.endc
