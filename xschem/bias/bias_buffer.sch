v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=Nfeedback model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=diode}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=Ninput model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=drive}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 900 0 0 0 {name=Nloaddiode model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=diode}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=diode}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {asap7/pfet.sym} 1200 0 0 0 {name=Nloaddrive model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=diode}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=drive}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {asap7/pfet.sym} 1500 0 0 0 {name=Noutput model=pmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=drive}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {asap7/nfet.sym} 0 250 0 0 {name=Nsink model=nmos_lvt l=40n nfin=40}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=ibn}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
C {devices/res.sym} 300 250 0 0 {name=Rzero m=1 value=\{2k*rspread\}}
C {devices/lab_pin.sym} 300 220 0 1 {name=l29 lab=drive}
C {devices/lab_pin.sym} 300 280 0 1 {name=l30 lab=zero}
C {devices/capa.sym} 600 250 0 0 {name=Ccomp m=1 value=\{0.5p*cspread\}}
C {devices/lab_pin.sym} 600 220 0 1 {name=l31 lab=zero}
C {devices/lab_pin.sym} 600 280 0 1 {name=l32 lab=out}
C {asap7/pfet.sym} 900 250 0 0 {name=Noff model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 220 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 250 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 920 280 0 1 {name=l35 lab=drive}
C {devices/lab_pin.sym} 920 250 0 1 {name=l36 lab=vdd}
C {devices/capa.sym} 1200 250 0 0 {name=Ctail m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l38 lab=vss}
C {devices/capa.sym} 1500 250 0 0 {name=Cdiode m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l39 lab=diode}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l40 lab=vss}
C {devices/capa.sym} 0 500 0 0 {name=Cdrive m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 0 470 0 1 {name=l41 lab=drive}
C {devices/lab_pin.sym} 0 530 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 300 500 0 0 {name=Czero m=1 value=\{0.15f*wscale\}}
C {devices/lab_pin.sym} 300 470 0 1 {name=l43 lab=zero}
C {devices/lab_pin.sym} 300 530 0 1 {name=l44 lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=in}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=ibn}
