* sagtic_pll loop top
.subckt sagtic_pll vdd vss ref en pfden pre vsel0 vsel1 band0 band1 band2 icode0 icode1 icode2 icode3 icode4
+ nsel0 nsel1 rstb i ib q qb div wide wscale=1

xbias vdd vss en vsel0 vsel1 ibp ibn ibpump vpre bias
xpfd vdd vss ref div pfden up upb dn dnb wide pfd
xpump vdd vss up upb dn dnb vctrl icode0 icode1 icode2 icode3 icode4 ibpump chargepump
xfilter vctrl vpre pre vss loopfilter
xregulator vdd vss en vctrl vreg ibn regulator wscale={wscale}
xring vreg vss band0 band1 band2 p1 n1 p2 n2 p3 n3 p4 n4 ring wscale={wscale}
xbuffer vdd vss vreg p1 n1 p2 n2 p3 n3 p4 n4 i ib q qb divclk qbuffer wscale={wscale}
xdivider vdd vss divclk nsel0 nsel1 rstb div divider

* wire load of the nets between blocks
* wscale reaches only the nets that the ring, regulator and buffers drive
cibp ibp vss 0.15f
cibn ibn vss 0.15f
cibpump ibpump vss 0.15f
cvpre vpre vss 0.15f
cup up vss 0.15f
cupb upb vss 0.15f
cdn dn vss 0.15f
cdnb dnb vss 0.15f
cvctrl vctrl vss 0.15f
cvreg vreg vss {0.15f*wscale}
cp1 p1 vss {0.15f*wscale}
cn1 n1 vss {0.15f*wscale}
cp2 p2 vss {0.15f*wscale}
cn2 n2 vss {0.15f*wscale}
cp3 p3 vss {0.15f*wscale}
cn3 n3 vss {0.15f*wscale}
cp4 p4 vss {0.15f*wscale}
cn4 n4 vss {0.15f*wscale}
cdivclk divclk vss {0.15f*wscale}
.ends sagtic_pll
