* sagtic model bench: regulator vctrl to vreg gain and pole, and the top of its tracking range
.include ../../cells/bias.spice
.include ../../cells/regulator.spice
.param wscale=1
* ring supply current against vreg, a power law through the ring runs of the lock band
.param ring0=5.79e-3 ringexp=2.5

Vdd vdd 0 {vdd}
Ven ensource 0 {vdd}
Ren ensource en 1k
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias

Vctrl vctrl 0 dc 0.37 ac 1
xregulator vdd 0 en vctrl vreg ibn regulator wscale={wscale}

* the ring as its equivalent load, a current that follows the power law above and no capacitance,
* so the pole is that of the regulator and its own decoupling
Bring vreg 0 i = ring0*pwr(v(vreg)/0.37, ringexp)

Cibp ibp 0 0.15f
Cibn ibn 0 0.15f
Cvpre vpre 0 0.15f
Cvctrl vctrl 0 0.15f
Cvreg vreg 0 0.15f

.control
set num_threads=1
op
let level = v(vpre)
set middle = "$&level"
alter vctrl dc = $middle
op
let level = v(vreg)
set held = "$&level"
echo "vctrl_mid_v = $middle"
echo "vreg_mid_v = $held"

* small-signal gain and -3 dB frequency at the mid preset
ac dec 40 1meg 20g
let response = mag(v(vreg))
let flat = response[0]
let corner = flat/sqrt(2)
let pole = -1
meas ac pole when response=$&corner fall=1
echo "regulator_gain = $&flat"
echo "regulator_pole_hz = $&pole"

* tracking from the mid preset upward. the regulator stops tracking where its loop no longer holds the replica
* to vctrl (vrep 5 mV under vctrl: the amplifier, driver or pass out of range), or where vreg's small-signal gain
* from vctrl falls to half of its value over the first 10 mV, whichever comes first
dc vctrl $middle 0.68 0.002
let slope = (v(vreg)[5] - v(vreg)[0])/(v(vctrl)[5] - v(vctrl)[0])
let hold = v(xregulator.vrep) - v(vctrl)
let gain = deriv(v(vreg))/slope
echo "tracking_slope = $&slope"
let held = -1
meas dc held when hold=-5m fall=1
let halved = -1
meas dc halved when gain=0.5 fall=1
let top = held
if halved > 0
  if held < 0 | halved < held
    let top = halved
  end
end
echo "vctrl_hold_v = $&held"
echo "vctrl_gain_half_v = $&halved"
echo "vctrl_max_v = $&top"
* where vreg first lies 5 mV under its tangent at the mid preset: the bend of the ring's current law against the
* replica's, which the ring curves hold because the ring runs are taken through the regulator
let error = v(vreg) - (v(vreg)[0] + slope*(v(vctrl) - v(vctrl)[0]))
let bend = -1
meas dc bend when error=-5m fall=1
echo "vreg_tangent_5mv_v = $&bend"
rusage time
.endc
