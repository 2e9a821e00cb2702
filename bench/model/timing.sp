* sagtic model bench: pfd delay, reset pulse and wide window, and divider clock to div delay
.include ../../cells/pfd.spice
.include ../../cells/divider.spice
.param wscale=1

* source, 1 kohm and two inverters, for every clock and control input
.subckt drive source pin vdd vss
Rsource source entry 1k
Xfirst entry middle vdd vss pfd_inv
Xsecond middle pin vdd vss pfd_inv
Centry entry vss 0.15f
Cmiddle middle vss 0.15f
.ends

* one pump switch input, 4 slvt fins of each type
.subckt switchgate in vdd vss
Nn vss in vss vss nmos_slvt l=20n nfin=4
Np vdd in vdd vdd pmos_slvt l=20n nfin=4
.ends

Vdd vdd 0 {vdd}

* pfd: ref every 2 ns from 1 ns, enable at 1.5 ns while ref is high
* div lags by 300 ps at 3 ns, then is aligned at 5 ns
Vref refsource 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
Ven ensource 0 pwl(0 0 1.5n 0 1.52n {vdd})
Vdiv divsource 0 pwl(0 0 3.30n 0 3.32n {vdd} 4.30n {vdd} 4.32n 0 5.00n 0 5.02n {vdd} 6.00n {vdd} 6.02n 0)
Xref refsource ref vdd 0 drive
Xdiv divsource div vdd 0 drive
Xen ensource en vdd 0 drive
Xpfd vdd 0 ref div en up upb dn dnb wide pfd
Xloadup up vdd 0 switchgate
Xloadupb upb vdd 0 switchgate
Xloaddn dn vdd 0 switchgate
Xloaddnb dnb vdd 0 switchgate
Xloadwide wide widen vdd 0 pfd_inv

* divider at N = 12 from a 3 GHz clock, reset released at 1.1 ns
Vclock clocksource 0 pulse(0 {vdd} 0 20p 20p 146.667p 333.333p)
Vreset resetsource 0 pwl(0 0 1.1n 0 1.12n {vdd})
Vnsel0 nsel0 0 {vdd}
Vnsel1 nsel1 0 0
Xclock clocksource divclk vdd 0 drive
Xreset resetsource rstb vdd 0 drive
Xdivider vdd 0 divclk nsel0 nsel1 rstb divout divider
Nloadp divload divout vdd vdd pmos_slvt l=20n nfin=2
Nloadn divload divout 0 0 nmos_slvt l=20n nfin=2

Cref ref 0 0.15f
Cdiv div 0 0.15f
Cen en 0 0.15f
Cup up 0 0.15f
Cupb upb 0 0.15f
Cdn dn 0 0.15f
Cdnb dnb 0 0.15f
Cwide wide 0 0.15f
Cwiden widen 0 0.15f
Cdivclk divclk 0 0.15f
Crstb rstb 0 0.15f
Cdivout divout 0 0.15f
Cdivload divload 0 0.15f

.option method=trap

.control
set num_threads=1
tran 1p 6.6n 0 2p
let half = v(vdd)[0]/2

* ref to up with ref leading, up pulse width on aligned edges
meas tran ref_edge when v(ref)=$&half rise=1 td=2.5n
meas tran up_edge when v(up)=$&half rise=1 td=2.5n
meas tran reset_width trig v(up) val=$&half rise=1 td=4.5n targ v(up) val=$&half fall=1 td=4.5n
let delay = up_edge - ref_edge

* wide window: the lone-output time that the delay line needs to set the flag
meas tran line_start when v(xpfd.leadb)=$&half fall=1 td=2.5n
meas tran line_end when v(xpfd.lateb)=$&half fall=1 td=2.5n
let window = line_end - line_start

* divclk to div, taken within one clock period, on the second div edge after reset
meas tran clock_first when v(divclk)=$&half rise=6
meas tran clock_last when v(divclk)=$&half rise=18
let period = (clock_last - clock_first)/12
meas tran div_edge when v(divout)=$&half rise=2
let lag = div_edge - clock_first
let divider_delay = lag - period*floor(lag/period)

echo "pfd_delay_s = $&delay"
echo "pfd_reset_s = $&reset_width"
echo "pfd_wide_s = $&window"
echo "divider_delay_s = $&divider_delay"
rusage time
.endc
