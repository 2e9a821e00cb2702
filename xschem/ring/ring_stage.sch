v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ia}
C {devices/ipin.sym} -400 -450 0 0 {name=p2 lab=ib}
C {devices/opin.sym} -400 -500 0 0 {name=p3 lab=oa}
C {devices/opin.sym} -400 -550 0 0 {name=p4 lab=ob}
C {devices/iopin.sym} -400 -600 0 0 {name=p5 lab=vreg}
C {devices/iopin.sym} -400 -650 0 0 {name=p6 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=38}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=oa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ia}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 1000 0 0 0 {name=N9 model=nmos_slvt l=20n nfin=38}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l33 lab=oa}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=ia}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l36 lab=vss}
C {asap7/nfet.sym} 2000 0 0 0 {name=N10 model=nmos_slvt l=20n nfin=37}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l37 lab=oa}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 lab=ia}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l40 lab=vss}
C {asap7/nfet.sym} 3000 0 0 0 {name=N11 model=nmos_slvt l=20n nfin=37}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l41 lab=oa}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l42 lab=ia}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l44 lab=vss}
C {asap7/pfet.sym} 0 -100 0 0 {name=N2 model=pmos_slvt l=20n nfin=75}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=vreg}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=ia}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=oa}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vreg}
C {asap7/pfet.sym} 1000 -100 0 0 {name=N12 model=pmos_slvt l=20n nfin=75}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l45 lab=vreg}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l46 lab=ia}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l47 lab=oa}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l48 lab=vreg}
C {asap7/nfet.sym} 200 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=38}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=ob}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 1200 0 0 0 {name=N13 model=nmos_slvt l=20n nfin=38}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l49 lab=ob}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 lab=vss}
C {asap7/nfet.sym} 2200 0 0 0 {name=N14 model=nmos_slvt l=20n nfin=37}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l53 lab=ob}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l56 lab=vss}
C {asap7/nfet.sym} 3200 0 0 0 {name=N15 model=nmos_slvt l=20n nfin=37}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l57 lab=ob}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l58 lab=ib}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l60 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=N4 model=pmos_slvt l=20n nfin=75}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l13 lab=vreg}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l15 lab=ob}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l16 lab=vreg}
C {asap7/pfet.sym} 1200 -100 0 0 {name=N16 model=pmos_slvt l=20n nfin=75}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l61 lab=vreg}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l62 lab=ib}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l63 lab=ob}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l64 lab=vreg}
C {asap7/nfet.sym} 400 0 0 0 {name=N5 model=nmos_slvt l=40n nfin=75}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=oa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=ob}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 400 -100 0 0 {name=N6 model=pmos_slvt l=40n nfin=75}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l21 lab=vreg}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l22 lab=ob}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l23 lab=oa}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l24 lab=vreg}
C {asap7/nfet.sym} 600 0 0 0 {name=N7 model=nmos_slvt l=40n nfin=75}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=ob}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=oa}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
C {asap7/pfet.sym} 600 -100 0 0 {name=N8 model=pmos_slvt l=40n nfin=75}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l29 lab=vreg}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l30 lab=oa}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l31 lab=ob}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=vreg}
