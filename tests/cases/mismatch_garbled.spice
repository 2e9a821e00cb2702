.subckt inverter a y vdd vss
N1 y a vdd vdd pmos_slvt l=20n nfin=2
N2 y a vss nmos_slvt l=20n nfin=2
.ends

.subckt pair a b ya yb vdd vss wscale=1
xa a ya vdd vss inverter
xb b yb vdd vss inverter
C1 ya vss {0.15f*wscale}
.ends

.subckt stage a b ya yb vdd vss
xfirst a b ma mb vdd vss pair
xsecond ma mb ya yb vdd vss pair
.ends

xs1 p4 n4 p1 n1 vdd 0 stage
xs2 p1 n1 p2 n2 vdd 0 stage
xs3 p2 n2 p3 n3 vdd 0 stage
xs4 p3 n3 p4 n4 vdd 0 stage
xs5 p4 n4 q1 r1 vdd 0 stage
xs6 q1 r1 q2 r2 vdd 0 stage
xs7 q2 r2 q3 r3 vdd 0 stage
xs8 q3 r3 q4 r4
+ vdd 0 stage
Vdd vdd 0 0.7
