v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=ckb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=ckb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=ckp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=ckp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=ckb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 lab=a}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=d}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=ckp}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l22 lab=d}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=a}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {asap7/nfet.sym} 1200 0 0 0 {name=N7 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l26 lab=ab}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=an}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l29 lab=rstb}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l30 lab=an}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=N9 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 20 170 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=ab}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {asap7/pfet.sym} 200 200 0 0 {name=N10 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l37 lab=rstb}
C {devices/lab_pin.sym} 220 170 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 lab=ab}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 lab=vdd}
C {asap7/nfet.sym} 400 200 0 0 {name=N11 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l41 lab=ab}
C {devices/lab_pin.sym} 420 170 0 1 {name=l42 lab=af}
C {devices/lab_pin.sym} 420 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 lab=vss}
C {asap7/pfet.sym} 600 200 0 0 {name=N12 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l45 lab=ab}
C {devices/lab_pin.sym} 620 170 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 620 230 0 1 {name=l47 lab=af}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 lab=vdd}
C {asap7/nfet.sym} 800 200 0 0 {name=N13 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l49 lab=ckp}
C {devices/lab_pin.sym} 820 170 0 1 {name=l50 lab=a}
C {devices/lab_pin.sym} 820 230 0 1 {name=l51 lab=af}
C {devices/lab_pin.sym} 820 200 0 1 {name=l52 lab=vss}
C {asap7/pfet.sym} 1000 200 0 0 {name=N14 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l53 lab=ckb}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l54 lab=af}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l55 lab=a}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 lab=vdd}
C {asap7/nfet.sym} 1200 200 0 0 {name=N15 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l57 lab=ckp}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l58 lab=c}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l59 lab=ab}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
C {asap7/pfet.sym} 1400 200 0 0 {name=N16 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l61 lab=ckb}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l62 lab=ab}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l63 lab=c}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l64 lab=vdd}
C {asap7/nfet.sym} 0 400 0 0 {name=N17 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l65 lab=rst}
C {devices/lab_pin.sym} 20 370 0 1 {name=l66 lab=q}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
C {asap7/nfet.sym} 200 400 0 0 {name=N18 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l69 lab=c}
C {devices/lab_pin.sym} 220 370 0 1 {name=l70 lab=q}
C {devices/lab_pin.sym} 220 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l72 lab=vss}
C {asap7/pfet.sym} 400 400 0 0 {name=N19 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l73 lab=rst}
C {devices/lab_pin.sym} 420 370 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l75 lab=cp}
C {devices/lab_pin.sym} 420 400 0 1 {name=l76 lab=vdd}
C {asap7/pfet.sym} 600 400 0 0 {name=N20 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l77 lab=c}
C {devices/lab_pin.sym} 620 370 0 1 {name=l78 lab=cp}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 lab=q}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 lab=vdd}
C {asap7/nfet.sym} 800 400 0 0 {name=N21 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 820 370 0 1 {name=l82 lab=qf}
C {devices/lab_pin.sym} 820 430 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 lab=vss}
C {asap7/pfet.sym} 1000 400 0 0 {name=N22 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l87 lab=qf}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l88 lab=vdd}
C {asap7/nfet.sym} 1200 400 0 0 {name=N23 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l89 lab=ckb}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l90 lab=c}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l91 lab=qf}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l92 lab=vss}
C {asap7/pfet.sym} 1400 400 0 0 {name=N24 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l93 lab=ckp}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l94 lab=qf}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l95 lab=c}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l96 lab=vdd}
C {devices/capa.sym} 0 800 0 0 {name=C1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 770 0 1 {name=l97 lab=a}
C {devices/lab_pin.sym} 0 830 0 1 {name=l98 lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=C2 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 770 0 1 {name=l99 lab=ab}
C {devices/lab_pin.sym} 200 830 0 1 {name=l100 lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=C3 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 770 0 1 {name=l101 lab=af}
C {devices/lab_pin.sym} 400 830 0 1 {name=l102 lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=C4 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 770 0 1 {name=l103 lab=an}
C {devices/lab_pin.sym} 600 830 0 1 {name=l104 lab=vss}
C {devices/capa.sym} 800 800 0 0 {name=C5 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 800 770 0 1 {name=l105 lab=c}
C {devices/lab_pin.sym} 800 830 0 1 {name=l106 lab=vss}
C {devices/capa.sym} 1000 800 0 0 {name=C6 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l107 lab=ckb}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l108 lab=vss}
C {devices/capa.sym} 1200 800 0 0 {name=C7 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l109 lab=ckp}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 1400 800 0 0 {name=C8 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l111 lab=cp}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 0 1000 0 0 {name=C9 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 970 0 1 {name=l113 lab=qf}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l114 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -350 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -300 -400 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} -300 -450 0 0 {name=p4 lab=rstb}
C {devices/opin.sym} -300 -500 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -300 -550 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -600 0 0 {name=p7 lab=vss}
