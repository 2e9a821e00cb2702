v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit VT ln(8)/rptat: ndiode 16 fins against nratio 128 fins at the same current, about 0.15 uA a fin} 0 -250 0 0 0.3 0.3 {}
T {in the diodes and 19 nA a fin in the ratio devices, with no source resistor on any device} 0 -290 0 0 0.3 0.3 {}
T {l = 100n on the ratio devices keeps DIBL small over the 0.1 V between their drains} 0 -330 0 0 0.3 0.3 {}
T {nload, nmirror and ncopy are four 2-fin 200n devices each, so that their offsets move the unit less} 0 -370 0 0 0.3 0.3 {}
T {and their mirror holds over the drains left after rload and rcopy,} 0 -410 0 0 0.3 0.3 {}
T {which lift the nload and ncopy drains toward that of the nmirror diode} 0 -450 0 0 0.3 0.3 {}
T {rptat 24.5k sets 2.49 uA at tt and 25 C, and 1.67 to 1.72 times that from -40 to 125 C} 0 -490 0 0 0.3 0.3 {}
T {nreference is the nmos cell reference, two 2-fin slvt devices with 50k at twice the cell current} 0 -530 0 0 0.3 0.3 {}
T {start-up: with no core current ndetect is off, rkick lifts kick and nstart pulls the pmos gate down.} 0 -570 0 0 0.3 0.3 {}
T {Running, ndetect on the diode gate holds kick within 15 mV of vss, so nstart leaves the core} 0 -610 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Ndiode1 model=nmos_lvt l=100n nfin=8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=Ndiode2 model=nmos_lvt l=100n nfin=8}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=Nratio1 model=nmos_lvt l=100n nfin=16}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=s}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 900 0 0 0 {name=Nratio2 model=nmos_lvt l=100n nfin=16}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=s}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 1200 0 0 0 {name=Nratio3 model=nmos_lvt l=100n nfin=16}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=s}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 1500 0 0 0 {name=Nratio4 model=nmos_lvt l=100n nfin=16}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=s}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 0 250 0 0 {name=Nratio5 model=nmos_lvt l=100n nfin=16}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=b}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=s}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 300 250 0 0 {name=Nratio6 model=nmos_lvt l=100n nfin=16}
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 lab=b}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 320 280 0 1 {name=l31 lab=s}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 lab=vss}
C {asap7/nfet.sym} 600 250 0 0 {name=Nratio7 model=nmos_lvt l=100n nfin=16}
C {devices/lab_pin.sym} 620 220 0 1 {name=l33 lab=b}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 620 280 0 1 {name=l35 lab=s}
C {devices/lab_pin.sym} 620 250 0 1 {name=l36 lab=vss}
C {asap7/nfet.sym} 900 250 0 0 {name=Nratio8 model=nmos_lvt l=100n nfin=16}
C {devices/lab_pin.sym} 920 220 0 1 {name=l37 lab=b}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=a}
C {devices/lab_pin.sym} 920 280 0 1 {name=l39 lab=s}
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 lab=vss}
C {devices/res.sym} 1200 250 0 0 {name=Rptat m=1 value=\{24.5k*rspread\}}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l41 lab=s}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l42 lab=vss}
C {asap7/pfet.sym} 1500 250 0 0 {name=Nload1 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l44 lab=b}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l45 lab=load}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l46 lab=vdd}
C {asap7/pfet.sym} 0 500 0 0 {name=Nload2 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l48 lab=b}
C {devices/lab_pin.sym} 20 530 0 1 {name=l49 lab=load}
C {devices/lab_pin.sym} 20 500 0 1 {name=l50 lab=vdd}
C {asap7/pfet.sym} 300 500 0 0 {name=Nload3 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 320 470 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l52 lab=b}
C {devices/lab_pin.sym} 320 530 0 1 {name=l53 lab=load}
C {devices/lab_pin.sym} 320 500 0 1 {name=l54 lab=vdd}
C {asap7/pfet.sym} 600 500 0 0 {name=Nload4 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 620 470 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l56 lab=b}
C {devices/lab_pin.sym} 620 530 0 1 {name=l57 lab=load}
C {devices/lab_pin.sym} 620 500 0 1 {name=l58 lab=vdd}
C {devices/res.sym} 900 500 0 0 {name=Rload m=1 value=\{51k*rspread\}}
C {devices/lab_pin.sym} 900 470 0 1 {name=l59 lab=load}
C {devices/lab_pin.sym} 900 530 0 1 {name=l60 lab=a}
C {asap7/pfet.sym} 1200 500 0 0 {name=Nmirror1 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 lab=b}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l63 lab=b}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l64 lab=vdd}
C {asap7/pfet.sym} 1500 500 0 0 {name=Nmirror2 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l66 lab=b}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l67 lab=b}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l68 lab=vdd}
C {asap7/pfet.sym} 0 750 0 0 {name=Nmirror3 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 20 720 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l70 lab=b}
C {devices/lab_pin.sym} 20 780 0 1 {name=l71 lab=b}
C {devices/lab_pin.sym} 20 750 0 1 {name=l72 lab=vdd}
C {asap7/pfet.sym} 300 750 0 0 {name=Nmirror4 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 320 720 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 280 750 0 0 {name=l74 lab=b}
C {devices/lab_pin.sym} 320 780 0 1 {name=l75 lab=b}
C {devices/lab_pin.sym} 320 750 0 1 {name=l76 lab=vdd}
C {asap7/pfet.sym} 600 750 0 0 {name=Ncopy1 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 620 720 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 580 750 0 0 {name=l78 lab=b}
C {devices/lab_pin.sym} 620 780 0 1 {name=l79 lab=copy}
C {devices/lab_pin.sym} 620 750 0 1 {name=l80 lab=vdd}
C {asap7/pfet.sym} 900 750 0 0 {name=Ncopy2 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 920 720 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 880 750 0 0 {name=l82 lab=b}
C {devices/lab_pin.sym} 920 780 0 1 {name=l83 lab=copy}
C {devices/lab_pin.sym} 920 750 0 1 {name=l84 lab=vdd}
C {asap7/pfet.sym} 1200 750 0 0 {name=Ncopy3 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l86 lab=b}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l87 lab=copy}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l88 lab=vdd}
C {asap7/pfet.sym} 1500 750 0 0 {name=Ncopy4 model=pmos_lvt l=200n nfin=2}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l90 lab=b}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l91 lab=copy}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l92 lab=vdd}
C {devices/res.sym} 0 1000 0 0 {name=Rcopy m=1 value=\{40k*rspread\}}
C {devices/lab_pin.sym} 0 970 0 1 {name=l93 lab=copy}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l94 lab=ngate}
C {asap7/nfet.sym} 300 1000 0 0 {name=Nreference1 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 320 970 0 1 {name=l95 lab=ngate}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l96 lab=ngate}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l97 lab=sr1}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l98 lab=vss}
C {devices/res.sym} 600 1000 0 0 {name=Rreference1 m=1 value=\{50k*rspread\}}
C {devices/lab_pin.sym} 600 970 0 1 {name=l99 lab=sr1}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l100 lab=vss}
C {asap7/nfet.sym} 900 1000 0 0 {name=Nreference2 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 920 970 0 1 {name=l101 lab=ngate}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l102 lab=ngate}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l103 lab=sr2}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l104 lab=vss}
C {devices/res.sym} 1200 1000 0 0 {name=Rreference2 m=1 value=\{50k*rspread\}}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l105 lab=sr2}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l106 lab=vss}
C {asap7/pfet.sym} 1500 1000 0 0 {name=Nkickon model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l108 lab=enb}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l109 lab=kicktop}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l110 lab=vdd}
C {devices/res.sym} 0 1250 0 0 {name=Rkick m=1 value=\{2Meg*rspread\}}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l111 lab=kicktop}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l112 lab=kick}
C {asap7/nfet.sym} 300 1250 0 0 {name=Ndetect model=nmos_lvt l=100n nfin=4}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l113 lab=kick}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l114 lab=a}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l116 lab=vss}
C {asap7/nfet.sym} 600 1250 0 0 {name=Nkickoff model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l117 lab=kick}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l118 lab=enb}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l120 lab=vss}
C {asap7/nfet.sym} 900 1250 0 0 {name=Nstart model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l121 lab=b}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l122 lab=kick}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l124 lab=vss}
C {asap7/pfet.sym} 1200 1250 0 0 {name=Noffb model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l126 lab=en}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l127 lab=b}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l128 lab=vdd}
C {asap7/nfet.sym} 1500 1250 0 0 {name=Noffa model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 1220 0 1 {name=l129 lab=a}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l130 lab=enb}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l132 lab=vss}
C {asap7/nfet.sym} 0 1500 0 0 {name=Noffn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l133 lab=ngate}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l134 lab=enb}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l136 lab=vss}
C {devices/capa.sym} 300 1500 0 0 {name=Ca m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l137 lab=a}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l138 lab=vss}
C {devices/capa.sym} 600 1500 0 0 {name=Cb m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l139 lab=b}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l140 lab=vss}
C {devices/capa.sym} 900 1500 0 0 {name=Cload m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l141 lab=load}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l142 lab=vss}
C {devices/capa.sym} 1200 1500 0 0 {name=Cs m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l143 lab=s}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l144 lab=vss}
C {devices/capa.sym} 1500 1500 0 0 {name=Ccopy m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l145 lab=copy}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l146 lab=vss}
C {devices/capa.sym} 0 1750 0 0 {name=Cngate m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l147 lab=ngate}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l148 lab=vss}
C {devices/capa.sym} 300 1750 0 0 {name=Ckick m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 300 1720 0 1 {name=l149 lab=kick}
C {devices/lab_pin.sym} 300 1780 0 1 {name=l150 lab=vss}
C {devices/capa.sym} 600 1750 0 0 {name=Ckicktop m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 1720 0 1 {name=l151 lab=kicktop}
C {devices/lab_pin.sym} 600 1780 0 1 {name=l152 lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=enb}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=ngate}
