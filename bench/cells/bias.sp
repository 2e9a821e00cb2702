* bias cell bench
.include "../../cells/bias.spice"
.option method=trap
.param enable=0 select0=0 select1=0

Vbias vdd 0 {vdd}
Vdrive drive 0 {vdd}

* control inputs, each through 1 kOhm and two inverters
* en rises at 20 ns, vsel goes 00, 01 at 520 ns, 10 at 850 ns
Ven enable_source 0 PWL(0 {vdd*enable} 20n {vdd*enable} 20.05n {vdd})
Vsel0 select0_source 0 PWL(0 {vdd*select0} 520n {vdd*select0} 520.05n {vdd} 850n {vdd} 850.05n 0)
Vsel1 select1_source 0 PWL(0 {vdd*select1} 850n {vdd*select1} 850.05n {vdd})
Ren enable_source enable_in 1k
Rsel0 select0_source select0_in 1k
Rsel1 select1_source select1_in 1k
xenable1 enable_in enable_mid drive 0 bias_inv
xenable2 enable_mid en drive 0 bias_inv
xselect01 select0_in select0_mid drive 0 bias_inv
xselect02 select0_mid vsel0 drive 0 bias_inv
xselect11 select1_in select1_mid drive 0 bias_inv
xselect12 select1_mid vsel1 drive 0 bias_inv

xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias

* ibpump load, a stand-in of the pump mirrors, and ibn load, of the regulator and buffer mirrors
* the 18-unit pump mirror sinks through r1 from a node near mid-window vctrl
Npump pump ibpump 0 0 nmos_lvt l=40n nfin=36
R1 r1_top pump {2.5k*rspread}
Vr1 r1_top 0 0.46
Nrest rest ibn 0 0 nmos_lvt l=40n nfin=24
Vrest rest 0 0.35

* vpre load, a stand-in of the loop filter capacitors behind their preset switches
Rpreset vpre filter 1k
Cfilter filter 0 62p
.ic v(filter)=0

* wire load of the ports
Cen en 0 0.15f
Cvsel0 vsel0 0 0.15f
Cvsel1 vsel1 0 0.15f
Cibp ibp 0 0.15f
Cibn ibn 0 0.15f
Cibpump ibpump 0 0.15f
Cvpre vpre 0 0.15f

.tran 1p 1300n 0 1p

.control
set num_threads=1
run
let supply = v(vdd)[0]
set supply = "$&supply"
let half = supply/2
meas tran enable_edge when v(en)=$&half rise=1
meas tran step_up_edge when v(vsel0)=$&half rise=1
meas tran step_down_edge when v(vsel1)=$&half rise=1

* settled levels from the operating point at each select code
alterparam enable=1
alterparam select0=0
alterparam select1=0
reset
op
let unit = @n.xbias.xcore.nunit[ids]*1e6
let power = -i(vbias)*$supply*1e3
let level = v(vpre)
set final00 = "$&level"
echo "unit_ua = $&unit"
echo "power_mw = $&power"
echo "vpre_v00 = $&level"

