v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=Ninv0n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=sel0b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vsel0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/pfet.sym} 300 0 0 0 {name=Ninv0p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vsel0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=sel0b}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=Ninv1n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=sel1b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vsel1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 900 0 0 0 {name=Ninv1p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=vsel1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=sel1b}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} 1200 0 0 0 {name=Nhighn1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=high}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=sel0b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 1500 0 0 0 {name=Nhighn2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=high}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=vsel1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {asap7/pfet.sym} 0 250 0 0 {name=Nhighp1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=sel0b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=highstack}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vdd}
C {asap7/pfet.sym} 300 250 0 0 {name=Nhighp2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 lab=highstack}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=vsel1}
C {devices/lab_pin.sym} 320 280 0 1 {name=l31 lab=high}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 lab=vdd}
C {asap7/nfet.sym} 600 250 0 0 {name=Nlown1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 220 0 1 {name=l33 lab=low}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=vsel0}
C {devices/lab_pin.sym} 620 280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 250 0 1 {name=l36 lab=vss}
C {asap7/nfet.sym} 900 250 0 0 {name=Nlown2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 220 0 1 {name=l37 lab=low}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=sel1b}
C {devices/lab_pin.sym} 920 280 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 lab=vss}
C {asap7/pfet.sym} 1200 250 0 0 {name=Nlowp1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 lab=vsel0}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l43 lab=lowstack}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l44 lab=vdd}
C {asap7/pfet.sym} 1500 250 0 0 {name=Nlowp2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l45 lab=lowstack}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 lab=sel1b}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l47 lab=low}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l48 lab=vdd}
C {asap7/nfet.sym} 0 500 0 0 {name=Nmidn1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=mid}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=high}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vss}
C {asap7/nfet.sym} 300 500 0 0 {name=Nmidn2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 470 0 1 {name=l53 lab=mid}
C {devices/lab_pin.sym} 280 500 0 0 {name=l54 lab=low}
C {devices/lab_pin.sym} 320 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l56 lab=vss}
C {asap7/pfet.sym} 600 500 0 0 {name=Nmidp1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 lab=high}
C {devices/lab_pin.sym} 620 530 0 1 {name=l59 lab=midstack}
C {devices/lab_pin.sym} 620 500 0 1 {name=l60 lab=vdd}
C {asap7/pfet.sym} 900 500 0 0 {name=Nmidp2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 470 0 1 {name=l61 lab=midstack}
C {devices/lab_pin.sym} 880 500 0 0 {name=l62 lab=low}
C {devices/lab_pin.sym} 920 530 0 1 {name=l63 lab=mid}
C {devices/lab_pin.sym} 920 500 0 1 {name=l64 lab=vdd}
C {asap7/nfet.sym} 1200 500 0 0 {name=Nhighbn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l65 lab=highb}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l66 lab=high}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l68 lab=vss}
C {asap7/pfet.sym} 1500 500 0 0 {name=Nhighbp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l70 lab=high}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l71 lab=highb}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l72 lab=vdd}
C {asap7/nfet.sym} 0 750 0 0 {name=Nlowbn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 720 0 1 {name=l73 lab=lowb}
C {devices/lab_pin.sym} -20 750 0 0 {name=l74 lab=low}
C {devices/lab_pin.sym} 20 780 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l76 lab=vss}
C {asap7/pfet.sym} 300 750 0 0 {name=Nlowbp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 720 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 280 750 0 0 {name=l78 lab=low}
C {devices/lab_pin.sym} 320 780 0 1 {name=l79 lab=lowb}
C {devices/lab_pin.sym} 320 750 0 1 {name=l80 lab=vdd}
C {asap7/nfet.sym} 600 750 0 0 {name=Nmidbn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 720 0 1 {name=l81 lab=midb}
C {devices/lab_pin.sym} 580 750 0 0 {name=l82 lab=mid}
C {devices/lab_pin.sym} 620 780 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 750 0 1 {name=l84 lab=vss}
C {asap7/pfet.sym} 900 750 0 0 {name=Nmidbp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 720 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 880 750 0 0 {name=l86 lab=mid}
C {devices/lab_pin.sym} 920 780 0 1 {name=l87 lab=midb}
C {devices/lab_pin.sym} 920 750 0 1 {name=l88 lab=vdd}
C {asap7/nfet.sym} 1200 750 0 0 {name=Npasshighn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l89 lab=tap44}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l90 lab=high}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l91 lab=out}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l92 lab=vss}
C {asap7/pfet.sym} 1500 750 0 0 {name=Npasshighp model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l94 lab=highb}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l95 lab=tap44}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l96 lab=vdd}
C {asap7/nfet.sym} 0 1000 0 0 {name=Npasslown model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 lab=tap30}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 lab=low}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l99 lab=out}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l100 lab=vss}
C {asap7/pfet.sym} 300 1000 0 0 {name=Npasslowp model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 970 0 1 {name=l101 lab=out}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l102 lab=lowb}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l103 lab=tap30}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l104 lab=vdd}
C {asap7/nfet.sym} 600 1000 0 0 {name=Npassmidn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 970 0 1 {name=l105 lab=tap37}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l106 lab=mid}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l107 lab=out}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l108 lab=vss}
C {asap7/pfet.sym} 900 1000 0 0 {name=Npassmidp model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 970 0 1 {name=l109 lab=out}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l110 lab=midb}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l111 lab=tap37}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l112 lab=vdd}
C {devices/capa.sym} 1200 1000 0 0 {name=Csel0b m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l113 lab=sel0b}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 1500 1000 0 0 {name=Csel1b m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l115 lab=sel1b}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 0 1250 0 0 {name=Chigh m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l117 lab=high}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 300 1250 0 0 {name=Chighstack m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 300 1220 0 1 {name=l119 lab=highstack}
C {devices/lab_pin.sym} 300 1280 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 600 1250 0 0 {name=Clow m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l121 lab=low}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 900 1250 0 0 {name=Clowstack m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 900 1220 0 1 {name=l123 lab=lowstack}
C {devices/lab_pin.sym} 900 1280 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 1200 1250 0 0 {name=Cmid m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 1220 0 1 {name=l125 lab=mid}
C {devices/lab_pin.sym} 1200 1280 0 1 {name=l126 lab=vss}
C {devices/capa.sym} 1500 1250 0 0 {name=Cmidstack m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l127 lab=midstack}
C {devices/lab_pin.sym} 1500 1280 0 1 {name=l128 lab=vss}
C {devices/capa.sym} 0 1500 0 0 {name=Chighb m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l129 lab=highb}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l130 lab=vss}
C {devices/capa.sym} 300 1500 0 0 {name=Clowb m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l131 lab=lowb}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l132 lab=vss}
C {devices/capa.sym} 600 1500 0 0 {name=Cmidb m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l133 lab=midb}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l134 lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vsel0}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=vsel1}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=tap30}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=tap37}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=tap44}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=out}
