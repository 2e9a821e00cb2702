v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=Nfollow model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=reference}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vrb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/pfet.sym} 300 0 0 0 {name=Nreference model=pmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=reference}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=reference}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {asap7/pfet.sym} 600 0 0 0 {name=Ntail model=pmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=reference}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {asap7/pfet.sym} 900 0 0 0 {name=Ninref model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=vref}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=d1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {asap7/pfet.sym} 1200 0 0 0 {name=Ninfb model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vrb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=gate}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1500 0 0 0 {name=Nloadref model=nmos_lvt l=100n nfin=2}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=d1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 0 250 0 0 {name=Nloadfb model=nmos_lvt l=100n nfin=2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=gate}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
C {devices/capa.sym} 300 250 0 0 {name=Ccomp m=1 value=\{0.2p*cspread\}}
C {devices/lab_pin.sym} 300 220 0 1 {name=l29 lab=gate}
C {devices/lab_pin.sym} 300 280 0 1 {name=l30 lab=vss}
C {asap7/pfet.sym} 600 250 0 0 {name=Nmirror model=pmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 620 220 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 580 250 0 0 {name=l32 lab=reference}
C {devices/lab_pin.sym} 620 280 0 1 {name=l33 lab=mirror}
C {devices/lab_pin.sym} 620 250 0 1 {name=l34 lab=vdd}
C {asap7/pfet.sym} 900 250 0 0 {name=Ncascode model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 920 220 0 1 {name=l35 lab=mirror}
C {devices/lab_pin.sym} 880 250 0 0 {name=l36 lab=regulate}
C {devices/lab_pin.sym} 920 280 0 1 {name=l37 lab=ibn}
C {devices/lab_pin.sym} 920 250 0 1 {name=l38 lab=vdd}
C {asap7/pfet.sym} 1200 250 0 0 {name=Nsense model=pmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l40 lab=mirror}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l41 lab=regulate}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l42 lab=vdd}
C {asap7/nfet.sym} 1500 250 0 0 {name=Nsink model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l43 lab=regulate}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l44 lab=ibn}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l46 lab=vss}
C {asap7/nfet.sym} 0 500 0 0 {name=Nunit model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l47 lab=ibn}
C {devices/lab_pin.sym} -20 500 0 0 {name=l48 lab=ibn}
C {devices/lab_pin.sym} 20 530 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l50 lab=vss}
C {asap7/nfet.sym} 300 500 0 0 {name=Nfeed model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 320 470 0 1 {name=l51 lab=ibp}
C {devices/lab_pin.sym} 280 500 0 0 {name=l52 lab=ibn}
C {devices/lab_pin.sym} 320 530 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l54 lab=vss}
C {asap7/pfet.sym} 600 500 0 0 {name=Ndiode model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 620 470 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l56 lab=ibp}
C {devices/lab_pin.sym} 620 530 0 1 {name=l57 lab=ibp}
C {devices/lab_pin.sym} 620 500 0 1 {name=l58 lab=vdd}
C {asap7/pfet.sym} 900 500 0 0 {name=Nkickon model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 470 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l60 lab=enb}
C {devices/lab_pin.sym} 920 530 0 1 {name=l61 lab=kicktop}
C {devices/lab_pin.sym} 920 500 0 1 {name=l62 lab=vdd}
C {devices/res.sym} 1200 500 0 0 {name=Rkick m=1 value=\{1Meg*rspread\}}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l63 lab=kicktop}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l64 lab=kick}
C {asap7/nfet.sym} 1500 500 0 0 {name=Nkickgate model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l65 lab=kick}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l66 lab=gate}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l67 lab=detect}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l68 lab=vss}
C {asap7/nfet.sym} 0 750 0 0 {name=Nkickunit model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 720 0 1 {name=l69 lab=detect}
C {devices/lab_pin.sym} -20 750 0 0 {name=l70 lab=ibn}
C {devices/lab_pin.sym} 20 780 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l72 lab=vss}
C {asap7/nfet.sym} 300 750 0 0 {name=Nkickoff model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 720 0 1 {name=l73 lab=kick}
C {devices/lab_pin.sym} 280 750 0 0 {name=l74 lab=enb}
C {devices/lab_pin.sym} 320 780 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 750 0 1 {name=l76 lab=vss}
C {asap7/nfet.sym} 600 750 0 0 {name=Nstart model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 720 0 1 {name=l77 lab=reference}
C {devices/lab_pin.sym} 580 750 0 0 {name=l78 lab=kick}
C {devices/lab_pin.sym} 620 780 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 750 0 1 {name=l80 lab=vss}
C {asap7/nfet.sym} 900 750 0 0 {name=Npush model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 720 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 880 750 0 0 {name=l82 lab=kick}
C {devices/lab_pin.sym} 920 780 0 1 {name=l83 lab=gate}
C {devices/lab_pin.sym} 920 750 0 1 {name=l84 lab=vss}
C {asap7/nfet.sym} 1200 750 0 0 {name=Nstartreg model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l85 lab=regulate}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l86 lab=kick}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l88 lab=vss}
C {asap7/pfet.sym} 1500 750 0 0 {name=Noffref model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l91 lab=reference}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l92 lab=vdd}
C {asap7/pfet.sym} 0 1000 0 0 {name=Noffp model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 970 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l95 lab=ibp}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l96 lab=vdd}
C {asap7/nfet.sym} 300 1000 0 0 {name=Noffn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 970 0 1 {name=l97 lab=ibn}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l98 lab=enb}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l100 lab=vss}
C {asap7/nfet.sym} 600 1000 0 0 {name=Noffg model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 970 0 1 {name=l101 lab=gate}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l102 lab=enb}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l104 lab=vss}
C {asap7/pfet.sym} 900 1000 0 0 {name=Noffr model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 970 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l107 lab=regulate}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l108 lab=vdd}
C {devices/capa.sym} 1200 1000 0 0 {name=Cgate m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l109 lab=gate}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 1500 1000 0 0 {name=Creference m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l111 lab=reference}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 0 1250 0 0 {name=Ctail m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l113 lab=tail}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 300 1250 0 0 {name=Cd1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 300 1220 0 1 {name=l115 lab=d1}
C {devices/lab_pin.sym} 300 1280 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 600 1250 0 0 {name=Cmirror m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l117 lab=mirror}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 900 1250 0 0 {name=Cregulate m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 900 1220 0 1 {name=l119 lab=regulate}
C {devices/lab_pin.sym} 900 1280 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 1200 1250 0 0 {name=Ckick m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 1220 0 1 {name=l121 lab=kick}
C {devices/lab_pin.sym} 1200 1280 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 1500 1250 0 0 {name=Ckicktop m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l123 lab=kicktop}
C {devices/lab_pin.sym} 1500 1280 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 0 1500 0 0 {name=Cdetect m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l125 lab=detect}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l126 lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=enb}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vrb}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=ibp}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=ibn}
