v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 source cells into the high tap and 16 sink cells from the low tap, four units each way,} 0 -250 0 0 0.3 0.3 {}
T {the same cells as the pump's, so the steps follow the pump unit over temperature and resistor spread} 0 -290 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=Nsource1 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ss1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=high}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {devices/res.sym} 300 0 0 0 {name=Rsource1 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 1 {name=l6 lab=ss1}
C {asap7/pfet.sym} 600 0 0 0 {name=Nsource2 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=ss2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=pgate}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=high}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=vdd}
C {devices/res.sym} 900 0 0 0 {name=Rsource2 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 lab=ss2}
C {asap7/pfet.sym} 1200 0 0 0 {name=Nsource3 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ss3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=high}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
C {devices/res.sym} 1500 0 0 0 {name=Rsource3 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l18 lab=ss3}
C {asap7/pfet.sym} 0 250 0 0 {name=Nsource4 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l19 lab=ss4}
C {devices/lab_pin.sym} -20 250 0 0 {name=l20 lab=pgate}
C {devices/lab_pin.sym} 20 280 0 1 {name=l21 lab=high}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=vdd}
C {devices/res.sym} 300 250 0 0 {name=Rsource4 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 220 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 300 280 0 1 {name=l24 lab=ss4}
C {asap7/pfet.sym} 600 250 0 0 {name=Nsource5 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 220 0 1 {name=l25 lab=ss5}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 620 280 0 1 {name=l27 lab=high}
C {devices/lab_pin.sym} 620 250 0 1 {name=l28 lab=vdd}
C {devices/res.sym} 900 250 0 0 {name=Rsource5 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 220 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 900 280 0 1 {name=l30 lab=ss5}
C {asap7/pfet.sym} 1200 250 0 0 {name=Nsource6 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l31 lab=ss6}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l32 lab=pgate}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l33 lab=high}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l34 lab=vdd}
C {devices/res.sym} 1500 250 0 0 {name=Rsource6 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l36 lab=ss6}
C {asap7/pfet.sym} 0 500 0 0 {name=Nsource7 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l37 lab=ss7}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 lab=pgate}
C {devices/lab_pin.sym} 20 530 0 1 {name=l39 lab=high}
C {devices/lab_pin.sym} 20 500 0 1 {name=l40 lab=vdd}
C {devices/res.sym} 300 500 0 0 {name=Rsource7 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 470 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 300 530 0 1 {name=l42 lab=ss7}
C {asap7/pfet.sym} 600 500 0 0 {name=Nsource8 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 470 0 1 {name=l43 lab=ss8}
C {devices/lab_pin.sym} 580 500 0 0 {name=l44 lab=pgate}
C {devices/lab_pin.sym} 620 530 0 1 {name=l45 lab=high}
C {devices/lab_pin.sym} 620 500 0 1 {name=l46 lab=vdd}
C {devices/res.sym} 900 500 0 0 {name=Rsource8 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 470 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 900 530 0 1 {name=l48 lab=ss8}
C {asap7/pfet.sym} 1200 500 0 0 {name=Nsource9 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l49 lab=ss9}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l50 lab=pgate}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l51 lab=high}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l52 lab=vdd}
C {devices/res.sym} 1500 500 0 0 {name=Rsource9 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l54 lab=ss9}
C {asap7/pfet.sym} 0 750 0 0 {name=Nsource10 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l55 lab=ss10}
C {devices/lab_pin.sym} -20 750 0 0 {name=l56 lab=pgate}
C {devices/lab_pin.sym} 20 780 0 1 {name=l57 lab=high}
C {devices/lab_pin.sym} 20 750 0 1 {name=l58 lab=vdd}
C {devices/res.sym} 300 750 0 0 {name=Rsource10 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 720 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 300 780 0 1 {name=l60 lab=ss10}
C {asap7/pfet.sym} 600 750 0 0 {name=Nsource11 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 720 0 1 {name=l61 lab=ss11}
C {devices/lab_pin.sym} 580 750 0 0 {name=l62 lab=pgate}
C {devices/lab_pin.sym} 620 780 0 1 {name=l63 lab=high}
C {devices/lab_pin.sym} 620 750 0 1 {name=l64 lab=vdd}
C {devices/res.sym} 900 750 0 0 {name=Rsource11 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 720 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 900 780 0 1 {name=l66 lab=ss11}
C {asap7/pfet.sym} 1200 750 0 0 {name=Nsource12 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l67 lab=ss12}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l68 lab=pgate}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l69 lab=high}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l70 lab=vdd}
C {devices/res.sym} 1500 750 0 0 {name=Rsource12 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l72 lab=ss12}
C {asap7/pfet.sym} 0 1000 0 0 {name=Nsource13 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l73 lab=ss13}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l74 lab=pgate}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l75 lab=high}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l76 lab=vdd}
C {devices/res.sym} 300 1000 0 0 {name=Rsource13 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 970 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l78 lab=ss13}
C {asap7/pfet.sym} 600 1000 0 0 {name=Nsource14 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 970 0 1 {name=l79 lab=ss14}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l80 lab=pgate}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l81 lab=high}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l82 lab=vdd}
C {devices/res.sym} 900 1000 0 0 {name=Rsource14 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 970 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l84 lab=ss14}
C {asap7/pfet.sym} 1200 1000 0 0 {name=Nsource15 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l85 lab=ss15}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l86 lab=pgate}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l87 lab=high}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l88 lab=vdd}
C {devices/res.sym} 1500 1000 0 0 {name=Rsource15 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l90 lab=ss15}
C {asap7/pfet.sym} 0 1250 0 0 {name=Nsource16 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l91 lab=ss16}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l92 lab=pgate}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l93 lab=high}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l94 lab=vdd}
C {devices/res.sym} 300 1250 0 0 {name=Rsource16 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 1220 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 300 1280 0 1 {name=l96 lab=ss16}
C {asap7/nfet.sym} 600 1250 0 0 {name=Nsink1 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l97 lab=low}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l98 lab=ngate}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l99 lab=sk1}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l100 lab=vss}
C {devices/res.sym} 900 1250 0 0 {name=Rsink1 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 1220 0 1 {name=l101 lab=sk1}
C {devices/lab_pin.sym} 900 1280 0 1 {name=l102 lab=vss}
C {asap7/nfet.sym} 1200 1250 0 0 {name=Nsink2 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l103 lab=low}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l104 lab=ngate}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l105 lab=sk2}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l106 lab=vss}
C {devices/res.sym} 1500 1250 0 0 {name=Rsink2 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l107 lab=sk2}
C {devices/lab_pin.sym} 1500 1280 0 1 {name=l108 lab=vss}
C {asap7/nfet.sym} 0 1500 0 0 {name=Nsink3 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l109 lab=low}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l110 lab=ngate}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l111 lab=sk3}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l112 lab=vss}
C {devices/res.sym} 300 1500 0 0 {name=Rsink3 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l113 lab=sk3}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l114 lab=vss}
C {asap7/nfet.sym} 600 1500 0 0 {name=Nsink4 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l115 lab=low}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l116 lab=ngate}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l117 lab=sk4}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l118 lab=vss}
C {devices/res.sym} 900 1500 0 0 {name=Rsink4 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l119 lab=sk4}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l120 lab=vss}
C {asap7/nfet.sym} 1200 1500 0 0 {name=Nsink5 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l121 lab=low}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l122 lab=ngate}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l123 lab=sk5}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l124 lab=vss}
C {devices/res.sym} 1500 1500 0 0 {name=Rsink5 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l125 lab=sk5}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l126 lab=vss}
C {asap7/nfet.sym} 0 1750 0 0 {name=Nsink6 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l127 lab=low}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l128 lab=ngate}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l129 lab=sk6}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l130 lab=vss}
C {devices/res.sym} 300 1750 0 0 {name=Rsink6 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 1720 0 1 {name=l131 lab=sk6}
C {devices/lab_pin.sym} 300 1780 0 1 {name=l132 lab=vss}
C {asap7/nfet.sym} 600 1750 0 0 {name=Nsink7 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 1720 0 1 {name=l133 lab=low}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l134 lab=ngate}
C {devices/lab_pin.sym} 620 1780 0 1 {name=l135 lab=sk7}
C {devices/lab_pin.sym} 620 1750 0 1 {name=l136 lab=vss}
C {devices/res.sym} 900 1750 0 0 {name=Rsink7 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 1720 0 1 {name=l137 lab=sk7}
C {devices/lab_pin.sym} 900 1780 0 1 {name=l138 lab=vss}
C {asap7/nfet.sym} 1200 1750 0 0 {name=Nsink8 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 1720 0 1 {name=l139 lab=low}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l140 lab=ngate}
C {devices/lab_pin.sym} 1220 1780 0 1 {name=l141 lab=sk8}
C {devices/lab_pin.sym} 1220 1750 0 1 {name=l142 lab=vss}
C {devices/res.sym} 1500 1750 0 0 {name=Rsink8 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 1720 0 1 {name=l143 lab=sk8}
C {devices/lab_pin.sym} 1500 1780 0 1 {name=l144 lab=vss}
C {asap7/nfet.sym} 0 2000 0 0 {name=Nsink9 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l145 lab=low}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l146 lab=ngate}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l147 lab=sk9}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l148 lab=vss}
C {devices/res.sym} 300 2000 0 0 {name=Rsink9 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 1970 0 1 {name=l149 lab=sk9}
C {devices/lab_pin.sym} 300 2030 0 1 {name=l150 lab=vss}
C {asap7/nfet.sym} 600 2000 0 0 {name=Nsink10 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l151 lab=low}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l152 lab=ngate}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l153 lab=sk10}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l154 lab=vss}
C {devices/res.sym} 900 2000 0 0 {name=Rsink10 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l155 lab=sk10}
C {devices/lab_pin.sym} 900 2030 0 1 {name=l156 lab=vss}
C {asap7/nfet.sym} 1200 2000 0 0 {name=Nsink11 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l157 lab=low}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l158 lab=ngate}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l159 lab=sk11}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l160 lab=vss}
C {devices/res.sym} 1500 2000 0 0 {name=Rsink11 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l161 lab=sk11}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l162 lab=vss}
C {asap7/nfet.sym} 0 2250 0 0 {name=Nsink12 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l163 lab=low}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l164 lab=ngate}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l165 lab=sk12}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l166 lab=vss}
C {devices/res.sym} 300 2250 0 0 {name=Rsink12 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 2220 0 1 {name=l167 lab=sk12}
C {devices/lab_pin.sym} 300 2280 0 1 {name=l168 lab=vss}
C {asap7/nfet.sym} 600 2250 0 0 {name=Nsink13 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 2220 0 1 {name=l169 lab=low}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l170 lab=ngate}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l171 lab=sk13}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l172 lab=vss}
C {devices/res.sym} 900 2250 0 0 {name=Rsink13 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 2220 0 1 {name=l173 lab=sk13}
C {devices/lab_pin.sym} 900 2280 0 1 {name=l174 lab=vss}
C {asap7/nfet.sym} 1200 2250 0 0 {name=Nsink14 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 1220 2220 0 1 {name=l175 lab=low}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l176 lab=ngate}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l177 lab=sk14}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l178 lab=vss}
C {devices/res.sym} 1500 2250 0 0 {name=Rsink14 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 1500 2220 0 1 {name=l179 lab=sk14}
C {devices/lab_pin.sym} 1500 2280 0 1 {name=l180 lab=vss}
C {asap7/nfet.sym} 0 2500 0 0 {name=Nsink15 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l181 lab=low}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l182 lab=ngate}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l183 lab=sk15}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l184 lab=vss}
C {devices/res.sym} 300 2500 0 0 {name=Rsink15 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 300 2470 0 1 {name=l185 lab=sk15}
C {devices/lab_pin.sym} 300 2530 0 1 {name=l186 lab=vss}
C {asap7/nfet.sym} 600 2500 0 0 {name=Nsink16 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 2470 0 1 {name=l187 lab=low}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l188 lab=ngate}
C {devices/lab_pin.sym} 620 2530 0 1 {name=l189 lab=sk16}
C {devices/lab_pin.sym} 620 2500 0 1 {name=l190 lab=vss}
C {devices/res.sym} 900 2500 0 0 {name=Rsink16 m=1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 900 2470 0 1 {name=l191 lab=sk16}
C {devices/lab_pin.sym} 900 2530 0 1 {name=l192 lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ngate}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=pgate}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=high}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=low}
