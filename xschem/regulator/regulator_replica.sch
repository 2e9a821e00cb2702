v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=640}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=vrep}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=112}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=vrep}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vrep}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=gate}
C {devices/opin.sym} -400 -550 0 0 {name=p4 lab=vrep}
