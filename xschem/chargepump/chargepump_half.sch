v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=pa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=pa}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 lab=pb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=pb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l10 lab=vctrl}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=upb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=pb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 lab=dump}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=up}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=na}
C {devices/lab_pin.sym} 820 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=ibn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=nb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l22 lab=na}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 1200 0 0 0 {name=N7 model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vctrl}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l26 lab=nb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=dn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=dump}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l30 lab=nb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=dnb}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {devices/capa.sym} 0 300 0 0 {name=C1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 270 0 0 {name=l33 lab=pa}
C {devices/lab_pin.sym} 0 330 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 200 300 0 0 {name=C2 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 270 0 0 {name=l35 lab=pb}
C {devices/lab_pin.sym} 200 330 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 400 300 0 0 {name=C3 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 270 0 0 {name=l37 lab=na}
C {devices/lab_pin.sym} 400 330 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 600 300 0 0 {name=C4 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 270 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} 600 330 0 0 {name=l40 lab=vss}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -200 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -300 -250 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -300 -350 0 0 {name=p6 lab=enb}
C {devices/ipin.sym} -300 -400 0 0 {name=p7 lab=up}
C {devices/ipin.sym} -300 -450 0 0 {name=p8 lab=upb}
C {devices/ipin.sym} -300 -500 0 0 {name=p9 lab=dn}
C {devices/ipin.sym} -300 -550 0 0 {name=p10 lab=dnb}
C {devices/iopin.sym} -300 -600 0 0 {name=p11 lab=vctrl}
C {devices/iopin.sym} -300 -650 0 0 {name=p12 lab=dump}
T {one fin in every device gives 1.25 uA at the current per fin of the other slices and the replica,} 0 -250 0 0 0.3 0.3 {}
T {so the switch drops and mirror drains match theirs, with no extra mirror stage to add offset} 0 -290 0 0 0.3 0.3 {}
T {code switches are lvt and rvt to keep the leakage of disabled slices small at 125 C} 0 -330 0 0 0.3 0.3 {}
