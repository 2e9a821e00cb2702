v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=bit}
C {devices/opin.sym} -400 -450 0 0 {name=p2 lab=on}
C {devices/opin.sym} -400 -500 0 0 {name=p3 lab=onb}
C {devices/iopin.sym} -400 -550 0 0 {name=p4 lab=vreg}
C {devices/iopin.sym} -400 -600 0 0 {name=p5 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=onb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=bit}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/pfet.sym} 0 -100 0 0 {name=N2 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=vreg}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=bit}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=onb}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vreg}
C {asap7/nfet.sym} 200 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=on}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=onb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=N4 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l13 lab=vreg}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 lab=onb}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l15 lab=on}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l16 lab=vreg}
