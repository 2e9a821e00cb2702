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
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=y}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=c}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=y}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=upper}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 lab=upper}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=lower}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=c}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l22 lab=lower}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=y}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 370 0 1 {name=l25 lab=lower}
C {devices/lab_pin.sym} 0 430 0 1 {name=l26 lab=vss}
C {devices/capa.sym} 200 400 0 0 {name=C2 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 370 0 1 {name=l27 lab=upper}
C {devices/lab_pin.sym} 200 430 0 1 {name=l28 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -350 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -400 0 0 {name=p3 lab=c}
C {devices/opin.sym} -300 -450 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -300 -500 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -550 0 0 {name=p6 lab=vss}
