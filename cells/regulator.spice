* sagtic replica-biased ring supply regulator
.include "../build/leaf/regulator/regulator_inv.spice"
.include "../build/leaf/regulator/regulator_bias.spice"
.include "../build/leaf/regulator/regulator_amp.spice"
.include "../build/leaf/regulator/regulator_driver.spice"
.include "../build/leaf/regulator/regulator_pass.spice"
.include "../build/leaf/regulator/regulator_replica.spice"

.subckt regulator vdd vss en vctrl vreg ibn wscale=1

* enable and bias gating
xinvert en enb vdd vss regulator_inv
xbias vdd vss en enb ibn nb regulator_bias

* error amplifier, vctrl against the replica output
* a 320 uA tail sets the noise, and 256-fin inputs keep the tail node low enough at vctrl 0.46 V
xamp vdd vss en nb vctrl vrep amp regulator_amp
* returned to vdd, so the amplifier output keeps tracking the supply at 10 MHz
ccomp amp vdd {3p*cspread}

* gate driver, a vdd-referenced diode that the pass and replica mirror
* its fixed 60 uA sink holds the amplifier output near the mirror node over the whole window.
* the sink's bias is filtered, because the bias block's noise reached vreg through it at three
* times the amplifier's own. the sink only sets the amplifier's operating point, so its slow
* start costs nothing.
* the unit current follows vdd, so the unfiltered sink had cancelled part of the pass's own supply
* ripple. 0.2 pF from vdd restores that at 10 MHz (vdd to vreg 0.0079 against 0.0105 filtered and
* 0.0072 unfiltered at ss, N = 14).
rsink nb nbsink {500k*rspread}
csink nbsink vss {2p*cspread}
cfeed vdd nbsink {0.2p*cspread}
xdriver vdd vss en nbsink amp gate regulator_driver

* pass device to the ring and its 1/4 replica
* 2560 fins carry the ring's 10 mA with 0.2 V across the pass
* the replica is a quarter of the pass so that its own noise, which the loop copies onto vreg,
* stays under that of R1. at 1/16 its load diode and pass set 94% of the vreg noise.
* the replica load is a 112-fin pmos diode sized to the running ring with half-width keepers.
* at the 1/16 ratio with a 36-fin load, sized for the heavier ring, vreg sat 30 to 60 mV above
* vctrl and the regulator stopped tracking below the top preset level at tt and ff
* at 0.46 V and 0.665 V the pass is close to triode, so rejection holds only while the ring
* draws within 4% of 4 times the replica current
xpass vdd vss enb gate vreg regulator_pass
xreplica vdd vss gate vrep regulator_replica
* absorbs the ring's edge currents, its pole stays above 500 MHz at the bottom of the window
cdecouple vreg vss {2p*cspread}

* wire load
cenb enb vss {0.15f*wscale}
cnb nb vss {0.15f*wscale}
cnbsink nbsink vss {0.15f*wscale}
camp amp vss {0.15f*wscale}
cgate gate vss {0.15f*wscale}
cvrep vrep vss {0.15f*wscale}
.ends regulator
