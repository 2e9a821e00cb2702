.include "../build/leaf/chargepump/chargepump_half.spice"
.include "../build/leaf/chargepump/chargepump_slice1.spice"
.include "../build/leaf/chargepump/chargepump_slice2.spice"
.include "../build/leaf/chargepump/chargepump_slice4.spice"
.include "../build/leaf/chargepump/chargepump_slice8.spice"
.include "../build/leaf/chargepump/chargepump_inv.spice"
.include "../build/leaf/chargepump/chargepump_buffer.spice"
.include "../build/leaf/chargepump/chargepump_replica.spice"

.subckt chargepump vdd vss up upb dn dnb vctrl icode0 icode1 icode2 icode3 icode4 ibn wscale=1

* code complements for the pmos enables
Xinv0 icode0 icodeb0 vdd vss chargepump_inv
Xinv1 icode1 icodeb1 vdd vss chargepump_inv
Xinv2 icode2 icodeb2 vdd vss chargepump_inv
Xinv3 icode3 icodeb3 vdd vss chargepump_inv
Xinv4 icode4 icodeb4 vdd vss chargepump_inv

* every slice is placed twice, so the pump drives the halved r1 with twice the current

* base of 5 units, always enabled, so code 0 gives 25 uA
Xbase4a vdd vss ibn vbp vdd vss up upb dn dnb vctrl dump chargepump_slice4
Xbase4b vdd vss ibn vbp vdd vss up upb dn dnb vctrl dump chargepump_slice4
Xbase1a vdd vss ibn vbp vdd vss up upb dn dnb vctrl dump chargepump_slice1
Xbase1b vdd vss ibn vbp vdd vss up upb dn dnb vctrl dump chargepump_slice1

* binary weights of 2.5 uA
* the lsb is a one-fin slice rather than a local 2:1 mirror, because a second mirror
* stage would add its own offset and output conductance to every code
Xcode0a vdd vss ibn vbp icode0 icodeb0 up upb dn dnb vctrl dump chargepump_half
Xcode0b vdd vss ibn vbp icode0 icodeb0 up upb dn dnb vctrl dump chargepump_half
Xcode1a vdd vss ibn vbp icode1 icodeb1 up upb dn dnb vctrl dump chargepump_slice1
Xcode1b vdd vss ibn vbp icode1 icodeb1 up upb dn dnb vctrl dump chargepump_slice1
Xcode2a vdd vss ibn vbp icode2 icodeb2 up upb dn dnb vctrl dump chargepump_slice2
Xcode2b vdd vss ibn vbp icode2 icodeb2 up upb dn dnb vctrl dump chargepump_slice2
Xcode3a vdd vss ibn vbp icode3 icodeb3 up upb dn dnb vctrl dump chargepump_slice4
Xcode3b vdd vss ibn vbp icode3 icodeb3 up upb dn dnb vctrl dump chargepump_slice4
Xcode4a vdd vss ibn vbp icode4 icodeb4 up upb dn dnb vctrl dump chargepump_slice8
Xcode4b vdd vss ibn vbp icode4 icodeb4 up upb dn dnb vctrl dump chargepump_slice8

* replica slice held on, its pmos gate trimmed until its node sits at vctrl
* four units keep the replica node fast for 10 uA
Xreplica vdd vss ibn vbp vdd vss vdd vss vdd vss replica dump chargepump_slice4
Xtrim vdd vss ibn replica vctrl vbp chargepump_replica

* dump follower
* 2 pF is its dominant pole and keeps dump within 30 mV of vctrl over a 500 ps pulse of the doubled pump
Xdump vdd vss ibn vctrl dump dump chargepump_buffer
Cdump dump vss {2p*cspread}

* wire load
Cw1 vbp vss {0.15f*wscale}
Cw2 dump vss {0.15f*wscale}
Cw3 replica vss {0.15f*wscale}
Cw4 icodeb0 vss {0.15f*wscale}
Cw5 icodeb1 vss {0.15f*wscale}
Cw6 icodeb2 vss {0.15f*wscale}
Cw7 icodeb3 vss {0.15f*wscale}
Cw8 icodeb4 vss {0.15f*wscale}

.ends
