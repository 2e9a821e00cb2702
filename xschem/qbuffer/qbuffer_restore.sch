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
