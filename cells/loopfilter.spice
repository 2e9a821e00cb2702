.subckt loopfilter vctrl vpre pre vss wscale=1

R1 vctrl zero {2.5k*rspread}
C1 zero vss {50p*cspread}
C2 vctrl vss {1.5p*cspread}

* preset switches
* sized for 0.2 us settling of 60 pF at the top of the preset range, where the gate drive is least.
* off leakage stays in the pA range because both channel ends sit above 0.28 V with the gate at vss.
N1 vctrl pre vpre vss nmos_slvt l=20n nfin=16
N2 zero pre vpre vss nmos_slvt l=20n nfin=96

Cw1 zero vss {0.15f*wscale}

.ends
