* divider cell bench
.include "../../cells/divider.spice"
.option method=trap

* supplies
Vbench vddb 0 {vdd}
Vcore vddc 0 {vdd}
Vpower vddp 0 {vdd}

* reset, released between clock edges
Vreset resetsrc 0 pwl(0 0 1.1n 0 1.12n {vdd})
Rreset resetsrc resetr 1k
Xreset1 resetr resetn vddb 0 divider_inv
Xreset2 resetn rstb vddb 0 divider_inv

* ratio selects
Rsel10a sel0_10 0 1k
Rsel10b sel1_10 0 1k
Rsel12a sel0_12 vddb 1k
Rsel12b sel1_12 0 1k
Rsel14a sel0_14 0 1k
Rsel14b sel1_14 vddb 1k

* 5 GHz clock, one driver chain for each divider
Vfast fastsrc 0 pulse(0 {vdd} 0 20p 20p 80p 200p)
Rclk10 fastsrc clkr10 1k
Xdrive10a clkr10 clkm10 vddb 0 divider_inv
Xdrive10b clkm10 clk10 vddb 0 divider_inv
Rclk12 fastsrc clkr12 1k
Xdrive12a clkr12 clkm12 vddb 0 divider_inv
Xdrive12b clkm12 clk12 vddb 0 divider_inv
Rclk14 fastsrc clkr14 1k
Xdrive14a clkr14 clkm14 vddb 0 divider_inv
Xdrive14b clkm14 clk14 vddb 0 divider_inv

* dividers under test
Xdiv10 vddc 0 clk10 sel0_10 sel1_10 rstb div10 divider
Xdiv12 vddc 0 clk12 sel0_12 sel1_12 rstb div12 divider
Xdiv14 vddc 0 clk14 sel0_14 sel1_14 rstb div14 divider

* pfd input stand-in
Nload10p pfd10 div10 vddb vddb pmos_slvt l=20n nfin=2
Nload10n pfd10 div10 0 0 nmos_slvt l=20n nfin=2
Nload12p pfd12 div12 vddb vddb pmos_slvt l=20n nfin=2
Nload12n pfd12 div12 0 0 nmos_slvt l=20n nfin=2
Nload14p pfd14 div14 vddb vddb pmos_slvt l=20n nfin=2
Nload14n pfd14 div14 0 0 nmos_slvt l=20n nfin=2

* 3 GHz, N = 12, on its own supply for power
Vslow slowsrc 0 pulse(0 {vdd} 0 20p 20p 146.667p 333.333p)
Rclk3 slowsrc clkr3 1k
Xdrive3a clkr3 clkm3 vddb 0 divider_inv
Xdrive3b clkm3 clk3 vddb 0 divider_inv
Xdiv3 vddp 0 clk3 sel0_12 sel1_12 rstb div3 divider
Nload3p pfd3 div3 vddb vddb pmos_slvt l=20n nfin=2
Nload3n pfd3 div3 0 0 nmos_slvt l=20n nfin=2

* wire load
Cclk10 clk10 0 0.15f
Cclk12 clk12 0 0.15f
Cclk14 clk14 0 0.15f
Cclk3 clk3 0 0.15f
Cdiv10 div10 0 0.15f
Cdiv12 div12 0 0.15f
Cdiv14 div14 0 0.15f
Cdiv3 div3 0 0.15f
Crstb rstb 0 0.15f

.control
set num_threads=1
save v(vddb) v(rstb) v(clk10) v(div10) v(clk12) v(div12) v(clk14) v(div14) v(clk3) v(div3) i(vpower)
tran 1p 30.1n 0 1p
let half = vecmax(v(vddb))/2
let points = length(time)
let later = time[1,points-1]

* count rising edges over ten divider periods of input cycles
let above = v(div10) gt half
let window = (later ge 2.1e-9) and (later lt 22.1e-9)
let edges10 = mean(window and (above[1,points-1] gt above[0,points-2]))*(points-1)
let above = v(div12) gt half
let window = (later ge 2.1e-9) and (later lt 26.1e-9)
let edges12 = mean(window and (above[1,points-1] gt above[0,points-2]))*(points-1)
let above = v(div14) gt half
let window = (later ge 2.1e-9) and (later lt 30.1e-9)
let edges14 = mean(window and (above[1,points-1] gt above[0,points-2]))*(points-1)

* input period over 140 cycles
meas tran clkstart when v(clk12)=$&half rise=11
meas tran clkend when v(clk12)=$&half rise=151
let period = (clkend - clkstart)/140

* divider period from the first and last edge of each window
meas tran first10 when v(div10)=$&half rise=1 td=2.1n
meas tran last10 when v(div10)=$&half rise=last from=2.1n to=22.1n
meas tran first12 when v(div12)=$&half rise=1 td=2.1n
meas tran last12 when v(div12)=$&half rise=last from=2.1n to=26.1n
meas tran first14 when v(div14)=$&half rise=1 td=2.1n
meas tran last14 when v(div14)=$&half rise=last
let ratio10 = (last10 - first10)/(edges10 - 1)/period
let ratio12 = (last12 - first12)/(edges12 - 1)/period
let ratio14 = (last14 - first14)/(edges14 - 1)/period

* clk to div delay, taken within one input period
let lag10 = first10 - clkstart
let delay10 = (lag10 - period*floor(lag10/period))*1e12
let lag12 = first12 - clkstart
let delay12 = (lag12 - period*floor(lag12/period))*1e12
let lag14 = first14 - clkstart
let delay14 = (lag14 - period*floor(lag14/period))*1e12

* reset state and first edge after release
meas tran release when v(rstb)=$&half rise=1
meas tran held max v(div12) from=0.5n to=1.1n
meas tran wake12 when v(div12)=$&half rise=1
let held_mv = held*1000
let wake_cycles = floor((wake12 - release)/period)

* power at 3 GHz, N = 12, over five divider periods
meas tran supply avg i(vpower) from=10n to=30n
let power_uw = -supply*2*half*1e6

echo "edges_n10 = $&edges10"
echo "edges_n12 = $&edges12"
echo "edges_n14 = $&edges14"
echo "period_ratio_n10 = $&ratio10"
echo "period_ratio_n12 = $&ratio12"
echo "period_ratio_n14 = $&ratio14"
echo "delay_ps = $&delay12"
echo "delay_ps_n10 = $&delay10"
echo "delay_ps_n14 = $&delay14"
echo "reset_div_mv = $&held_mv"
echo "release_to_div_cycles = $&wake_cycles"
echo "power_uw = $&power_uw"
quit
.endc
