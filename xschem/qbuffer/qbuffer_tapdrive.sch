v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vreg}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vreg}
C {asap7/nfet.sym} 0 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -380 0 0 {name=p3 lab=a}
C {devices/opin.sym} -600 -420 0 0 {name=p4 lab=y}
