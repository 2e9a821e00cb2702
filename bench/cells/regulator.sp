* regulator cell bench
.include "../../cells/regulator.spice"
.include "../../cells/ring.spice"
.option method=trap
* 100 Gohm from every node to ground, as on the ring path, so that the operating point at vctrl 0.28 V solves at ff
.option rshunt=1e11

* control input: source, 1 kohm, two inverters
.subckt drive source pin vdd vss
Rsource source entry {1k*rspread}
Xfirst entry middle vdd vss regulator_inv
Xsecond middle pin vdd vss regulator_inv
Centry entry vss 0.15f
Cmiddle middle vss 0.15f
.ends

* bias block stand-in: a unit diode fed by 2.5 uA
.subckt unitbias ibn vdd vss
Ibias vdd ibn 2.5u
Nbias ibn ibn vss vss nmos_lvt l=40n nfin=2
.ends

* static ring stand-in: a pmos diode fitted to the ring supply current (5.6 mA at 0.37 V, typical)
.subckt ringload vreg vss
Nload vss vss vreg vreg pmos_slvt l=20n nfin=576
.ends

* static test: dc tracking, bandwidth, noise, enable
Vdd vdd 0 {vdd}
Vsense vdd vddstatic 0
Venable enable 0 {vdd}
Xenable enable en vdd 0 drive
Xbias ibn vdd 0 unitbias
Vctrl vctrl 0 0.37 ac 1
Xstatic vddstatic 0 en vctrl vreg ibn regulator
Vload vreg load 0
Xload load 0 ringload
Cen en 0 0.15f
Cvctrl vctrl 0 0.15f
Cvreg vreg 0 0.15f
Cibn ibn 0 0.15f

* quadrature buffer input stand-in on a ring tap, powered from vdd
.subckt tapload tap vdd vss
Np out tap vdd vdd pmos_slvt l=20n nfin=4
Nn out tap vss vss nmos_slvt l=20n nfin=4
Cout out vss 0.15f
.ends

* ripple test with the ring in band 3: 10 mV peak-to-peak at 10 MHz on every vdd pin, enabled at 1 ns
.param ripple=1 stairs=0
Vripple vddripple 0 sin({vdd} {5m*ripple} 10meg)
Vsenseripple vddripple vddregulator 0
Venableripple enablestep 0 pwl(0 0 1n 0 1.02n {vdd})
Xenableripple enablestep enripple vddripple 0 drive
Xbiasripple ibnripple vddripple 0 unitbias
Vctrlripple vctrlripple vstair 0.28
Vstair vstair 0 pwl(0 0 15n 0 15.05n {0.02*stairs} 20n {0.02*stairs} 20.05n {0.04*stairs} 25n {0.04*stairs}
+ 25.05n {0.06*stairs} 30n {0.06*stairs} 30.05n {0.08*stairs} 35n {0.08*stairs} 35.05n {0.1*stairs} 40n {0.1*stairs}
+ 40.05n {0.12*stairs} 45n {0.12*stairs} 45.05n {0.14*stairs} 50n {0.14*stairs} 50.05n {0.16*stairs} 55n {0.16*stairs}
+ 55.05n {0.18*stairs} 60n {0.18*stairs} 60.05n {0.2*stairs} 65n {0.2*stairs} 65.05n {0.22*stairs} 70n {0.22*stairs}
+ 70.05n {0.24*stairs} 75n {0.24*stairs} 75.05n {0.26*stairs} 80n {0.26*stairs} 80.05n {0.28*stairs} 85n {0.28*stairs})
Xripple vddregulator 0 enripple vctrlripple vregripple ibnripple regulator
Vloadripple vregripple loadripple 0
Vbandhigh bandhigh 0 {vdd}
Vbandlow bandlow 0 0
Xband0 bandhigh band0 vddripple 0 drive
Xband1 bandhigh band1 vddripple 0 drive
Xband2 bandlow band2 vddripple 0 drive
Xring loadripple 0 band0 band1 band2 p1 n1 p2 n2 p3 n3 p4 n4 ring
Xtap1 p1 vddripple 0 tapload
Xtap2 n1 vddripple 0 tapload
Xtap3 p2 vddripple 0 tapload
Xtap4 n2 vddripple 0 tapload
Xtap5 p3 vddripple 0 tapload
Xtap6 n3 vddripple 0 tapload
Xtap7 p4 vddripple 0 tapload
Xtap8 n4 vddripple 0 tapload
Cband0 band0 0 0.15f
Cband1 band1 0 0.15f
Cband2 band2 0 0.15f
Cp1 p1 0 0.15f
Cn1 n1 0 0.15f
Cp2 p2 0 0.15f
Cn2 n2 0 0.15f
Cp3 p3 0 0.15f
Cn3 n3 0 0.15f
Cp4 p4 0 0.15f
Cn4 n4 0 0.15f
Cenripple enripple 0 0.15f
Cvctrlripple vctrlripple 0 0.15f
Cvregripple vregripple 0 0.15f
Cibnripple ibnripple 0 0.15f

.control
set num_threads=1

* dc tracking and static power
foreach level 28 37 46
  let target = $level/100
  alter vctrl dc=$&target
  op
  let vregulated = v(vreg)
  let power = (v(vdd)*i(vsense) - v(vreg)*i(vload))*1e3
  let current = i(vload)*1e3
  echo "vreg_v0$level = $&vregulated"
  echo "power_static_mw_v0$level = $&power"
  echo "ring_current_ma_v0$level = $&current"
  set vreg$level = $&vregulated
