.include ../cells/bias.spice
.include ../cells/regulator.spice
.include ../cells/ring.spice
.include ../cells/qbuffer.spice
.include ../cells/loopfilter.spice
.param wscale=1 band=0 vtune=0.28
* preset=1 takes vctrl from vpre through the loop filter's preset switches in place of vtune
.param preset=0 select0=0 select1=0
.option method=trap

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel0 vsel0 0 {vdd*select0}
Vsel1 vsel1 0 {vdd*select1}
Vtune tune 0 {vtune}
Rtune tune vctrl {preset > 0.5 ? 1e12 : 1e-3}
Vpre pre 0 {vdd*preset}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*floor(band/4)}

xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias
xregulator vdd 0 en vctrl vreg ibn regulator wscale={wscale}
xfilter vctrl vpre pre 0 loopfilter
xring ringsupply 0 band0 band1 band2 p1 n1 p2 n2 p3 n3 p4 n4 ring wscale={wscale}
* ring supply current sense
Vring vreg ringsupply 0
xbuffer vdd 0 vreg p1 n1 p2 n2 p3 n3 p4 n4 i ib q qb divclk qbuffer wscale={wscale}

* stated load on the phases, and the divider input stand-in on divclk
Ci i 0 10f
Cib ib 0 10f
Cq q 0 10f
Cqb qb 0 10f
Cdivclk divclk 0 1f
* the filter stands in for this load when preset=1
Cvpre vpre 0 {preset > 0.5 ? 0.15f : 62p}
Cibp ibp 0 0.15f
Cibn ibn 0 0.15f
Cvreg vreg 0 {0.15f*wscale}
Cp1 p1 0 {0.15f*wscale}
Cn1 n1 0 {0.15f*wscale}
Cp2 p2 0 {0.15f*wscale}
Cn2 n2 0 {0.15f*wscale}
Cp3 p3 0 {0.15f*wscale}
Cn3 n3 0 {0.15f*wscale}
Cp4 p4 0 {0.15f*wscale}
Cn4 n4 0 {0.15f*wscale}

* at -40 C the operating point does not solve from ngspice's own start (trouble with node vctrl), so the filter
* node and the preset get a start near mid-window
.nodeset v(vctrl)=0.37 v(vpre)=0.37
.ic v(p1)=0.28 v(p2)=0 v(p3)=0 v(p4)=0 v(n1)=0 v(n2)=0.28 v(n3)=0.28 v(n4)=0.28
.tran 1p 14n 0 2.5p
