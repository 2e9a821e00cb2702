v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every mirror here and in bias_step is a cell of one 1-fin 40n slvt device and 100k of source resistor,} 0 -250 0 0 0.3 0.3 {}
T {a quarter unit each. the resistor drop (62 mV at 25 C) cuts the offset gain of the bare device to a third and} 0 -290 0 0 0.3 0.3 {}
T {leaves the source cells saturated at vpre high at ss and 125 C. offsets average only over devices,} 0 -330 0 0 0.3 0.3 {}
T {so every bank is split into 16 cells} 0 -370 0 0 0.3 0.3 {}
T {the pmos reference is 16 cells because its offset reaches the pump but not the sink copy} 0 -410 0 0 0.3 0.3 {}
T {rfeed and rdrain bring the feed and pump cell drains near the reference and source cell drains} 0 -450 0 0 0.3 0.3 {}
T {eight 1-fin 40n lvt diodes carry four units at the current per fin of the pump mirrors} 0 -490 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Nfeed1 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=feed}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ngate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=sf1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {devices/res.sym} 300 0 0 0 {name=Rfeed1 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 lab=sf1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l6 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=Nfeed2 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=feed}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=ngate}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=sf2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
C {devices/res.sym} 900 0 0 0 {name=Rfeed2 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=sf2}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 1200 0 0 0 {name=Nfeed3 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=feed}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ngate}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=sf3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {devices/res.sym} 1500 0 0 0 {name=Rfeed3 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l17 lab=sf3}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l18 lab=vss}
C {asap7/nfet.sym} 0 250 0 0 {name=Nfeed4 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l19 lab=feed}
C {devices/lab_pin.sym} -20 250 0 0 {name=l20 lab=ngate}
C {devices/lab_pin.sym} 20 280 0 1 {name=l21 lab=sf4}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=vss}
C {devices/res.sym} 300 250 0 0 {name=Rfeed4 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 220 0 1 {name=l23 lab=sf4}
C {devices/lab_pin.sym} 300 280 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 600 250 0 0 {name=Nfeed5 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 220 0 1 {name=l25 lab=feed}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 lab=ngate}
C {devices/lab_pin.sym} 620 280 0 1 {name=l27 lab=sf5}
C {devices/lab_pin.sym} 620 250 0 1 {name=l28 lab=vss}
C {devices/res.sym} 900 250 0 0 {name=Rfeed5 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 220 0 1 {name=l29 lab=sf5}
C {devices/lab_pin.sym} 900 280 0 1 {name=l30 lab=vss}
C {asap7/nfet.sym} 1200 250 0 0 {name=Nfeed6 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l31 lab=feed}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l32 lab=ngate}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l33 lab=sf6}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l34 lab=vss}
C {devices/res.sym} 1500 250 0 0 {name=Rfeed6 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l35 lab=sf6}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l36 lab=vss}
C {asap7/nfet.sym} 0 500 0 0 {name=Nfeed7 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l37 lab=feed}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 lab=ngate}
C {devices/lab_pin.sym} 20 530 0 1 {name=l39 lab=sf7}
C {devices/lab_pin.sym} 20 500 0 1 {name=l40 lab=vss}
C {devices/res.sym} 300 500 0 0 {name=Rfeed7 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 470 0 1 {name=l41 lab=sf7}
C {devices/lab_pin.sym} 300 530 0 1 {name=l42 lab=vss}
C {asap7/nfet.sym} 600 500 0 0 {name=Nfeed8 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 470 0 1 {name=l43 lab=feed}
C {devices/lab_pin.sym} 580 500 0 0 {name=l44 lab=ngate}
C {devices/lab_pin.sym} 620 530 0 1 {name=l45 lab=sf8}
C {devices/lab_pin.sym} 620 500 0 1 {name=l46 lab=vss}
C {devices/res.sym} 900 500 0 0 {name=Rfeed8 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 470 0 1 {name=l47 lab=sf8}
C {devices/lab_pin.sym} 900 530 0 1 {name=l48 lab=vss}
C {asap7/nfet.sym} 1200 500 0 0 {name=Nfeed9 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l49 lab=feed}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l50 lab=ngate}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l51 lab=sf9}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l52 lab=vss}
C {devices/res.sym} 1500 500 0 0 {name=Rfeed9 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l53 lab=sf9}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l54 lab=vss}
C {asap7/nfet.sym} 0 750 0 0 {name=Nfeed10 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l55 lab=feed}
C {devices/lab_pin.sym} -20 750 0 0 {name=l56 lab=ngate}
C {devices/lab_pin.sym} 20 780 0 1 {name=l57 lab=sf10}
C {devices/lab_pin.sym} 20 750 0 1 {name=l58 lab=vss}
C {devices/res.sym} 300 750 0 0 {name=Rfeed10 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 720 0 1 {name=l59 lab=sf10}
C {devices/lab_pin.sym} 300 780 0 1 {name=l60 lab=vss}
C {asap7/nfet.sym} 600 750 0 0 {name=Nfeed11 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 720 0 1 {name=l61 lab=feed}
C {devices/lab_pin.sym} 580 750 0 0 {name=l62 lab=ngate}
C {devices/lab_pin.sym} 620 780 0 1 {name=l63 lab=sf11}
C {devices/lab_pin.sym} 620 750 0 1 {name=l64 lab=vss}
C {devices/res.sym} 900 750 0 0 {name=Rfeed11 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 720 0 1 {name=l65 lab=sf11}
C {devices/lab_pin.sym} 900 780 0 1 {name=l66 lab=vss}
C {asap7/nfet.sym} 1200 750 0 0 {name=Nfeed12 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l67 lab=feed}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l68 lab=ngate}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l69 lab=sf12}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l70 lab=vss}
C {devices/res.sym} 1500 750 0 0 {name=Rfeed12 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l71 lab=sf12}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l72 lab=vss}
C {asap7/nfet.sym} 0 1000 0 0 {name=Nfeed13 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l73 lab=feed}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l74 lab=ngate}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l75 lab=sf13}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l76 lab=vss}
C {devices/res.sym} 300 1000 0 0 {name=Rfeed13 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 970 0 1 {name=l77 lab=sf13}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l78 lab=vss}
C {asap7/nfet.sym} 600 1000 0 0 {name=Nfeed14 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 970 0 1 {name=l79 lab=feed}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l80 lab=ngate}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l81 lab=sf14}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l82 lab=vss}
C {devices/res.sym} 900 1000 0 0 {name=Rfeed14 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 970 0 1 {name=l83 lab=sf14}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l84 lab=vss}
C {asap7/nfet.sym} 1200 1000 0 0 {name=Nfeed15 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l85 lab=feed}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l86 lab=ngate}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l87 lab=sf15}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l88 lab=vss}
C {devices/res.sym} 1500 1000 0 0 {name=Rfeed15 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l89 lab=sf15}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l90 lab=vss}
C {asap7/nfet.sym} 0 1250 0 0 {name=Nfeed16 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l91 lab=feed}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l92 lab=ngate}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l93 lab=sf16}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l94 lab=vss}
C {devices/res.sym} 300 1250 0 0 {name=Rfeed16 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 1220 0 1 {name=l95 lab=sf16}
C {devices/lab_pin.sym} 300 1280 0 1 {name=l96 lab=vss}
C {devices/res.sym} 600 1250 0 0 {name=Rfeed m=1 value=\{10k*rspread\}}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l97 lab=pgate}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l98 lab=feed}
C {asap7/pfet.sym} 900 1250 0 0 {name=Nreference1 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l99 lab=sr1}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l100 lab=pgate}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l101 lab=pgate}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l102 lab=vdd}
C {devices/res.sym} 1200 1250 0 0 {name=Rreference1 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 1220 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1200 1280 0 1 {name=l104 lab=sr1}
C {asap7/pfet.sym} 1500 1250 0 0 {name=Nreference2 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 1220 0 1 {name=l105 lab=sr2}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l106 lab=pgate}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l107 lab=pgate}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l108 lab=vdd}
C {devices/res.sym} 0 1500 0 0 {name=Rreference2 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l110 lab=sr2}
C {asap7/pfet.sym} 300 1500 0 0 {name=Nreference3 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l111 lab=sr3}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l112 lab=pgate}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l113 lab=pgate}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l114 lab=vdd}
C {devices/res.sym} 600 1500 0 0 {name=Rreference3 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l116 lab=sr3}
C {asap7/pfet.sym} 900 1500 0 0 {name=Nreference4 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l117 lab=sr4}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l118 lab=pgate}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l119 lab=pgate}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l120 lab=vdd}
C {devices/res.sym} 1200 1500 0 0 {name=Rreference4 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l122 lab=sr4}
C {asap7/pfet.sym} 1500 1500 0 0 {name=Nreference5 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l123 lab=sr5}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l124 lab=pgate}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l125 lab=pgate}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l126 lab=vdd}
C {devices/res.sym} 0 1750 0 0 {name=Rreference5 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l128 lab=sr5}
C {asap7/pfet.sym} 300 1750 0 0 {name=Nreference6 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 1720 0 1 {name=l129 lab=sr6}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l130 lab=pgate}
C {devices/lab_pin.sym} 320 1780 0 1 {name=l131 lab=pgate}
C {devices/lab_pin.sym} 320 1750 0 1 {name=l132 lab=vdd}
C {devices/res.sym} 600 1750 0 0 {name=Rreference6 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 1720 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 600 1780 0 1 {name=l134 lab=sr6}
C {asap7/pfet.sym} 900 1750 0 0 {name=Nreference7 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l135 lab=sr7}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l136 lab=pgate}
C {devices/lab_pin.sym} 920 1780 0 1 {name=l137 lab=pgate}
C {devices/lab_pin.sym} 920 1750 0 1 {name=l138 lab=vdd}
C {devices/res.sym} 1200 1750 0 0 {name=Rreference7 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 1720 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1200 1780 0 1 {name=l140 lab=sr7}
C {asap7/pfet.sym} 1500 1750 0 0 {name=Nreference8 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 1720 0 1 {name=l141 lab=sr8}
C {devices/lab_pin.sym} 1480 1750 0 0 {name=l142 lab=pgate}
C {devices/lab_pin.sym} 1520 1780 0 1 {name=l143 lab=pgate}
C {devices/lab_pin.sym} 1520 1750 0 1 {name=l144 lab=vdd}
C {devices/res.sym} 0 2000 0 0 {name=Rreference8 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l146 lab=sr8}
C {asap7/pfet.sym} 300 2000 0 0 {name=Nreference9 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l147 lab=sr9}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l148 lab=pgate}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l149 lab=pgate}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l150 lab=vdd}
C {devices/res.sym} 600 2000 0 0 {name=Rreference9 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 600 2030 0 1 {name=l152 lab=sr9}
C {asap7/pfet.sym} 900 2000 0 0 {name=Nreference10 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l153 lab=sr10}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l154 lab=pgate}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l155 lab=pgate}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l156 lab=vdd}
C {devices/res.sym} 1200 2000 0 0 {name=Rreference10 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l158 lab=sr10}
C {asap7/pfet.sym} 1500 2000 0 0 {name=Nreference11 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=l159 lab=sr11}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l160 lab=pgate}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=l161 lab=pgate}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=l162 lab=vdd}
C {devices/res.sym} 0 2250 0 0 {name=Rreference11 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 2220 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 0 2280 0 1 {name=l164 lab=sr11}
C {asap7/pfet.sym} 300 2250 0 0 {name=Nreference12 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 2220 0 1 {name=l165 lab=sr12}
C {devices/lab_pin.sym} 280 2250 0 0 {name=l166 lab=pgate}
C {devices/lab_pin.sym} 320 2280 0 1 {name=l167 lab=pgate}
C {devices/lab_pin.sym} 320 2250 0 1 {name=l168 lab=vdd}
C {devices/res.sym} 600 2250 0 0 {name=Rreference12 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 2220 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 600 2280 0 1 {name=l170 lab=sr12}
C {asap7/pfet.sym} 900 2250 0 0 {name=Nreference13 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 2220 0 1 {name=l171 lab=sr13}
C {devices/lab_pin.sym} 880 2250 0 0 {name=l172 lab=pgate}
C {devices/lab_pin.sym} 920 2280 0 1 {name=l173 lab=pgate}
C {devices/lab_pin.sym} 920 2250 0 1 {name=l174 lab=vdd}
C {devices/res.sym} 1200 2250 0 0 {name=Rreference13 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 2220 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1200 2280 0 1 {name=l176 lab=sr13}
C {asap7/pfet.sym} 1500 2250 0 0 {name=Nreference14 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 2220 0 1 {name=l177 lab=sr14}
C {devices/lab_pin.sym} 1480 2250 0 0 {name=l178 lab=pgate}
C {devices/lab_pin.sym} 1520 2280 0 1 {name=l179 lab=pgate}
C {devices/lab_pin.sym} 1520 2250 0 1 {name=l180 lab=vdd}
C {devices/res.sym} 0 2500 0 0 {name=Rreference14 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l182 lab=sr14}
C {asap7/pfet.sym} 300 2500 0 0 {name=Nreference15 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 2470 0 1 {name=l183 lab=sr15}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l184 lab=pgate}
C {devices/lab_pin.sym} 320 2530 0 1 {name=l185 lab=pgate}
C {devices/lab_pin.sym} 320 2500 0 1 {name=l186 lab=vdd}
C {devices/res.sym} 600 2500 0 0 {name=Rreference15 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 2470 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 600 2530 0 1 {name=l188 lab=sr15}
C {asap7/pfet.sym} 900 2500 0 0 {name=Nreference16 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 2470 0 1 {name=l189 lab=sr16}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l190 lab=pgate}
C {devices/lab_pin.sym} 920 2530 0 1 {name=l191 lab=pgate}
C {devices/lab_pin.sym} 920 2500 0 1 {name=l192 lab=vdd}
C {devices/res.sym} 1200 2500 0 0 {name=Rreference16 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 2470 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1200 2530 0 1 {name=l194 lab=sr16}
C {asap7/pfet.sym} 1500 2500 0 0 {name=Npump1 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 2470 0 1 {name=l195 lab=sp1}
C {devices/lab_pin.sym} 1480 2500 0 0 {name=l196 lab=pgate}
C {devices/lab_pin.sym} 1520 2530 0 1 {name=l197 lab=drain}
C {devices/lab_pin.sym} 1520 2500 0 1 {name=l198 lab=vdd}
C {devices/res.sym} 0 2750 0 0 {name=Rpump1 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 2720 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 0 2780 0 1 {name=l200 lab=sp1}
C {asap7/pfet.sym} 300 2750 0 0 {name=Npump2 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 2720 0 1 {name=l201 lab=sp2}
C {devices/lab_pin.sym} 280 2750 0 0 {name=l202 lab=pgate}
C {devices/lab_pin.sym} 320 2780 0 1 {name=l203 lab=drain}
C {devices/lab_pin.sym} 320 2750 0 1 {name=l204 lab=vdd}
C {devices/res.sym} 600 2750 0 0 {name=Rpump2 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 2720 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 600 2780 0 1 {name=l206 lab=sp2}
C {asap7/pfet.sym} 900 2750 0 0 {name=Npump3 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 2720 0 1 {name=l207 lab=sp3}
C {devices/lab_pin.sym} 880 2750 0 0 {name=l208 lab=pgate}
C {devices/lab_pin.sym} 920 2780 0 1 {name=l209 lab=drain}
C {devices/lab_pin.sym} 920 2750 0 1 {name=l210 lab=vdd}
C {devices/res.sym} 1200 2750 0 0 {name=Rpump3 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 2720 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1200 2780 0 1 {name=l212 lab=sp3}
C {asap7/pfet.sym} 1500 2750 0 0 {name=Npump4 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 2720 0 1 {name=l213 lab=sp4}
C {devices/lab_pin.sym} 1480 2750 0 0 {name=l214 lab=pgate}
C {devices/lab_pin.sym} 1520 2780 0 1 {name=l215 lab=drain}
C {devices/lab_pin.sym} 1520 2750 0 1 {name=l216 lab=vdd}
C {devices/res.sym} 0 3000 0 0 {name=Rpump4 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 2970 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l218 lab=sp4}
C {asap7/pfet.sym} 300 3000 0 0 {name=Npump5 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 2970 0 1 {name=l219 lab=sp5}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l220 lab=pgate}
C {devices/lab_pin.sym} 320 3030 0 1 {name=l221 lab=drain}
C {devices/lab_pin.sym} 320 3000 0 1 {name=l222 lab=vdd}
C {devices/res.sym} 600 3000 0 0 {name=Rpump5 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 2970 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 600 3030 0 1 {name=l224 lab=sp5}
C {asap7/pfet.sym} 900 3000 0 0 {name=Npump6 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 2970 0 1 {name=l225 lab=sp6}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l226 lab=pgate}
C {devices/lab_pin.sym} 920 3030 0 1 {name=l227 lab=drain}
C {devices/lab_pin.sym} 920 3000 0 1 {name=l228 lab=vdd}
C {devices/res.sym} 1200 3000 0 0 {name=Rpump6 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 2970 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1200 3030 0 1 {name=l230 lab=sp6}
C {asap7/pfet.sym} 1500 3000 0 0 {name=Npump7 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 2970 0 1 {name=l231 lab=sp7}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l232 lab=pgate}
C {devices/lab_pin.sym} 1520 3030 0 1 {name=l233 lab=drain}
C {devices/lab_pin.sym} 1520 3000 0 1 {name=l234 lab=vdd}
C {devices/res.sym} 0 3250 0 0 {name=Rpump7 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 3220 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 0 3280 0 1 {name=l236 lab=sp7}
C {asap7/pfet.sym} 300 3250 0 0 {name=Npump8 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 3220 0 1 {name=l237 lab=sp8}
C {devices/lab_pin.sym} 280 3250 0 0 {name=l238 lab=pgate}
C {devices/lab_pin.sym} 320 3280 0 1 {name=l239 lab=drain}
C {devices/lab_pin.sym} 320 3250 0 1 {name=l240 lab=vdd}
C {devices/res.sym} 600 3250 0 0 {name=Rpump8 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 3220 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 600 3280 0 1 {name=l242 lab=sp8}
C {asap7/pfet.sym} 900 3250 0 0 {name=Npump9 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 3220 0 1 {name=l243 lab=sp9}
C {devices/lab_pin.sym} 880 3250 0 0 {name=l244 lab=pgate}
C {devices/lab_pin.sym} 920 3280 0 1 {name=l245 lab=drain}
C {devices/lab_pin.sym} 920 3250 0 1 {name=l246 lab=vdd}
C {devices/res.sym} 1200 3250 0 0 {name=Rpump9 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 3220 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1200 3280 0 1 {name=l248 lab=sp9}
C {asap7/pfet.sym} 1500 3250 0 0 {name=Npump10 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 3220 0 1 {name=l249 lab=sp10}
C {devices/lab_pin.sym} 1480 3250 0 0 {name=l250 lab=pgate}
C {devices/lab_pin.sym} 1520 3280 0 1 {name=l251 lab=drain}
C {devices/lab_pin.sym} 1520 3250 0 1 {name=l252 lab=vdd}
C {devices/res.sym} 0 3500 0 0 {name=Rpump10 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 3470 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 0 3530 0 1 {name=l254 lab=sp10}
C {asap7/pfet.sym} 300 3500 0 0 {name=Npump11 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 3470 0 1 {name=l255 lab=sp11}
C {devices/lab_pin.sym} 280 3500 0 0 {name=l256 lab=pgate}
C {devices/lab_pin.sym} 320 3530 0 1 {name=l257 lab=drain}
C {devices/lab_pin.sym} 320 3500 0 1 {name=l258 lab=vdd}
C {devices/res.sym} 600 3500 0 0 {name=Rpump11 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 3470 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 600 3530 0 1 {name=l260 lab=sp11}
C {asap7/pfet.sym} 900 3500 0 0 {name=Npump12 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 3470 0 1 {name=l261 lab=sp12}
C {devices/lab_pin.sym} 880 3500 0 0 {name=l262 lab=pgate}
C {devices/lab_pin.sym} 920 3530 0 1 {name=l263 lab=drain}
C {devices/lab_pin.sym} 920 3500 0 1 {name=l264 lab=vdd}
C {devices/res.sym} 1200 3500 0 0 {name=Rpump12 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 3470 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1200 3530 0 1 {name=l266 lab=sp12}
C {asap7/pfet.sym} 1500 3500 0 0 {name=Npump13 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 3470 0 1 {name=l267 lab=sp13}
C {devices/lab_pin.sym} 1480 3500 0 0 {name=l268 lab=pgate}
C {devices/lab_pin.sym} 1520 3530 0 1 {name=l269 lab=drain}
C {devices/lab_pin.sym} 1520 3500 0 1 {name=l270 lab=vdd}
C {devices/res.sym} 0 3750 0 0 {name=Rpump13 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 3720 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 0 3780 0 1 {name=l272 lab=sp13}
C {asap7/pfet.sym} 300 3750 0 0 {name=Npump14 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 3720 0 1 {name=l273 lab=sp14}
C {devices/lab_pin.sym} 280 3750 0 0 {name=l274 lab=pgate}
C {devices/lab_pin.sym} 320 3780 0 1 {name=l275 lab=drain}
C {devices/lab_pin.sym} 320 3750 0 1 {name=l276 lab=vdd}
C {devices/res.sym} 600 3750 0 0 {name=Rpump14 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 600 3720 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 600 3780 0 1 {name=l278 lab=sp14}
C {asap7/pfet.sym} 900 3750 0 0 {name=Npump15 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 3720 0 1 {name=l279 lab=sp15}
C {devices/lab_pin.sym} 880 3750 0 0 {name=l280 lab=pgate}
C {devices/lab_pin.sym} 920 3780 0 1 {name=l281 lab=drain}
C {devices/lab_pin.sym} 920 3750 0 1 {name=l282 lab=vdd}
C {devices/res.sym} 1200 3750 0 0 {name=Rpump15 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1200 3720 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1200 3780 0 1 {name=l284 lab=sp15}
C {asap7/pfet.sym} 1500 3750 0 0 {name=Npump16 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 3720 0 1 {name=l285 lab=sp16}
C {devices/lab_pin.sym} 1480 3750 0 0 {name=l286 lab=pgate}
C {devices/lab_pin.sym} 1520 3780 0 1 {name=l287 lab=drain}
C {devices/lab_pin.sym} 1520 3750 0 1 {name=l288 lab=vdd}
C {devices/res.sym} 0 4000 0 0 {name=Rpump16 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 3970 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 0 4030 0 1 {name=l290 lab=sp16}
C {devices/res.sym} 300 4000 0 0 {name=Rdrain m=1 value=\{12k*rspread\}}
C {devices/lab_pin.sym} 300 3970 0 1 {name=l291 lab=drain}
C {devices/lab_pin.sym} 300 4030 0 1 {name=l292 lab=ibpump}
C {asap7/nfet.sym} 600 4000 0 0 {name=Nunit1 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 3970 0 1 {name=l293 lab=ibpump}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l294 lab=ibpump}
C {devices/lab_pin.sym} 620 4030 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 620 4000 0 1 {name=l296 lab=vss}
C {asap7/nfet.sym} 900 4000 0 0 {name=Nunit2 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 3970 0 1 {name=l297 lab=ibpump}
C {devices/lab_pin.sym} 880 4000 0 0 {name=l298 lab=ibpump}
C {devices/lab_pin.sym} 920 4030 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 920 4000 0 1 {name=l300 lab=vss}
C {asap7/nfet.sym} 1200 4000 0 0 {name=Nunit3 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 3970 0 1 {name=l301 lab=ibpump}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l302 lab=ibpump}
C {devices/lab_pin.sym} 1220 4030 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1220 4000 0 1 {name=l304 lab=vss}
C {asap7/nfet.sym} 1500 4000 0 0 {name=Nunit4 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1520 3970 0 1 {name=l305 lab=ibpump}
C {devices/lab_pin.sym} 1480 4000 0 0 {name=l306 lab=ibpump}
C {devices/lab_pin.sym} 1520 4030 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1520 4000 0 1 {name=l308 lab=vss}
C {asap7/nfet.sym} 0 4250 0 0 {name=Nunit5 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 4220 0 1 {name=l309 lab=ibpump}
C {devices/lab_pin.sym} -20 4250 0 0 {name=l310 lab=ibpump}
C {devices/lab_pin.sym} 20 4280 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 20 4250 0 1 {name=l312 lab=vss}
C {asap7/nfet.sym} 300 4250 0 0 {name=Nunit6 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 4220 0 1 {name=l313 lab=ibpump}
C {devices/lab_pin.sym} 280 4250 0 0 {name=l314 lab=ibpump}
C {devices/lab_pin.sym} 320 4280 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 320 4250 0 1 {name=l316 lab=vss}
C {asap7/nfet.sym} 600 4250 0 0 {name=Nunit7 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 4220 0 1 {name=l317 lab=ibpump}
C {devices/lab_pin.sym} 580 4250 0 0 {name=l318 lab=ibpump}
C {devices/lab_pin.sym} 620 4280 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 620 4250 0 1 {name=l320 lab=vss}
C {asap7/nfet.sym} 900 4250 0 0 {name=Nunit8 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 4220 0 1 {name=l321 lab=ibpump}
C {devices/lab_pin.sym} 880 4250 0 0 {name=l322 lab=ibpump}
C {devices/lab_pin.sym} 920 4280 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 920 4250 0 1 {name=l324 lab=vss}
C {asap7/pfet.sym} 1200 4250 0 0 {name=Noffp model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 4220 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1180 4250 0 0 {name=l326 lab=en}
C {devices/lab_pin.sym} 1220 4280 0 1 {name=l327 lab=pgate}
C {devices/lab_pin.sym} 1220 4250 0 1 {name=l328 lab=vdd}
C {asap7/nfet.sym} 1500 4250 0 0 {name=Noffn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 4220 0 1 {name=l329 lab=ibpump}
C {devices/lab_pin.sym} 1480 4250 0 0 {name=l330 lab=enb}
C {devices/lab_pin.sym} 1520 4280 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 1520 4250 0 1 {name=l332 lab=vss}
C {devices/capa.sym} 0 4500 0 0 {name=Cpgate m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 4470 0 1 {name=l333 lab=pgate}
C {devices/lab_pin.sym} 0 4530 0 1 {name=l334 lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=enb}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=ngate}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=pgate}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=ibpump}
