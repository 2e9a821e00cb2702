.include "../build/leaf/bias/bias_inv.spice"
.include "../build/leaf/bias/bias_core.spice"
.include "../build/leaf/bias/bias_select.spice"
.include "../build/leaf/bias/bias_buffer.spice"
.include "../build/leaf/bias/bias_ptat.spice"
.include "../build/leaf/bias/bias_pump.spice"
.include "../build/leaf/bias/bias_step.spice"

.subckt bias vdd vss en vsel0 vsel1 ibp ibn ibpump vpre wscale=1

xenable en enb vdd vss bias_inv

* preset ladder. the divider sets the mid tap at 0.5286 of vdd, and a copy of the ptat unit, sourced into tap44 and
* sunk from tap30, flows through rhigh and rlow alone, so the steps are the unit times a resistor of the filter's kind
* and stay free of rspread. 35k keeps the mid tap within about 4 mV rms of the divider under the copies' offsets.
* 128 fins keep the switch drop under 1 mV at the divider's 20 uA
Nladder top enb vdd vdd pmos_lvt l=20n nfin=128
Rupper top tap37 {16.5k*rspread}
Rlower tap37 vss {18.5k*rspread}
* four units through 7.05k give 70 mV steps at tt and 25 C
Rhigh tap44 tap37 {7.05k*rspread}
Rlow tap37 tap30 {7.05k*rspread}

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
* rtilt raises vref with the unit diode voltage, so the unit current falls slightly as rspread rises. It was sized
* against the pump mirrors' output conductance, and stays now that the pump takes ibpump so that the regulator's
* unit is the one it was characterised with
Rtilt ibn vref {2Meg*rspread}

* pump unit proportional to absolute temperature (ibpump), which the ring gain's fall with temperature cancels,
* and its copies for the steps. the regulator and the buffer keep the unit that follows vdd (ibn)
xptat vdd vss en enb ngate bias_ptat
xpump vdd vss en enb ngate pgate ibpump bias_pump
xstep vdd vss ngate pgate tap44 tap30 bias_step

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
Cngate ngate vss {0.15f*wscale}

.ends bias
