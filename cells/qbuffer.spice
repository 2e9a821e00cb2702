.include "../build/leaf/qbuffer/qbuffer_restore.spice"
.include "../build/leaf/qbuffer/qbuffer_shape.spice"
.include "../build/leaf/qbuffer/qbuffer_drive.spice"

.subckt qbuffer vdd vss vreg p1 n1 p2 n2 p3 n3 p4 n4 i ib q qb divclk wscale=1
* vreg is left unconnected. the taps are ac-coupled into vdd inverters that bias themselves
* at their own switching point, so no tap-level supply is needed.

* buffer 1, taps p1 n1, phases i ib
* the restore stage is four 2-fin inverters in parallel on one self-biased gate, so no single
* device sets the trip point that the tap edge is timed against. the 3 fF coupling capacitor in
* series bounds the load that each tap sees.
* 500 kohm settles the self-bias within 20 cycles of a cold start
xrestore1 vdd vss p1 n1 gp1 gn1 a1 b1 qbuffer_restore
* 6-fin inverters drive the output stage, 2-fin keepers hold c and d complementary
xshape1 vdd vss a1 b1 c1 d1 qbuffer_shape
* 16 fins give about 9 ps edges into 10 fF
xdrive1 vdd vss c1 d1 i ib qbuffer_drive

* buffer 2, taps p2 n2, both outputs dummies
xrestore2 vdd vss p2 n2 gp2 gn2 a2 b2 qbuffer_restore
xshape2 vdd vss a2 b2 c2 d2 qbuffer_shape
xdrive2 vdd vss c2 d2 dummy2p dummy2n qbuffer_drive

* buffer 3, taps p3 n3, phases q qb
xrestore3 vdd vss p3 n3 gp3 gn3 a3 b3 qbuffer_restore
xshape3 vdd vss a3 b3 c3 d3 qbuffer_shape
xdrive3 vdd vss c3 d3 q qb qbuffer_drive

* buffer 4, taps p4 n4, divider clock and a dummy
xrestore4 vdd vss p4 n4 gp4 gn4 a4 b4 qbuffer_restore
xshape4 vdd vss a4 b4 c4 d4 qbuffer_shape
xdrive4 vdd vss c4 d4 divclk dummy4n qbuffer_drive

* dummy loads
* fixed 10 fF without cspread, because they stand for the gate load that i, ib, q and qb drive
cdummy2p dummy2p vss 10f
cdummy2n dummy2n vss 10f
cdummy4n dummy4n vss 10f

* wire load
cgp1 gp1 vss {0.15f*wscale}
cgn1 gn1 vss {0.15f*wscale}
ca1 a1 vss {0.15f*wscale}
cb1 b1 vss {0.15f*wscale}
cc1 c1 vss {0.15f*wscale}
cd1 d1 vss {0.15f*wscale}
cgp2 gp2 vss {0.15f*wscale}
cgn2 gn2 vss {0.15f*wscale}
ca2 a2 vss {0.15f*wscale}
cb2 b2 vss {0.15f*wscale}
cc2 c2 vss {0.15f*wscale}
cd2 d2 vss {0.15f*wscale}
cwire2p dummy2p vss {0.15f*wscale}
cwire2n dummy2n vss {0.15f*wscale}
cgp3 gp3 vss {0.15f*wscale}
cgn3 gn3 vss {0.15f*wscale}
ca3 a3 vss {0.15f*wscale}
cb3 b3 vss {0.15f*wscale}
cc3 c3 vss {0.15f*wscale}
cd3 d3 vss {0.15f*wscale}
cgp4 gp4 vss {0.15f*wscale}
cgn4 gn4 vss {0.15f*wscale}
ca4 a4 vss {0.15f*wscale}
cb4 b4 vss {0.15f*wscale}
cc4 c4 vss {0.15f*wscale}
cd4 d4 vss {0.15f*wscale}
cwire4n dummy4n vss {0.15f*wscale}
.ends qbuffer
