v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {devices/capa.sym} -100 -50 0 0 {name=C1 value="\{3f*cspread\}"}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l9 lab=p}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l10 lab=gp}
C {devices/res.sym} -200 -50 0 0 {name=R1 value="\{500k*rspread\}"}
C {devices/lab_pin.sym} -200 -80 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} -200 -20 0 0 {name=l12 lab=gp}
C {asap7/pfet.sym} 600 -100 0 0 {name=N3 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=gn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
C {devices/capa.sym} 500 -50 0 0 {name=C2 value="\{3f*cspread\}"}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l21 lab=n}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l22 lab=gn}
C {devices/res.sym} 400 -50 0 0 {name=R2 value="\{500k*rspread\}"}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l24 lab=gn}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -380 0 0 {name=p3 lab=p}
C {devices/ipin.sym} -600 -420 0 0 {name=p4 lab=n}
C {devices/iopin.sym} -600 -460 0 0 {name=p5 lab=gp}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=gn}
C {devices/opin.sym} -600 -540 0 0 {name=p7 lab=a}
C {devices/opin.sym} -600 -580 0 0 {name=p8 lab=b}
C {asap7/pfet.sym} 0 300 0 0 {name=N5 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=gp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=a}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
C {asap7/nfet.sym} 0 400 0 0 {name=N6 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=a}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=gp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
C {asap7/pfet.sym} 600 300 0 0 {name=N7 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=gn}
C {devices/lab_pin.sym} 620 330 0 1 {name=l35 lab=b}
C {devices/lab_pin.sym} 620 300 0 1 {name=l36 lab=vdd}
C {asap7/nfet.sym} 600 400 0 0 {name=N8 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 370 0 1 {name=l37 lab=b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l38 lab=gn}
C {devices/lab_pin.sym} 620 430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l40 lab=vss}
C {asap7/pfet.sym} 0 700 0 0 {name=N9 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l42 lab=gp}
C {devices/lab_pin.sym} 20 730 0 1 {name=l43 lab=a}
C {devices/lab_pin.sym} 20 700 0 1 {name=l44 lab=vdd}
C {asap7/nfet.sym} 0 800 0 0 {name=N10 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 770 0 1 {name=l45 lab=a}
C {devices/lab_pin.sym} -20 800 0 0 {name=l46 lab=gp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l48 lab=vss}
C {asap7/pfet.sym} 600 700 0 0 {name=N11 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 670 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 580 700 0 0 {name=l50 lab=gn}
C {devices/lab_pin.sym} 620 730 0 1 {name=l51 lab=b}
C {devices/lab_pin.sym} 620 700 0 1 {name=l52 lab=vdd}
C {asap7/nfet.sym} 600 800 0 0 {name=N12 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 770 0 1 {name=l53 lab=b}
C {devices/lab_pin.sym} 580 800 0 0 {name=l54 lab=gn}
C {devices/lab_pin.sym} 620 830 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 800 0 1 {name=l56 lab=vss}
C {asap7/pfet.sym} 0 1100 0 0 {name=N13 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l58 lab=gp}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l59 lab=a}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l60 lab=vdd}
C {asap7/nfet.sym} 0 1200 0 0 {name=N14 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l61 lab=a}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=gp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 lab=vss}
C {asap7/pfet.sym} 600 1100 0 0 {name=N15 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l66 lab=gn}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l67 lab=b}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l68 lab=vdd}
C {asap7/nfet.sym} 600 1200 0 0 {name=N16 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l69 lab=b}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l70 lab=gn}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l72 lab=vss}
