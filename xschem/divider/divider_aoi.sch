v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=b1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=y}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=nb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=b2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=nb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=c1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=y}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=nc}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=c2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 lab=nc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=pa}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 lab=b1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l26 lab=pa}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=pb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {asap7/pfet.sym} 200 200 0 0 {name=N8 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l29 lab=b2}
C {devices/lab_pin.sym} 220 170 0 1 {name=l30 lab=pa}
C {devices/lab_pin.sym} 220 230 0 1 {name=l31 lab=pb}
C {devices/lab_pin.sym} 220 200 0 1 {name=l32 lab=vdd}
C {asap7/pfet.sym} 400 200 0 0 {name=N9 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l33 lab=c1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l34 lab=pb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l35 lab=y}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 lab=vdd}
C {asap7/pfet.sym} 600 200 0 0 {name=N10 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l37 lab=c2}
C {devices/lab_pin.sym} 620 170 0 1 {name=l38 lab=pb}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=y}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=vdd}
C {devices/capa.sym} 0 600 0 0 {name=C1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 570 0 1 {name=l41 lab=nb}
C {devices/lab_pin.sym} 0 630 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 200 600 0 0 {name=C2 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 570 0 1 {name=l43 lab=nc}
C {devices/lab_pin.sym} 200 630 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 400 600 0 0 {name=C3 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 570 0 1 {name=l45 lab=pa}
C {devices/lab_pin.sym} 400 630 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 600 600 0 0 {name=C4 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 570 0 1 {name=l47 lab=pb}
C {devices/lab_pin.sym} 600 630 0 1 {name=l48 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -350 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -300 -400 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -300 -450 0 0 {name=p4 lab=c1}
C {devices/ipin.sym} -300 -500 0 0 {name=p5 lab=c2}
C {devices/opin.sym} -300 -550 0 0 {name=p6 lab=y}
C {devices/iopin.sym} -300 -600 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -650 0 0 {name=p8 lab=vss}
