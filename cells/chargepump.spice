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

* 1.25 uA x (16 + icode), 20 to 58.75 uA. calibration's nominal code runs from about 3 at ff and
* -40 C (24 uA) to about 24 at ss and 125 C, N = 14 (49 uA), so every lock point keeps two codes
* or more at either end and a step of at most 5.3%. the doubled 2.5 uA x (10 + icode) put ff's
* nominal code at -0.3 and left codes 13 to 31 unused

* base of 16 units, always enabled, so code 0 gives 20 uA
Xbase vdd vss ibn vbp vdd vss up upb dn dnb vctrl dump chargepump_slice8

* binary weights of 1.25 uA
* the lsb is a one-fin slice rather than a local 2:1 mirror, because a second mirror
* stage would add its own offset and output conductance to every code
Xcode0 vdd vss ibn vbp icode0 icodeb0 up upb dn dnb vctrl dump chargepump_half
Xcode1 vdd vss ibn vbp icode1 icodeb1 up upb dn dnb vctrl dump chargepump_slice1
Xcode2 vdd vss ibn vbp icode2 icodeb2 up upb dn dnb vctrl dump chargepump_slice2
Xcode3 vdd vss ibn vbp icode3 icodeb3 up upb dn dnb vctrl dump chargepump_slice4
Xcode4 vdd vss ibn vbp icode4 icodeb4 up upb dn dnb vctrl dump chargepump_slice8

* replica slice held on, its pmos gate trimmed until its node sits at vctrl
* four units keep the replica node fast for 10 uA
Xreplica vdd vss ibn vbp vdd vss vdd vss vdd vss replica dump chargepump_slice4
Xtrim vdd vss ibn replica vctrl vbp chargepump_replica

* dump follower
* 2 pF is its dominant pole and keeps dump within 30 mV of vctrl over a 500 ps pulse at full code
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
