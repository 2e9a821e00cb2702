* sagtic model bench: bias and regulator start-up, then the filter preset settling
.include ../../cells/bias.spice
.include ../../cells/regulator.spice
.include ../../cells/loopfilter.spice
.param wscale=1
.param ring0=5.79e-3 ringexp=2.5
.option method=trap

Vdd vdd 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0

* en at 20 ns and pre at 420 ns, each through two inverters
Venable enablesource 0 pwl(0 0 20n 0 20.2n {vdd})
Vpreset presetsource 0 pwl(0 0 420n 0 420.2n {vdd})
xenable1 enablesource enablemid vdd 0 bias_inv
xenable2 enablemid en vdd 0 bias_inv
xpreset1 presetsource presetmid vdd 0 bias_inv
xpreset2 presetmid pre vdd 0 bias_inv

xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias
xfilter vctrl vpre pre 0 loopfilter
xregulator vdd 0 en vctrl vreg ibn regulator wscale={wscale}

* 124 pF behind the preset switches at every corner, the filter's own capacitors topped up on its c1 node
Cextra xfilter.zero 0 {124p - 103p*cspread + 1f}

* the ring as the fitted current load of the regulator deck
Bring vreg 0 i = ring0*pwr(v(vreg)/0.37, ringexp)

Cibp ibp 0 0.15f
Cibn ibn 0 0.15f
Cvpre vpre 0 0.15f
Cvctrl vctrl 0 0.15f
Cvreg vreg 0 0.15f
Cen en 0 0.15f
Cpre pre 0 0.15f
Cenablemid enablemid 0 0.15f
Cpresetmid presetmid 0 0.15f

* breakpoints every 4 ps for 2 ns from each control edge. The trap steps of up to 50 ps stall with
* timestep too small on the inverter edges, and these keep the steps short there alone.
Vtickenable tickenable 0 pulse(0 1m 19.9n 1p 1p 1p 4p 500)
Vtickpreset tickpreset 0 pulse(0 1m 419.9n 1p 1p 1p 4p 500)
Rtickenable tickenable 0 1k
Rtickpreset tickpreset 0 1k

* the filter starts discharged
.ic v(vctrl)=0 v(xfilter.zero)=0

.control
set num_threads=1
tran 50p 1200n 0 50p
let half = v(vdd)[0]/2
meas tran enable_edge when v(en)=$&half rise=1
meas tran preset_edge when v(pre)=$&half rise=1

* bias: the last time vpre or ibn is more than 1 mV from its level just before the preset
meas tran vpre_up find v(vpre) at=415n
meas tran ibn_up find v(ibn) at=415n
let miss = abs(v(vpre) - vpre_up)
meas tran vpre_last when miss=1m cross=last from=0 to=415n
let miss = abs(v(ibn) - ibn_up)
meas tran ibn_last when miss=1m cross=last from=0 to=415n
let bias_settle = (max(vpre_last, ibn_last) - enable_edge)

* preset: the last time vctrl, the c1 node or vreg is more than 1 mV from its final level
meas tran vctrl_end find v(vctrl) at=1200n
meas tran zero_end find v(xfilter.zero) at=1200n
meas tran vreg_end find v(vreg) at=1200n
let miss = abs(v(vctrl) - vctrl_end)
meas tran vctrl_last when miss=1m cross=last from=415n to=1200n
let miss = abs(v(xfilter.zero) - zero_end)
meas tran zero_last when miss=1m cross=last from=415n to=1200n
let miss = abs(v(vreg) - vreg_end)
meas tran vreg_last when miss=1m cross=last from=415n to=1200n
let preset_settle = max(max(vctrl_last, zero_last), vreg_last) - preset_edge

echo "bias_settle_s = $&bias_settle"
echo "preset_settle_s = $&preset_settle"
echo "vctrl_preset_v = $&vctrl_end"
rusage time
.endc
