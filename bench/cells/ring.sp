* ring oscillator cell bench

.include "../../cells/ring.spice"

.param vreg_level=0.37 code=0
.option method=trap

* supplies
vsupply vdd 0 {vdd}
vregulator vreg 0 {vreg_level}

* band code through a source resistance and a vdd-level driver pair
vcode0 source0 0 {vdd*(code-2*floor(code/2))}
vcode1 source1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 source2 0 {vdd*floor(code/4)}
rcode0 source0 drive0 1k
rcode1 source1 drive1 1k
rcode2 source2 drive2 1k
xdrive0 drive0 band0 bandb0 vdd 0 ring_shift
xdrive1 drive1 band1 bandb1 vdd 0 ring_shift
xdrive2 drive2 band2 bandb2 vdd 0 ring_shift

xring vreg 0 band0 band1 band2 p1 n1 p2 n2 p3 n3 p4 n4 ring

* qbuffer input stand-in on every tap, one vdd inverter of 4 fins each side
.subckt ring_tap_load tap vdd vss
nload1 out tap vss vss nmos_slvt l=20n nfin=4
nload2 out tap vdd vdd pmos_slvt l=20n nfin=4
cout out vss 0.15f
.ends
xload1 p1 vdd 0 ring_tap_load
xload2 n1 vdd 0 ring_tap_load
xload3 p2 vdd 0 ring_tap_load
xload4 n2 vdd 0 ring_tap_load
xload5 p3 vdd 0 ring_tap_load
xload6 n3 vdd 0 ring_tap_load
xload7 p4 vdd 0 ring_tap_load
xload8 n4 vdd 0 ring_tap_load

* tap wire load, taps being ports of the ring
cwire1 p1 0 0.15f
cwire2 n1 0 0.15f
cwire3 p2 0 0.15f
cwire4 n2 0 0.15f
cwire5 p3 0 0.15f
cwire6 n3 0 0.15f
cwire7 p4 0 0.15f
cwire8 n4 0 0.15f
cwire9 source0 0 0.15f
cwire10 source1 0 0.15f
cwire11 source2 0 0.15f
cwire12 drive0 0 0.15f
cwire13 drive1 0 0.15f
cwire14 drive2 0 0.15f
cwire15 band0 0 0.15f
cwire16 band1 0 0.15f
cwire17 band2 0 0.15f
cwire18 bandb0 0 0.15f
cwire19 bandb1 0 0.15f
cwire20 bandb2 0 0.15f

* the operating point is taken with the first tap pair split, which starts the ring
.ic v(p1)={vreg_level} v(n1)=0

.control
set num_threads=1
set best = 0
set bestdiff = 1e12
setplot const
let low = vector(8)
let high = vector(8)

* band curves
foreach code 0 1 2 3 4 5 6 7
  foreach tag 28 37 46
    alterparam code = $code
    alterparam vreg_level = 0.{$tag}
    reset
    set stop = 5n
    if $tag = 28
      set stop = 8n
    end
    tran 1p $stop 0 1p
    let half = v(vreg)[0]/2
    meas tran tfirst when v(p1)=$&half rise=1 td=1n
    meas tran tlast when v(p1)=$&half rise=4 td=1n
    let freq = 3/(tlast - tfirst)
    echo "f_band{$code}_v0{$tag} = $&freq"
    if $tag = 28
      let const.low[$code] = freq
    end
    if $tag = 46
      let const.high[$code] = freq
    end
    if $tag = 37
      let diff = abs(freq - 3e9)
      if diff < $bestdiff
        set best = $code
        set bestdiff = "$&diff"
      end
    end
    destroy all
  end
end
echo "band_3ghz = $best"

* overlap of each band with the next slower one, as a share of its width
let index = 0
let worst = 1e3
while index < 7
  let share = (const.high[index+1] - const.low[index])/(const.high[index] - const.low[index])
  if share < worst
    let worst = share
  end
  let index = index + 1
end
let overlap = 100*worst
echo "overlap_min_pct = $&overlap"

* fastest band at the top of the range used by the loop
alterparam code = 0
alterparam vreg_level = 0.45
reset
tran 1p 5n 0 1p
let half = v(vreg)[0]/2
meas tran tfirst when v(p1)=$&half rise=1 td=1n
meas tran tlast when v(p1)=$&half rise=4 td=1n
let freq = 3/(tlast - tfirst)
echo "f_band0_v045 = $&freq"
destroy all

* gain at the band nearest 3 GHz
alterparam code = $best
foreach tag 35 39
  alterparam vreg_level = 0.{$tag}
  reset
  tran 1p 5n 0 1p
  let half = v(vreg)[0]/2
  meas tran tfirst when v(p1)=$&half rise=1 td=1n
  meas tran tlast when v(p1)=$&half rise=4 td=1n
  let freq = 3/(tlast - tfirst)
  set f{$tag} = "$&freq"
  destroy all
end
let kv = ($f39 - $f35)/0.04/1e9
echo "kv_ghz_per_v = $&kv"

* supply current and run time at 0.37 V over 10 ns
alterparam vreg_level = 0.37
reset
tran 1p 10n 0 1p
let half = v(vreg)[0]/2
meas tran tfirst when v(p1)=$&half rise=2 td=2n
meas tran tlast when v(p1)=$&half rise=12 td=2n
meas tran iring avg i(vregulator) from=$&tfirst to=$&tlast
let freq = 10/(tlast - tfirst)
let iring_ma = -iring*1e3
let power_mw = -iring*0.37*1e3
echo "f_v037 = $&freq"
echo "iring_ma = $&iring_ma"
echo "power_mw = $&power_mw"
rusage time
.endc
