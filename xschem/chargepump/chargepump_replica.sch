v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=40n nfin=6}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 lab=d1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=d1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_slvt l=40n nfin=6}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=ibn}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {devices/capa.sym} 0 300 0 0 {name=C1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 200 300 0 0 {name=C2 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 270 0 0 {name=l27 lab=d1}
C {devices/lab_pin.sym} 200 330 0 0 {name=l28 lab=vss}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -200 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -300 -250 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -300 -350 0 0 {name=p6 lab=vbp}
T {wide input pair keeps the tail out of deep triode at vctrl 0.28 V when slow and cold} 0 -250 0 0 0.3 0.3 {}
T {the ibn floor under the vbp diode keeps the pmos sources alive when vctrl leaves the window} 0 -290 0 0 0.3 0.3 {}
