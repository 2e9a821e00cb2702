* chargepump cell bench
.option method=trap
* a 1 TOhm shunt on every node lets the operating point converge at ss and -40 C, where
* gmin and source stepping both failed at code 14 with dn on. It adds under 1 pA a node.
.option rshunt=1e12

.include "../../cells/chargepump.spice"
.include "../../cells/loopfilter.spice"

* source resistance and two inverters, standing in for the pfd and logic outputs
.subckt drive in out vdd vss
Rsource in a 1k
N1 b a vss vss nmos_slvt l=20n nfin=2
N2 b a vdd vdd pmos_slvt l=20n nfin=2
N3 out b vss vss nmos_slvt l=20n nfin=6
N4 out b vdd vdd pmos_slvt l=20n nfin=6
Ca a vss 0.15f
Cb b vss 0.15f
.ends

* supplies, the pump on its own source for its power
Vdd vdd 0 {vdd}
Vpump vddpump 0 {vdd}

* bias stand-in: a unit diode fed by 2.5 uA in place of the bias block
Ibias vdd ibn 2.5u
Nbias ibn ibn 0 0 nmos_lvt l=40n nfin=2

* pfd stand-in: three cycles of up lead, three of dn lead, three of 40 ps reset pulses on both,
* then 40 ps pulses on up alone and on dn alone
Vup upsource 0 pwl(
+ 0 0 2.000n 0 2.020n {vdd} 2.500n {vdd} 2.520n 0 6.000n 0 6.020n {vdd} 6.500n {vdd} 6.520n 0
+ 10.000n 0 10.020n {vdd} 10.500n {vdd} 10.520n 0 14.450n 0 14.470n {vdd} 14.500n {vdd} 14.520n 0
+ 18.450n 0 18.470n {vdd} 18.500n {vdd} 18.520n 0 22.450n 0 22.470n {vdd} 22.500n {vdd} 22.520n 0
+ 26.000n 0 26.020n {vdd} 26.040n {vdd} 26.060n 0 30.000n 0 30.020n {vdd} 30.040n {vdd} 30.060n 0
+ 34.000n 0 34.020n {vdd} 34.040n {vdd} 34.060n 0 38.000n 0 38.020n {vdd} 38.040n {vdd} 38.060n 0
+ 42.000n 0 42.020n {vdd} 42.040n {vdd} 42.060n 0)
Vupb upbsource 0 dc {vdd} pwl(
+ 0 {vdd} 2.000n {vdd} 2.020n 0 2.500n 0 2.520n {vdd} 6.000n {vdd} 6.020n 0 6.500n 0 6.520n {vdd}
+ 10.000n {vdd} 10.020n 0 10.500n 0 10.520n {vdd} 14.450n {vdd} 14.470n 0 14.500n 0 14.520n {vdd}
+ 18.450n {vdd} 18.470n 0 18.500n 0 18.520n {vdd} 22.450n {vdd} 22.470n 0 22.500n 0 22.520n {vdd}
+ 26.000n {vdd} 26.020n 0 26.040n 0 26.060n {vdd} 30.000n {vdd} 30.020n 0 30.040n 0 30.060n {vdd}
+ 34.000n {vdd} 34.020n 0 34.040n 0 34.060n {vdd} 38.000n {vdd} 38.020n 0 38.040n 0 38.060n {vdd}
+ 42.000n {vdd} 42.020n 0 42.040n 0 42.060n {vdd})
Vdn dnsource 0 pwl(
+ 0 0 2.450n 0 2.470n {vdd} 2.500n {vdd} 2.520n 0 6.450n 0 6.470n {vdd} 6.500n {vdd} 6.520n 0
+ 10.450n 0 10.470n {vdd} 10.500n {vdd} 10.520n 0 14.000n 0 14.020n {vdd} 14.500n {vdd} 14.520n 0
+ 18.000n 0 18.020n {vdd} 18.500n {vdd} 18.520n 0 22.000n 0 22.020n {vdd} 22.500n {vdd} 22.520n 0
+ 26.000n 0 26.020n {vdd} 26.040n {vdd} 26.060n 0 30.000n 0 30.020n {vdd} 30.040n {vdd} 30.060n 0
+ 34.000n 0 34.020n {vdd} 34.040n {vdd} 34.060n 0 46.000n 0 46.020n {vdd} 46.040n {vdd} 46.060n 0
+ 50.000n 0 50.020n {vdd} 50.040n {vdd} 50.060n 0)
Vdnb dnbsource 0 dc {vdd} pwl(
+ 0 {vdd} 2.450n {vdd} 2.470n 0 2.500n 0 2.520n {vdd} 6.450n {vdd} 6.470n 0 6.500n 0 6.520n {vdd}
+ 10.450n {vdd} 10.470n 0 10.500n 0 10.520n {vdd} 14.000n {vdd} 14.020n 0 14.500n 0 14.520n {vdd}
+ 18.000n {vdd} 18.020n 0 18.500n 0 18.520n {vdd} 22.000n {vdd} 22.020n 0 22.500n 0 22.520n {vdd}
+ 26.000n {vdd} 26.020n 0 26.040n 0 26.060n {vdd} 30.000n {vdd} 30.020n 0 30.040n 0 30.060n {vdd}
+ 34.000n {vdd} 34.020n 0 34.040n 0 34.060n {vdd} 46.000n {vdd} 46.020n 0 46.040n 0 46.060n {vdd}
+ 50.000n {vdd} 50.020n 0 50.040n 0 50.060n {vdd})
Xup upsource up vdd 0 drive
Xupb upbsource upb vdd 0 drive
Xdn dnsource dn vdd 0 drive
Xdnb dnbsource dnb vdd 0 drive

