* parallel devices and repeated stages for the merge tests
.subckt stage ia oa vreg vss
N1 oa ia vss vss nmos_slvt l=20n nfin=38
N2 oa ia vss vss nmos_slvt l=20n nfin=37
N3 oa ia vreg vreg pmos_slvt l=20n nfin=75
N4 oa ia vss vss nmos_slvt l=40n nfin=10
Cout oa vss {0.15f*wscale}
Rpull oa vreg 10k
.ends

.subckt switched a b en vss
N1 a en b vss nmos_rvt l=20n nfin=2
Xinner a vss stage_leaf
.ends

.subckt stage_leaf a vss
Ca a vss 1f
.ends

.subckt top in out vreg vss
x1a in mid vreg vss stage
x1b in mid vreg vss stage
x2a mid out vreg vss stage
x3a out in vreg vss switched
x3b out in vreg vss switched
N9 out mid vss vss nmos_lvt l=20n nfin=4
N10 out mid vss vss nmos_slvt l=20n nfin=4
.ends