* ptat unit, the pump diodes' current a unit of two fins, and its copies in the steps
let pumpdiodes = @n.xbias.xpump.nunit1[ids]+@n.xbias.xpump.nunit2[ids]+@n.xbias.xpump.nunit3[ids]+@n.xbias.xpump.nunit4[ids]+@n.xbias.xpump.nunit5[ids]+@n.xbias.xpump.nunit6[ids]+@n.xbias.xpump.nunit7[ids]+@n.xbias.xpump.nunit8[ids]
let source = -(@n.xbias.xstep.nsource1[ids]+@n.xbias.xstep.nsource2[ids]+@n.xbias.xstep.nsource3[ids]+@n.xbias.xstep.nsource4[ids]+@n.xbias.xstep.nsource5[ids]+@n.xbias.xstep.nsource6[ids]+@n.xbias.xstep.nsource7[ids]+@n.xbias.xstep.nsource8[ids]+@n.xbias.xstep.nsource9[ids]+@n.xbias.xstep.nsource10[ids]+@n.xbias.xstep.nsource11[ids]+@n.xbias.xstep.nsource12[ids]+@n.xbias.xstep.nsource13[ids]+@n.xbias.xstep.nsource14[ids]+@n.xbias.xstep.nsource15[ids]+@n.xbias.xstep.nsource16[ids])
let sink = @n.xbias.xstep.nsink1[ids]+@n.xbias.xstep.nsink2[ids]+@n.xbias.xstep.nsink3[ids]+@n.xbias.xstep.nsink4[ids]+@n.xbias.xstep.nsink5[ids]+@n.xbias.xstep.nsink6[ids]+@n.xbias.xstep.nsink7[ids]+@n.xbias.xstep.nsink8[ids]+@n.xbias.xstep.nsink9[ids]+@n.xbias.xstep.nsink10[ids]+@n.xbias.xstep.nsink11[ids]+@n.xbias.xstep.nsink12[ids]+@n.xbias.xstep.nsink13[ids]+@n.xbias.xstep.nsink14[ids]+@n.xbias.xstep.nsink15[ids]+@n.xbias.xstep.nsink16[ids]
let ptat = pumpdiodes/4*1e6
let up = (v(xbias.tap44)-v(xbias.tap37))*1e3
let down = (v(xbias.tap37)-v(xbias.tap30))*1e3
let ratio_up = pumpdiodes/source
let ratio_down = pumpdiodes/sink
echo "ptat_unit_ua = $&ptat"
echo "step_up_mv = $&up"
echo "step_down_mv = $&down"
echo "unit_step_up_ratio = $&ratio_up"
echo "unit_step_down_ratio = $&ratio_down"
alterparam select0=1
reset
op
let level = v(vpre)
set final01 = "$&level"
echo "vpre_v01 = $&level"
alterparam select0=0
alterparam select1=1
reset
op
let level = v(vpre)
set final10 = "$&level"
echo "vpre_v10 = $&level"
alterparam select0=1
reset
op
let level = v(vpre)
echo "vpre_v11 = $&level"

* off state
alterparam enable=0
alterparam select0=0
alterparam select1=0
reset
op
let current = -i(vbias)*1e9
let ibn_level = v(ibn)*1e3
let ibp_level = v(ibp)*1e3
echo "off_current_na = $&current"
echo "ibn_off_mv = $&ibn_level"
echo "ibp_off_mv = $&ibp_level"

* settling to 1 mV of the operating point
setplot tran1
let error = abs(v(vpre)-$final00)
meas tran port_last when error=1m cross=last from=20n to=520n
let error = abs(v(filter)-$final00)
meas tran filter_last when error=1m cross=last from=20n to=520n
let error = abs(v(filter)-$final01)
meas tran step_up_last when error=1m cross=last from=520n to=850n
let error = abs(v(filter)-$final10)
meas tran step_down_last when error=1m cross=last from=850n to=1300n
let settle = (port_last-enable_edge)*1e6
echo "vpre_settle_us = $&settle"
let settle = (filter_last-enable_edge)*1e6
echo "preset_settle_us = $&settle"
let settle = (step_up_last-step_up_edge)*1e6
echo "step_up_settle_us = $&settle"
let settle = (step_down_last-step_down_edge)*1e6
echo "step_down_settle_us = $&settle"

* icp*r1 at three resistor spreads
alterparam enable=1
alterparam rspread=0.8
reset
op
let product = (v(r1_top)-v(pump))*1e3
set low = "$&product"
alterparam rspread=1.0
reset
op
let product = (v(r1_top)-v(pump))*1e3
set middle = "$&product"
alterparam rspread=1.2
reset
op
let product = (v(r1_top)-v(pump))*1e3
set high = "$&product"
compose products values $low $middle $high
let spread = 100*(vecmax(products)-vecmin(products))/$middle
echo "icp_r1_mv_r08 = $low"
echo "icp_r1_mv_r10 = $middle"
echo "icp_r1_mv_r12 = $high"
echo "icp_r1_spread_pct = $&spread"
.endc