* pump code, 14 for the transient
Vcode0 code0 0 0
Vcode1 code1 0 {vdd}
Vcode2 code2 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode4 code4 0 0
Xcode0 code0 icode0 vdd 0 drive
Xcode1 code1 icode1 vdd 0 drive
Xcode2 code2 icode2 vdd 0 drive
Xcode3 code3 icode3 vdd 0 drive
Xcode4 code4 icode4 vdd 0 drive

Xpump vddpump 0 up upb dn dnb vctrl icode0 icode1 icode2 icode3 icode4 ibn chargepump

* current sense into the filter
Vsense vctrl filter 0

* vctrl holder for the dc figures, opened for the transient
Vhold hold 0 0.37
Rhold hold filter 1m

* filter, preset until 0.5 ns of the transient, vpre from a stand-in of the bias buffer
Vpre presource 0 0.37
Rpre presource vpre 200
Vpreset presetsource 0 dc 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Xpreset presetsource pre vdd 0 drive
Xfilter filter vpre pre 0 loopfilter

* regulator input stand-in
Cregulator filter 0 2f

* charge per phase
.meas tran charge_up integ i(vsense) from=1.9n to=13.9n
.meas tran charge_dn integ i(vsense) from=13.9n to=25.9n
.meas tran charge_lock integ i(vsense) from=25.9n to=37.9n
.meas tran charge_up40 integ i(vsense) from=37.9n to=45.9n
.meas tran charge_dn40 integ i(vsense) from=45.9n to=53.9n

* pump current from the net charge of a 450 ps lead
.meas tran icp_tran_up_ua param='charge_up/3/450p*1e6'
.meas tran icp_tran_dn_ua param='-charge_dn/3/450p*1e6'

* net charge per cycle with equal 40 ps pulses
.meas tran charge_lock_fc param='charge_lock/3*1e15'

* effective width of a lone 40 ps pulse and switch turn-on
.meas tran width_up40_ps param='charge_up40/2/(icp_tran_up_ua*1e-6)*1e12'
.meas tran width_dn40_ps param='-charge_dn40/2/(icp_tran_dn_ua*1e-6)*1e12'
.meas tran turnon_up trig v(up) val='vdd/2' rise=1 td=37.9n targ i(vsense) val=15u rise=1 td=37.9n
.meas tran turnon_dn trig v(dn) val='vdd/2' rise=1 td=45.9n targ i(vsense) val=-15u fall=1 td=45.9n
.meas tran turnon_up_ps param='turnon_up*1e12'
.meas tran turnon_dn_ps param='turnon_dn*1e12'

* c1 node after the up-lead cycles
.meas tran hold_start find v(xfilter.zero) at=1.9n
.meas tran hold_after_up find v(xfilter.zero) at=13.9n
.meas tran hold_rise_mv param='(hold_after_up-hold_start)*1e3'

* pump power over the transient
.meas tran ipump avg i(vpump) from=1.9n to=53.9n
.meas tran power_tran_uw param='-vdd*ipump*1e6'

.control
set num_threads=1
op
let vnom = v(vdd)
set supply = "$&vnom"

