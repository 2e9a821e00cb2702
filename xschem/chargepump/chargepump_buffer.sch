v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt l=40n nfin=4}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt l=40n nfin=4}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=d2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 lab=d1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=d1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l18 lab=d2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=d2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l22 lab=out}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {asap7/pfet.sym} 1200 0 0 0 {name=N7 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l26 lab=mirror}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=d1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
C {asap7/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=mirror}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {asap7/nfet.sym} 1600 0 0 0 {name=N9 model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=mirror}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l36 lab=vss}
C {devices/capa.sym} 0 300 0 0 {name=C1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 270 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 0 330 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 200 300 0 0 {name=C2 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 270 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 200 330 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 400 300 0 0 {name=C3 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 270 0 0 {name=l41 lab=d2}
C {devices/lab_pin.sym} 400 330 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 600 300 0 0 {name=C4 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 270 0 0 {name=l43 lab=mirror}
C {devices/lab_pin.sym} 600 330 0 0 {name=l44 lab=vss}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -200 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -300 -250 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -300 -350 0 0 {name=p6 lab=out}
T {output mirrors are 8 times the input branch, so dump can take most of Icp while one side pumps} 0 -250 0 0 0.3 0.3 {}
