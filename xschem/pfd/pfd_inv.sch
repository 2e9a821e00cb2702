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
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=y}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 -350 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -450 0 0 {name=p4 lab=vss}
