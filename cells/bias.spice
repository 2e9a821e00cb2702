.include "../build/leaf/bias/bias_inv.spice"
.include "../build/leaf/bias/bias_core.spice"
.include "../build/leaf/bias/bias_select.spice"
.include "../build/leaf/bias/bias_buffer.spice"

.subckt bias vdd vss en vsel0 vsel1 ibp ibn vpre wscale=1

xenable en enb vdd vss bias_inv

* preset ladder, taps at 0.6286, 0.5286 and 0.4286 of vdd
* eight fins keep the switch drop under 1 mV at the 1 uA of both dividers
Nladder top enb vdd vdd pmos_lvt l=20n nfin=8
Rtop top tap44 {520k*rspread}
Rtap44 tap44 tap37 {140k*rspread}
Rtap37 tap37 tap30 {140k*rspread}
Rtap30 tap30 vss {600k*rspread}

* reference divider, 0.3 of vdd, kept apart from the ladder so rtilt leaves the preset taps alone
Rreftop top vref {980k*rspread}
Rref vref vss {420k*rspread}

* unit current 0.3*vdd/rb
* the follower is 8 slvt fins so its gate sits near 0.37 V, inside the amplifier's output range.
* It feeds a 16-fin reference diode rather than the ibp diode, because the lower gate voltage
* leaves the ibn cascode about 95 mV at ss and -40 C (20 mV with a 2-fin diode, where the
* operating point no longer converged). A sensing loop holds the mirror drain at the reference
* diode voltage, so the mirror ratio does not move with the unit current. ibp is fed by an ibn mirror.
xcore vdd vss en enb vref vrb ibp ibn bias_core
* 86k rather than 84k because rtilt lifts vref by about 5 mV
Rb vrb vss {86k*rspread}
* rtilt raises vref with the unit diode voltage, so the unit current falls slightly
* as rspread rises. This cancels the output conductance of the uncascoded ibn mirrors
* in the pump, which would otherwise leave about 0.8% of spread in icp*r1 at ss.
Rtilt ibn vref {2Meg*rspread}

* preset level
xselect vdd vss vsel0 vsel1 tap30 tap37 tap44 preset bias_select
* the 64-fin output sources the 740 uA that a discharged filter draws through its switches,
* and the 20-unit sink (50 uA) sets the quiescent current and the falling slew
xbuffer vdd vss en preset vpre ibn bias_buffer

* wire load
Cenb enb vss {0.15f*wscale}
Ctop top vss {0.15f*wscale}
Ctap44 tap44 vss {0.15f*wscale}
Ctap37 tap37 vss {0.15f*wscale}
Ctap30 tap30 vss {0.15f*wscale}
Cvref vref vss {0.15f*wscale}
Cvrb vrb vss {0.15f*wscale}
Cpreset preset vss {0.15f*wscale}

.ends bias
