v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=2}
C {asap7/pfet.sym} 0 -100 0 0 {name=N2 model=pmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=y}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l8 lab=y}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {devices/ipin.sym} -100 -200 0 0 {name=p1 lab=a}
C {devices/opin.sym} 100 -200 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 100 -250 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 -300 0 0 {name=p4 lab=vss}
