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
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=mid}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=y}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 370 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 0 430 0 1 {name=l18 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -350 0 0 {name=p2 lab=b}
C {devices/opin.sym} -300 -400 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -300 -450 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -500 0 0 {name=p5 lab=vss}