end
let slope = ($vreg46 - $vreg28)/0.18
let headroom = (v(vdd) - $vreg46)*1e3
echo "tracking_gain = $&slope"
echo "pass_headroom_mv = $&headroom"

* vctrl to vreg bandwidth
foreach level 28 46
  let target = $level/100
  alter vctrl dc=$&target
  ac dec 20 100k 100g
  let gain = vdb(vreg)
  let flat = gain[0]
  let corner = flat - 3
  let fcorner = 0
  meas ac fcorner when gain=$&corner fall=1
  let mhz = fcorner/1e6
  echo "bandwidth_mhz_v0$level = $&mhz"
end

* output noise on the static load
foreach level 28 46
  let target = $level/100
  alter vctrl dc=$&target
  noise v(vreg) vctrl dec 1 1meg 10meg
  setplot previous
  let spot = onoise_spectrum*1e9
  let at1 = spot[0]
  let at10 = spot[1]
  echo "noise_nv_1mhz_v0$level = $&at1"
  echo "noise_nv_v0$level = $&at10"
end

* regulator off
alter venable dc=0
op
let off = v(vreg)*1e3
let leakage = i(vsense)*1e6
echo "vreg_off_mv = $&off"
echo "current_off_ua = $&leakage"
alter venable dc=$&vdd

* supply rejection at 10 MHz, settled for 20 ns then one whole ripple period
* a straight-line term is fitted with the sine, because the ring's band plates
* drift vreg by tens of microvolts in that period
foreach level 28 40 46
  let target = $level/100
  alter vctrlripple dc=$&target
  tran 1p 120n 0 1p
  let settled = 0.9*target
  let rise = 0
  meas tran rise when v(vregripple)=$&settled rise=1
  let startup = (rise - 1e-9)*1e9
  echo "startup_ns_v0$level = $&startup"
  meas tran regulated avg v(vregripple) from=20n to=120n
  echo "vreg_ring_v0$level = $&regulated"
  let period = 100e-9
  let omega = 2*pi/period
  let tau = time - 70e-9
  meas tran supplied avg v(vddripple) from=20n to=120n
  let ripple = v(vregripple) - regulated
  let supply = v(vddripple) - supplied
  let rs = ripple*sin(omega*tau)
  let rc = ripple*cos(omega*tau)
  let rt = ripple*tau
  let ss = supply*sin(omega*tau)
  let sc = supply*cos(omega*tau)
  let st = supply*tau
  meas tran ris integ rs from=20n to=120n
  meas tran ric integ rc from=20n to=120n
  meas tran rit integ rt from=20n to=120n
  meas tran sis integ ss from=20n to=120n
  meas tran sic integ sc from=20n to=120n
  meas tran sit integ st from=20n to=120n
  let mixed = period^2/(2*pi)
  let determinant = period^4/24 - mixed^2
  let rsine = (ris*period^3/12 - rit*mixed)/determinant
  let rcosine = 2*ric/period
  let ssine = (sis*period^3/12 - sit*mixed)/determinant
  let scosine = 2*sic/period
  let rejection = 10*log10((rsine^2 + rcosine^2)/(ssine^2 + scosine^2))
  echo "rejection_db_v0$level = $&rejection"
  let midtap = regulated/2
  let edgefirst = 0
  let edgelast = 0
  meas tran edgefirst when v(p1)=$&midtap rise=1 td=20n
  meas tran edgelast when v(p1)=$&midtap rise=101 td=20n
  let frequency = 100/(edgelast - edgefirst)/1e9
  echo "ring_ghz_v0$level = $&frequency"
  let pin = v(vddripple)*i(vsenseripple) - v(vregripple)*i(vloadripple)
  meas tran powerripple avg pin from=20n to=120n
  let power = powerripple*1e3
  echo "power_mw_v0$level = $&power"
end

* highest vctrl that vreg follows within 5 mV, ring load, quiet supply
* vctrl holds 0.28 V for 15 ns, then climbs in 20 mV steps of 5 ns up to 0.56 V,
* and each level is read as the mean vreg over its last 2 ns
* the error holds the replica's mismatch to the running ring as well as pass dropout
alterparam ripple = 0
alterparam stairs = 1
reset
alter vctrlripple dc=0.28
tran 2p 85n 0 2p
let index = 0
let previous = 1
let highest = -1
while index < 15
  let level = 0.28 + 0.02*index
  let stop = 15e-9 + 5e-9*index
  let start = stop - 2e-9
  meas tran held avg v(vregripple) from=$&start to=$&stop
  let offset = abs(level - held)
  if offset gt 0.005
    if previous le 0.005
      let highest = level - 0.02 + 0.02*(0.005 - previous)/(offset - previous)
    end
  end
  let previous = offset
  let index = index + 1
end
if previous le 0.005
  echo "vctrl_max_v: vreg follows vctrl within 5 mV up to 0.56 V, the top of the staircase"
else
  if highest lt 0
    echo "vctrl_max_v: vreg is never within 5 mV of vctrl from 0.28 to 0.56 V"
  else
    echo "vctrl_max_v = $&highest"
  end
end
.endc