* idle power at the corner supply
foreach code 0 15 31
  let l0 = ($code - 2*floor($code/2))*$supply
  let l1 = (floor($code/2) - 2*floor($code/4))*$supply
  let l2 = (floor($code/4) - 2*floor($code/8))*$supply
  let l3 = (floor($code/8) - 2*floor($code/16))*$supply
  let l4 = floor($code/16)*$supply
  alter vcode0 dc=$&l0
  alter vcode1 dc=$&l1
  alter vcode2 dc=$&l2
  alter vcode3 dc=$&l3
  alter vcode4 dc=$&l4
  op
  let power = -v(vddpump)*i(vpump)*1e6
  echo "power_uw_code{$code} = $&power"
end

* every code at the corner supply and vctrl 0.37 V
set step_max = 0
set step_min = 100
set up_last = 0
set dn_last = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let l0 = ($code - 2*floor($code/2))*$supply
  let l1 = (floor($code/2) - 2*floor($code/4))*$supply
  let l2 = (floor($code/4) - 2*floor($code/8))*$supply
  let l3 = (floor($code/8) - 2*floor($code/16))*$supply
  let l4 = floor($code/16)*$supply
  alter vcode0 dc=$&l0
  alter vcode1 dc=$&l1
  alter vcode2 dc=$&l2
  alter vcode3 dc=$&l3
  alter vcode4 dc=$&l4
  alter vup dc=$supply
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$supply
  op
  let current = i(vhold)*1e6
  set up_ua = "$&current"
  alter vup dc=0
  alter vupb dc=$supply
  alter vdn dc=$supply
  alter vdnb dc=0
  op
  let current = -i(vhold)*1e6
  set dn_ua = "$&current"
  echo "icp_up_ua_code{$code} = $up_ua"
  echo "icp_dn_ua_code{$code} = $dn_ua"
  if $code > 0
    let step_up = 100*($up_ua - $up_last)/$up_last
    let step_dn = 100*($dn_ua - $dn_last)/$dn_last
    if step_up > $step_max
      set step_max = "$&step_up"
    end
    if step_dn > $step_max
      set step_max = "$&step_dn"
    end
    if step_up < $step_min
      set step_min = "$&step_up"
    end
    if step_dn < $step_min
      set step_min = "$&step_dn"
    end
  end
  set up_last = $up_ua
  set dn_last = $dn_ua
end
echo "code_step_pct_max = $step_max"
echo "code_step_pct_min = $step_min"

* mismatch over the vctrl window at minimum supply
set low = 0.665
alter vdd dc=$low
alter vpump dc=$low
set worst = 0
foreach code 0 15 31
  let l0 = ($code - 2*floor($code/2))*$low
  let l1 = (floor($code/2) - 2*floor($code/4))*$low
  let l2 = (floor($code/4) - 2*floor($code/8))*$low
  let l3 = (floor($code/8) - 2*floor($code/16))*$low
  let l4 = floor($code/16)*$low
  alter vcode0 dc=$&l0
  alter vcode1 dc=$&l1
  alter vcode2 dc=$&l2
  alter vcode3 dc=$&l3
  alter vcode4 dc=$&l4
  foreach tag 028 037 046
    let hold = $tag/100
    alter vhold dc=$&hold
    alter vup dc=$low
    alter vupb dc=0
    alter vdn dc=0
    alter vdnb dc=$low
    op
    let current_up = i(vhold)*1e6
    set up_ua = "$&current_up"
    alter vup dc=0
    alter vupb dc=$low
    alter vdn dc=$low
    alter vdnb dc=0
    op
    let current_dn = -i(vhold)*1e6
    let mismatch = 200*abs($up_ua - current_dn)/($up_ua + current_dn)
    echo "icp_up_code{$code}_v{$tag} = $up_ua"
    echo "icp_dn_code{$code}_v{$tag} = $&current_dn"
    echo "mismatch_pct_code{$code}_v{$tag} = $&mismatch"
    if mismatch > $worst
      set worst = "$&mismatch"
    end
  end
end
echo "mismatch_pct_worst = $worst"

* transient at the corner supply, code 14, filter free
alter vdd dc=$supply
alter vpump dc=$supply
alter vcode0 dc=0
alter vcode1 dc=$supply
alter vcode2 dc=$supply
alter vcode3 dc=$supply
alter vcode4 dc=0
alter vup dc=0
alter vupb dc=$supply
alter vdn dc=0
alter vdnb dc=$supply
alter vhold dc=0.37
alter rhold 1e12
tran 1p 54n 0 1p
.endc
