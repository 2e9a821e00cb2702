* quadrature spacing, ring and buffers on the bias and regulator
.param band=0 dvctrl=0 wscale=1
* level 0, 1 and 2 select vpre low, mid and high, the calibration ladder
.param level=1 select0={level > 1.5 ? 1 : 0} select1={level < 0.5 ? 1 : 0}
* 100 Gohm from every node to ground, as on the ring path, so that seeded operating points solve
.option method=trap klu rshunt=1e11

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel0 vsel0 0 {vdd*select0}
Vsel1 vsel1 0 {vdd*select1}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*floor(band/4)}

* vctrl sits dvctrl above the selected preset level, where calibration counts the ring
Vtune vctrl vpre {dvctrl}

xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias
xregulator vdd 0 en vctrl vreg ibn regulator wscale={wscale}
xring vreg 0 band0 band1 band2 p1 n1 p2 n2 p3 n3 p4 n4 ring wscale={wscale}
xbuffer vdd 0 vreg p1 n1 p2 n2 p3 n3 p4 n4 i ib q qb divclk qbuffer wscale={wscale}

* phase loads and the divider input
Ci i 0 10f
Cib ib 0 10f
Cq q 0 10f
Cqb qb 0 10f
Cdivclk divclk 0 1f

* wire load
Cibp ibp 0 0.15f
Cibn ibn 0 0.15f
Cvpre vpre 0 0.15f
Cvreg vreg 0 {0.15f*wscale}
Cp1 p1 0 {0.15f*wscale}
Cn1 n1 0 {0.15f*wscale}
Cp2 p2 0 {0.15f*wscale}
Cn2 n2 0 {0.15f*wscale}
Cp3 p3 0 {0.15f*wscale}
Cn3 n3 0 {0.15f*wscale}
Cp4 p4 0 {0.15f*wscale}
Cn4 n4 0 {0.15f*wscale}

* a snapshot of a running ring, so the operating point is unique and the ring starts at once
.ic v(p1)=0.28 v(p2)=0 v(p3)=0 v(p4)=0 v(n1)=0 v(n2)=0.28 v(n3)=0.28 v(n4)=0.28
