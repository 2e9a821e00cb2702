.subckt loopfilter vctrl vpre pre vss wscale=1

* r1 halved with both capacitors doubled and the pump current doubled, which keeps the
* bandwidth and the damping and takes 29% off the filter's share of the random jitter
R1 vctrl zero {1.25k*rspread}
C1 zero vss {100p*cspread}
C2 vctrl vss {3p*cspread}

* preset switches
* sized for 0.2 us settling of 120 pF at the top of the preset range, where the gate drive is least.
* off leakage stays in the pA range because both channel ends sit above 0.28 V with the gate at vss.
N1 vctrl pre vpre vss nmos_slvt l=20n nfin=32
N2 zero pre vpre vss nmos_slvt l=20n nfin=192

Cw1 zero vss {0.15f*wscale}

.ends
