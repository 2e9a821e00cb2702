v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=c}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=c}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=N3 model=pmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 lab=d}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=d}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
C {asap7/pfet.sym} 400 -100 0 0 {name=N5 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=c}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=d}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} 400 0 0 0 {name=N6 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=d}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=c}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=vss}
C {asap7/pfet.sym} 600 -100 0 0 {name=N7 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l26 lab=d}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l27 lab=c}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l28 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N8 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=c}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=d}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=vss}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -380 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -600 -420 0 0 {name=p4 lab=b}
C {devices/opin.sym} -600 -460 0 0 {name=p5 lab=c}
C {devices/opin.sym} -600 -500 0 0 {name=p6 lab=d}
