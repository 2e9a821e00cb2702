.include "../build/leaf/ring/ring_stage.spice"
.include "../build/leaf/ring/ring_band.spice"
.include "../build/leaf/ring/ring_shift.spice"

.subckt ring vreg vss band0 band1 band2 p1 n1 p2 n2 p3 n3 p4 n4 wscale=1

* stages, 2 repeats each so threshold offsets average
* a repeat has 150 main fins, which sets about 2.4 mW at 3 GHz.
* keepers are half the main width, one device a side. at 2.5 times they flattened the tuning slope
* but carried half of the spacing spread, because the stage delay became a race of main against keeper.
* inside a repeat the nmos mains are four devices and the pmos mains two, in proportion to the root
* of each one's share of the spacing spread.
* stage 1 takes stage 4 crossed to close the loop with one inversion.
xstage1a n4 p4 p1 n1 vreg vss ring_stage
xstage1b n4 p4 p1 n1 vreg vss ring_stage
xstage2a p1 n1 p2 n2 vreg vss ring_stage
xstage2b p1 n1 p2 n2 vreg vss ring_stage
xstage3a p2 n2 p3 n3 vreg vss ring_stage
xstage3b p2 n2 p3 n3 vreg vss ring_stage
xstage4a p3 n3 p4 n4 vreg vss ring_stage
xstage4b p3 n3 p4 n4 vreg vss ring_stage

* band bits down to vreg level
* these inverters run from vreg, so no vdd enters the ring
xshift0 band0 on0 onb0 vreg vss ring_shift
xshift1 band1 on1 onb1 vreg vss ring_shift
xshift2 band2 on2 onb2 vreg vss ring_shift

* band capacitors, 72 fF per weight on every tap
* the switches get one fin per fF. at one fin per 2 fF they hid part of each capacitor at low vreg,
* but in band 7 their offsets then moved the edges more than the main devices did.
xband1 p1 on0 onb0 on1 onb1 on2 onb2 vreg vss ring_band
xband2 n1 on0 onb0 on1 onb1 on2 onb2 vreg vss ring_band
xband3 p2 on0 onb0 on1 onb1 on2 onb2 vreg vss ring_band
xband4 n2 on0 onb0 on1 onb1 on2 onb2 vreg vss ring_band
xband5 p3 on0 onb0 on1 onb1 on2 onb2 vreg vss ring_band
xband6 n3 on0 onb0 on1 onb1 on2 onb2 vreg vss ring_band
xband7 p4 on0 onb0 on1 onb1 on2 onb2 vreg vss ring_band
xband8 n4 on0 onb0 on1 onb1 on2 onb2 vreg vss ring_band

* fixed tap load, 200 fF with the passives' spread and no threshold offset
* it slows the light-keeper ring so that 3.5 GHz at ss and 125 C still locks in band 0 near the mid
* preset, and 2.5 GHz at ff and -40 C in band 7
cfixp1 p1 vss {200f*cspread}
cfixn1 n1 vss {200f*cspread}
cfixp2 p2 vss {200f*cspread}
cfixn2 n2 vss {200f*cspread}
cfixp3 p3 vss {200f*cspread}
cfixn3 n3 vss {200f*cspread}
cfixp4 p4 vss {200f*cspread}
cfixn4 n4 vss {200f*cspread}

* wire load
con0 on0 vss {0.15f*wscale}
con1 on1 vss {0.15f*wscale}
con2 on2 vss {0.15f*wscale}
conb0 onb0 vss {0.15f*wscale}
conb1 onb1 vss {0.15f*wscale}
conb2 onb2 vss {0.15f*wscale}
.ends
