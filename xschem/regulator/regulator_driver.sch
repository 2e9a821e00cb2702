v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=40n nfin=96}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=sink}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=48}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=sink}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=sink}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=sink}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 900 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=32}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=gate}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=sink}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {asap7/pfet.sym} 1200 0 0 0 {name=N5 model=pmos_slvt l=20n nfin=64}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 lab=gate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {asap7/pfet.sym} 1500 0 0 0 {name=N6 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=gate}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {devices/capa.sym} 0 300 0 0 {name=C1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=sink}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -550 0 0 {name=p4 lab=nb}
C {devices/ipin.sym} -400 -600 0 0 {name=p5 lab=in}
C {devices/opin.sym} -400 -650 0 0 {name=p6 lab=gate}
