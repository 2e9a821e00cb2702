v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=c}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=c}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=N3 model=pmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -380 0 0 {name=p3 lab=c}
C {devices/ipin.sym} -600 -420 0 0 {name=p4 lab=d}
C {devices/opin.sym} -600 -460 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -600 -500 0 0 {name=p6 lab=outn}
