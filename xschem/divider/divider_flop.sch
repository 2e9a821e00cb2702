v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=clkb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=clkb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=clkp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=clkb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=clkp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=clkb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 lab=master}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=d}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=clkp}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l22 lab=d}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=master}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 lab=master}
C {devices/lab_pin.sym} 20 170 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=masterb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {asap7/pfet.sym} 200 200 0 0 {name=N8 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l29 lab=rstb}
C {devices/lab_pin.sym} 220 170 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l31 lab=masterb}
C {devices/lab_pin.sym} 220 200 0 1 {name=l32 lab=vdd}
C {asap7/nfet.sym} 400 200 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l33 lab=master}
C {devices/lab_pin.sym} 420 170 0 1 {name=l34 lab=masterb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l35 lab=mfoot}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 lab=vss}
C {asap7/nfet.sym} 600 200 0 0 {name=N10 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l37 lab=rstb}
C {devices/lab_pin.sym} 620 170 0 1 {name=l38 lab=mfoot}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=vss}
C {asap7/pfet.sym} 800 200 0 0 {name=N11 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l41 lab=masterb}
C {devices/lab_pin.sym} 820 170 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 230 0 1 {name=l43 lab=mhold}
C {devices/lab_pin.sym} 820 200 0 1 {name=l44 lab=vdd}
C {asap7/pfet.sym} 1000 200 0 0 {name=N12 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l45 lab=clkb}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l46 lab=mhold}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l47 lab=master}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l48 lab=vdd}
C {asap7/nfet.sym} 0 400 0 0 {name=N13 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 lab=clkp}
C {devices/lab_pin.sym} 20 370 0 1 {name=l50 lab=master}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=mkeep}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
C {asap7/nfet.sym} 200 400 0 0 {name=N14 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l53 lab=masterb}
C {devices/lab_pin.sym} 220 370 0 1 {name=l54 lab=mkeep}
C {devices/lab_pin.sym} 220 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l56 lab=vss}
C {asap7/nfet.sym} 400 400 0 0 {name=N15 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l57 lab=clkp}
C {devices/lab_pin.sym} 420 370 0 1 {name=l58 lab=slave}
C {devices/lab_pin.sym} 420 430 0 1 {name=l59 lab=masterb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l60 lab=vss}
C {asap7/pfet.sym} 600 400 0 0 {name=N16 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l61 lab=clkb}
C {devices/lab_pin.sym} 620 370 0 1 {name=l62 lab=masterb}
C {devices/lab_pin.sym} 620 430 0 1 {name=l63 lab=slave}
C {devices/lab_pin.sym} 620 400 0 1 {name=l64 lab=vdd}
C {asap7/nfet.sym} 800 400 0 0 {name=N17 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l65 lab=slave}
C {devices/lab_pin.sym} 820 370 0 1 {name=l66 lab=q}
C {devices/lab_pin.sym} 820 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l68 lab=vss}
C {asap7/pfet.sym} 1000 400 0 0 {name=N18 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l69 lab=slave}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l71 lab=q}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l72 lab=vdd}
C {asap7/pfet.sym} 0 600 0 0 {name=N19 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 20 570 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=shold}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
C {asap7/pfet.sym} 200 600 0 0 {name=N20 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l77 lab=rstb}
C {devices/lab_pin.sym} 220 570 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l79 lab=shold}
C {devices/lab_pin.sym} 220 600 0 1 {name=l80 lab=vdd}
C {asap7/pfet.sym} 400 600 0 0 {name=N21 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l81 lab=clkp}
C {devices/lab_pin.sym} 420 570 0 1 {name=l82 lab=shold}
C {devices/lab_pin.sym} 420 630 0 1 {name=l83 lab=slave}
C {devices/lab_pin.sym} 420 600 0 1 {name=l84 lab=vdd}
C {asap7/nfet.sym} 600 600 0 0 {name=N22 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l85 lab=clkb}
C {devices/lab_pin.sym} 620 570 0 1 {name=l86 lab=slave}
C {devices/lab_pin.sym} 620 630 0 1 {name=l87 lab=skeep}
C {devices/lab_pin.sym} 620 600 0 1 {name=l88 lab=vss}
C {asap7/nfet.sym} 800 600 0 0 {name=N23 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 820 570 0 1 {name=l90 lab=skeep}
C {devices/lab_pin.sym} 820 630 0 1 {name=l91 lab=sfoot}
C {devices/lab_pin.sym} 820 600 0 1 {name=l92 lab=vss}
C {asap7/nfet.sym} 1000 600 0 0 {name=N24 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l93 lab=rstb}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l94 lab=sfoot}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l96 lab=vss}
C {devices/capa.sym} 0 1200 0 0 {name=C1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l97 lab=clkb}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l98 lab=vss}
C {devices/capa.sym} 200 1200 0 0 {name=C2 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l99 lab=clkp}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l100 lab=vss}
C {devices/capa.sym} 400 1200 0 0 {name=C3 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l101 lab=master}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l102 lab=vss}
C {devices/capa.sym} 600 1200 0 0 {name=C4 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l103 lab=masterb}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l104 lab=vss}
C {devices/capa.sym} 800 1200 0 0 {name=C5 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l105 lab=mfoot}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l106 lab=vss}
C {devices/capa.sym} 1000 1200 0 0 {name=C6 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l107 lab=mhold}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l108 lab=vss}
C {devices/capa.sym} 0 1400 0 0 {name=C7 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l109 lab=mkeep}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 200 1400 0 0 {name=C8 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l111 lab=sfoot}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 400 1400 0 0 {name=C9 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l113 lab=shold}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 600 1400 0 0 {name=C10 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l115 lab=skeep}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 800 1400 0 0 {name=C11 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l117 lab=slave}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l118 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -350 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -300 -400 0 0 {name=p3 lab=rstb}
C {devices/opin.sym} -300 -450 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 -500 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -550 0 0 {name=p6 lab=vss}
