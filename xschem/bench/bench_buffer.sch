v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=N3 model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l12 lab=mid}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l14 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l16 lab=out}
C {devices/lab_pin.sym} 180 0 0 0 {name=l17 lab=mid}
C {devices/lab_pin.sym} 220 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l19 lab=vss}
C {devices/capa.sym} 400 0 0 0 {name=C1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l90 lab=mid}
C {devices/lab_pin.sym} 400 30 0 0 {name=l91 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} 200 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 300 -300 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 300 -350 0 0 {name=p4 lab=vss}
