v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=tap}
C {devices/ipin.sym} -400 -450 0 0 {name=p2 lab=on0}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=onb0}
C {devices/ipin.sym} -400 -550 0 0 {name=p4 lab=on1}
C {devices/ipin.sym} -400 -600 0 0 {name=p5 lab=onb1}
C {devices/ipin.sym} -400 -650 0 0 {name=p6 lab=on2}
C {devices/ipin.sym} -400 -700 0 0 {name=p7 lab=onb2}
C {devices/iopin.sym} -400 -750 0 0 {name=p8 lab=vreg}
C {devices/iopin.sym} -400 -800 0 0 {name=p9 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=72}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=on0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=plate0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/pfet.sym} 0 -100 0 0 {name=N2 model=pmos_slvt l=20n nfin=72}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=tap}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=onb0}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=plate0}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vreg}
C {devices/capa.sym} 200 0 0 0 {name=C1 value=\{72f*cspread\}}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l9 lab=plate0}
C {devices/lab_pin.sym} 200 30 0 1 {name=l10 lab=vss}
C {devices/capa.sym} 300 0 0 0 {name=C2 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l11 lab=plate0}
C {devices/lab_pin.sym} 300 30 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 500 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=144}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l13 lab=tap}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=on1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l15 lab=plate1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=vss}
C {asap7/pfet.sym} 500 -100 0 0 {name=N4 model=pmos_slvt l=20n nfin=144}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l17 lab=tap}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l18 lab=onb1}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l19 lab=plate1}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l20 lab=vreg}
C {devices/capa.sym} 700 0 0 0 {name=C3 value=\{144f*cspread\}}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l21 lab=plate1}
C {devices/lab_pin.sym} 700 30 0 1 {name=l22 lab=vss}
C {devices/capa.sym} 800 0 0 0 {name=C4 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l23 lab=plate1}
C {devices/lab_pin.sym} 800 30 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 1000 0 0 0 {name=N5 model=nmos_slvt l=20n nfin=288}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l25 lab=tap}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=on2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l27 lab=plate2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l28 lab=vss}
C {asap7/pfet.sym} 1000 -100 0 0 {name=N6 model=pmos_slvt l=20n nfin=288}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l29 lab=tap}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l30 lab=onb2}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l31 lab=plate2}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l32 lab=vreg}
C {devices/capa.sym} 1200 0 0 0 {name=C5 value=\{288f*cspread\}}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l33 lab=plate2}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l34 lab=vss}
C {devices/capa.sym} 1300 0 0 0 {name=C6 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l35 lab=plate2}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l36 lab=vss}
