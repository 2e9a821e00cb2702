v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=d1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=d1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=d1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=d2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=d2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=d2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 lab=d3}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=d2}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=d3}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {asap7/nfet.sym} 1200 0 0 0 {name=N7 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=d3}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l26 lab=d4}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {asap7/pfet.sym} 1400 0 0 0 {name=N8 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l29 lab=d3}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=d4}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=vdd}
C {asap7/nfet.sym} 0 200 0 0 {name=N9 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 lab=d4}
C {devices/lab_pin.sym} 20 170 0 1 {name=l34 lab=d5}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
C {asap7/pfet.sym} 200 200 0 0 {name=N10 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l37 lab=d4}
C {devices/lab_pin.sym} 220 170 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 lab=d5}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 lab=vdd}
C {asap7/nfet.sym} 400 200 0 0 {name=N11 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l41 lab=d5}
C {devices/lab_pin.sym} 420 170 0 1 {name=l42 lab=d6}
C {devices/lab_pin.sym} 420 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 lab=vss}
C {asap7/pfet.sym} 600 200 0 0 {name=N12 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l45 lab=d5}
C {devices/lab_pin.sym} 620 170 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 620 230 0 1 {name=l47 lab=d6}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 lab=vdd}
C {asap7/nfet.sym} 800 200 0 0 {name=N13 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l49 lab=d6}
C {devices/lab_pin.sym} 820 170 0 1 {name=l50 lab=d7}
C {devices/lab_pin.sym} 820 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l52 lab=vss}
C {asap7/pfet.sym} 1000 200 0 0 {name=N14 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l53 lab=d6}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l55 lab=d7}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 lab=vdd}
C {asap7/nfet.sym} 1200 200 0 0 {name=N15 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l57 lab=d7}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l58 lab=d8}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
C {asap7/pfet.sym} 1400 200 0 0 {name=N16 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l61 lab=d7}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l63 lab=d8}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l64 lab=vdd}
C {asap7/nfet.sym} 0 400 0 0 {name=N17 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l65 lab=d8}
C {devices/lab_pin.sym} 20 370 0 1 {name=l66 lab=d9}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
C {asap7/pfet.sym} 200 400 0 0 {name=N18 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l69 lab=d8}
C {devices/lab_pin.sym} 220 370 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l71 lab=d9}
C {devices/lab_pin.sym} 220 400 0 1 {name=l72 lab=vdd}
C {asap7/nfet.sym} 400 400 0 0 {name=N19 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l73 lab=d9}
C {devices/lab_pin.sym} 420 370 0 1 {name=l74 lab=d10}
C {devices/lab_pin.sym} 420 430 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l76 lab=vss}
C {asap7/pfet.sym} 600 400 0 0 {name=N20 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l77 lab=d9}
C {devices/lab_pin.sym} 620 370 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 lab=d10}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 lab=vdd}
C {asap7/nfet.sym} 800 400 0 0 {name=N21 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l81 lab=d10}
C {devices/lab_pin.sym} 820 370 0 1 {name=l82 lab=d11}
C {devices/lab_pin.sym} 820 430 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 lab=vss}
C {asap7/pfet.sym} 1000 400 0 0 {name=N22 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l85 lab=d10}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l87 lab=d11}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l88 lab=vdd}
C {asap7/nfet.sym} 1200 400 0 0 {name=N23 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l89 lab=d11}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l90 lab=d12}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l92 lab=vss}
C {asap7/pfet.sym} 1400 400 0 0 {name=N24 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l93 lab=d11}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l95 lab=d12}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l96 lab=vdd}
C {asap7/nfet.sym} 0 600 0 0 {name=N25 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l97 lab=d12}
C {devices/lab_pin.sym} 20 570 0 1 {name=l98 lab=d13}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {asap7/pfet.sym} 200 600 0 0 {name=N26 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l101 lab=d12}
C {devices/lab_pin.sym} 220 570 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l103 lab=d13}
C {devices/lab_pin.sym} 220 600 0 1 {name=l104 lab=vdd}
C {asap7/nfet.sym} 400 600 0 0 {name=N27 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l105 lab=d13}
C {devices/lab_pin.sym} 420 570 0 1 {name=l106 lab=d14}
C {devices/lab_pin.sym} 420 630 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l108 lab=vss}
C {asap7/pfet.sym} 600 600 0 0 {name=N28 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l109 lab=d13}
C {devices/lab_pin.sym} 620 570 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 620 630 0 1 {name=l111 lab=d14}
C {devices/lab_pin.sym} 620 600 0 1 {name=l112 lab=vdd}
C {asap7/nfet.sym} 800 600 0 0 {name=N29 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l113 lab=d14}
C {devices/lab_pin.sym} 820 570 0 1 {name=l114 lab=d15}
C {devices/lab_pin.sym} 820 630 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l116 lab=vss}
C {asap7/pfet.sym} 1000 600 0 0 {name=N30 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l117 lab=d14}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l119 lab=d15}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l120 lab=vdd}
C {asap7/nfet.sym} 1200 600 0 0 {name=N31 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l121 lab=d15}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l122 lab=d16}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l124 lab=vss}
C {asap7/pfet.sym} 1400 600 0 0 {name=N32 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l125 lab=d15}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l127 lab=d16}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l128 lab=vdd}
C {asap7/nfet.sym} 0 800 0 0 {name=N33 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l129 lab=d16}
C {devices/lab_pin.sym} 20 770 0 1 {name=l130 lab=d17}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=vss}
C {asap7/pfet.sym} 200 800 0 0 {name=N34 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l133 lab=d16}
C {devices/lab_pin.sym} 220 770 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 220 830 0 1 {name=l135 lab=d17}
C {devices/lab_pin.sym} 220 800 0 1 {name=l136 lab=vdd}
C {asap7/nfet.sym} 400 800 0 0 {name=N35 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l137 lab=d17}
C {devices/lab_pin.sym} 420 770 0 1 {name=l138 lab=d18}
C {devices/lab_pin.sym} 420 830 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l140 lab=vss}
C {asap7/pfet.sym} 600 800 0 0 {name=N36 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l141 lab=d17}
C {devices/lab_pin.sym} 620 770 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 620 830 0 1 {name=l143 lab=d18}
C {devices/lab_pin.sym} 620 800 0 1 {name=l144 lab=vdd}
C {asap7/nfet.sym} 800 800 0 0 {name=N37 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l145 lab=d18}
C {devices/lab_pin.sym} 820 770 0 1 {name=l146 lab=d19}
C {devices/lab_pin.sym} 820 830 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l148 lab=vss}
C {asap7/pfet.sym} 1000 800 0 0 {name=N38 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l149 lab=d18}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l151 lab=d19}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l152 lab=vdd}
C {asap7/nfet.sym} 1200 800 0 0 {name=N39 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l153 lab=d19}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l154 lab=d20}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l156 lab=vss}
C {asap7/pfet.sym} 1400 800 0 0 {name=N40 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l157 lab=d19}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l159 lab=d20}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l160 lab=vdd}
C {asap7/nfet.sym} 0 1000 0 0 {name=N41 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l161 lab=d20}
C {devices/lab_pin.sym} 20 970 0 1 {name=l162 lab=d21}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 lab=vss}
C {asap7/pfet.sym} 200 1000 0 0 {name=N42 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l165 lab=d20}
C {devices/lab_pin.sym} 220 970 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l167 lab=d21}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l168 lab=vdd}
C {asap7/nfet.sym} 400 1000 0 0 {name=N43 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l169 lab=d21}
C {devices/lab_pin.sym} 420 970 0 1 {name=l170 lab=d22}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l172 lab=vss}
C {asap7/pfet.sym} 600 1000 0 0 {name=N44 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l173 lab=d21}
C {devices/lab_pin.sym} 620 970 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l175 lab=d22}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l176 lab=vdd}
C {asap7/nfet.sym} 800 1000 0 0 {name=N45 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l177 lab=d22}
C {devices/lab_pin.sym} 820 970 0 1 {name=l178 lab=d23}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l180 lab=vss}
C {asap7/pfet.sym} 1000 1000 0 0 {name=N46 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l181 lab=d22}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l183 lab=d23}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l184 lab=vdd}
C {asap7/nfet.sym} 1200 1000 0 0 {name=N47 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l185 lab=d23}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l186 lab=d24}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l188 lab=vss}
C {asap7/pfet.sym} 1400 1000 0 0 {name=N48 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l189 lab=d23}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l191 lab=d24}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l192 lab=vdd}
C {asap7/nfet.sym} 0 1200 0 0 {name=N49 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l193 lab=d24}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l194 lab=d25}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l196 lab=vss}
C {asap7/pfet.sym} 200 1200 0 0 {name=N50 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l197 lab=d24}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l199 lab=d25}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l200 lab=vdd}
C {asap7/nfet.sym} 400 1200 0 0 {name=N51 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l201 lab=d25}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l202 lab=d26}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l204 lab=vss}
C {asap7/pfet.sym} 600 1200 0 0 {name=N52 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l205 lab=d25}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l207 lab=d26}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l208 lab=vdd}
C {asap7/nfet.sym} 800 1200 0 0 {name=N53 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l209 lab=d26}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l210 lab=d27}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l212 lab=vss}
C {asap7/pfet.sym} 1000 1200 0 0 {name=N54 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l213 lab=d26}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l215 lab=d27}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l216 lab=vdd}
C {asap7/nfet.sym} 1200 1200 0 0 {name=N55 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l217 lab=d27}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l218 lab=d28}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l220 lab=vss}
C {asap7/pfet.sym} 1400 1200 0 0 {name=N56 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l221 lab=d27}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l223 lab=d28}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l224 lab=vdd}
C {asap7/nfet.sym} 0 1400 0 0 {name=N57 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l225 lab=d28}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l226 lab=d29}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l228 lab=vss}
C {asap7/pfet.sym} 200 1400 0 0 {name=N58 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l229 lab=d28}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l231 lab=d29}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l232 lab=vdd}
C {asap7/nfet.sym} 400 1400 0 0 {name=N59 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l233 lab=d29}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l234 lab=y}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l236 lab=vss}
C {asap7/pfet.sym} 600 1400 0 0 {name=N60 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l237 lab=d29}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l239 lab=y}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l240 lab=vdd}
C {devices/capa.sym} 0 1800 0 0 {name=C1 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l241 lab=d1}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l242 lab=vss}
C {devices/capa.sym} 200 1800 0 0 {name=C2 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 1770 0 1 {name=l243 lab=d10}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l244 lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=C3 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 1770 0 1 {name=l245 lab=d11}
C {devices/lab_pin.sym} 400 1830 0 1 {name=l246 lab=vss}
C {devices/capa.sym} 600 1800 0 0 {name=C4 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 1770 0 1 {name=l247 lab=d12}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l248 lab=vss}
C {devices/capa.sym} 800 1800 0 0 {name=C5 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l249 lab=d13}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l250 lab=vss}
C {devices/capa.sym} 1000 1800 0 0 {name=C6 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1000 1770 0 1 {name=l251 lab=d14}
C {devices/lab_pin.sym} 1000 1830 0 1 {name=l252 lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=C7 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l253 lab=d15}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l254 lab=vss}
C {devices/capa.sym} 1400 1800 0 0 {name=C8 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1400 1770 0 1 {name=l255 lab=d16}
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l256 lab=vss}
C {devices/capa.sym} 0 2000 0 0 {name=C9 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l257 lab=d17}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l258 lab=vss}
C {devices/capa.sym} 200 2000 0 0 {name=C10 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 1970 0 1 {name=l259 lab=d18}
C {devices/lab_pin.sym} 200 2030 0 1 {name=l260 lab=vss}
C {devices/capa.sym} 400 2000 0 0 {name=C11 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 1970 0 1 {name=l261 lab=d19}
C {devices/lab_pin.sym} 400 2030 0 1 {name=l262 lab=vss}
C {devices/capa.sym} 600 2000 0 0 {name=C12 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l263 lab=d2}
C {devices/lab_pin.sym} 600 2030 0 1 {name=l264 lab=vss}
C {devices/capa.sym} 800 2000 0 0 {name=C13 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l265 lab=d20}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l266 lab=vss}
C {devices/capa.sym} 1000 2000 0 0 {name=C14 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1000 1970 0 1 {name=l267 lab=d21}
C {devices/lab_pin.sym} 1000 2030 0 1 {name=l268 lab=vss}
C {devices/capa.sym} 1200 2000 0 0 {name=C15 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l269 lab=d22}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l270 lab=vss}
C {devices/capa.sym} 1400 2000 0 0 {name=C16 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1400 1970 0 1 {name=l271 lab=d23}
C {devices/lab_pin.sym} 1400 2030 0 1 {name=l272 lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=C17 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l273 lab=d24}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l274 lab=vss}
C {devices/capa.sym} 200 2200 0 0 {name=C18 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 2170 0 1 {name=l275 lab=d25}
C {devices/lab_pin.sym} 200 2230 0 1 {name=l276 lab=vss}
C {devices/capa.sym} 400 2200 0 0 {name=C19 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 2170 0 1 {name=l277 lab=d26}
C {devices/lab_pin.sym} 400 2230 0 1 {name=l278 lab=vss}
C {devices/capa.sym} 600 2200 0 0 {name=C20 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 2170 0 1 {name=l279 lab=d27}
C {devices/lab_pin.sym} 600 2230 0 1 {name=l280 lab=vss}
C {devices/capa.sym} 800 2200 0 0 {name=C21 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l281 lab=d28}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l282 lab=vss}
C {devices/capa.sym} 1000 2200 0 0 {name=C22 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1000 2170 0 1 {name=l283 lab=d29}
C {devices/lab_pin.sym} 1000 2230 0 1 {name=l284 lab=vss}
C {devices/capa.sym} 1200 2200 0 0 {name=C23 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 2170 0 1 {name=l285 lab=d3}
C {devices/lab_pin.sym} 1200 2230 0 1 {name=l286 lab=vss}
C {devices/capa.sym} 1400 2200 0 0 {name=C24 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1400 2170 0 1 {name=l287 lab=d4}
C {devices/lab_pin.sym} 1400 2230 0 1 {name=l288 lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=C25 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l289 lab=d5}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l290 lab=vss}
C {devices/capa.sym} 200 2400 0 0 {name=C26 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 200 2370 0 1 {name=l291 lab=d6}
C {devices/lab_pin.sym} 200 2430 0 1 {name=l292 lab=vss}
C {devices/capa.sym} 400 2400 0 0 {name=C27 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 400 2370 0 1 {name=l293 lab=d7}
C {devices/lab_pin.sym} 400 2430 0 1 {name=l294 lab=vss}
C {devices/capa.sym} 600 2400 0 0 {name=C28 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l295 lab=d8}
C {devices/lab_pin.sym} 600 2430 0 1 {name=l296 lab=vss}
C {devices/capa.sym} 800 2400 0 0 {name=C29 m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l297 lab=d9}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l298 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 -350 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -450 0 0 {name=p4 lab=vss}
T {30 stages at l=40n give about 160 ps at tt} -300 -700 0 0 0.3 0.3 {}
